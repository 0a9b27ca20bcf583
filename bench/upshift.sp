weld-zero upshift bench: one wz_upshift flipped by a kit stdcell at VDDL, its delay and static current
* A source at the corner's VDDL through 1 kOhm (1 ns edges) into sg13g2_buf_1 on VDDL drives IN, as
* the SAR's cells do in wz_top. OUT and OUT_B each carry 200 fF (the largest load in wz_top: the
* CAL line's transmission-gate gates and its wire). The up-shifter has its own VDD source so its
* current is seen alone. Supplies ramp from 0 (VDDL 0.1 us ahead of VDD); IN rises at 4 us and falls
* at 6 us.
* Figures (upshift.NAME):
*   delay_rise_ns  IN (buffer output) crossing VDDL/2 rising to OUT crossing VDD/2 rising
*   delay_fall_ns  IN falling to OUT falling;  delay_ns  the larger of the two
*   istat_na       the larger static current from the up-shifter's VDD, averaged over 0.4 us
*                  before each edge (IN low, then IN high)
*   flip_ok        1 when OUT and OUT_B sit within 5 % of the opposite rails in both states, else 0

.include cells/wz_upshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vddc = {vdd}
.csparam vddlc = {vddl}

Vdd  VDD  0 pwl(0 0 0.5u 0 2.5u {vdd})
Vddl VDDL 0 pwl(0 0 0.4u 0 2.4u {vddl})
VIN  IN_D 0 pwl(0 0 4u 0 4.001u {vddl} 6u {vddl} 6.001u 0)
RIN  IN_D IN_A 1k
Xb   IN IN_A VDDL 0 sg13g2_buf_1
Xus  VDD 0 VDDL IN OUT OUT_B wz_upshift
XcO  OUT   0 cparasitic c=200f
XcOB OUT_B 0 cparasitic c=200f
XcIN IN    0 cparasitic c=10f

.control
set num_threads=1
save v(in) v(out) v(out_b) i(vdd)
tran 10p 8u 0 0.2n
let hl = vddlc/2
let hh = vddc/2
meas tran ti_r when v(in)=$&hl rise=1 from=3.9u to=5u
meas tran to_r when v(out)=$&hh rise=1 from=3.9u to=5u
meas tran ti_f when v(in)=$&hl fall=1 from=5.9u to=7u
meas tran to_f when v(out)=$&hh fall=1 from=5.9u to=7u
let delay_rise_ns = (to_r - ti_r)*1e9
let delay_fall_ns = (to_f - ti_f)*1e9
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end
meas tran il avg i(vdd) from=3.5u to=3.9u
meas tran ih avg i(vdd) from=5.5u to=5.9u
let i_lo_na = abs(il)*1e9
let i_hi_na = abs(ih)*1e9
let istat_na = i_lo_na
if i_hi_na > i_lo_na
  let istat_na = i_hi_na
end
meas tran ol find v(out) at=3.9u
meas tran olb find v(out_b) at=3.9u
meas tran oh find v(out) at=5.9u
meas tran ohb find v(out_b) at=5.9u
let flip_ok = 1
if ol > 0.05*vddc | olb < 0.95*vddc | oh < 0.95*vddc | ohb > 0.05*vddc
  let flip_ok = 0
end
echo "static current: $&i_lo_na nA with IN low, $&i_hi_na nA with IN high"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "istat_na = $&istat_na"
echo "flip_ok = $&flip_ok"
.endc
.end
