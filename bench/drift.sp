weld-zero drift bench: the trim taken at the corner's temperature, then held from -40 to 125 C (D29)
* The circuit of bench/psrr.sp (the same devices, loads and nodes): wz_opamp (wz_opamp_core, wz_bias) behind wz_cal_sw, OUT loaded
* 10 kOhm || 20 pF, VCM 1.4 V through 1 kOhm with 1 nF (D4), the INM pin tied to OUT and INP from
* 1.4 V through 1 kOhm; the real wz_fars_dac and up-shifters, the code lines from sources at
* {vddl} through 1 kOhm into kit stdcells on VDDL (S = b5, K_i = b_i XNOR b5, CAL), one source a
* bit. DC only; the code and CAL are set by alterparam and reset.
* Operating points (drift_op, D25, D43): every point is a true DC solution. At the corner's
* temperature each point is the end of a DC sweep that starts, from scratch, at code 0, 31, 32
* or 63 (b5 as the run's code, b4..b0 all at their majority), where .nodeset lines give every
* up-shifter's latch and input inverter, the started bias and the op-amp's nodes; a control CS
* then moves b4..b0 one at a time to the run's code (at most two K lines flip): on the
* schematic a follower started from scratch at code 48 failed gmin and source stepping. The
* temperature sweeps start from scratch at the run's own code at -40 C, with the nodesets of
* that code, and continue from point to point (as a part warms with its trim held): a sweep of
* the code lines at -40 C failed at an up-shifter's flip on the schematic (code 31 to 15).
* Each named node is read back after the first sweep (a missing one stops the bench).
* ngspice's transient fallback is switched off (optran with a final time of 0): a point that
* Newton, gmin and source stepping cannot reach ends its analysis, and the count of its points
* then stops the bench. Every point that counts is checked as the settled point of the loop it
* stands in, and printed:
*   - CS at its end (5 at the corner's temperature, 0 in the temperature sweeps)
*   - the input error: V(AINM) - V(AINP) in CAL, V(OUT) - V(INP) in the follower, within
*     30 mV (the trim's range is +/-14.4 mV; an op-amp off its loop sits volts away)
*   - V(OUT) inside the output range, 0.3 V .. VDD - 0.3 V
*   - both folding nodes FP and FM in 0.2 .. 0.8 V (the first stage in its linear range)
*   - every up-shifted code line at its code's level (within 10 % of VDD), true and complement
*   points_checked counts them (37: 6 decisions, the trim point, 5 codes x 6 temperatures) and
*   points_off counts those that failed; a failed point also stops the bench (quit 1).
* 1. The search, at the corner's temperature and supplies, in CAL (the SAR's rule, D2, D5):
*    CAL = 1 (AINP at VCM, the op-amp closed around Rf/Ri = 50, the half-step pair at -u), reset
*    code 100000; six decisions from b5 down: with the trial bit set, one operating point; the
*    bit is cleared when V(OUT) > V(VCM) (the comparator's CMP = 1), kept otherwise, and the next
*    bit is set. The deck reads that sign as V(AINM) > V(AINP): in CAL AINP is VCM and AINM the
*    Rf/Ri tap, so OUT - VCM = 51 (V(AINM) - V(AINP)) and the signs are the same; OUT - VCM
*    itself is off here by rshunt's 0.14 nA from each of the 51 nodes of the 510 kOhm network
*    (it read +2.2 mV where 51 (V(AINM) - V(AINP)) is -5.3 mV, tt). The comparator's own offset
*    is not in it (the cal bench holds the whole loop).
* 2. CAL = 0 (the follower), that code held: one operating point at the corner's temperature,
*    then a DC sweep of the temperature, -40..125 C in steps of 33 C (6 points):
*    vos(T) = V(OUT) - V(INP); the same at codes 0, 63, 31 and 32.
* Figures (drift.NAME):
*   code            the code found (0..63)
*   vos_trim_mv     vos at the corner's temperature with that code
*   vos_cold_mv, vos_hot_mv   vos at -40 C and 125 C with that code
*   drift_uv_c      (max - min of vos(T)) / 165 C at the found code, uV/C
*   drift_uv_c_0, drift_uv_c_63   the same at codes 0 and 63
*   trim_move_mv_0, trim_move_mv_63   max - min over -40..125 C of the trim alone,
*                   trim(n) = vos(n) - (vos(31) + vos(32))/2 (D30 budget 0.17 mV)
*   vos_own_cold_mv, vos_own_hot_mv   the untrimmed offset own(T) = (vos(31) + vos(32))/2 (the
*                   trim's zero lies between codes 31 and 32) at -40 C and 125 C
*   drift_uv_c_own  (max - min of own(T)) / 165 C: the drift of the offset that the trim cancels
*   points_checked, points_off   the operating points checked, and those off their loop (0)
.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_opamp_out.sp
.include cells/wz_bias.sp
.include cells/wz_cal_sw.sp
.include cells/wz_fars_dac.sp
.include cells/wz_upshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice


* the code b5..b0 and CAL (1 = high)
.param pb0=0 pb1=0 pb2=0 pb3=0 pb4=0 pb5=1 pcal=1
* the start bits sb4..sb0 of the code-line tables (CS = 0), which the nodesets follow: in the
* runs at the corner's temperature all equal to the majority of the run's b4..b0 (a start at
* code 0, 31, 32 or 63; at most two K lines flip on the way to the run's code); in the
* temperature sweeps the run's own bits (CS stays at 0)
.param sb0=0 sb1=0 sb2=0 sb3=0 sb4=0
* up-shifter line levels (1 = high) for the nodesets at the start: S, K_i = sb_i XNOR b5, CAL
.param xs={pb5} xc={pcal}
.param xk0={1 - abs(sb0 - pb5)} xk1={1 - abs(sb1 - pb5)} xk2={1 - abs(sb2 - pb5)}
.param xk3={1 - abs(sb3 - pb5)} xk4={1 - abs(sb4 - pb5)}

* ---- the corner's supplies; VCM and INP at 1.4 V, each through 1 kOhm ----
VVDD vdd 0 dc {vdd}
VVDDL VDDL 0 dc {vddl}
* bias
XB vdd 0 vbp vbpc vbnc vbn wz_bias
* VCM: 1.4 V through 1 kOhm with 1 nF (D4); it also feeds the DAC's string
VVCM vcms 0 dc 1.4
RVCM vcms vcm 1k
CVCM vcm 0 1n
* INP from 1.4 V through 1 kOhm
VINS vins 0 dc 1.4
RINS vins inp 1k
* ---- the code lines ----
* the code lines at VDDL's level, as the SAR's outputs, each through 1 kOhm: b5 from a plain
* source, b4..b0 from tables of the control CS, which moves them one at a time from sbl (CS = 0)
* to the run's bits (CS = 5): b4 over CS 0..1, b3 over 1..2, down to b0 over 4..5
VCS cs 0 dc 0
VB5  B5_D 0 dc {pb5*vddl}
BB4  B4_D 0 V = {vddl}*pwl(v(cs), 0,{sb4}, 1,{pb4}, 6,{pb4})
BB3  B3_D 0 V = {vddl}*pwl(v(cs), 0,{sb3}, 1,{sb3}, 2,{pb3}, 6,{pb3})
BB2  B2_D 0 V = {vddl}*pwl(v(cs), 0,{sb2}, 2,{sb2}, 3,{pb2}, 6,{pb2})
BB1  B1_D 0 V = {vddl}*pwl(v(cs), 0,{sb1}, 3,{sb1}, 4,{pb1}, 6,{pb1})
BB0  B0_D 0 V = {vddl}*pwl(v(cs), 0,{sb0}, 4,{sb0}, 5,{pb0}, 6,{pb0})
* CAL from the run's parameter
VCAL CAL_D 0 dc {pcal*vddl}
RB5  B5_D B5 1k
RB0  B0_D B0 1k
RB1  B1_D B1 1k
RB2  B2_D B2 1k
RB3  B3_D B3 1k
RB4  B4_D B4 1k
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
* calibration switches and network (CAL from its up-shifter); the follower's feedback at the INM pin
XSW vdd 0 CALH CALH_B inp out vcm out ainp ainm wz_cal_sw
XCWP ainp 0 cparasitic c=100f
XCWM ainm 0 cparasitic c=100f
XOA vdd 0 ainp ainm out TRP TRM HP HM vbp vbpc vbnc vbn wz_opamp
RL out 0 10k
CL out 0 20p

* rshunt (10 GOhm on every node) gives the calibration network, an island cut at both ends in
* normal mode, a DC path (as in bench/ac.sp)

* rshunt (10 GOhm on every node) gives the calibration network, an island cut at both ends in
* normal mode, a DC path (as in bench/ac.sp)
.options rshunt=1e10
* ---- the start of each sweep, from scratch (as bench/psrr.sp's AC points): the up-shifters'
*      latches follow the start code and CAL (a line at 1: a = 0, ab = VDD), their lv input
*      inverters too, the bias core is told its started state, the op-amp's nodes are those of a
*      converged follower at tt, code 32 (in CAL too: there OUT sits within 0.8 V of them).
*      Every node named here is a net of the schematic that keeps its name through extraction
*      (D43): no node inside a kit device, no joint that extraction merges away ----
.nodeset v(xuss.a)={vdd*(1-xs)} v(xuss.ab)={vdd*xs} v(sh)={vdd*xs} v(sh_b)={vdd*(1-xs)}
.nodeset v(xusk0.a)={vdd*(1-xk0)} v(xusk0.ab)={vdd*xk0} v(k0h)={vdd*xk0} v(k0h_b)={vdd*(1-xk0)}
.nodeset v(xusk1.a)={vdd*(1-xk1)} v(xusk1.ab)={vdd*xk1} v(k1h)={vdd*xk1} v(k1h_b)={vdd*(1-xk1)}
.nodeset v(xusk2.a)={vdd*(1-xk2)} v(xusk2.ab)={vdd*xk2} v(k2h)={vdd*xk2} v(k2h_b)={vdd*(1-xk2)}
.nodeset v(xusk3.a)={vdd*(1-xk3)} v(xusk3.ab)={vdd*xk3} v(k3h)={vdd*xk3} v(k3h_b)={vdd*(1-xk3)}
.nodeset v(xusk4.a)={vdd*(1-xk4)} v(xusk4.ab)={vdd*xk4} v(k4h)={vdd*xk4} v(k4h_b)={vdd*(1-xk4)}
.nodeset v(xuscal.a)={vdd*(1-xc)} v(xuscal.ab)={vdd*xc} v(calh)={vdd*xc} v(calh_b)={vdd*(1-xc)}
.nodeset v(xuss.inr)={vddl*xs} v(xuss.inb)={vddl*(1-xs)}
.nodeset v(xusk0.inr)={vddl*xk0} v(xusk0.inb)={vddl*(1-xk0)}
.nodeset v(xusk1.inr)={vddl*xk1} v(xusk1.inb)={vddl*(1-xk1)}
.nodeset v(xusk2.inr)={vddl*xk2} v(xusk2.inb)={vddl*(1-xk2)}
.nodeset v(xusk3.inr)={vddl*xk3} v(xusk3.inb)={vddl*(1-xk3)}
.nodeset v(xusk4.inr)={vddl*xk4} v(xusk4.inb)={vddl*(1-xk4)}
.nodeset v(xuscal.inr)={vddl*xc} v(xuscal.inb)={vddl*(1-xc)}
.nodeset v(out)=1.4 v(ainp)=1.4 v(ainm)=1.4 v(inp)=1.4 v(xoa.xout.x)=0.91 v(xoa.xout.cz)=0.91
.nodeset v(xoa.fp)=0.40 v(xoa.fm)=0.41 v(xoa.xout.d1)={vdd-1.05} v(xoa.xout.pc1)={vdd-0.54} v(xoa.xout.pc2)={vdd-0.54}
.nodeset v(xoa.xcore.tail)={vdd-1.11} v(vbpc)={vdd-1.52} v(vbnc)=1.21 v(xb.sb)={vdd-0.11}
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.1} v(xb.pg)={vdd-0.9} v(xb.sx)=0
.control
set num_threads=1
* no transient operating point: with a final time of 0 ngspice's fallback after failed gmin
* and source stepping is off, so such a point ends its analysis (and the point count below
* stops the bench) instead of handing on a transient's end as a DC solution. The first three
* flags are ngspice's defaults (Newton first, dynamic gmin stepping, source stepping)
optran 0 1 1 0 0 0
* every result lives in the constants plot
let code = 32
let n = 0
let b = 0
let i = 5
let p = 32
let vdec = 0
let lvl = vector(7)
let vos_trim = 0
let tv = vector(6)
let vf = vector(6)
let v0 = vector(6)
let v63 = vector(6)
let v31 = vector(6)
let v32 = vector(6)
let c = vector(5)
let r = 0
let j = 0
let npts = 0
let nwant = 0
let mode_cal = 0
let ckd = 0
let noff = 0
let d = 0
let sb = 0
let csend = 0
let k = 0
let ns_ok = 0
let first = 1
* ---- runs 0..5: the six decisions in CAL; run 6: the found code at the corner's temperature;
*      runs 7..11: the temperature sweeps at the found code and at codes 0, 63, 31, 32 ----
while r < 12
  setplot const
  if r = 6
    let c[0] = code
    let c[1] = 0
    let c[2] = 63
    let c[3] = 31
    let c[4] = 32
  end
  if r < 6
    let n = code
    let mode_cal = 1
  end
  if r = 6
    let n = code
    let mode_cal = 0
  end
  if r > 6
    let n = c[r - 7]
    let mode_cal = 0
  end
  * the code's bits (b5..b0) and CAL, for the sources and the nodesets
  let b = floor(n/1) - 2*floor(n/2)
  let lvl[0] = b
  alterparam pb0=$&b
  let b = floor(n/2) - 2*floor(n/4)
  let lvl[1] = b
  alterparam pb1=$&b
  let b = floor(n/4) - 2*floor(n/8)
  let lvl[2] = b
  alterparam pb2=$&b
  let b = floor(n/8) - 2*floor(n/16)
  let lvl[3] = b
  alterparam pb3=$&b
  let b = floor(n/16) - 2*floor(n/32)
  let lvl[4] = b
  alterparam pb4=$&b
  let b = floor(n/32)
  let lvl[5] = b
  alterparam pb5=$&b
  alterparam pcal=$&mode_cal
  let lvl[6] = mode_cal
  * the start bits: the majority of the run's b4..b0 at the corner's temperature, the run's
  * own bits in the temperature sweeps
  let sb = (lvl[0] + lvl[1] + lvl[2] + lvl[3] + lvl[4]) ge 3
  if r < 7
    alterparam sb0=$&sb
    alterparam sb1=$&sb
    alterparam sb2=$&sb
    alterparam sb3=$&sb
    alterparam sb4=$&sb
    let csend = 5
  else
    let sb = lvl[0]
    alterparam sb0=$&sb
    let sb = lvl[1]
    alterparam sb1=$&sb
    let sb = lvl[2]
    alterparam sb2=$&sb
    let sb = lvl[3]
    alterparam sb3=$&sb
    let sb = lvl[4]
    alterparam sb4=$&sb
    let csend = 0
  end
  * the up-shifted lines' expected levels: S = b5, K_i = b_i XNOR b5, CAL
  let lvl[0] = 1 - abs(lvl[0] - lvl[5])
  let lvl[1] = 1 - abs(lvl[1] - lvl[5])
  let lvl[2] = 1 - abs(lvl[2] - lvl[5])
  let lvl[3] = 1 - abs(lvl[3] - lvl[5])
  let lvl[4] = 1 - abs(lvl[4] - lvl[5])
  reset
  setplot const
  let npts = 0
  * at the corner's temperature the run's point is the end (CS = 5) of a sweep of CS from the
  * start code (21 points, the last counts); the temperature sweeps start from scratch at the
  * run's own code at -40 C and continue from point to point (6 points, each counts)
  if r < 7
    let nwant = 21
    dc vcs 0 5.01 0.25
  else
    let nwant = 6
    dc temp -40 125 33
  end
  * the analysis' own plot: a missing point leaves npts at 0
  let const.npts = length(v(out))
  if npts <> nwant
    echo "ERROR: run $&r (code $&n, CAL $&mode_cal): $&npts of $&nwant operating points reached"
    quit 1
  end
  if first = 1
    * every node that a .nodeset names must exist (D43): ngspice only warns on one that names
    * none, so each is read here from the first point; a missing one fails its let, ns_ok then
    * stays 0 and the bench stops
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
    let ns_c10 = v(xb.sx)
    let const.ns_ok = 1 + 0*(ns_c0 + ns_c1 + ns_c2 + ns_c3 + ns_c4 + ns_c5 + ns_c6 + ns_c7 + ns_c8 + ns_c9 + ns_c10)
    if ns_ok = 0
      echo "ERROR: a .nodeset names a node that does not exist"
      quit 1
    end
    let const.first = 0
  end
  * ---- each point checked as the settled point of its loop: the figures below are vectors
  *      over the run's points (one, or the six temperatures) ----
  if mode_cal = 1
    let errv = v(ainm) - v(ainp)
  else
    let errv = v(out) - v(inp)
  end
  let outv = v(out)
  let fpv = v(xoa.fp)
  let fmv = v(xoa.fm)
  let vddv = v(vdd)
  * the largest distance of an up-shifted line, true or complement, from its code's level
  * (the larger of lqv and d is (lqv + d + |lqv - d|)/2)
  let lqv = abs(v(sh) - vddv*lvl[5])
  let d = abs(v(sh_b) - vddv*(1 - lvl[5]))
  let lqv = (lqv + d + abs(lqv - d))/2
  let d = abs(v(k0h) - vddv*lvl[0])
  let lqv = (lqv + d + abs(lqv - d))/2
  let d = abs(v(k0h_b) - vddv*(1 - lvl[0]))
  let lqv = (lqv + d + abs(lqv - d))/2
  let d = abs(v(k1h) - vddv*lvl[1])
  let lqv = (lqv + d + abs(lqv - d))/2
  let d = abs(v(k1h_b) - vddv*(1 - lvl[1]))
  let lqv = (lqv + d + abs(lqv - d))/2
  let d = abs(v(k2h) - vddv*lvl[2])
  let lqv = (lqv + d + abs(lqv - d))/2
  let d = abs(v(k2h_b) - vddv*(1 - lvl[2]))
  let lqv = (lqv + d + abs(lqv - d))/2
  let d = abs(v(k3h) - vddv*lvl[3])
  let lqv = (lqv + d + abs(lqv - d))/2
  let d = abs(v(k3h_b) - vddv*(1 - lvl[3]))
  let lqv = (lqv + d + abs(lqv - d))/2
  let d = abs(v(k4h) - vddv*lvl[4])
  let lqv = (lqv + d + abs(lqv - d))/2
  let d = abs(v(k4h_b) - vddv*(1 - lvl[4]))
  let lqv = (lqv + d + abs(lqv - d))/2
  let d = abs(v(calh) - vddv*lvl[6])
  let lqv = (lqv + d + abs(lqv - d))/2
  let d = abs(v(calh_b) - vddv*(1 - lvl[6]))
  let lqv = (lqv + d + abs(lqv - d))/2
  let csv = v(cs)
  * the points that count: the sweeps' ends
  if r < 7
    let errv = errv[20]
    let outv = outv[20]
    let fpv = fpv[20]
    let fmv = fmv[20]
    let vddv = vddv[20]
    let lqv = lqv[20]
    let csv = csv[20]
  end
  let offv = (abs(csv - csend) gt 1e-6) or (abs(errv) gt 0.03) or (outv lt 0.3) or (outv gt vddv - 0.3) or (fpv lt 0.2) or (fpv gt 0.8) or (fmv lt 0.2) or (fmv gt 0.8) or (lqv gt 0.1*vddv)
  let errm = errv*1e3
  let lqm = lqv*1e3
  if r < 7
    echo "points of run $&r: code $&n, CAL $&mode_cal, at the corner's temperature"
  else
    echo "points of run $&r: code $&n, CAL $&mode_cal, at -40 -7 26 59 92 125 C"
  end
  echo "  err_mv $&errm"
  echo "  out_v $&outv"
  echo "  fp_v $&fpv"
  echo "  fm_v $&fmv"
  echo "  lines_off_mv $&lqm"
  echo "  off $&offv"
  let const.ckd = ckd + length(offv)
  let const.noff = noff + mean(offv)*length(offv)
  if r < 6
    let const.vdec = errv
  end
  if r = 6
    let const.vos_trim = errv
  end
  if r = 7
    let const.vf = errv
  end
  if r = 8
    let const.v0 = errv
  end
  if r = 9
    let const.v63 = errv
  end
  if r = 10
    let const.v31 = errv
  end
  if r = 11
    let const.v32 = errv
  end
  setplot const
  if noff > 0
    echo "points_checked = $&ckd"
    echo "points_off = $&noff"
    echo "ERROR: run $&r (code $&n, CAL $&mode_cal): an operating point is off its loop"
    quit 1
  end
  * the SAR's rule after a decision: clear the trial bit when CMP = 1, then set the next one
  if r < 6
    echo "decision at bit $&i: code $&code, V(AINM) - V(AINP) = $&vdec V"
    if vdec > 0
      let code = code - p
    end
    if i > 0
      let code = code + p/2
    end
    let i = i - 1
    let p = p/2
  end
  let r = r + 1
end
setplot const
let own = (v31 + v32)/2
let tr0 = v0 - own
let tr63 = v63 - own
let drift_uv_c = (vecmax(vf) - vecmin(vf))/165*1e6
let drift_uv_c_0 = (vecmax(v0) - vecmin(v0))/165*1e6
let drift_uv_c_63 = (vecmax(v63) - vecmin(v63))/165*1e6
let trim_move_mv_0 = (vecmax(tr0) - vecmin(tr0))*1e3
let trim_move_mv_63 = (vecmax(tr63) - vecmin(tr63))*1e3
let drift_uv_c_own = (vecmax(own) - vecmin(own))/165*1e6
let vos_own_cold_mv = own[0]*1e3
let vos_own_hot_mv = own[5]*1e3
let vos_cold_mv = vf[0]*1e3
let vos_hot_mv = vf[5]*1e3
let vos_trim_mv = vos_trim*1e3
let tv = -40 + 33*vector(6)
echo "code = $&code"
echo "vos_trim_mv = $&vos_trim_mv"
echo "vos_cold_mv = $&vos_cold_mv"
echo "vos_hot_mv = $&vos_hot_mv"
echo "drift_uv_c = $&drift_uv_c"
echo "drift_uv_c_0 = $&drift_uv_c_0"
echo "drift_uv_c_63 = $&drift_uv_c_63"
echo "trim_move_mv_0 = $&trim_move_mv_0"
echo "trim_move_mv_63 = $&trim_move_mv_63"
echo "vos_own_cold_mv = $&vos_own_cold_mv"
echo "vos_own_hot_mv = $&vos_own_hot_mv"
echo "drift_uv_c_own = $&drift_uv_c_own"
echo "points_checked = $&ckd"
echo "points_off = $&noff"
* the curves for the datasheet: temperature, vos at the found code, at codes 0 and 63, and the
* untrimmed offset, in V
setplot new
let t_c = const.tv
let vos_found_v = const.vf
let vos_c0_v = const.v0
let vos_c63_v = const.v63
setscale t_c
set wr_singlescale
set wr_vecnames
let vos_own_v = const.own
wrdata drift_curve.txt vos_found_v vos_c0_v vos_c63_v vos_own_v
.endc
.end
