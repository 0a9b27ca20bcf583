weld-zero trim bench: input-referred trim of the op-amp over all 64 codes of the FARS-DAC
* wz_opamp (with wz_opamp_core and wz_bias) as a follower, INM tied to OUT, INP from 1.4 V
* through 1 kOhm, OUT loaded 10 kOhm || 20 pF. The code reaches the DAC as in wz_top: a source at
* the corner's VDDL through 1 kOhm into a kit stdcell buffer (sg13g2_buf_1 on VDDL, D10), then
* one wz_upshift a line (S, K0..K4, CAL) into wz_fars_dac, whose OUTP/OUTM drive TRP/TRM and
* HP/HM the half-step pair. CAL = 0, so HP = HM = T33 and the half-step pair adds nothing.
* The bench's code table makes S = b5 and K_i = b_i XNOR b5 for code n = b[5:0].
* One transient, T = 1 us a code after a 10 us start: t(n) = V(OUT) - V(INP) averaged over the
* last 0.2 us of code n's window.
* Figures (trim.NAME), sign chain D2 (code up -> trim up):
*   range_mv     min(t(63) - mid, mid - t(0)), mid = (t(31) + t(32))/2; a reversed trim is
*                negative
*   monotonic    1 only if every step t(n+1) - t(n) > 0, else 0
*   lsb_mv       mean step (t(63) - t(0))/63;  lsb_min_mv, lsb_max_mv: smallest, largest step
*   mid_mv       mid, the op-amp's offset with the trim at its centre (systematic, no mismatch)
*   gm_ratio     (t(63) - t(0)) / (Vd(63) - Vd(0)), Vd = V(TRP) - V(TRM): the trim pair's Gm over
*                the input pair's gm (doc/interfaces.rst: 0.0444 nominal)
*   settle_uv    largest |t(n) - V(OUT) - V(INP) at mid-window|: settling left at T/2 (the value
*                used is read at T, so this bounds its error from above)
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

* supplies ramp from 0 (VDDL 0.1 us ahead of VDD, as in the cal bench): an operating point with
* both up failed to converge once the up-shifters had their power-up MIMs, and a ramp from 0 needs
* none; the codes start at t0 = 10 us, once the bias and the op-amp have settled
Vdd  VDD  0 pwl(0 0 0.5u 0 2.5u {vdd})
Vddl VDDL 0 pwl(0 0 0.4u 0 2.4u {vddl})
* VCM, the DAC string's reference: 1.4 V through 1 kOhm with 1 nF (D4), ramping with VDD
VCMS VCMS 0 pwl(0 0 0.5u 0 2.5u 1.4)
RVCM VCMS VCM 1k
CVCM VCM 0 1n

* ---- the code: a 6-bit counter from pulse sources at VDDL through 1 kOhm (1 ns edges), code n
*      held from t0 + n T to t0 + (n + 1) T; kit stdcells on VDDL make the lines as the SAR
*      would: S = b5 through sg13g2_buf_1, K_i = b_i XNOR b5 (sg13g2_xnor2_1) then sg13g2_buf_1,
*      CAL = 0 through sg13g2_buf_1 (D10) ----
.param t0=10u tc=1u
.csparam t0c = {t0}
.csparam tcc = {tc}
VB0 B0_D 0 pulse(0 {vddl} {t0 + 1*tc} 1n 1n {1*tc - 1n} {2*tc})
VB1 B1_D 0 pulse(0 {vddl} {t0 + 2*tc} 1n 1n {2*tc - 1n} {4*tc})
VB2 B2_D 0 pulse(0 {vddl} {t0 + 4*tc} 1n 1n {4*tc - 1n} {8*tc})
VB3 B3_D 0 pulse(0 {vddl} {t0 + 8*tc} 1n 1n {8*tc - 1n} {16*tc})
VB4 B4_D 0 pulse(0 {vddl} {t0 + 16*tc} 1n 1n {16*tc - 1n} {32*tc})
VB5 B5_D 0 pulse(0 {vddl} {t0 + 32*tc} 1n 1n {64*tc} {128*tc})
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
VINS INS 0 dc 1.4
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

* trtol 20 (ngspice's default 7; D38): the steps through each code change, where the stdcells
* and up-shifters switch, grow faster. The codes start at 10 us, after the supply ramp where the
* cal bench at trtol 20 stopped ngspice (doc/design_notes.rst), and this bench ran clean at the
* three corners and in the fault stage of CI's run of b819800. At tt the same run took 3.4 minutes
* instead of 3.9 and gave the same figures to the printed digit (range 14.592 mV, lsb 0.46325 mV,
* settle 0.62 uV; runs of c328fbd's circuits, doc/design_notes.rst "CI cost after step 5a")
.options trtol=20
.control
set num_threads=1
let t = vector(64)
let vd = vector(64)
let th = vector(64)
let steps = vector(63)
let logic_bad = 0
let n = 0
let mono = 1
let mid = 0
let up = 0
let dn = 0
let range = 0
let tstop = t0c + 64*tcc
set tss = $&tstop
* maximum step 10 ns: with 20 ns and the drawn core's extraction, the crossing ff MOS / wcs rppd
* stopped with 'timestep too small' on an up-shifter at the K0 edge at 15 us (doc/design_notes.rst)
tran 10n $tss 0 10n
let vt = v(out) - v(inp)
let vdt = v(trp) - v(trm)
* per code: t(n) averaged over the last 0.2 us of its window, th(n) at mid-window (settling
* check), vd(n) the DAC's output; every VDD-level line must sit within 5 % of a rail
while n < 64
  let te = t0c + (n + 1)*tcc - 20n
  let tw = te - 200n
  let th2 = te - tcc/2
  set tes = $&te
  set tws = $&tw
  set ths = $&th2
  meas tran m1 avg vt from=$tws to=$tes
  meas tran m2 find vt at=$ths
  meas tran m3 find vdt at=$tes
  let t[n] = m1
  let th[n] = m2
  let vd[n] = m3
  let ln = 0
  while ln < 14
    if ln = 0
      meas tran mx find v(sh) at=$tes
    end
    if ln = 1
      meas tran mx find v(sh_b) at=$tes
    end
    if ln = 2
      meas tran mx find v(k0h) at=$tes
    end
    if ln = 3
      meas tran mx find v(k0h_b) at=$tes
    end
    if ln = 4
      meas tran mx find v(k1h) at=$tes
    end
    if ln = 5
      meas tran mx find v(k1h_b) at=$tes
    end
    if ln = 6
      meas tran mx find v(k2h) at=$tes
    end
    if ln = 7
      meas tran mx find v(k2h_b) at=$tes
    end
    if ln = 8
      meas tran mx find v(k3h) at=$tes
    end
    if ln = 9
      meas tran mx find v(k3h_b) at=$tes
    end
    if ln = 10
      meas tran mx find v(k4h) at=$tes
    end
    if ln = 11
      meas tran mx find v(k4h_b) at=$tes
    end
    if ln = 12
      meas tran mx find v(calh) at=$tes
    end
    if ln = 13
      meas tran mx find v(calh_b) at=$tes
    end
    if abs(mx) > 0.05*vddc & abs(vddc - mx) > 0.05*vddc
      let logic_bad = logic_bad + 1
    end
    let ln = ln + 1
  end
  let n = n + 1
end
setplot const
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
let settle_uv = vecmax(abs(t - th))*1e6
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
echo "settle_uv = $&settle_uv"
echo "logic_ok = $&logic_ok"
* ---- the curve for the datasheet and `make dac-linearity` (doc/gen/datasheet_plots.py,
*      doc/gen/dac_linearity.py), written into the run folder after every figure is printed:
*      code n, t(n) (end of window), t at mid-window and Vd(n), in V, one line a code ----
setplot new
let code = vector(64)
let trim_v = const.t
let trim_mid_v = const.th
let vd_v = const.vd
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim_curve.txt trim_v trim_mid_v vd_v
.endc
.end
