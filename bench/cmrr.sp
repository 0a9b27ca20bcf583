* weld-zero cmrr bench: input common-mode rejection of the shipped amplifier at codes 0, 32, 63
* wz_opamp with wz_cal_sw in normal mode, as in the ac bench: a unity-gain loop OUT -> INM pin ->
* series switch -> AINM, INP from 1.4 V through 1 kOhm, OUT loaded 10 kOhm || 20 pF. The common
* mode vc (1 V AC) is applied to both inputs at once: in series with the INP source (VINS) and in
* series between OUT and the INM pin (VINJ). With open-loop gain A and common-mode gain Acm,
* OUT = -A OUT + Acm vc, so V(OUT)/vc = (Acm/A)/(1 + 1/A): the input-referred common-mode error,
* and CMRR = A/Acm = |vc/V(OUT)| within 1/A. VCM (the reference pin) does not move.
* The code reaches wz_fars_dac as in the ac bench (sources at {vddl} through 1 kOhm into kit
* stdcells, one wz_upshift a line, CAL = 0): code = 32 b5v + 31 blov, so (b5v, blov) = (0, 0),
* (1, 0), (1, 1) give codes 0, 32 and 63, set by alterparam and reset in one deck (the
* up-shifters' nodesets follow the code).
* Prints, in dB (cmrr.NAME):
*   cmrr_dc_db_cN, cmrr_1k_db_cN   at 1 Hz (the DC limit of the small-signal loop) and 1 kHz,
*                                  for N = 0, 32, 63
*   cmrr_dc_hi_db_cN, cmrr_dc_lo_db_cN  DC (the slope of DC sweeps) at the ends of the stated
*                                  input range, 1.8 and 0.4 V (D41)
*   cmrr_dc_14_db, cmrr_dc_hi_db, cmrr_dc_lo_db   the worst code at 1.4, 1.8 and 0.4 V
*   cmrr_dc_db                     the worst of those three: the row (D34)
*   cmrr_1k_db                     the worst (smallest) over the three codes at 1 kHz, 1.4 V
*   cmrr_dc_db_c32, cmrr_1k_db_c32 beside them: code 32, the trim's centre
.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_opamp_out.sp
.include cells/wz_bias.sp
.include cells/wz_cal_sw.sp
.include cells/wz_fars_dac.sp
.include cells/wz_upshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the code (alterparam in the control section): b5 = b5v, b4..b0 = blov
.param b5v=1 blov=0
* K_i = b_i XNOR b5 as a number, for the up-shifters' nodesets
.param kv={1 - abs(b5v - blov)}

VDD vdd 0 {vdd}
* bias
XB vdd 0 vbp vbpc vbnc vbn wz_bias
* VCM: 1.4 V through 1 kOhm with 1 nF (D4)
VCMS vcms 0 1.4
RVCM vcms vcm 1k
CVCM vcm 0 1n
* INP from 1.4 V through 1 kOhm
VINS vins 0 dc 1.4 ac 1
RINS vins inp 1k
* ---- trim and half-step gates from the shipped interface, as in wz_top: wz_fars_dac at code 32
*      (b5 = 1, b4..b0 = 0) with CAL = 0. Sources at VDDL through 1 kOhm into kit stdcells on
*      VDDL make the lines as the SAR would (D10, D14): S = b5 through sg13g2_buf_1, K_i = b_i
*      XNOR b5 (sg13g2_xnor2_1, here 0) then sg13g2_buf_1, CAL = 0 through sg13g2_buf_1; one
*      wz_upshift a line into wz_fars_dac (OUTP = TRP, OUTM = TRM, HP, HM; with CAL = 0,
*      HP = HM = T33) ----
VDDL VDDL 0 dc {vddl}
VB5  B5_D 0 dc {b5v*vddl}
VBLO BLO_D 0 dc {blov*vddl}
RB5  B5_D B5 1k
RB0  BLO_D B0 1k
RB1  BLO_D B1 1k
RB2  BLO_D B2 1k
RB3  BLO_D B3 1k
RB4  BLO_D B4 1k
* CAL = 0 from its own source, apart from the code's
VCAL CAL_D 0 dc 0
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
* calibration switches and network
XSW vdd 0 CALH CALH_B inp inmpin vcm out ainp ainm wz_cal_sw
* estimated wire loads on the op-amp inputs
XCWP ainp 0 cparasitic c=100f
XCWM ainm 0 cparasitic c=100f
* the op-amp
XOA vdd 0 ainp ainm out TRP TRM HP HM vbp vbpc vbnc vbn wz_opamp
* load
RL out 0 10k
CL out 0 20p
* the common mode on the INM side: in series between OUT and the INM pin (0 V DC, 1 V AC)
VINJ inmpin out dc 0 ac 1

* rshunt: as in the ac bench (the calibration network's island needs a DC path in normal mode)
.options rshunt=1e10
* operating point (D25): the up-shifters' latches at the code (IN = S for XusS, K_i for the
* others, 0 for XusCAL: A = VDD (1 - IN), AB = VDD IN), the started bias, and the amplifier's own
* nodes as in the ac bench (the loop holds them at 110 dB, so Newton needs them near their values)
.nodeset v(xuss.a)={vdd*(1-b5v)} v(xuss.ab)={vdd*b5v} v(sh)={vdd*b5v} v(sh_b)={vdd*(1-b5v)}
.nodeset v(xusk0.a)={vdd*(1-kv)} v(xusk0.ab)={vdd*kv} v(k0h)={vdd*kv} v(k0h_b)={vdd*(1-kv)}
.nodeset v(xusk1.a)={vdd*(1-kv)} v(xusk1.ab)={vdd*kv} v(k1h)={vdd*kv} v(k1h_b)={vdd*(1-kv)}
.nodeset v(xusk2.a)={vdd*(1-kv)} v(xusk2.ab)={vdd*kv} v(k2h)={vdd*kv} v(k2h_b)={vdd*(1-kv)}
.nodeset v(xusk3.a)={vdd*(1-kv)} v(xusk3.ab)={vdd*kv} v(k3h)={vdd*kv} v(k3h_b)={vdd*(1-kv)}
.nodeset v(xusk4.a)={vdd*(1-kv)} v(xusk4.ab)={vdd*kv} v(k4h)={vdd*kv} v(k4h_b)={vdd*(1-kv)}
.nodeset v(xuscal.a)={vdd} v(xuscal.ab)=0 v(calh)=0 v(calh_b)={vdd}
* the stdcells' outputs at VDDL: S = b5, K_i = b_i XNOR b5, CAL = 0
.nodeset v(s)={vddl*b5v} v(k0)={vddl*kv} v(k1)={vddl*kv} v(k2)={vddl*kv} v(k3)={vddl*kv} v(k4)={vddl*kv} v(cal)=0
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.1} v(xb.pg)={vdd-0.9} v(xb.sx)=0
* (X and D1 sit inside the op-amp's output-side leaf once it is split: their names follow it)
.nodeset v(out)=1.4 v(xoa.xout.x)=0.9 v(xoa.xout.d1)={vdd-1.1} v(xoa.fp)=0.38 v(xoa.fm)=0.38
* the XNOR stage ahead of each K buffer (K_i = b_i XNOR b5): with every node of the stdcell
* starting at 0 V, the operating point at code 63 (all inputs high) missed Newton's 100 iterations
* and went to gmin stepping, about 1,900 iterations against 40 (tt; doc/design_notes.rst, 'Operating
* points by Newton, not gmin stepping')
.nodeset v(k0_a)={vddl*kv} v(k1_a)={vddl*kv} v(k2_a)={vddl*kv} v(k3_a)={vddl*kv} v(k4_a)={vddl*kv}
* the core's tail loop, as in bench/range.sp (R and TAIL at the inputs' 1.4 V plus 0.8 V): without
* them codes 0 and 32 went to gmin stepping too
.nodeset v(xoa.xcore.vt)={vdd-1.08} v(xoa.xcore.pd)={vdd-1.09} v(xoa.xcore.r)=2.2 v(xoa.xcore.tail)=2.2 v(xoa.xcore.nr)=0.9 v(xoa.xcore.dr)=0.68

.control
set num_threads=1
* the worst code's figures, kept as shell variables (each analysis makes a plot of its own)
set wdc = 1e9
set w1k = 1e9
set whi = 1e9
set wlo = 1e9
foreach code 0 32 63
  if $code = 0
    alterparam b5v=0
    alterparam blov=0
  end
  if $code = 32
    alterparam b5v=1
    alterparam blov=0
  end
  if $code = 63
    alterparam b5v=1
    alterparam blov=1
  end
  reset
  op
  * every node that a .nodeset names must exist (D43): ngspice only warns on one that names
  * none, so each is read here from the operating point; a missing one fails its let, ns_ok
  * then stays 0 and the bench stops
  let ns_ok = 0
  let ns_c0 = v(xuss.a) + v(xuss.ab) + v(sh) + v(sh_b) + v(xusk0.a) + v(xusk0.ab)
  let ns_c1 = v(k0h) + v(k0h_b) + v(xusk1.a) + v(xusk1.ab) + v(k1h) + v(k1h_b)
  let ns_c2 = v(xusk2.a) + v(xusk2.ab) + v(k2h) + v(k2h_b) + v(xusk3.a) + v(xusk3.ab)
  let ns_c3 = v(k3h) + v(k3h_b) + v(xusk4.a) + v(xusk4.ab) + v(k4h) + v(k4h_b)
  let ns_c4 = v(xuscal.a) + v(xuscal.ab) + v(calh) + v(calh_b) + v(s) + v(k0)
  let ns_c5 = v(k1) + v(k2) + v(k3) + v(k4) + v(cal) + v(vbn)
  let ns_c6 = v(vbp) + v(xb.pg) + v(xb.sx) + v(out) + v(xoa.xout.x) + v(xoa.xout.d1)
  let ns_c7 = v(xoa.fp) + v(xoa.fm) + v(xoa.xcore.vt) + v(xoa.xcore.pd) + v(xoa.xcore.r) + v(xoa.xcore.tail)
  let ns_c8 = v(xoa.xcore.nr) + v(xoa.xcore.dr) + v(k0_a) + v(k1_a) + v(k2_a) + v(k3_a)
  let ns_c9 = v(k4_a)
  let ns_ok = 1 + 0*(ns_c0 + ns_c1 + ns_c2 + ns_c3 + ns_c4 + ns_c5 + ns_c6 + ns_c7 + ns_c8 + ns_c9)
  if ns_ok = 0
    echo "ERROR: a .nodeset names a node that does not exist"
    quit 1
  end
  let vtrd = (v(trp) - v(trm))*1000
  let vsys = (v(out) - v(inp))*1000
  echo "info: code $code: V(OUT) - V(INP) = $&vsys mV, V(TRP) - V(TRM) = $&vtrd mV, CALH = $&v(calh) V"
  ac dec 10 1 10k
  let e = abs(v(out))
  meas ac edc find e at=1
  meas ac e1k find e at=1k
  let cmdc = -20*log10(edc)
  let cm1k = -20*log10(e1k)
  echo "cmrr_dc_db_c$code = $&cmdc"
  echo "cmrr_1k_db_c$code = $&cm1k"
  let prev = $wdc
  if cmdc lt prev
    set wdc = "$&cmdc"
  end
  let prev = $w1k
  if cm1k lt prev
    set w1k = "$&cm1k"
  end
  * DC rejection at both ends of the stated input range, 0.4 and 1.8 V (D41, doc/datasheet.md):
  * the follower's vos = V(OUT) - V(INP) from DC sweeps of VINS that start at 1.4 V and walk
  * out by continuation, the slope over +/-50 mV about each end
  dc vins 1.4 1.85 0.05
  let vq = v(out) - v(inp)
  if length(vq) <> 10
    echo "ERROR: the upward DC sweep stopped early"
    quit 1
  end
  let shi = abs(vq[9] - vq[7])/0.1
  let cmhi = -20*log10(shi + 1e-12)
  echo "cmrr_dc_hi_db_c$code = $&cmhi"
  set vhi = "$&cmhi"
  dc vins 1.4 0.35 -0.05
  let vq = v(out) - v(inp)
  if length(vq) <> 22
    echo "ERROR: the downward DC sweep stopped early"
    quit 1
  end
  let slo = abs(vq[19] - vq[21])/0.1
  let cmlo = -20*log10(slo + 1e-12)
  echo "cmrr_dc_lo_db_c$code = $&cmlo"
  set vlo = "$&cmlo"
  let prev = $whi
  let cur = $vhi
  if cur lt prev
    set whi = "$vhi"
  end
  let prev = $wlo
  let cur = $vlo
  if cur lt prev
    set wlo = "$vlo"
  end
end
echo "cmrr_dc_14_db = $wdc"
echo "cmrr_dc_hi_db = $whi"
echo "cmrr_dc_lo_db = $wlo"
* the row's figure: the worst code at 1.4 V and at both ends of the range
let w3 = vector(3)
let w3[0] = $wdc
let w3[1] = $whi
let w3[2] = $wlo
let cmrr_dc_db = vecmin(w3)
echo "cmrr_dc_db = $&cmrr_dc_db"
echo "cmrr_1k_db = $w1k"
.endc
.end
