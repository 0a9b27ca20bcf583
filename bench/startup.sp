* weld-zero startup bench (D12): wz_bias from zero, loaded by the op-amp it biases
* Every node starts at 0 V (uic) and VDD ramps from 0 to {vdd} in 10 us. The bias has its own
* supply source VDDB (same ramp) so its current is seen alone. The design current at this corner
* is the operating point of the started circuit (.op at the sources' DC value {vdd}, with .nodeset
* on the bias nodes), taken first in the same deck. Prints i_ratio = I(end of transient) / I(design) and, only when
* 0.5 <= i_ratio <= 2, settle_us = time after the ramp's end until I stays within 5 % of its
* final value.
.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_bias.sp

.param tramp=10u
VDDB vddb 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VDDA vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})
XB vddb 0 vbp vbpc vbnc vbn wz_bias
* the op-amp as load, in a follower; INP from 1.4 V through 1 kOhm, trim gates at mid level
VINS vins 0 1.4
RINS vins inp 1k
RT1 vdda tmid 56.6k
RT2 tmid 0 41.7k
XOA vdda 0 inp out out tmid tmid tmid tmid vbp vbpc vbnc vbn wz_opamp
RL out 0 10k
CL out 0 20p
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.1} v(xb.pg)={vdd-0.9} v(xb.sx)=0

.control
set num_threads=1
* -- design current: the started circuit's operating point at the final supply
op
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
