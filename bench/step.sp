weld-zero step bench: slew rate, settling and recovery from an output overload (D19)
* wz_opamp with wz_cal_sw in normal mode (CAL = 0 from its up-shifter) as a non-inverting
* amplifier: rppd Rf (one unit, w 1 um l 38 um, about 10 kOhm) from OUT to the INM pin, rppd Ri
* (one such unit) from the INM pin to a 1.4 V source of 1 kOhm, so the gain is 1 + Rf/(Ri + 1k),
* about 1.9, and OUT = 1.4 V + 1.9 (V(INP) - 1.4 V). Trim and half-step gates from wz_fars_dac at
* code 32 with CAL = 0, its lines made by kit stdcells on VDDL and up-shifted as in wz_top; bias
* from wz_bias; OUT loaded 10 kOhm || 20 pF.
* Supplies ramp from 0 (as in the trim bench); the input source (1 kOhm, 10 ns edges) holds
* 1.2 V until 20 us, then:
*   20 us  1.2 -> 1.6 V   OUT about 1.02 -> 1.78 V: the input pair is fully steered while it slews
*   30 us  1.6 -> 1.2 V   back
*   40 us  1.2 -> 0.2 V   OUT wants about -0.9 V and sits at its floor: the loop is open, the input
*                         pair fully steered to the AINP side, the AINP folding node overdriven
*   50 us  0.2 -> 1.2 V   recovery
* Figures (step.NAME):
*   slew_up_vus, slew_dn_vus  20 % to 80 % of the 20 us and 30 us output steps, over the time
*   slew_vus                  the smaller of the two (V/us)
*   settle_us                 the longer time, after the 20 us and 30 us input edges, until OUT
*                             stays within 0.1 % of the step (about 0.76 mV) of its final value
*   recover_us                the same after the 50 us edge (out of the overload)
*   floor_v                   OUT during the overload (at 49.9 us)
*   fold_max_v                highest V(FP) during the overload: the AINP folding node, which rises
*                             when its sinks take less than the current steered into it
* Also echoed: the folding nodes' highest values in the two plain steps (the cascode cuts off
* there too while the pair is fully steered).
* The final value of each window is OUT averaged over its last 0.5 us.

.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_opamp_out.sp
.include cells/wz_bias.sp
.include cells/wz_cal_sw.sp
.include cells/wz_fars_dac.sp
.include cells/wz_upshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies ramp from 0, VDDL 0.1 us ahead of VDD (as in the trim and cal benches)
Vdd  VDD  0 pwl(0 0 0.5u 0 2.5u {vdd})
Vddl VDDL 0 pwl(0 0 0.4u 0 2.4u {vddl})

* ---- trim and half-step gates as in wz_top: code 32 (b5 = 1, b4..b0 = 0), CAL = 0. Sources at
*      VDDL through 1 kOhm into kit stdcells on VDDL make the lines as the SAR would (D10):
*      S = b5 through sg13g2_buf_1, K_i = b_i XNOR b5 (sg13g2_xnor2_1, here 0) then sg13g2_buf_1,
*      CAL = 0 through sg13g2_buf_1; one wz_upshift a line into wz_fars_dac ----
VB5  B5_D 0 pwl(0 0 0.4u 0 2.4u {vddl})
VBLO BLO_D 0 dc 0
RB5  B5_D B5 1k
RB0  BLO_D B0 1k
RB1  BLO_D B1 1k
RB2  BLO_D B2 1k
RB3  BLO_D B3 1k
RB4  BLO_D B4 1k
RCAL BLO_D CAL_A 1k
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
XusS   VDD 0 VDDL S   SH   SH_B   wz_upshift
XusK0  VDD 0 VDDL K0  K0H  K0H_B  wz_upshift
XusK1  VDD 0 VDDL K1  K1H  K1H_B  wz_upshift
XusK2  VDD 0 VDDL K2  K2H  K2H_B  wz_upshift
XusK3  VDD 0 VDDL K3  K3H  K3H_B  wz_upshift
XusK4  VDD 0 VDDL K4  K4H  K4H_B  wz_upshift
XusCAL VDD 0 VDDL CAL CALH CALH_B wz_upshift
Xdac VDD 0 VCM SH SH_B K0H K1H K2H K3H K4H K0H_B K1H_B K2H_B K3H_B K4H_B CALH CALH_B
+ TRP TRM HP HM wz_fars_dac

* ---- bias, calibration switches (normal mode), op-amp ----
Xbias VDD 0 VBP VBPC VBNC VBN wz_bias
VCMS VCMS 0 1.4
RVCM VCMS VCM 1k
XSW VDD 0 CALH CALH_B INP INMPIN VCM OUT AINP AINM wz_cal_sw
Xamp VDD 0 AINP AINM OUT TRP TRM HP HM VBP VBPC VBNC VBN wz_opamp
RL OUT 0 10k
CL OUT 0 20p

* ---- the input step (1 kOhm, 10 ns edges) and the gain network ----
VSIG SIG 0 pwl(0 1.2 20u 1.2 20.01u 1.6 30u 1.6 30.01u 1.2 40u 1.2 40.01u 0.2 50u 0.2 50.01u 1.2)
RSIG SIG INP 1k
VREF REFS 0 1.4
RREF REFS REF 1k
XRI REF INMPIN 0 rppd w=1u l=38u b=0
XRF OUT INMPIN 0 rppd w=1u l=38u b=0

* ---- estimated wire loads, as in wz_top ----
XcAINP AINP 0 cparasitic c=10f
XcAINM AINM 0 cparasitic c=10f
XcOUT  OUT  0 cparasitic c=15f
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
save v(out) v(xamp.fp) v(xamp.fm) v(inp)
tran 5n 60u 0 10n
* final values: OUT averaged over the last 0.5 us of each window
meas tran v20 avg v(out) from=19.5u to=20u
meas tran v30 avg v(out) from=29.5u to=30u
meas tran v40 avg v(out) from=39.5u to=40u
meas tran v60 avg v(out) from=59.5u to=60u
let dv = v30 - v20
let band = 0.001*abs(dv)
echo "OUT: $&v20 V before, $&v30 V after the step up, $&v40 V after the step down, $&v60 V after the overload"
* slew, 20 % to 80 %
let lo = v20 + 0.2*dv
let hi = v20 + 0.8*dv
meas tran tu1 when v(out)=$&lo rise=1 from=20u to=30u
meas tran tu2 when v(out)=$&hi rise=1 from=20u to=30u
meas tran td1 when v(out)=$&hi fall=1 from=30u to=40u
meas tran td2 when v(out)=$&lo fall=1 from=30u to=40u
let slew_up_vus = 0.6*dv/(tu2 - tu1)/1e6
let slew_dn_vus = 0.6*dv/(td2 - td1)/1e6
let slew_vus = slew_up_vus
if slew_dn_vus < slew_up_vus
  let slew_vus = slew_dn_vus
end
* settling: the last time OUT leaves the band around each window's final value
let eu = abs(v(out) - v30)
let ed = abs(v(out) - v40)
let er = abs(v(out) - v60)
meas tran su when eu=$&band cross=last from=20u to=30u
meas tran sd when ed=$&band cross=last from=30u to=40u
meas tran sr when er=$&band cross=last from=50u to=60u
let settle_up_us = (su - 20.01e-6)*1e6
let settle_dn_us = (sd - 30.01e-6)*1e6
let settle_us = settle_up_us
if settle_dn_us > settle_up_us
  let settle_us = settle_dn_us
end
let recover_us = (sr - 50.01e-6)*1e6
meas tran floor_v find v(out) at=49.9u
meas tran fold_max_v max v(xamp.fp) from=40u to=50u
meas tran fold_nom_v find v(xamp.fp) at=39.9u
meas tran fold_step_v max v(xamp.fp) from=20u to=40u
meas tran foldm_step_v max v(xamp.fm) from=20u to=40u
echo "folding nodes: FP $&fold_nom_v V at rest; highest FP $&fold_step_v V and FM $&foldm_step_v V in the 20 us and 30 us steps"
echo "settle_up_us = $&settle_up_us"
echo "settle_dn_us = $&settle_dn_us"
echo "slew_up_vus = $&slew_up_vus"
echo "slew_dn_vus = $&slew_dn_vus"
echo "slew_vus = $&slew_vus"
echo "settle_us = $&settle_us"
echo "recover_us = $&recover_us"
echo "floor_v = $&floor_v"
echo "fold_max_v = $&fold_max_v"
.endc
.end
