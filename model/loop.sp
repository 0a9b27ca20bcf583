weld-zero model bench, block deck: open-loop gain and the noise at the comparator's decision
* The op-amp with wz_cal_sw in its input path and wz_fars_dac at code 32, as in bench/ac.sp and
* bench/noise.sp, and the comparator on OUT and VCM as in wz_top (CLKH held low, 1 kOhm: reset,
* so only its input network, 20 kOhm rppd and 2 pF MIM a side, and the pair's gates act). The
* DAC's control lines are at VDD level from sources through 1 kOhm (the up-shifters' levels).
* 1. CAL = 0: the loop broken at the INM pin by VINJ (ac 1), as bench/ac.sp: a_ol = |T| at 1 Hz.
* 2. CAL = 1 (code 32): the CAL loop (Rf/Ri = 50 inside wz_cal_sw, AINP at VCM). .noise at the
*    comparator's gates, V(GP) - V(GM), integrated @@NFLO@@..@@NFHI@@ Hz: the noise that the
*    decision sees, at OUT level. ngspice has no periodic noise analysis, so this is an estimate:
*    the latch's own noise during evaluation is not in it.
* Prints a_ol; in CAL at code 32 vout_cal_v and vcm_cal_v (V(OUT) - V(VCM) about 51 Vos) and
* vdiff_cal_mv = V(AINM) - V(AINP) (as the cal bench's vos_before_mv); vn_cmp_uv (rms at the gates).
.include @@ROOT@@/cells/wz_opamp.sp
.include @@ROOT@@/cells/wz_opamp_out.sp

VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
XB vdd 0 vbp vbpc vbnc vbn wz_bias
VCMS vcms 0 1.4 ac 1
RVCM vcms vcm 1k
CVCM vcm 0 1n
VINS vins 0 1.4
RINS vins inp 1k
* code 32: S = 1, K = 00000 (K_i = b_i XNOR b5); CAL from VCAL/VCALB
VS   S_D   0 dc {vdd}
VSB  SB_D  0 dc 0
VKL  KL_D  0 dc 0
VKH  KH_D  0 dc {vdd}
VCAL  C_D  0 dc 0
VCALB CB_D 0 dc {vdd}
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
RC   C_D  CALH   1k
RCB  CB_D CALH_B 1k
Xdac vdd 0 vcm SH SH_B K0H K1H K2H K3H K4H K0H_B K1H_B K2H_B K3H_B K4H_B CALH CALH_B
+ TRP TRM HP HM wz_fars_dac
XcTRP TRP 0 cparasitic c=20f
XcTRM TRM 0 cparasitic c=20f
XcHP  HP  0 cparasitic c=20f
XcHM  HM  0 cparasitic c=20f
XSW vdd 0 CALH CALH_B inp inmpin vcm out ainp ainm wz_cal_sw
XCWP ainp 0 cparasitic c=10f
XCWM ainm 0 cparasitic c=10f
XOA vdd 0 ainp ainm out TRP TRM HP HM vbp vbpc vbnc vbn wz_opamp
RL out 0 10k
CL out 0 20p
VINJ inmpin out dc 0 ac 1
* the comparator on OUT and VCM, strobe held low (reset)
VCK cks 0 dc 0
RCK cks clkh 1k
XCMP vdd 0 vddl out vcm clkh cmpo rdyo wz_comparator
XCWO cmpo 0 cparasitic c=10f
XCWR rdyo 0 cparasitic c=10f
XcwOUT out 0 cparasitic c=15f
XcwVCM vcm 0 cparasitic c=20f

.options rshunt=1e12
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.1} v(xb.pg)={vdd-0.9} v(xb.sx)=0
* the op-amp's own high-impedance nodes and the core's tail loop, as bench/ac.sp names them:
* without them each of the four operating points went to gmin stepping, about 1,700
* iterations (tt; doc/design_notes.rst, 'Operating points by Newton, not gmin stepping')
.nodeset v(out)=1.4 v(xoa.xout.x)=0.9 v(xoa.xout.d1)={vdd-1.1} v(xoa.fp)=0.38 v(xoa.fm)=0.38
.nodeset v(xoa.xcore.vt)={vdd-1.08} v(xoa.xcore.pd)={vdd-1.09} v(xoa.xcore.r)=2.2 v(xoa.xcore.tail)=2.2
.nodeset v(xoa.xcore.nr)=0.9 v(xoa.xcore.dr)=0.68

.control
set num_threads=1
op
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
let vos_uv = (v(out) - v(inp))*1e6
echo "info: CAL = 0, systematic V(OUT) - V(INP) = $&vos_uv uV"
ac dec 10 1 10
let tl = -v(out)/v(inmpin)
let a_ol = abs(tl[0])
let f0 = frequency[0]
echo "info: loop gain read at $&f0 Hz"
echo "a_ol = $&a_ol"
* CAL = 1
alter vcal dc = @@VDD@@
alter vcalb dc = 0
op
let vout_cal_v = v(out)
let vcm_cal_v = v(vcm)
let vdiff_cal_mv = (v(ainm) - v(ainp))*1000
echo "vout_cal_v = $&vout_cal_v"
echo "vcm_cal_v = $&vcm_cal_v"
echo "vdiff_cal_mv = $&vdiff_cal_mv"
noise v(xcmp.gp, xcmp.gm) vcms dec 20 @@NFLO@@ @@NFHI@@
* the integrated noise is the plot that the noise analysis made last (the current one)
let vn_cmp_uv = onoise_total*1e6
echo "vn_cmp_uv = $&vn_cmp_uv"
.endc
.end
