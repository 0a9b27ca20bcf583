weld-zero psrr bench: supply rejection of the trimmed follower at codes 0, 32 and 63 (D29, D30)
* wz_opamp (wz_opamp_core, wz_bias) behind wz_cal_sw in normal mode, as a follower: the INM pin
* tied to OUT, INP from 1.4 V through 1 kOhm, OUT loaded 10 kOhm || 20 pF, VCM 1.4 V through
* 1 kOhm with 1 nF (D4). The trim and half-step gates come from the real wz_fars_dac and its
* up-shifters, the code lines from sources at {vddl} through 1 kOhm into kit stdcells on VDDL,
* as in bench/ac.sp: S = b5 through sg13g2_buf_1, K_i = b_i XNOR b5 (sg13g2_xnor2_1) then
* sg13g2_buf_1, CAL = 0 through sg13g2_buf_1. Two sources set the code: VB5 (b5) and VBLO (b4..b0
* together), so (b5, blo) = (0, 0), (0, 1), (1, 0), (1, 1) are codes 0, 31, 32 and 63.
* DC: one DC sweep of a control voltage walks every supply and code line through the states from
* 0 V (continuation, D25). AC: at codes 0, 32 and 63, from an operating point found from scratch
* with .nodeset lines that follow the code (the up-shifters' latches) and the started bias,
* checked against the sweep's state.
* vos(n) = V(OUT) - V(INP), the follower's input-referred offset with code n applied.
* Figures (psrr.NAME), PSRR = 20 log10(dV(supply) / d vos), input-referred:
*   psrr_dc_db          worst of codes 0, 32, 63 and of VDD and VDDL, DC: two operating points
*                       at each end of the supply's range (VDD 3.0 and 3.6 V, VDDL 1.08 and
*                       1.32 V), so it holds the DC shift of the trim with VDD
*   psrr_1k_db          the same from AC at 1 kHz (AC 1 V on one supply at a time)
*   psrr_100k_db        the same at 100 kHz
*   psrr_dc_db_c32, psrr_1k_db_c32, psrr_100k_db_c32   the worse supply at code 32
*   psrr_dc_vdd_db_cN, psrr_dc_vddl_db_cN, psrr_1k_vdd_db_cN, psrr_100k_vdd_db_cN (N 0, 32, 63)
*   psrr_1hz_vdd_db_cN  AC at 1 Hz from VDD, beside the DC figure (the same physics, linearised)
*   dtrim_vdd_uv_v_0, dtrim_vdd_uv_v_63   the input-referred trim at codes 0 and 63,
*                       trim(n) = vos(n) - (vos(31) + vos(32))/2, from VDD 3.0 V to 3.6 V,
*                       per volt (uV/V; D30 budget 100 uV/V)
*   dvos_vcm_uv_mv_0, dvos_vcm_uv_mv_32, dvos_vcm_uv_mv_63   d vos / d VCM at the pin's source,
*                       1.35 to 1.45 V (uV per mV: the span hangs from VCM)
*   vos_mv_c0, vos_mv_c32, vos_mv_c63     vos at the corner's own supplies
.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_opamp_out.sp
.include cells/wz_bias.sp
.include cells/wz_cal_sw.sp
.include cells/wz_fars_dac.sp
.include cells/wz_upshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the corner's own supplies, kept before any alterparam
* the code for the AC analyses' operating points (nodesets): pb5 = b5, plo = b4..b0
.param pb5=1 plo=0
* up-shifter line levels (1 = high) for the nodesets: S = b5, K = b XNOR b5
.param xs={pb5} xk={1 - abs(plo - pb5)}

* bias
XB vdd 0 vbp vbpc vbnc vbn wz_bias
* VCM: 1.4 V (from the table BVCM) through 1 kOhm with 1 nF (D4); it also feeds the DAC's string
RVCM vcms vcm 1k
CVCM vcm 0 1n
* INP from 1.4 V through 1 kOhm
VINS vins 0 1.4
RINS vins inp 1k
* ---- the stimulus: every supply and code line is a table of one swept control voltage SW
*      (a DC sweep 0..33 in steps of 0.05, 661 points, each state at an integer of SW, linear
*      between; the end is 33.02 so that the last point is not lost to rounding);
*      state 0 has every source at 0 V, so the first point is trivial and each later point
*      starts from the one before (continuation): no operating point from scratch, no gmin or
*      source stepping, no transient fallback (D25). States: 1 VDDL up; then, for codes 32, 63,
*      31 and 0 in turn (one code line flips between them): the corner's supplies, VDD 3.0 V,
*      VDD 3.6 V, the corner's supplies, VDDL 1.08 V, VDDL 1.32 V, VCM 1.35 V, VCM 1.45 V.
*      The code lines follow VDDL (b x V(VDDL)), as the SAR's outputs do.
VSW sw 0 dc 0
BVDD vddb 0 V = pwl(v(sw), 0,{vdd}, 1,{vdd}, 2,{vdd}, 3,3.0, 4,3.6, 5,{vdd}, 6,{vdd}, 7,{vdd}, 8,{vdd}, 9,{vdd}, 10,{vdd}, 11,3.0, 12,3.6, 13,{vdd}, 14,{vdd}, 15,{vdd}, 16,{vdd}, 17,{vdd}, 18,{vdd}, 19,3.0, 20,3.6, 21,{vdd}, 22,{vdd}, 23,{vdd}, 24,{vdd}, 25,{vdd}, 26,{vdd}, 27,3.0, 28,3.6, 29,{vdd}, 30,{vdd}, 31,{vdd}, 32,{vdd}, 33,{vdd})
BVDDL vddlb 0 V = pwl(v(sw), 0,{vddl}, 1,{vddl}, 2,{vddl}, 3,{vddl}, 4,{vddl}, 5,{vddl}, 6,1.08, 7,1.32, 8,{vddl}, 9,{vddl}, 10,{vddl}, 11,{vddl}, 12,{vddl}, 13,{vddl}, 14,1.08, 15,1.32, 16,{vddl}, 17,{vddl}, 18,{vddl}, 19,{vddl}, 20,{vddl}, 21,{vddl}, 22,1.08, 23,1.32, 24,{vddl}, 25,{vddl}, 26,{vddl}, 27,{vddl}, 28,{vddl}, 29,{vddl}, 30,1.08, 31,1.32, 32,{vddl}, 33,{vddl})
BVCM vcms 0 V = pwl(v(sw), 0,1.4, 1,1.4, 2,1.4, 3,1.4, 4,1.4, 5,1.4, 6,1.4, 7,1.4, 8,1.35, 9,1.45, 10,1.4, 11,1.4, 12,1.4, 13,1.4, 14,1.4, 15,1.4, 16,1.35, 17,1.45, 18,1.4, 19,1.4, 20,1.4, 21,1.4, 22,1.4, 23,1.4, 24,1.35, 25,1.45, 26,1.4, 27,1.4, 28,1.4, 29,1.4, 30,1.4, 31,1.4, 32,1.35, 33,1.45)
BB5 B5_D 0 V = v(VDDL)*pwl(v(sw), 0,1, 1,1, 2,1, 3,1, 4,1, 5,1, 6,1, 7,1, 8,1, 9,1, 10,1, 11,1, 12,1, 13,1, 14,1, 15,1, 16,1, 17,1, 18,0, 19,0, 20,0, 21,0, 22,0, 23,0, 24,0, 25,0, 26,0, 27,0, 28,0, 29,0, 30,0, 31,0, 32,0, 33,0)
BBLO BLO_D 0 V = v(VDDL)*pwl(v(sw), 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,1, 11,1, 12,1, 13,1, 14,1, 15,1, 16,1, 17,1, 18,1, 19,1, 20,1, 21,1, 22,1, 23,1, 24,1, 25,1, 26,0, 27,0, 28,0, 29,0, 30,0, 31,0, 32,0, 33,0)
* AC 1 V on one supply at a time, in series with its table (0 V DC)
VACD vdd vddb dc 0 ac 0
VACL VDDL vddlb dc 0 ac 0
* ---- the code lines: b5 from BB5, b4..b0 from BBLO, CAL = 0 ----
VCAL CAL_D 0 dc 0
RB5  B5_D B5 1k
RB0  BLO_D B0 1k
RB1  BLO_D B1 1k
RB2  BLO_D B2 1k
RB3  BLO_D B3 1k
RB4  BLO_D B4 1k
RBC  CAL_D CAL_A 1k
XxK0 K0_A B0 B5 VDDL 0 sg13g2_xnor2_1
XxK1 K1_A B1 B5 VDDL 0 sg13g2_xnor2_1
XxK2 K2_A B2 B5 VDDL 0 sg13g2_xnor2_1
XxK3 K3_A B3 B5 VDDL 0 sg13g2_xnor2_1
XxK4 K4_A B4 B5 VDDL 0 sg13g2_xnor2_1
XbS   S   B5    VDDL 0 sg13g2_buf_1
XbK0  K0  K0_A  VDDL 0 sg13g2_buf_1
XbK1  K1  K1_A  VDDL 0 sg13g2_buf_1
XbK2  K2  K2_A  VDDL 0 sg13g2_buf_1
XbK3  K3  K3_A  VDDL 0 sg13g2_buf_1
XbK4  K4  K4_A  VDDL 0 sg13g2_buf_1
XbCAL CAL CAL_A VDDL 0 sg13g2_buf_1
XusS   vdd 0 VDDL S   SH   SH_B   wz_upshift
XusK0  vdd 0 VDDL K0  K0H  K0H_B  wz_upshift
XusK1  vdd 0 VDDL K1  K1H  K1H_B  wz_upshift
XusK2  vdd 0 VDDL K2  K2H  K2H_B  wz_upshift
XusK3  vdd 0 VDDL K3  K3H  K3H_B  wz_upshift
XusK4  vdd 0 VDDL K4  K4H  K4H_B  wz_upshift
XusCAL vdd 0 VDDL CAL CALH CALH_B wz_upshift
Xdac vdd 0 vcm SH SH_B K0H K1H K2H K3H K4H K0H_B K1H_B K2H_B K3H_B K4H_B CALH CALH_B
+ TRP TRM HP HM wz_fars_dac
* estimated wire loads, as in wz_top
XcTRP TRP 0 cparasitic c=20f
XcTRM TRM 0 cparasitic c=20f
XcHP  HP  0 cparasitic c=20f
XcHM  HM  0 cparasitic c=20f
XcSH   SH    0 cparasitic c=30f
XcSHB  SH_B  0 cparasitic c=30f
XcK0   K0H   0 cparasitic c=30f
XcK0B  K0H_B 0 cparasitic c=30f
XcK1   K1H   0 cparasitic c=30f
XcK1B  K1H_B 0 cparasitic c=30f
XcK2   K2H   0 cparasitic c=30f
XcK2B  K2H_B 0 cparasitic c=30f
XcK3   K3H   0 cparasitic c=30f
XcK3B  K3H_B 0 cparasitic c=30f
XcK4   K4H   0 cparasitic c=30f
XcK4B  K4H_B 0 cparasitic c=30f
XcCAL  CALH  0 cparasitic c=30f
XcCALB CALH_B 0 cparasitic c=30f
* calibration switches and network, normal mode; the follower's feedback at the INM pin
XSW vdd 0 CALH CALH_B inp out vcm out ainp ainm wz_cal_sw
XCWP ainp 0 cparasitic c=100f
XCWM ainm 0 cparasitic c=100f
XOA vdd 0 ainp ainm out TRP TRM HP HM vbp vbpc vbnc vbn wz_opamp
RL out 0 10k
CL out 0 20p

* rshunt (10 GOhm on every node) gives the calibration network, an island cut at both ends in
* normal mode, a DC path (as in bench/ac.sp)
.options rshunt=1e10
* the AC analyses' operating points (from scratch, at the corner's supplies): the up-shifters' latches follow the code (a line at 1: a = 0, ab = VDD), the
* bias core is told its started state (as bench/ac.sp and bench/startup.sp)
.nodeset v(xuss.a)={vdd*(1-xs)} v(xuss.ab)={vdd*xs} v(sh)={vdd*xs} v(sh_b)={vdd*(1-xs)}
.nodeset v(xusk0.a)={vdd*(1-xk)} v(xusk0.ab)={vdd*xk} v(k0h)={vdd*xk} v(k0h_b)={vdd*(1-xk)}
.nodeset v(xusk1.a)={vdd*(1-xk)} v(xusk1.ab)={vdd*xk} v(k1h)={vdd*xk} v(k1h_b)={vdd*(1-xk)}
.nodeset v(xusk2.a)={vdd*(1-xk)} v(xusk2.ab)={vdd*xk} v(k2h)={vdd*xk} v(k2h_b)={vdd*(1-xk)}
.nodeset v(xusk3.a)={vdd*(1-xk)} v(xusk3.ab)={vdd*xk} v(k3h)={vdd*xk} v(k3h_b)={vdd*(1-xk)}
.nodeset v(xusk4.a)={vdd*(1-xk)} v(xusk4.ab)={vdd*xk} v(k4h)={vdd*xk} v(k4h_b)={vdd*(1-xk)}
.nodeset v(xuscal.a)={vdd} v(xuscal.ab)=0 v(calh)=0 v(calh_b)={vdd}
* and their inner nodes: the lv input inverters. Without these (and, before the up-shifter was
* drawn, the power-up MIMs' inner terminals) the op of the follower with the DAC failed every gmin
* and source stepping at tt, code 0, and fell back to the transient op (D25; doc/design_notes.rst).
* Every node named here is a net of the schematic that keeps its name through extraction (D43):
* nodes inside a kit device (xca.1) and RB's joint xb.rb1 (merged away) are not named
.nodeset v(xuss.inr)={vddl*xs} v(xuss.inb)={vddl*(1-xs)}
.nodeset v(xusk0.inr)={vddl*xk} v(xusk0.inb)={vddl*(1-xk)}
.nodeset v(xusk1.inr)={vddl*xk} v(xusk1.inb)={vddl*(1-xk)}
.nodeset v(xusk2.inr)={vddl*xk} v(xusk2.inb)={vddl*(1-xk)}
.nodeset v(xusk3.inr)={vddl*xk} v(xusk3.inb)={vddl*(1-xk)}
.nodeset v(xusk4.inr)={vddl*xk} v(xusk4.inb)={vddl*(1-xk)}
.nodeset v(xuscal.inr)=0 v(xuscal.inb)={vddl}
* the follower at 1.4 V (values of a converged op at tt, code 32)
.nodeset v(out)=1.4 v(ainp)=1.4 v(ainm)=1.4 v(inp)=1.4 v(xoa.xout.x)=0.91 v(xoa.xout.cz)=0.91
.nodeset v(xoa.fp)=0.40 v(xoa.fm)=0.41 v(xoa.xout.d1)={vdd-1.05} v(xoa.xout.pc1)={vdd-0.54} v(xoa.xout.pc2)={vdd-0.54}
.nodeset v(xoa.xcore.tail)=2.2 v(vbpc)={vdd-1.52} v(vbnc)=1.21 v(xb.sb)={vdd-0.11}
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.1} v(xb.pg)={vdd-0.9} v(xb.sx)=0
* the XNOR stage ahead of each K buffer (K_i = b_i XNOR b5), and the buffers' outputs: with every
* node of the stdcells starting at 0 V, the operating points at the end codes missed Newton's 100
* iterations and went to gmin stepping, about 1,800 iterations each against about 50 (tt;
* doc/design_notes.rst, 'Operating points by Newton, not gmin stepping')
.nodeset v(k0_a)={vddl*xk} v(k1_a)={vddl*xk} v(k2_a)={vddl*xk} v(k3_a)={vddl*xk} v(k4_a)={vddl*xk}
.nodeset v(s)={vddl*xs} v(k0)={vddl*xk} v(k1)={vddl*xk} v(k2)={vddl*xk} v(k3)={vddl*xk} v(k4)={vddl*xk}
* the core's tail loop besides TAIL above (as bench/range.sp); TAIL and R sit one VSG of the
* input pair above the inputs' 1.4 V, not a fixed drop below VDD: at {vdd-1.11} (1.89 V at
* ss_cold, where they sit at 2.27 V) every operating point at ss_cold went to gmin stepping
.nodeset v(xoa.xcore.vt)={vdd-1.08} v(xoa.xcore.pd)={vdd-1.09} v(xoa.xcore.r)=2.2 v(xoa.xcore.nr)=0.9 v(xoa.xcore.dr)=0.68

.control
set num_threads=1
* every result lives in the constants plot (made here, before any analysis), so that it
* survives the analyses
* vos of state k is e[20 k]; the codes' blocks start at T: 32 at 2, 63 at 10,
* 31 at 18, 0 at 26 (A = T + 1, B = T + 2, N = T + 3, L1 = T + 4, L2 = T + 5, C1 = T + 6,
* C2 = T + 7)
let tb = vector(4)
let tb[0] = 26
let tb[1] = 18
let tb[2] = 2
let tb[3] = 10
let v_nom = vector(4)
let v_lo = vector(4)
let v_hi = vector(4)
let v_llo = vector(4)
let v_lhi = vector(4)
let v_clo = vector(4)
let v_chi = vector(4)
let k = 0
let t = 0
let swchk = 0
let vdd_a = 0
let vdd_b = 0
let dvdd = 0
let vddl_a = 0
let vddl_b = 0
let dvddl = 0
let vcm_a = 0
let vcm_b = 0
let dvcm = 0
let a1 = vector(4)
let a1k = vector(4)
let a100k = vector(4)
let l1k = vector(4)
let l100k = vector(4)
let sb5 = vector(4)
let slo = vector(4)
let sb5[2] = 1
let sb5[3] = 1
let slo[3] = 1
let x = 0
let y = 0
let sn = 0
let dop = 0
* ---- DC: one sweep through every state ----
dc vsw 0 33.02 0.05
* every node that a .nodeset names must exist (D43): ngspice only warns on one that names
* none, so each is read here from the operating point; a missing one fails its let, ns_ok
* then stays 0 and the bench stops
let ns_ok = 0
let ns_c0 = v(xuss.a) + v(xuss.ab) + v(sh) + v(sh_b) + v(xusk0.a) + v(xusk0.ab)
let ns_c1 = v(k0h) + v(k0h_b) + v(xusk1.a) + v(xusk1.ab) + v(k1h) + v(k1h_b)
let ns_c2 = v(xusk2.a) + v(xusk2.ab) + v(k2h) + v(k2h_b) + v(xusk3.a) + v(xusk3.ab)
let ns_c3 = v(k3h) + v(k3h_b) + v(xusk4.a) + v(xusk4.ab) + v(k4h) + v(k4h_b)
let ns_c4 = v(xuscal.a) + v(xuscal.ab) + v(calh) + v(calh_b) + v(xuss.inr) + v(xuss.inb)
let ns_c5 = v(xusk0.inr) + v(xusk0.inb) + v(xusk1.inr) + v(xusk1.inb) + v(xusk2.inr) + v(xusk2.inb)
let ns_c6 = v(xusk3.inr) + v(xusk3.inb) + v(xusk4.inr) + v(xusk4.inb) + v(xuscal.inr) + v(xuscal.inb)
let ns_c7 = v(out) + v(ainp) + v(ainm) + v(inp) + v(xoa.xout.x) + v(xoa.xout.cz)
let ns_c8 = v(xoa.fp) + v(xoa.fm) + v(xoa.xout.d1) + v(xoa.xout.pc1) + v(xoa.xout.pc2) + v(xoa.xcore.tail)
let ns_c9 = v(vbpc) + v(vbnc) + v(xb.sb) + v(vbn) + v(vbp) + v(xb.pg)
let ns_c10 = v(xb.sx) + v(k0_a) + v(k1_a) + v(k2_a) + v(k3_a) + v(k4_a)
let ns_c11 = v(s) + v(k0) + v(k1) + v(k2) + v(k3) + v(k4)
let ns_c12 = v(xoa.xcore.vt) + v(xoa.xcore.pd) + v(xoa.xcore.r) + v(xoa.xcore.nr) + v(xoa.xcore.dr)
let ns_ok = 1 + 0*(ns_c0 + ns_c1 + ns_c2 + ns_c3 + ns_c4 + ns_c5 + ns_c6 + ns_c7 + ns_c8 + ns_c9 + ns_c10 + ns_c11 + ns_c12)
if ns_ok = 0
  echo "ERROR: a .nodeset names a node that does not exist"
  quit 1
end
let e = v(out) - v(inp)
if length(e) <> 661
  echo "ERROR: the DC sweep stopped early"
  quit 1
end
let k = 0
while k < 4
  let t = tb[k]
  let v_lo[k] = e[20*(t + 1)]
  let v_hi[k] = e[20*(t + 2)]
  let v_nom[k] = e[20*(t + 3)]
  let v_llo[k] = e[20*(t + 4)]
  let v_lhi[k] = e[20*(t + 5)]
  let v_clo[k] = e[20*(t + 6)]
  let v_chi[k] = e[20*(t + 7)]
  let k = k + 1
end
* the sweep's control at a state must be that integer (a check of the indexing)
let swchk = v(sw)[20*tb[3]] - tb[3]
if abs(swchk) > 1e-6
  echo "ERROR: the sweep's points do not fall on the states"
  quit 1
end
* the supplies at the states, as read (a check of the tables)
let vdd_a = v(vdd)[20*(tb[0] + 1)]
let vdd_b = v(vdd)[20*(tb[0] + 2)]
let dvdd = vdd_b - vdd_a
let vddl_a = v(vddl)[20*(tb[0] + 4)]
let vddl_b = v(vddl)[20*(tb[0] + 5)]
let dvddl = vddl_b - vddl_a
let vcm_a = v(vcms)[20*(tb[0] + 6)]
let vcm_b = v(vcms)[20*(tb[0] + 7)]
let dvcm = vcm_b - vcm_a
setplot const
* ---- AC at codes 0, 32 and 63, at the corner's supplies: the operating point from scratch
*      (the nodesets of the code), then 1 V on VDD, then on VDDL ----
let k = 0
while k < 4
  if k <> 1
    let x = sb5[k]
    let y = slo[k]
    let sn = tb[k] + 3
    alterparam pb5=$&x
    alterparam plo=$&y
    reset
    alter vsw dc = $&sn
    alter @vacd[acmag] = 1
    alter @vacl[acmag] = 0
    ac dec 1 1 100k
    let ea = abs(v(out) - v(inp))
    meas ac m1 find ea at=1
    meas ac m2 find ea at=1e3
    meas ac m3 find ea at=1e5
    let a1[k] = m1
    let a1k[k] = m2
    let a100k[k] = m3
    alter @vacd[acmag] = 0
    alter @vacl[acmag] = 1
    ac dec 1 1 100k
    let ea = abs(v(out) - v(inp))
    meas ac m4 find ea at=1e3
    meas ac m5 find ea at=1e5
    let l1k[k] = m4
    let l100k[k] = m5
  end
  setplot const
  let k = k + 1
end
setplot const
* a failed meas keeps its old value: every AC figure must be a new positive number
let bad = 0
let k = 0
while k < 4
  if k <> 1
    if a1[k] <= 0 | a1k[k] <= 0 | a100k[k] <= 0 | l1k[k] <= 0 | l100k[k] <= 0
      let bad = bad + 1
    end
  end
  let k = k + 1
end
if bad > 0
  echo "ERROR: an AC measure failed"
  quit 1
end
* PSRR per code (input-referred; a zero change would be infinite: floor at 1 nV)
let dv = abs(v_hi - v_lo) + 1e-9
let dl = abs(v_lhi - v_llo) + 1e-9
let p_dc_vdd = 20*log10(dvdd/dv)
let p_dc_vddl = 20*log10(dvddl/dl)
let p_1hz_vdd = 20*log10(1/(a1 + 1e-12))
let p_1k_vdd = 20*log10(1/(a1k + 1e-12))
let p_100k_vdd = 20*log10(1/(a100k + 1e-12))
let p_1k_vddl = 20*log10(1/(l1k + 1e-12))
let p_100k_vddl = 20*log10(1/(l100k + 1e-12))
* the worst of codes 0, 32, 63 (states 0, 2, 3) and both supplies
let w6 = vector(6)
let w2 = vector(2)
let w6[0] = p_dc_vdd[0]
let w6[1] = p_dc_vdd[2]
let w6[2] = p_dc_vdd[3]
let w6[3] = p_dc_vddl[0]
let w6[4] = p_dc_vddl[2]
let w6[5] = p_dc_vddl[3]
let psrr_dc_db = vecmin(w6)
let w6[0] = p_1k_vdd[0]
let w6[1] = p_1k_vdd[2]
let w6[2] = p_1k_vdd[3]
let w6[3] = p_1k_vddl[0]
let w6[4] = p_1k_vddl[2]
let w6[5] = p_1k_vddl[3]
let psrr_1k_db = vecmin(w6)
let w6[0] = p_100k_vdd[0]
let w6[1] = p_100k_vdd[2]
let w6[2] = p_100k_vdd[3]
let w6[3] = p_100k_vddl[0]
let w6[4] = p_100k_vddl[2]
let w6[5] = p_100k_vddl[3]
let psrr_100k_db = vecmin(w6)
let w2[0] = p_dc_vdd[2]
let w2[1] = p_dc_vddl[2]
let psrr_dc_db_c32 = vecmin(w2)
let w2[0] = p_1k_vdd[2]
let w2[1] = p_1k_vddl[2]
let psrr_1k_db_c32 = vecmin(w2)
let w2[0] = p_100k_vdd[2]
let w2[1] = p_100k_vddl[2]
let psrr_100k_db_c32 = vecmin(w2)
* the trim at the end codes against VDD: trim(n) = vos(n) - (vos(31) + vos(32))/2
let own_lo = (v_lo[1] + v_lo[2])/2
let own_hi = (v_hi[1] + v_hi[2])/2
* the sweep's supply steps as read from the circuit
echo "info: dVDD $&dvdd V, dVDDL $&dvddl V, dVCM $&dvcm V"
let dtrim_vdd_uv_v_0 = ((v_hi[0] - own_hi) - (v_lo[0] - own_lo))/dvdd*1e6
let dtrim_vdd_uv_v_63 = ((v_hi[3] - own_hi) - (v_lo[3] - own_lo))/dvdd*1e6
let dvos_vcm_uv_mv_0 = (v_chi[0] - v_clo[0])/dvcm*1e-3*1e6
let dvos_vcm_uv_mv_32 = (v_chi[2] - v_clo[2])/dvcm*1e-3*1e6
let dvos_vcm_uv_mv_63 = (v_chi[3] - v_clo[3])/dvcm*1e-3*1e6
let vos_mv_c0 = v_nom[0]*1e3
let vos_mv_c32 = v_nom[2]*1e3
let vos_mv_c63 = v_nom[3]*1e3
let psrr_dc_vdd_db_c0 = p_dc_vdd[0]
let psrr_dc_vdd_db_c32 = p_dc_vdd[2]
let psrr_dc_vdd_db_c63 = p_dc_vdd[3]
let psrr_dc_vddl_db_c0 = p_dc_vddl[0]
let psrr_dc_vddl_db_c32 = p_dc_vddl[2]
let psrr_dc_vddl_db_c63 = p_dc_vddl[3]
let psrr_1hz_vdd_db_c0 = p_1hz_vdd[0]
let psrr_1hz_vdd_db_c32 = p_1hz_vdd[2]
let psrr_1hz_vdd_db_c63 = p_1hz_vdd[3]
let psrr_1k_vdd_db_c0 = p_1k_vdd[0]
let psrr_1k_vdd_db_c32 = p_1k_vdd[2]
let psrr_1k_vdd_db_c63 = p_1k_vdd[3]
let psrr_100k_vdd_db_c0 = p_100k_vdd[0]
let psrr_100k_vdd_db_c32 = p_100k_vdd[2]
let psrr_100k_vdd_db_c63 = p_100k_vdd[3]
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_dc_db_c32 = $&psrr_dc_db_c32"
echo "psrr_1k_db_c32 = $&psrr_1k_db_c32"
echo "psrr_100k_db_c32 = $&psrr_100k_db_c32"
echo "psrr_dc_vdd_db_c0 = $&psrr_dc_vdd_db_c0"
echo "psrr_dc_vdd_db_c32 = $&psrr_dc_vdd_db_c32"
echo "psrr_dc_vdd_db_c63 = $&psrr_dc_vdd_db_c63"
echo "psrr_dc_vddl_db_c0 = $&psrr_dc_vddl_db_c0"
echo "psrr_dc_vddl_db_c32 = $&psrr_dc_vddl_db_c32"
echo "psrr_dc_vddl_db_c63 = $&psrr_dc_vddl_db_c63"
echo "psrr_1hz_vdd_db_c0 = $&psrr_1hz_vdd_db_c0"
echo "psrr_1hz_vdd_db_c32 = $&psrr_1hz_vdd_db_c32"
echo "psrr_1hz_vdd_db_c63 = $&psrr_1hz_vdd_db_c63"
echo "psrr_1k_vdd_db_c0 = $&psrr_1k_vdd_db_c0"
echo "psrr_1k_vdd_db_c32 = $&psrr_1k_vdd_db_c32"
echo "psrr_1k_vdd_db_c63 = $&psrr_1k_vdd_db_c63"
echo "psrr_100k_vdd_db_c0 = $&psrr_100k_vdd_db_c0"
echo "psrr_100k_vdd_db_c32 = $&psrr_100k_vdd_db_c32"
echo "psrr_100k_vdd_db_c63 = $&psrr_100k_vdd_db_c63"
echo "dtrim_vdd_uv_v_0 = $&dtrim_vdd_uv_v_0"
echo "dtrim_vdd_uv_v_63 = $&dtrim_vdd_uv_v_63"
echo "dvos_vcm_uv_mv_0 = $&dvos_vcm_uv_mv_0"
echo "dvos_vcm_uv_mv_32 = $&dvos_vcm_uv_mv_32"
echo "dvos_vcm_uv_mv_63 = $&dvos_vcm_uv_mv_63"
echo "vos_mv_c0 = $&vos_mv_c0"
echo "vos_mv_c32 = $&vos_mv_c32"
echo "vos_mv_c63 = $&vos_mv_c63"
.endc
.end
