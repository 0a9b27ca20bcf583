weld-zero model bench, block deck: the op-amp's untrimmed offset, one draw a copy
* @@NCOPY@@ copies of the op-amp (wz_opamp with wz_opamp_core and its own wz_bias), each written
* out (no m=), in one run: the kit's *_mismatch sections draw every instance apart, so each copy
* is one draw of the op-amp alone (seed in the header). Each copy is a follower as in the trim
* bench: INP from 1.4 V through 1 kOhm, OUT loaded 10 kOhm || 20 pF; the trim and half-step
* gates all sit at the DAC's middle tap level @@VTAP@@ V (measured in the trim block run, code 32)
* through 10 kOhm each, so Vd = 0 on both pairs: the offset at the reset code in CAL, where the
* half-step pair's -u cancels the reset code's +u (D5). DC operating point.
* Prints vos_k = V(OUT) - V(INP) of copy k in mV.
.include @@ROOT@@/cells/wz_opamp.sp
.include @@ROOT@@/cells/wz_opamp_out.sp

.subckt wzm_oa_fixture VDD VTAP OUT INP
Xbias VDD 0 VBP VBPC VBNC VBN wz_bias
VINS INS 0 dc 1.4
RINS INS INP 1k
RTP VTAP TRP 10k
RTM VTAP TRM 10k
RHP VTAP HP 10k
RHM VTAP HM 10k
Xamp VDD 0 INP OUT OUT TRP TRM HP HM VBP VBPC VBNC VBN wz_opamp
RL OUT 0 10k
CL OUT 0 20p
.ends wzm_oa_fixture

* 10 GOhm on every node (as in bench/ac.sp); each copy starts from the nominal solution of the
* trim block run (.nodeset). KLU, ngspice's other sparse solver: the same vos of every copy to
* the printed digit at tt in 60 s of CPU, where the default solver took 380 s (runs of 19ed300's
* circuits, doc/design_notes.rst "CI cost after step 5a")
.options rshunt=1e10 klu
VDD VDD 0 {vdd}
VTAPS VTAPS 0 dc @@VTAP@@
RTAP VTAPS VTAP 1k
@@COPIES@@

.control
set num_threads=1
op
@@PRINTS@@
echo "copies_done = 1"
.endc
.end
