* weld-zero thd bench: inverting gain -2, 2 Vpp at OUT around 1.4 V, 1 kHz
* wz_opamp through wz_cal_sw in normal mode: the sine source (1 kOhm) drives rppd Ri = 10 kOhm
* into the INM pin, rppd Rf = 20 kOhm from OUT to the INM pin; INP pin at 1.4 V through 1 kOhm.
* Gain = -20k/(10k + 1k) = -1.82, so the input amplitude is 0.55 V for 1.0 V at OUT.
* OUT loaded 10 kOhm || 20 pF. The locked row runs it at vdd = 3.0.
* THD from a coherent DFT (in the .control block) of 4 periods after 2 settled periods, 2000 points a period,
* harmonics 2..9. The simulator's floor (tight tolerances, 0.5 us maximum step) is checked in
* doc/design_notes_amp.rst.
.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_bias.sp
.include cells/wz_cal_sw.sp
* tight tolerances for a -120 dB floor; rshunt (1 TOhm to ground on every node, 1.4 pA at 1.4 V)
* gives the calibration network, an island cut at both ends in normal mode, a DC path, without
* which the operating point fails at ss_cold
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

.param fsig=1k
.param ain=0.55
VDD vdd 0 {vdd}
XB vdd 0 vbp vbpc vbnc vbn wz_bias
RCAL cal 0 1k
RCALB calb vdd 1k
VCMS vcms 0 1.4
RVCM vcms vcm 1k
CVCM vcm 0 1n
VINP vinps 0 1.4
RINP vinps inp 1k
* signal: 1.4 V +/- 0.55 V, 1 kHz, through 1 kOhm
VSIG vsig 0 dc 1.4 sin(1.4 {ain} {fsig})
RSIG vsig sa 1k
* rppd Ri 10 kOhm (w = 1 um, l = 38 um) and Rf 20 kOhm (two such units)
XRI sa inm 0 rppd w=1u l=38u b=0
XRF1 out rf1 0 rppd w=1u l=38u b=0
XRF2 rf1 inm 0 rppd w=1u l=38u b=0
RT1 vdd tmid 56.6k
RT2 tmid 0 41.7k
XSW vdd 0 cal calb inp inm vcm out ainp ainm wz_cal_sw
XCWP ainp 0 cparasitic c=100f
XCWM ainm 0 cparasitic c=100f
XOA vdd 0 ainp ainm out tmid tmid tmid tmid vbp vbpc vbnc vbn wz_opamp
RL out 0 10k
CL out 0 20p

.control
set num_threads=1
save v(out)
tran 0.5u 6m 2m 0.5u
* resample uniformly at the 0.5 us step: 4 periods of 2000 points; the record's last point (= first of
* the next period) is dropped so the DFT below is coherent
linearize v(out)
let np = length(v(out)) - 1
let tv = time[0,np-1] - time[0]
let vv = v(out)[0,np-1]
let vm = mean(vv)
echo "points: $&np, mean of OUT: $&vm V"
* DFT at the fundamental and harmonics 2..9
let w = 2*pi*1e3
let a1 = 2*mean(vv*cos(w*tv))
let b1 = 2*mean(vv*sin(w*tv))
let p1 = a1^2 + b1^2
let amp_v = sqrt(p1)
echo "fundamental amplitude at OUT: $&amp_v V"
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
.endc
.end
