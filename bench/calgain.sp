weld-zero calgain bench: the CAL gain of wz_cal_sw, (OUT - VCM)/(AINM - VCM), from DC points
* wz_cal_sw alone in CAL (CAL at VDD, CAL_B at VSS, each from a source through 1 kOhm, as the
* up-shifter's output drives them). VCM is the product's 1.4 V reference through 1 kOhm (as in the
* cal bench), OUT is forced through 100 Ohm (an op-amp's closed-loop output is far stiffer) to
* VCM +/- 0.51 V, which is OUT for +/-10 mV of offset times 51, past what a calibration meets.
* INP and INM sit on 1.4 V through 1 kOhm (the product's inputs; open in CAL); AINP and AINM
* carry 3 pF each of the input pair's gates. The gain is read from the node voltages of each DC
* point, so the source impedances' drops do not enter it: what it measures is the network's ratio
* with the on-resistance of the end switches ENI/EPI (in series with Ri) and ENF/EPF (with Rf).
* Figures:
*   gain_hi, gain_lo   (OUT - VCM)/(AINM - VCM) with OUT forced 0.51 V above and below VCM
*   gain_err_pct       the larger |gain/51 - 1| of the two, in %
*   i_vcm_ua           the network's current into the VCM pin at the upper point (printed)

.include cells/wz_cal_sw.sp

.csparam vddc = {vdd}

VDD  VDD  0 {vdd}
VCAL cal_s 0 {vdd}
RCAL cal_s CAL 1k
VCALB calb_s 0 0
RCALB calb_s CAL_B 1k
VCMS vcm_s 0 1.4
RVCM vcm_s VCM 1k
VOUTS out_s 0 1.91
ROUT out_s OUT 100
VINS in_s 0 1.4
RINP in_s INP 1k
RINM in_s INM 1k
XcAP AINP 0 cparasitic c=3p
XcAM AINM 0 cparasitic c=3p
Xsw VDD 0 CAL CAL_B INP INM VCM OUT AINP AINM wz_cal_sw

.control
set num_threads=1
save v(out) v(vcm) v(ainm) i(vcms)
dc vouts 0.89 1.91 1.02
let g = (v(out) - v(vcm))/(v(ainm) - v(vcm))
let gain_lo = g[0]
let gain_hi = g[1]
let e_lo = abs(gain_lo/51 - 1)*100
let e_hi = abs(gain_hi/51 - 1)*100
let gain_err_pct = e_lo
if e_hi > e_lo
  let gain_err_pct = e_hi
end
let i_vcm_ua = i(vcms)[1]*1e6
echo "gain_hi = $&gain_hi"
echo "gain_lo = $&gain_lo"
echo "gain_err_pct = $&gain_err_pct"
echo "i_vcm_ua = $&i_vcm_ua"
.endc
.end
