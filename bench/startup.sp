* weld-zero startup bench (D12): wz_bias from zero, loaded by the op-amp it biases
* Every node starts at 0 V (uic) and VDD ramps from 0 to {vdd} in 10 us, VDDL from 0 to {vddl}
* with it. Trim and half-step gates from wz_fars_dac at code 32 with CAL = 0, its lines made by kit
* stdcells on VDDL from sources at {vddl} that ramp with the supply, up-shifted on VDDA (D14). The
* bias has its own supply source VDDB (same ramp) so its current is seen alone. The design current
* at this corner is the started bias's operating point (.op with VDDB at its DC value {vdd} and
* .nodeset on the bias nodes), taken first in the same deck. In that .op the op-amp's side (VDDA,
* VDDL and the code source) sits at its DC value 0: the bias meets the op-amp only at MOS gates, so
* its DC current is the same (checked at tt: 126.8333 uA, the same to 7 digits as the .op of the whole powered with the
* trim gates on a divider), and the .op of
* the whole with the DAC's up-shifter latches powered failed to converge (the transient op then
* found the bias's zero-current state). Prints i_ratio = I(end of transient) / I(design) and, only
* when 0.5 <= i_ratio <= 2, settle_us = time after the ramp's end until I stays within 5 % of its
* final value.
.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_opamp_out.sp
.include cells/wz_bias.sp
.include cells/wz_fars_dac.sp
.include cells/wz_upshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tramp=10u
VDDB vddb 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VDDA vdda 0 dc 0 pwl(0 0 {tramp} {vdd})
* VCM, the DAC string's reference: 1.4 V through 1 kOhm with 1 nF (D4), ramping with VDDA
VCMS vcms 0 dc 0 pwl(0 0 {tramp} 1.4)
RVCM vcms vcm 1k
CVCM vcm 0 1n
XB vddb 0 vbp vbpc vbnc vbn wz_bias
* the op-amp as load, in a follower; INP from 1.4 V through 1 kOhm
VINS vins 0 1.4
RINS vins inp 1k
* ---- trim and half-step gates from the shipped interface, as in wz_top (here on the op-amp's
*      supply VDDA): wz_fars_dac at code 32 (b5 = 1, b4..b0 = 0) with CAL = 0. Sources at VDDL through 1 kOhm into kit stdcells on
*      VDDL make the lines as the SAR would (D10, D14): S = b5 through sg13g2_buf_1, K_i = b_i
*      XNOR b5 (sg13g2_xnor2_1, here 0) then sg13g2_buf_1, CAL = 0 through sg13g2_buf_1; one
*      wz_upshift a line into wz_fars_dac (OUTP = TRP, OUTM = TRM, HP, HM; with CAL = 0,
*      HP = HM = T33) ----
VDDL VDDL 0 dc 0 pwl(0 0 {tramp} {vddl})
VB5  B5_D 0 dc 0 pwl(0 0 {tramp} {vddl})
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
XusS   vdda 0 VDDL S   SH   SH_B   wz_upshift
XusK0  vdda 0 VDDL K0  K0H  K0H_B  wz_upshift
XusK1  vdda 0 VDDL K1  K1H  K1H_B  wz_upshift
XusK2  vdda 0 VDDL K2  K2H  K2H_B  wz_upshift
XusK3  vdda 0 VDDL K3  K3H  K3H_B  wz_upshift
XusK4  vdda 0 VDDL K4  K4H  K4H_B  wz_upshift
XusCAL vdda 0 VDDL CAL CALH CALH_B wz_upshift
Xdac vdda 0 vcm SH SH_B K0H K1H K2H K3H K4H K0H_B K1H_B K2H_B K3H_B K4H_B CALH CALH_B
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
XOA vdda 0 inp out out TRP TRM HP HM vbp vbpc vbnc vbn wz_opamp
RL out 0 10k
CL out 0 20p
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.1} v(xb.pg)={vdd-0.9} v(xb.sx)=0

.control
set num_threads=1
* -- design current: the started circuit's operating point at the final supply
op
* every node that a .nodeset names must exist (D43): ngspice only warns on one that names
* none, so each is read here from the operating point; a missing one fails its let, ns_ok
* then stays 0 and the bench stops
let ns_ok = 0
let ns_c0 = v(vbn) + v(vbp) + v(xb.pg) + v(xb.sx)
let ns_ok = 1 + 0*(ns_c0)
if ns_ok = 0
  echo "ERROR: a .nodeset names a node that does not exist"
  quit 1
end
let idesign = -i(vddb)
echo "op: design bias current = $&idesign A"
set ides = $&idesign
* -- start-up from zero
save i(vddb) v(vbn)
tran 20n 40u uic
let idesign = $ides
let ib = -i(vddb)
let n = length(ib)
let ifin = ib[n-1]
let i_ratio = ifin/idesign
echo "i_ratio = $&i_ratio"
let err = abs(ib/idesign - ifin/idesign)/(ifin/idesign + 1e-12)
meas tran tlast when err=0.05 cross=last
let tr = 10e-6
if i_ratio >= 0.5
  if i_ratio <= 2
    let settle_us = (tlast - tr)*1e6
    if settle_us < 0
      let settle_us = 0
    end
    echo "settle_us = $&settle_us"
  end
end
.endc
.end
