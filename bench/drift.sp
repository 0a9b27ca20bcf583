weld-zero drift bench: the trim taken at the corner's temperature, then held from -40 to 125 C (D29)
* The circuit of bench/psrr.sp (the same devices, loads and nodes): wz_opamp (wz_opamp_core, wz_bias) behind wz_cal_sw, OUT loaded
* 10 kOhm || 20 pF, VCM 1.4 V through 1 kOhm with 1 nF (D4), the INM pin tied to OUT and INP from
* 1.4 V through 1 kOhm; the real wz_fars_dac and up-shifters, the code lines from sources at
* {vddl} through 1 kOhm into kit stdcells on VDDL (S = b5, K_i = b_i XNOR b5, CAL), one source a
* bit. DC only; the code and CAL are set by alterparam and reset.
* 1. The search, at the corner's temperature and supplies, in CAL (the SAR's rule, D2, D5):
*    CAL = 1 (AINP at VCM, the op-amp closed around Rf/Ri = 50, the half-step pair at -u), reset
*    code 100000; six decisions from b5 down: with the trial bit set, one operating point (the
*    end of a DC sweep of SW from 0); the
*    bit is cleared when V(OUT) > V(VCM) (the comparator's CMP = 1), kept otherwise, and the next
*    bit is set. The deck reads that sign as V(AINM) > V(AINP): in CAL AINP is VCM and AINM the
*    Rf/Ri tap, so OUT - VCM = 51 (V(AINM) - V(AINP)) and the signs are the same; OUT - VCM
*    itself is off here by rshunt's 0.14 nA from each of the 51 nodes of the 510 kOhm network
*    (it read +2.2 mV where 51 (V(AINM) - V(AINP)) is -5.3 mV, tt). The comparator's own offset
*    is not in it (the cal bench holds the whole loop).
* 2. CAL = 0 (the follower), that code held: a DC sweep of SW (steps of 0.1) nested in a sweep
*    of the temperature, -40..125 C in steps of 33 C (6 points; each the end of its own sweep
*    from 0; 12 points at 15 C took 2.5 times as long for the same figures within 1 uV/C):
*    vos(T) = V(OUT) - V(INP); the same at codes 0, 63, 31 and 32.
* Figures (drift.NAME):
*   code            the code found (0..63)
*   vos_trim_mv     vos at the corner's temperature with that code
*   vos_cold_mv, vos_hot_mv   vos at -40 C and 125 C with that code
*   drift_uv_c      (max - min of vos(T)) / 165 C at the found code, uV/C
*   drift_uv_c_0, drift_uv_c_63   the same at codes 0 and 63
*   trim_move_mv_0, trim_move_mv_63   max - min over -40..125 C of the trim alone,
*                   trim(n) = vos(n) - (vos(31) + vos(32))/2 (D30 budget 0.17 mV)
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

* ---- supplies, VCM and INP from tables of one swept control voltage SW: 0 V at SW = 0, VDDL up
*      at 1, VDD, VCM and INP up at 2. Every operating point is the end of a DC sweep of SW from
*      0 (continuation from the trivial all-zero point; no operating point from scratch, no
*      transient fallback, D25) ----
VSW sw 0 dc 0
BVDDL VDDL 0 V = pwl(v(sw), 0,0, 1,{vddl}, 2,{vddl})
BVDD vdd 0 V = pwl(v(sw), 0,0, 1,0, 2,{vdd})
* bias
XB vdd 0 vbp vbpc vbnc vbn wz_bias
* VCM: 1.4 V through 1 kOhm with 1 nF (D4); it also feeds the DAC's string (18 uA)
BVCM vcms 0 V = pwl(v(sw), 0,0, 1,0, 2,1.4)
RVCM vcms vcm 1k
CVCM vcm 0 1n
* INP from 1.4 V through 1 kOhm
BVINS vins 0 V = pwl(v(sw), 0,0, 1,0, 2,1.4)
RINS vins inp 1k
* ---- the code lines ----
* the code and CAL at VDDL's level (b x V(VDDL)), as the SAR's outputs
BB0  B0_D 0 V = v(VDDL)*{pb0}
BB1  B1_D 0 V = v(VDDL)*{pb1}
BB2  B2_D 0 V = v(VDDL)*{pb2}
BB3  B3_D 0 V = v(VDDL)*{pb3}
BB4  B4_D 0 V = v(VDDL)*{pb4}
BB5  B5_D 0 V = v(VDDL)*{pb5}
BCAL CAL_D 0 V = v(VDDL)*{pcal}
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
.options rshunt=1e10
.control
set num_threads=1
let code = 32
let n = 0
let b = 0
let i = 5
let p = 32
let vdec = 0
* ---- 1. the search in CAL at the corner's temperature ----
while i >= 0
  * the code's bits (code = b5..b0, the trial bit set)
  let n = code
  let b = floor(n/1) - 2*floor(n/2)
  alterparam pb0=$&b
  let b = floor(n/2) - 2*floor(n/4)
  alterparam pb1=$&b
  let b = floor(n/4) - 2*floor(n/8)
  alterparam pb2=$&b
  let b = floor(n/8) - 2*floor(n/16)
  alterparam pb3=$&b
  let b = floor(n/16) - 2*floor(n/32)
  alterparam pb4=$&b
  let b = floor(n/32)
  alterparam pb5=$&b
  alterparam pcal=1
  reset
  dc vsw 0 2.02 0.05
  if length(v(out)) <> 41
    echo "ERROR: the sweep to the decision's point stopped early"
    quit 1
  end
  let vdec = v(ainm)[40] - v(ainp)[40]
  setplot const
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
* ---- 2. the follower, temperature swept, at the found code and at codes 0, 63, 31, 32 ----
let tv = vector(6)
let vf = vector(6)
let v0 = vector(6)
let v63 = vector(6)
let v31 = vector(6)
let v32 = vector(6)
let m = 0
let c = vector(5)
let c[0] = code
let c[1] = 0
let c[2] = 63
let c[3] = 31
let c[4] = 32
let j = 0
let vos_trim = 0
while j < 5
  let n = c[j]
  let b = floor(n/1) - 2*floor(n/2)
  alterparam pb0=$&b
  let b = floor(n/2) - 2*floor(n/4)
  alterparam pb1=$&b
  let b = floor(n/4) - 2*floor(n/8)
  alterparam pb2=$&b
  let b = floor(n/8) - 2*floor(n/16)
  alterparam pb3=$&b
  let b = floor(n/16) - 2*floor(n/32)
  alterparam pb4=$&b
  let b = floor(n/32)
  alterparam pb5=$&b
  alterparam pcal=0
  reset
  if j = 0
    * the found code at the corner's own temperature, where it was taken
    dc vsw 0 2.02 0.05
    let vos_trim = v(out)[40] - v(inp)[40]
  end
  dc vsw 0 2.04 0.1 temp -40 125 33
  let e = v(out) - v(inp)
  if length(e) <> 126
    echo "ERROR: the temperature sweep stopped early"
    quit 1
  end
  let m = 0
  while m < 6
    if j = 0
      let vf[m] = e[21*m + 20]
    end
    if j = 1
      let v0[m] = e[21*m + 20]
    end
    if j = 2
      let v63[m] = e[21*m + 20]
    end
    if j = 3
      let v31[m] = e[21*m + 20]
    end
    if j = 4
      let v32[m] = e[21*m + 20]
    end
    let m = m + 1
  end
  setplot const
  let j = j + 1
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
* the curves for the datasheet: temperature, vos at the found code and at codes 0 and 63, in V
setplot new
let t_c = const.tv
let vos_found_v = const.vf
let vos_c0_v = const.v0
let vos_c63_v = const.v63
setscale t_c
set wr_singlescale
set wr_vecnames
wrdata drift_curve.txt vos_found_v vos_c0_v vos_c63_v
.endc
.end
