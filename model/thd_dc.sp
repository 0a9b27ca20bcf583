weld-zero model bench, block deck: the amplifier's static transfer and output noise at gain -2
* The thd configuration (bench/thd.sp): inverting gain -2 about 1.4 V, source impedance two rppd
* units in parallel, Ri two units in parallel, Rf two in series, OUT loaded 10 kOhm || 20 pF,
* wz_cal_sw in the input path in normal mode, the DAC at code 32 with CAL = 0 (its control lines
* at VDD level from sources through 1 kOhm, the up-shifters' levels). The same tight tolerances.
* 1. DC sweeps of the source from 1.4 V up to @@XHI@@ V and down to @@XLO@@ V (step @@XSTEP@@ V), from
*    the operating point at 1.4 V: out(x), written to thd_up.txt and thd_dn.txt (x, V(OUT)).
* 2. .noise at OUT, integrated @@NFLO@@..@@NFHI@@ Hz: vn_out_uv (rms).
.include @@ROOT@@/cells/wz_opamp.sp
.include @@ROOT@@/cells/wz_opamp_out.sp
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e12

VDD vdd 0 {vdd}
XB vdd 0 vbp vbpc vbnc vbn wz_bias
VCMS vcms 0 1.4
RVCM vcms vcm 1k
CVCM vcm 0 1n
VINP vinps 0 1.4
RINP vinps inp 1k
VSIG vsig 0 dc 1.4 ac 1
XRS1 vsig sa 0 rppd w=1u l=38u b=0
XRS2 vsig sa 0 rppd w=1u l=38u b=0
XRI1 sa inm 0 rppd w=1u l=38u b=0
XRI2 sa inm 0 rppd w=1u l=38u b=0
XRF1 out rf1 0 rppd w=1u l=38u b=0
XRF2 rf1 inm 0 rppd w=1u l=38u b=0
* code 32, CAL = 0
VS   S_D   0 dc {vdd}
VSB  SB_D  0 dc 0
VKL  KL_D  0 dc 0
VKH  KH_D  0 dc {vdd}
RS   S_D  SH    1k
RSB  SB_D SH_B  1k
RK0  KL_D K0H   1k
RK1  KL_D K1H   1k
RK2  KL_D K2H   1k
RK3  KL_D K3H   1k
RK4  KL_D K4H   1k
RK0B KH_D K0H_B 1k
RK1B KH_D K1H_B 1k
RK2B KH_D K2H_B 1k
RK3B KH_D K3H_B 1k
RK4B KH_D K4H_B 1k
RC   KL_D CALH   1k
RCB  KH_D CALH_B 1k
Xdac vdd 0 vcm SH SH_B K0H K1H K2H K3H K4H K0H_B K1H_B K2H_B K3H_B K4H_B CALH CALH_B
+ TRP TRM HP HM wz_fars_dac
XcTRP TRP 0 cparasitic c=20f
XcTRM TRM 0 cparasitic c=20f
XcHP  HP  0 cparasitic c=20f
XcHM  HM  0 cparasitic c=20f
XSW vdd 0 CALH CALH_B inp inm vcm out ainp ainm wz_cal_sw
XCWP ainp 0 cparasitic c=100f
XCWM ainm 0 cparasitic c=100f
XOA vdd 0 ainp ainm out TRP TRM HP HM vbp vbpc vbnc vbn wz_opamp
RL out 0 10k
CL out 0 20p
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.1} v(xb.pg)={vdd-0.9} v(xb.sx)=0
* the op-amp's own high-impedance nodes and the core's tail loop, as bench/ac.sp names them
* (OUT at 1.4 V with the source at 1.4 V): without them each sweep's and the noise's first
* operating point went to gmin stepping (tt; doc/design_notes.rst, 'Operating points by
* Newton, not gmin stepping')
.nodeset v(out)=1.4 v(xoa.xout.x)=0.9 v(xoa.xout.d1)={vdd-1.1} v(xoa.fp)=0.38 v(xoa.fm)=0.38
.nodeset v(xoa.xcore.vt)={vdd-1.08} v(xoa.xcore.pd)={vdd-1.09} v(xoa.xcore.r)=2.2 v(xoa.xcore.tail)=2.2
.nodeset v(xoa.xcore.nr)=0.9 v(xoa.xcore.dr)=0.68

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vsig 1.4 @@XHI@@ @@XSTEP@@
* every node that a .nodeset names must exist (D43): ngspice only warns on one that names
* none, so each is read here from the operating point; a missing one fails its let, ns_ok
* then stays 0 and the bench stops
let ns_ok = 0
let ns_c0 = v(vbn) + v(vbp) + v(xb.pg) + v(xb.sx)
let ns_c1 = v(out) + v(xoa.xout.x) + v(xoa.xout.d1) + v(xoa.fp) + v(xoa.fm)
let ns_c2 = v(xoa.xcore.vt) + v(xoa.xcore.pd) + v(xoa.xcore.r) + v(xoa.xcore.tail) + v(xoa.xcore.nr) + v(xoa.xcore.dr)
let ns_ok = 1 + 0*(ns_c0 + ns_c1 + ns_c2)
if ns_ok = 0
  echo "ERROR: a .nodeset names a node that does not exist"
  quit 1
end
wrdata thd_up.txt v(out)
dc vsig 1.4 @@XLO@@ -@@XSTEP@@
wrdata thd_dn.txt v(out)
noise v(out) vsig dec 20 @@NFLO@@ @@NFHI@@
* the integrated noise is the plot that the noise analysis made last (the current one)
let vn_out_uv = onoise_total*1e6
echo "vn_out_uv = $&vn_out_uv"
echo "sweeps_done = 1"
.endc
.end
