* weld-zero thd bench: inverting gain of exactly -2, 2 Vpp at OUT around 1.4 V, 1 kHz (D15)
* wz_opamp through wz_cal_sw in normal mode. Every resistor of the gain is one rppd unit (w = 1 um,
* l = 38 um, about 10 kOhm), all alike: the sine source's own impedance is two units in parallel
* (about 5 kOhm), Ri two more in parallel into the INM pin, so the source's impedance counts in Ri
* (Rs + Ri = one unit), and Rf is two units in series from OUT to the INM pin. Gain = -2 units /
* 1 unit = -2 at every corner. INP pin at 1.4 V through 1 kOhm. Input amplitude 0.5 V for 1.0 V
* at OUT. Trim and half-step gates from wz_fars_dac at code 32 with CAL = 0, and CAL of the
* switches from its up-shifter, all driven from sources at {vddl} through kit stdcells (D14).
* OUT loaded 10 kOhm || 20 pF. The locked row runs it at vdd = 3.0.
* THD from a coherent DFT (in the .control block) of 2 periods after 1 settled period, 2000 points a period,
* harmonics 2..9 (4 periods after 2 up to commit 3b3d12b: the same THD within 0.002 dB at the three
* corners, -117.861 / -117.652 / -111.739 dB against -117.861 / -117.650 / -111.739, in about half
* the time; doc/design_notes.rst "CI cost after run K"). The simulator's floor (tight tolerances,
* 0.5 us maximum step) is checked in doc/design_notes.rst ("Simulator floor of the thd bench").
* Prints thd_db, and gain_cl: the closed-loop gain measured, the fundamental of OUT over that of
* the source's open-circuit voltage (real part of the complex ratio, so its sign is the gain's).
.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_opamp_out.sp
.include cells/wz_bias.sp
.include cells/wz_cal_sw.sp
.include cells/wz_fars_dac.sp
.include cells/wz_upshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* tight tolerances for a -120 dB floor; rshunt (1 TOhm to ground on every node, 1.4 pA at 1.4 V)
* gives the calibration network, an island cut at both ends in normal mode, a DC path, without
* which the operating point fails at ss_cold. KLU, ngspice's other sparse solver: at tt the same
* gain and THD to the printed digit (-1.99998, -117.856 dB) in 172 s of CPU against 216 s
* (a copy of the tt run folder of CI's run of 19ed300, doc/design_notes.rst "CI cost after step 5a")
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12 klu

.param fsig=1k
.param ain=0.5
* supplies ramp from 0 (VDDL 0.1 us ahead of VDD, as in the trim and cal benches): the operating
* point with the DAC's up-shifter latches powered failed to converge, and one at zero supply needs
* none; the 1 ms before the analysed periods covers the start (0.5 ms moved ff_hot's THD by 0.005 dB)
VDD vdd 0 pwl(0 0 0.5u 0 2.5u {vdd})
XB vdd 0 vbp vbpc vbnc vbn wz_bias
VCMS vcms 0 1.4
RVCM vcms vcm 1k
CVCM vcm 0 1n
VINP vinps 0 1.4
RINP vinps inp 1k
* signal: 1.4 V +/- 0.5 V, 1 kHz; its impedance, two rppd units in parallel (about 5 kOhm)
VSIG vsig 0 dc 1.4 sin(1.4 {ain} {fsig})
XRS1 vsig sa 0 rppd w=1u l=38u b=0
XRS2 vsig sa 0 rppd w=1u l=38u b=0
* Ri: two units in parallel, so Rs + Ri = one unit; Rf: two units in series
XRI1 sa inm 0 rppd w=1u l=38u b=0
XRI2 sa inm 0 rppd w=1u l=38u b=0
XRF1 out rf1 0 rppd w=1u l=38u b=0
XRF2 rf1 inm 0 rppd w=1u l=38u b=0
* ---- trim and half-step gates from the shipped interface, as in wz_top: wz_fars_dac at code 32
*      (b5 = 1, b4..b0 = 0) with CAL = 0. Sources at VDDL through 1 kOhm into kit stdcells on
*      VDDL make the lines as the SAR would (D10, D14): S = b5 through sg13g2_buf_1, K_i = b_i
*      XNOR b5 (sg13g2_xnor2_1, here 0) then sg13g2_buf_1, CAL = 0 through sg13g2_buf_1; one
*      wz_upshift a line into wz_fars_dac (OUTP = TRP, OUTM = TRM, HP, HM; with CAL = 0,
*      HP = HM = T33) ----
VDDL VDDL 0 pwl(0 0 0.4u 0 2.4u {vddl})
VB5  B5_D 0 pwl(0 0 0.4u 0 2.4u {vddl})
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
XSW vdd 0 CALH CALH_B inp inm vcm out ainp ainm wz_cal_sw
XCWP ainp 0 cparasitic c=100f
XCWM ainm 0 cparasitic c=100f
XOA vdd 0 ainp ainm out TRP TRM HP HM vbp vbpc vbnc vbn wz_opamp
RL out 0 10k
CL out 0 20p


.control
set num_threads=1
save v(out) v(vsig)
tran 0.5u 3m 1m 0.5u
* resample uniformly at the 0.5 us step: 2 periods of 2000 points; the record's last point (= first of
* the next period) is dropped so the DFT below is coherent
linearize v(out) v(vsig)
let np = length(v(out)) - 1
let tv = time[0,np-1] - time[0]
let vv = v(out)[0,np-1]
let vs = v(vsig)[0,np-1]
let vm = mean(vv)
echo "points: $&np, mean of OUT: $&vm V"
* DFT at the fundamental and harmonics 2..9
let w = 2*pi*1e3
let a1 = 2*mean(vv*cos(w*tv))
let b1 = 2*mean(vv*sin(w*tv))
let p1 = a1^2 + b1^2
let amp_v = sqrt(p1)
echo "fundamental amplitude at OUT: $&amp_v V"
* closed-loop gain: OUT's fundamental over the source's, as a complex ratio; its real part
let c1 = 2*mean(vs*cos(w*tv))
let d1 = 2*mean(vs*sin(w*tv))
let gain_cl = (a1*c1 + b1*d1)/(c1^2 + d1^2)
let gain_q = (b1*c1 - a1*d1)/(c1^2 + d1^2)
echo "closed-loop gain: real $&gain_cl, imaginary $&gain_q"
echo "gain_cl = $&gain_cl"
let ph = 0
let k = 2
while k < 10
  let ak = 2*mean(vv*cos(k*w*tv))
  let bk = 2*mean(vv*sin(k*w*tv))
  let hk_db = 10*log10((ak^2 + bk^2)/p1)
  echo "harmonic $&k: $&hk_db dB"
  let ph = ph + ak^2 + bk^2
  let k = k + 1
end
let thd_db = 10*log10(ph/p1)
echo "thd_db = $&thd_db"
* ---- the record for the datasheet's spectrum (doc/gen/datasheet_plots.py), written into the run
*      folder after every figure is printed: the linearized OUT and source, 0.5 us a point from
*      1 ms to 3 ms (the last point is the first of the next period, as above) ----
set wr_singlescale
set wr_vecnames
wrdata thd_wave.txt v(out) v(vsig)
.endc
.end
