* weld-zero noise bench: input-referred noise density of the amplifier at 10 kHz (.noise)
* wz_opamp as a follower with wz_cal_sw in normal mode in the input path (both series switches
* are in the signal path: INP pin -> AINP, OUT -> INM pin -> AINM), wire loads on AINP/AINM,
* OUT loaded 10 kOhm || 20 pF, bias from wz_bias, trim and half-step gates at a mid DAC level.
* The bench's own source resistors (1 kOhm) are noiseless (noisy=0) so the figure is the IP's.
* Prints en_10k_nv = the input-referred density at 10 kHz in nV/rtHz (no KLU).
.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_bias.sp
.include cells/wz_cal_sw.sp

VDD vdd 0 {vdd}
XB vdd 0 vbp vbpc vbnc vbn wz_bias
RCAL cal 0 1k noisy=0
RCALB calb vdd 1k noisy=0
VCMS vcms 0 1.4
RVCM vcms vcm 1k noisy=0
CVCM vcm 0 1n
VINS vins 0 dc 1.4 ac 1
RINS vins inp 1k noisy=0
RT1 vdd tmid 56.6k noisy=0
RT2 tmid 0 41.7k noisy=0
CT tmid 0 1n
XSW vdd 0 cal calb inp out vcm out ainp ainm wz_cal_sw
XCWP ainp 0 cparasitic c=100f
XCWM ainm 0 cparasitic c=100f
XOA vdd 0 ainp ainm out tmid tmid tmid tmid vbp vbpc vbnc vbn wz_opamp
RL out 0 10k noisy=0
CL out 0 20p

.control
set num_threads=1
noise v(out) VINS dec 20 100 1meg
setplot noise1
* inoise_spectrum is already a density in V/rtHz
let en = inoise_spectrum
* 20 points a decade from 100 Hz: index 20 is 1 kHz, index 40 is 10 kHz (checked below)
let f1k = frequency[20]
let f10k = frequency[40]
echo "frequencies read: $&f1k Hz, $&f10k Hz"
let en_10k_nv = en[40]*1e9
let en_1k_nv = en[20]*1e9
if abs(f10k - 1e4) > 1
  let en_10k_nv = 1e9
  echo "frequency grid is not as expected"
end
echo "en_1k_nv = $&en_1k_nv"
echo "en_10k_nv = $&en_10k_nv"
.endc
.end
