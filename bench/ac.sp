* weld-zero ac bench: open-loop gain, phase margin and UGB of the shipped unity-gain loop (D13)
* wz_opamp with wz_cal_sw in normal mode inside the loop: OUT -> INM pin -> series switch -> AINM.
* The loop is closed at DC and broken for AC by a series voltage injection between OUT and the
* INM pin (VINJ, 0 V DC, 1 V AC), so the switch, the wire loads and the input pair's capacitance
* stay in the loop. T = -V(OUT)/V(INMPIN) is exact while the INM pin side (series switch into
* about 1.5 pF: > 10 kOhm at 10 MHz) is far above OUT's impedance (under 0.3 kOhm there).
* OUT: 10 kOhm || 20 pF. Prints gain_db (at 1 Hz), ugb_mhz, pm_deg.
.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_bias.sp
.include cells/wz_cal_sw.sp

VDD vdd 0 {vdd}
* bias
XB vdd 0 vbp vbpc vbnc vbn wz_bias
* CAL = 0 (normal), CAL_B = VDD, each through 1 kOhm
RCAL cal 0 1k
RCALB calb vdd 1k
* VCM: 1.4 V through 1 kOhm with 1 nF (D4)
VCMS vcms 0 1.4
RVCM vcms vcm 1k
CVCM vcm 0 1n
* INP from 1.4 V through 1 kOhm
VINS vins 0 1.4
RINS vins inp 1k
* trim and half-step gates at a mid DAC level (0.424 VDD) from a resistive divider, 24 kOhm
RT1 vdd tmid 56.6k
RT2 tmid 0 41.7k
* calibration switches and network
XSW vdd 0 cal calb inp inmpin vcm out ainp ainm wz_cal_sw
* estimated wire loads on the op-amp inputs
XCWP ainp 0 cparasitic c=100f
XCWM ainm 0 cparasitic c=100f
* the op-amp
XOA vdd 0 ainp ainm out tmid tmid tmid tmid vbp vbpc vbnc vbn wz_opamp
* load
RL out 0 10k
CL out 0 20p
* loop break for AC only: series voltage injection
VINJ inmpin out dc 0 ac 1

.control
set num_threads=1
op
let vos_uv = (v(out) - v(inp))*1e6
echo "op: v(out) = $&v(out), systematic V(OUT)-V(INP) = $&vos_uv uV"
ac dec 40 1 1G
let tl = -v(out)/v(inmpin)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac g1 find tdb at=1
meas ac fu when tdb=0
meas ac phu find tph when tdb=0
let gain_db = g1
let ugb_mhz = fu/1e6
let pm_deg = 180 + phu
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
