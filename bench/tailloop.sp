weld-zero tailloop bench: the core's tail loop, step response of its one high-impedance node VT
* The op-amp as in bench/ac.sp (wz_cal_sw in normal mode, the follower closed through the INM pin,
* INP at 1.4 V through 1 kOhm, OUT 10 kOhm || 20 pF, wz_fars_dac at code 32 with CAL = 0 from
* kit stdcells and up-shifters, the bias from wz_bias). A bench-only probe steps a small current
* into VT, the tail loop's dominant node (the tail's and the replica's gates, about 13 pF): a pulse
* source with 1 ns edges through 10 MOhm, 0.1 uA against the loop's tens of uA, so the response
* is small-signal. The loop (MR -> MIR -> MD1/MD2 -> MPD/MPE -> VT) has two diode nodes besides
* VT; a phase margin under about 60 deg shows as overshoot of V(VT) after the step. VT is a net of
* the schematic that keeps its name through extraction (the core's track VT, doc/interfaces.rst).
* Prints (tailloop.NAME):
*   dvt_mv        V(VT) 28 us after the step less just before it (the loop's closed-loop
*                 transimpedance times 0.1 uA)
*   overshoot_pct largest excursion of V(VT) past its final value, in % of dvt_mv (0 when none)
*   settle_us     time after the step until V(VT) stays within 2 % of dvt_mv of its final value
* Outside CI: bench/crossings.toml, `make tailloop`.
.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_opamp_out.sp
.include cells/wz_bias.sp
.include cells/wz_cal_sw.sp
.include cells/wz_fars_dac.sp
.include cells/wz_upshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDD vdd 0 {vdd}
* bias
XB vdd 0 vbp vbpc vbnc vbn wz_bias
* VCM: 1.4 V through 1 kOhm with 1 nF (D4)
VCMS vcms 0 1.4
RVCM vcms vcm 1k
CVCM vcm 0 1n
* INP from 1.4 V through 1 kOhm
VINS vins 0 1.4
RINS vins inp 1k
* ---- trim and half-step gates from the shipped interface, as in wz_top: wz_fars_dac at code 32
*      (b5 = 1, b4..b0 = 0) with CAL = 0. Sources at VDDL through 1 kOhm into kit stdcells on
*      VDDL make the lines as the SAR would (D10, D14): S = b5 through sg13g2_buf_1, K_i = b_i
*      XNOR b5 (sg13g2_xnor2_1, here 0) then sg13g2_buf_1, CAL = 0 through sg13g2_buf_1; one
*      wz_upshift a line into wz_fars_dac (OUTP = TRP, OUTM = TRM, HP, HM; with CAL = 0,
*      HP = HM = T33) ----
VDDL VDDL 0 dc {vddl}
VB5  B5_D 0 dc {vddl}
VBLO BLO_D 0 dc 0
RB5  B5_D B5 1k
RB0  BLO_D B0 1k
RB1  BLO_D B1 1k
RB2  BLO_D B2 1k
RB3  BLO_D B3 1k
RB4  BLO_D B4 1k
RBC  BLO_D CAL_A 1k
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
* the follower's feedback, as in bench/ac.sp (a 0 V source where that bench breaks the loop)
VINJ inmpin out dc 0

* rshunt (10 GOhm to ground on every node) gives the calibration network, an island cut at both
* ends in normal mode, a DC path: without it the operating point with the DAC and its up-shifters
* failed at tt, and with 1 TOhm (as in the thd bench) at ss_cold; 10 GOhm is over 1000 times the
* highest node resistance here (about 5 MOhm at X, from the gain) and draws under 0.4 nA a node
.options rshunt=1e10
* operating point: the up-shifters' latches and the bias core are bistable, so the solver is told
* their states at code 32 (S = 1, K = 0, CAL = 0) and the started bias (as the startup bench does)
.nodeset v(xuss.a)=0 v(xuss.ab)={vdd} v(sh)={vdd} v(sh_b)=0 v(s)={vddl}
.nodeset v(xusk0.a)={vdd} v(xusk0.ab)=0 v(k0h)=0 v(k0h_b)={vdd} v(k0)=0
.nodeset v(xusk1.a)={vdd} v(xusk1.ab)=0 v(k1h)=0 v(k1h_b)={vdd} v(k1)=0
.nodeset v(xusk2.a)={vdd} v(xusk2.ab)=0 v(k2h)=0 v(k2h_b)={vdd} v(k2)=0
.nodeset v(xusk3.a)={vdd} v(xusk3.ab)=0 v(k3h)=0 v(k3h_b)={vdd} v(k3)=0
.nodeset v(xusk4.a)={vdd} v(xusk4.ab)=0 v(k4h)=0 v(k4h_b)={vdd} v(k4)=0
.nodeset v(xuscal.a)={vdd} v(xuscal.ab)=0 v(calh)=0 v(calh_b)={vdd} v(cal)=0
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.1} v(xb.pg)={vdd-0.9} v(xb.sx)=0
* the amplifier's own high-impedance nodes (D25): without these the DC solution failed direct
* Newton, gmin and source stepping at ss_cold and ff_hot and came from ngspice's transient
* fallback. Found node by node on the ss_cold deck (doc/design_notes.rst, "Operating points"):
* the up-shifters, the bias and the island need nothing more than the lines above, but the folded
* cascode's nodes (FP, FM, the mirror's D1, the fold X) and OUT must all be given near their
* values, since the loop holds them at 110 dB. Values: OUT at the 1.4 V input, X about one VGS of
* the output NMOS (0.92 V ss_cold), D1 one VSG of the mirror below VDD (VDD - 1.07 V ss_cold),
* FP and FM the folding nodes set by VBNC (0.32 V ss_cold, 0.38 V tt, 0.53 V ff_hot).
* (X and D1 sit inside the op-amp's output-side leaf once it is split: their names follow it.)
.nodeset v(out)=1.4 v(xoa.xout.x)=0.9 v(xoa.xout.d1)={vdd-1.1} v(xoa.fp)=0.38 v(xoa.fm)=0.38
* the XNOR stage ahead of each K buffer (K_i = b_i XNOR b5, here 0) and the core's tail loop
* (as bench/range.sp): without them the operating point missed Newton's 100 iterations at tt
* and went to gmin stepping, about 1,900 iterations against under 100 (doc/design_notes.rst,
* 'Operating points by Newton, not gmin stepping')
.nodeset v(k0_a)=0 v(k1_a)=0 v(k2_a)=0 v(k3_a)=0 v(k4_a)=0
.nodeset v(xoa.xcore.vt)={vdd-1.08} v(xoa.xcore.pd)={vdd-1.09} v(xoa.xcore.r)=2.2 v(xoa.xcore.tail)=2.2 v(xoa.xcore.nr)=0.9 v(xoa.xcore.dr)=0.68


* the probe: 0 -> 1 V at 2 us through 10 MOhm into VT
VPRB prb 0 pulse(0 1 2u 1n 1n 40u 80u)
RPRB prb xoa.xcore.vt 10meg

.control
set num_threads=1
tran 2n 30u 0 10n
* every node that a .nodeset names must exist (D43), read back as in bench/ac.sp
let ns_ok = 0
let ns_c0 = v(xuss.a) + v(xuss.ab) + v(sh) + v(sh_b) + v(s) + v(xusk0.a)
let ns_c1 = v(xusk0.ab) + v(k0h) + v(k0h_b) + v(k0) + v(xusk1.a) + v(xusk1.ab)
let ns_c2 = v(k1h) + v(k1h_b) + v(k1) + v(xusk2.a) + v(xusk2.ab) + v(k2h)
let ns_c3 = v(k2h_b) + v(k2) + v(xusk3.a) + v(xusk3.ab) + v(k3h) + v(k3h_b)
let ns_c4 = v(k3) + v(xusk4.a) + v(xusk4.ab) + v(k4h) + v(k4h_b) + v(k4)
let ns_c5 = v(xuscal.a) + v(xuscal.ab) + v(calh) + v(calh_b) + v(cal) + v(vbn)
let ns_c6 = v(vbp) + v(xb.pg) + v(xb.sx) + v(out) + v(xoa.xout.x) + v(xoa.xout.d1)
let ns_c7 = v(xoa.fp) + v(xoa.fm) + v(xoa.xcore.vt) + v(xoa.xcore.pd) + v(xoa.xcore.r) + v(xoa.xcore.tail)
let ns_c8 = v(xoa.xcore.nr) + v(xoa.xcore.dr) + v(k0_a) + v(k1_a) + v(k2_a) + v(k3_a)
let ns_c9 = v(k4_a)
let ns_ok = 1 + 0*(ns_c0 + ns_c1 + ns_c2 + ns_c3 + ns_c4 + ns_c5 + ns_c6 + ns_c7 + ns_c8 + ns_c9)
if ns_ok = 0
  echo "ERROR: a .nodeset names a node that does not exist"
  quit 1
end
meas tran v0 find v(xoa.xcore.vt) at=1.99u
meas tran vf find v(xoa.xcore.vt) at=30u
let dvt_mv = (vf - v0)*1000
echo "dvt_mv = $&dvt_mv"
let dv = v(xoa.xcore.vt) - vf
let after = time gt 2u
let sgn = dvt_mv/abs(dvt_mv)
* past the final value, in the step's direction
let past = vecmax(after*dv*sgn)
let overshoot_pct = 100*past/(abs(dvt_mv)/1000)
if overshoot_pct lt 0
  let overshoot_pct = 0
end
echo "overshoot_pct = $&overshoot_pct"
* the last time at which V(VT) is outside 2 % of the step about its final value
let outside = after*(abs(dv) gt 0.02*abs(dvt_mv)/1000)
let tlast = vecmax(outside*time)
let settle_us = (tlast - 2u)*1e6
echo "settle_us = $&settle_us"
.endc
.end
