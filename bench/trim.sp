weld-zero trim bench: input-referred trim of the op-amp over all 64 codes of the FARS-DAC
* wz_opamp (with wz_opamp_core and wz_bias) as a follower, INM tied to OUT, INP from 1.4 V
* through 1 kOhm, OUT loaded 10 kOhm || 20 pF. The code reaches the DAC as in wz_top: a source at
* the corner's VDDL through 1 kOhm into a kit stdcell buffer (sg13g2_buf_1 on VDDL, D10), then
* one wz_upshift a line (S, K0..K4, CAL) into wz_fars_dac, whose OUTP/OUTM drive TRP/TRM and
* HP/HM the half-step pair. CAL = 0, so HP = HM = T33 and the half-step pair adds nothing.
* The bench's code table makes S = b5 and K_i = b_i XNOR b5 for code n = b[5:0].
* One DC sweep of a control voltage SW walks the code through every state (continuation, D25, as
* bench/psrr.sp does; no transient, D38), with the supplies and VCM up throughout: code n at
* SW = n, 0..63, one point a code. Its first point (code 0) is an operating point by Newton from
* the nodesets of code 0 below; each later point's Newton starts from the code before it, so
* each up-shifter's latch is carried through its flip by the sweep's own continuation.
* t(n) = V(OUT) - V(INP) at SW = n, a settled point by construction; the settling after a code
* change is the cal bench's figure (settle_bound_uv_*).
* Figures (trim.NAME), sign chain D2 (code up -> trim up):
*   range_mv     min(t(63) - mid, mid - t(0)), mid = (t(31) + t(32))/2; a reversed trim is
*                negative
*   monotonic    1 only if every step t(n+1) - t(n) > 0, else 0
*   lsb_mv       mean step (t(63) - t(0))/63;  lsb_min_mv, lsb_max_mv: smallest, largest step
*   mid_mv       mid, the op-amp's offset with the trim at its centre (systematic, no mismatch)
*   gm_ratio     (t(63) - t(0)) / (Vd(63) - Vd(0)), Vd = V(TRP) - V(TRM): the trim pair's Gm over
*                the input pair's gm (doc/interfaces.rst: 0.0444 nominal)
*   logic_ok     1 when every up-shifter output sits within 5 % of a rail at every code, else 0

.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_opamp_out.sp
.include cells/wz_bias.sp
.include cells/wz_fars_dac.sp
.include cells/wz_upshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vddc = {vdd}
.csparam vddlc = {vddl}

* KLU, ngspice's other sparse solver, and 1 TOhm on every node. The 1 TOhm came in when the sweep
* started from every source at 0 V, where the up-shifters' MIM-coupled latch nodes had no DC path
* (without it the first point fell back to ngspice's transient op); it stays so that the figures
* stay those of that deck (1 TOhm gave the same range to the printed digit as the transient bench
* before it, 14.5922 mV at tt, extracted leaves; 10 GOhm moved it to 14.6009 mV). KLU against the
* default solver: doc/design_notes.rst "dac and trim benches by one DC sweep"
.options klu rshunt=1e12
* ---- the stimulus: every code line is a function of one swept control voltage SW (a DC sweep
*      0..63 in steps of 1, 64 points, one a code). Between two integers each line is the
*      straight line from one code's level to the next, but the sweep puts no point there: at
*      tt, 20 points a code took 6,191 iterations, 2 a code 7,134 and one a code 2,799. One
*      point a code still falls to gmin stepping 9 times at ss_cold (at code changes below 32;
*      none at tt and ff_hot); 20 points a code fell 2 times at ss_cold and 3 at ff_hot
*      (doc/design_notes.rst "dac and trim benches by one DC sweep") ----
VSW sw 0 dc 0
* the supplies at the corner's levels throughout
VDD  VDD  0 dc {vdd}
VDDL VDDL 0 dc {vddl}
* VCM, the DAC string's reference: 1.4 V through 1 kOhm with 1 nF (D4); the input 1.4 V through
* 1 kOhm follows VCM's source
VCMSRC VCMS 0 dc 1.4
RVCM VCMS VCM 1k
CVCM VCM 0 1n
* ---- the code: n(SW) = SW; bit i of n between two states is the straight line
*      from bit i of floor(n) to bit i of floor(n) + 1, so that each line is continuous in SW;
*      each bit follows VDDL and reaches its stdcell through 1 kOhm. Kit stdcells on VDDL make
*      the lines as the SAR would: S = b5 through sg13g2_buf_1, K_i = b_i XNOR b5
*      (sg13g2_xnor2_1) then sg13g2_buf_1, CAL = 0 through sg13g2_buf_1 (D10) ----
.func bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func code(x) {min(max(x, 0), 63)}
.func line(x, w) {bit(floor(code(x)), w) + (code(x) - floor(code(x)))*(bit(floor(code(x)) + 1, w) - bit(floor(code(x)), w))}
BB0 B0_D 0 V = v(VDDL)*line(v(sw), 1)
BB1 B1_D 0 V = v(VDDL)*line(v(sw), 2)
BB2 B2_D 0 V = v(VDDL)*line(v(sw), 4)
BB3 B3_D 0 V = v(VDDL)*line(v(sw), 8)
BB4 B4_D 0 V = v(VDDL)*line(v(sw), 16)
BB5 B5_D 0 V = v(VDDL)*line(v(sw), 32)
VCAL CAL_D 0 dc 0
RB0 B0_D B0 1k
RB1 B1_D B1 1k
RB2 B2_D B2 1k
RB3 B3_D B3 1k
RB4 B4_D B4 1k
RB5 B5_D B5 1k
RCAL CAL_D CAL_A 1k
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

* ---- up-shifters, one a line ----
XusS   VDD 0 VDDL S   SH   SH_B   wz_upshift
XusK0  VDD 0 VDDL K0  K0H  K0H_B  wz_upshift
XusK1  VDD 0 VDDL K1  K1H  K1H_B  wz_upshift
XusK2  VDD 0 VDDL K2  K2H  K2H_B  wz_upshift
XusK3  VDD 0 VDDL K3  K3H  K3H_B  wz_upshift
XusK4  VDD 0 VDDL K4  K4H  K4H_B  wz_upshift
XusCAL VDD 0 VDDL CAL CALH CALH_B wz_upshift

* ---- DAC, bias, op-amp as a follower ----
Xdac VDD 0 VCM SH SH_B K0H K1H K2H K3H K4H K0H_B K1H_B K2H_B K3H_B K4H_B CALH CALH_B
+ TRP TRM HP HM wz_fars_dac
Xbias VDD 0 VBP VBPC VBNC VBN wz_bias
BINS INS 0 V = v(VCMS)
RINS INS INP 1k
Xamp VDD 0 INP OUT OUT TRP TRM HP HM VBP VBPC VBNC VBN wz_opamp
RL OUT 0 10k
CL OUT 0 20p

* ---- estimated wire loads, as in wz_top ----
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

* ---- the first point, code 0 (S low, every K high, CAL low), an operating point by Newton from
*      these nodesets: the up-shifters' latch and inner nodes (the latch's A and AB, the lv input
*      inverters' INR and INB) and outputs, the stdcell buffers' outputs, the XNOR outputs
*      K0_A..K4_A, the bias (as bench/psrr.sp), the op-amp's OUT, X, D1, FP and FM (as
*      bench/ac.sp) and the core's tail loop (as bench/range.sp, here at a 1.4 V input). Every
*      node named is a net of the schematic that keeps its name through extraction (D43);
*      ngspice only warns on a nodeset that names no node, so the control section reads every
*      one of them after the sweep, which is an error (and a void run) when one is missing ----
.nodeset v(xuss.a)={vdd} v(xuss.ab)=0 v(sh)=0 v(sh_b)={vdd} v(xuss.inr)=0 v(xuss.inb)={vddl}
.nodeset v(xusk0.a)=0 v(xusk0.ab)={vdd} v(k0h)={vdd} v(k0h_b)=0 v(xusk0.inr)={vddl} v(xusk0.inb)=0
.nodeset v(xusk1.a)=0 v(xusk1.ab)={vdd} v(k1h)={vdd} v(k1h_b)=0 v(xusk1.inr)={vddl} v(xusk1.inb)=0
.nodeset v(xusk2.a)=0 v(xusk2.ab)={vdd} v(k2h)={vdd} v(k2h_b)=0 v(xusk2.inr)={vddl} v(xusk2.inb)=0
.nodeset v(xusk3.a)=0 v(xusk3.ab)={vdd} v(k3h)={vdd} v(k3h_b)=0 v(xusk3.inr)={vddl} v(xusk3.inb)=0
.nodeset v(xusk4.a)=0 v(xusk4.ab)={vdd} v(k4h)={vdd} v(k4h_b)=0 v(xusk4.inr)={vddl} v(xusk4.inb)=0
.nodeset v(xuscal.a)={vdd} v(xuscal.ab)=0 v(calh)=0 v(calh_b)={vdd} v(xuscal.inr)=0 v(xuscal.inb)={vddl}
.nodeset v(s)=0 v(k0)={vddl} v(k1)={vddl} v(k2)={vddl} v(k3)={vddl} v(k4)={vddl} v(cal)=0
.nodeset v(k0_a)={vddl} v(k1_a)={vddl} v(k2_a)={vddl} v(k3_a)={vddl} v(k4_a)={vddl}
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.1} v(vbpc)={vdd-1.52} v(vbnc)=1.21
.nodeset v(xbias.pg)={vdd-0.9} v(xbias.sx)=0 v(xbias.sb)={vdd-0.11}
.nodeset v(out)=1.4 v(xamp.xout.x)=0.9 v(xamp.xout.d1)={vdd-1.1} v(xamp.fp)=0.38 v(xamp.fm)=0.38
.nodeset v(xamp.xcore.vt)={vdd-1.08} v(xamp.xcore.pd)={vdd-1.09} v(xamp.xcore.r)=2.2
+ v(xamp.xcore.tail)=2.2 v(xamp.xcore.nr)=0.9 v(xamp.xcore.dr)=0.68

.control
set num_threads=1
let t = vector(64)
let vd = vector(64)
let logic_bad = 0
let n = 0
let mono = 1
let mid = 0
let up = 0
let dn = 0
let range = 0
let lines = vector(14)
let ln = 0
let mx = 0
let l_sh = 0
let l_shb = 0
let l_k0 = 0
let l_k0b = 0
let l_k1 = 0
let l_k1b = 0
let l_k2 = 0
let l_k2b = 0
let l_k3 = 0
let l_k3b = 0
let l_k4 = 0
let l_k4b = 0
let l_cal = 0
let l_calb = 0
dc vsw 0 63.5 1
if length(v(sw)) <> 64
  echo "ERROR: the DC sweep stopped early"
  quit 1
end
* the sweep's control at code 63's state must be that integer (a check of the indexing)
let swchk = v(sw)[63] - 63
if abs(swchk) > 1e-6
  echo "ERROR: the sweep's points do not fall on the states"
  quit 1
end
* every node that a .nodeset names must exist (D43): ngspice only warns on one that names none,
* so each is read here from the sweep; a missing one fails its let, and ns_ok stays 0
let ns_ok = 0
let ns_c0 = v(xuss.a) + v(xuss.ab) + v(sh) + v(sh_b) + v(xuss.inr) + v(xuss.inb)
let ns_c1 = v(xusk0.a) + v(xusk0.ab) + v(k0h) + v(k0h_b) + v(xusk0.inr) + v(xusk0.inb)
let ns_c2 = v(xusk1.a) + v(xusk1.ab) + v(k1h) + v(k1h_b) + v(xusk1.inr) + v(xusk1.inb)
let ns_c3 = v(xusk2.a) + v(xusk2.ab) + v(k2h) + v(k2h_b) + v(xusk2.inr) + v(xusk2.inb)
let ns_c4 = v(xusk3.a) + v(xusk3.ab) + v(k3h) + v(k3h_b) + v(xusk3.inr) + v(xusk3.inb)
let ns_c5 = v(xusk4.a) + v(xusk4.ab) + v(k4h) + v(k4h_b) + v(xusk4.inr) + v(xusk4.inb)
let ns_c6 = v(xuscal.a) + v(xuscal.ab) + v(calh) + v(calh_b) + v(xuscal.inr) + v(xuscal.inb)
let ns_c7 = v(s) + v(k0) + v(k1) + v(k2) + v(k3) + v(k4) + v(cal)
let ns_c8 = v(k0_a) + v(k1_a) + v(k2_a) + v(k3_a) + v(k4_a)
let ns_c9 = v(vbn) + v(vbp) + v(vbpc) + v(vbnc) + v(xbias.pg) + v(xbias.sx) + v(xbias.sb)
let ns_c10 = v(out) + v(xamp.xout.x) + v(xamp.xout.d1) + v(xamp.fp) + v(xamp.fm)
let ns_c11 = v(xamp.xcore.vt) + v(xamp.xcore.pd) + v(xamp.xcore.r) + v(xamp.xcore.tail)
let ns_c12 = v(xamp.xcore.nr) + v(xamp.xcore.dr)
let ns_ok = 1 + 0*(ns_c0[0] + ns_c1[0] + ns_c2[0] + ns_c3[0] + ns_c4[0] + ns_c5[0] + ns_c6[0])
let ns_ok = ns_ok + 0*(ns_c7[0] + ns_c8[0] + ns_c9[0] + ns_c10[0] + ns_c11[0] + ns_c12[0])
if ns_ok = 0
  echo "ERROR: a .nodeset names a node that does not exist"
  quit 1
end
* the sweep's vectors that the figures use, copied into the constants plot (made there below
* .control), where the loop below looks them up: in the sweep's plot, which holds a vector for
* every node of the extracted circuits, that loop took 8.7 s of CPU at tt, as long as the sweep
let t = v(out) - v(inp)
let vd = v(trp) - v(trm)
let l_sh = v(sh)
let l_shb = v(sh_b)
let l_k0 = v(k0h)
let l_k0b = v(k0h_b)
let l_k1 = v(k1h)
let l_k1b = v(k1h_b)
let l_k2 = v(k2h)
let l_k2b = v(k2h_b)
let l_k3 = v(k3h)
let l_k3b = v(k3h_b)
let l_k4 = v(k4h)
let l_k4b = v(k4h_b)
let l_cal = v(calh)
let l_calb = v(calh_b)
setplot const
* per code: t(n) and vd(n) at its point; every VDD-level line must sit within 5 % of a rail
while n < 64
  let lines[0] = l_sh[n]
  let lines[1] = l_shb[n]
  let lines[2] = l_k0[n]
  let lines[3] = l_k0b[n]
  let lines[4] = l_k1[n]
  let lines[5] = l_k1b[n]
  let lines[6] = l_k2[n]
  let lines[7] = l_k2b[n]
  let lines[8] = l_k3[n]
  let lines[9] = l_k3b[n]
  let lines[10] = l_k4[n]
  let lines[11] = l_k4b[n]
  let lines[12] = l_cal[n]
  let lines[13] = l_calb[n]
  let ln = 0
  while ln < 14
    let mx = lines[ln]
    if abs(mx) > 0.05*vddc & abs(vddc - mx) > 0.05*vddc
      let logic_bad = logic_bad + 1
    end
    let ln = ln + 1
  end
  let n = n + 1
end
let steps = vector(63)
let n = 0
while n < 63
  let steps[n] = t[n+1] - t[n]
  if steps[n] <= 0
    let mono = 0
  end
  let n = n + 1
end
let mid = (t[31] + t[32])/2
let up = t[63] - mid
let dn = mid - t[0]
let range = up
if dn < up
  let range = dn
end
let range_mv = range*1e3
let lsb_mv = (t[63] - t[0])/63*1e3
let lsb_min_mv = vecmin(steps)*1e3
let lsb_max_mv = vecmax(steps)*1e3
let mid_mv = mid*1e3
let gm_ratio = (t[63] - t[0])/(vd[63] - vd[0])
let logic_ok = 1
if logic_bad > 0
  let logic_ok = 0
end
echo "range_mv = $&range_mv"
echo "monotonic = $&mono"
echo "lsb_mv = $&lsb_mv"
echo "lsb_min_mv = $&lsb_min_mv"
echo "lsb_max_mv = $&lsb_max_mv"
echo "mid_mv = $&mid_mv"
echo "gm_ratio = $&gm_ratio"
echo "logic_ok = $&logic_ok"
* ---- the curve for the datasheet and `make dac-linearity` (doc/gen/datasheet_plots.py,
*      doc/gen/dac_linearity.py), written into the run folder after every figure is printed:
*      code n, t(n) and Vd(n), in V, one line a code ----
setplot new
let code = vector(64)
let trim_v = const.t
let vd_v = const.vd
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim_curve.txt trim_v vd_v
.endc
.end
