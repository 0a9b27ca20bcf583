weld-zero trim bench: input-referred trim of the op-amp over all 64 codes of the FARS-DAC
* wz_opamp (with wz_opamp_core and wz_bias) as a follower, INM tied to OUT, INP from 1.4 V
* through 1 kOhm, OUT loaded 10 kOhm || 20 pF. The code reaches the DAC as in wz_top: a source at
* the corner's VDDL through 1 kOhm into a kit stdcell buffer (sg13g2_buf_1 on VDDL, D10), then
* one wz_upshift a line (S, K0..K4, CAL) into wz_fars_dac, whose OUTP/OUTM drive TRP/TRM and
* HP/HM the half-step pair. CAL = 0, so HP = HM = T33 and the half-step pair adds nothing.
* The bench's code table makes S = b5 and K_i = b_i XNOR b5 for code n = b[5:0].
* One DC sweep of a control voltage SW walks the supplies and then the code through every state
* (continuation, D25, as bench/psrr.sp does; no transient, D38): SW = 0 everything at 0 V, 1 VDDL
* up, 2 VDD and VCM's source up with code 0, then code n at SW = 2 + n up to 65 (code 63); between
* two states each line moves linearly, so each up-shifter's latch is carried through its flip by
* the sweep's own continuation. t(n) = V(OUT) - V(INP) at SW = 2 + n, a settled point by
* construction; the settling after a code change is the cal bench's figure (settle_bound_uv_*).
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

* KLU, ngspice's other sparse solver, and 1 TOhm on every node: with every source at 0 V (SW = 0)
* the up-shifters' MIM-coupled latch nodes have no DC path, and without rshunt the first point
* fell back to ngspice's transient op (tt, 30 s of the run's 80). 1 TOhm gives the same range to
* the printed digit as the transient bench before it (14.5922 mV at tt, extracted leaves); 10 GOhm
* moved it to 14.6009 mV. At tt the run took 36 s of CPU against 49 s with the default solver
* (runs of 19ed300's circuits, doc/design_notes.rst "CI cost after step 5a")
.options klu rshunt=1e12
* ---- the stimulus: every supply and code line is a function of one swept control voltage SW
*      (a DC sweep 0..65.02 in steps of 0.05, 1301 points, each state at an integer of SW) ----
VSW sw 0 dc 0
* the supplies: VDDL up from SW 0 to 1, then VDD and VCM's source from 1 to 2 (VDDL ahead of VDD,
* as in the cal bench); the input 1.4 V through 1 kOhm follows VCM's source
BVDD  VDD  0 V = {vdd}*min(max(v(sw) - 1, 0), 1)
BVDDL VDDL 0 V = {vddl}*min(max(v(sw), 0), 1)
* VCM, the DAC string's reference: 1.4 V through 1 kOhm with 1 nF (D4)
BVCMS VCMS 0 V = 1.4*min(max(v(sw) - 1, 0), 1)
RVCM VCMS VCM 1k
CVCM VCM 0 1n
* ---- the code: n(SW) = SW - 2 from SW = 2; bit i of n between two states is the straight line
*      from bit i of floor(n) to bit i of floor(n) + 1, so that each line is continuous in SW;
*      each bit follows VDDL and reaches its stdcell through 1 kOhm. Kit stdcells on VDDL make
*      the lines as the SAR would: S = b5 through sg13g2_buf_1, K_i = b_i XNOR b5
*      (sg13g2_xnor2_1) then sg13g2_buf_1, CAL = 0 through sg13g2_buf_1 (D10) ----
.func bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func code(x) {min(max(x - 2, 0), 63)}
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
dc vsw 0 65.02 0.05
let vt = v(out) - v(inp)
let vdt = v(trp) - v(trm)
if length(vt) <> 1301
  echo "ERROR: the DC sweep stopped early"
  quit 1
end
* the sweep's control at code 63's state must be that integer (a check of the indexing)
let swchk = v(sw)[20*65] - 65
if abs(swchk) > 1e-6
  echo "ERROR: the sweep's points do not fall on the states"
  quit 1
end
* the supplies at code 0's state, as read (a check of the functions)
let vdd_st = v(vdd)[40]
if abs(vdd_st - vddc) > 1e-6
  echo "ERROR: VDD is not the corner's at the codes' states"
  quit 1
end
* per code: t(n) and vd(n) at its state; every VDD-level line must sit within 5 % of a rail
let lines = vector(14)
while n < 64
  let ix = 20*(n + 2)
  let t[n] = vt[ix]
  let vd[n] = vdt[ix]
  let lines[0] = v(sh)[ix]
  let lines[1] = v(sh_b)[ix]
  let lines[2] = v(k0h)[ix]
  let lines[3] = v(k0h_b)[ix]
  let lines[4] = v(k1h)[ix]
  let lines[5] = v(k1h_b)[ix]
  let lines[6] = v(k2h)[ix]
  let lines[7] = v(k2h_b)[ix]
  let lines[8] = v(k3h)[ix]
  let lines[9] = v(k3h_b)[ix]
  let lines[10] = v(k4h)[ix]
  let lines[11] = v(k4h_b)[ix]
  let lines[12] = v(calh)[ix]
  let lines[13] = v(calh_b)[ix]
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
