weld-zero model bench, block deck: the comparator's offset, one draw a copy
* @@NCOPY@@ copies of wz_comparator, each written out (no m=), in one transient: with the kit's
* *_mismatch sections each copy is one draw (seed in the header); with the nominal sections, one
* copy gives the systematic offset. Each copy as in bench/cmp.sp: INP (the op-amp's OUT) from the
* ramp source through 1 kOhm with the 20 pF load, INM (VCM) from 1.4 V through 1 kOhm with 1 nF,
* CLKH from a VDD-level pulse through 1 kOhm with 1 ns edges, OUTL and RDYL with 10 fF of wire.
* Strobes every @@PER@@ s (half reset, half evaluation). Each copy has its own ramp source
* (V(INP) - 1.4 V through the levels that the model bench lists: first a coarse sinh-spaced ramp
* up from -150 to +150 mV, so that a slip's large offsets are covered too, then a fine linear one
* up and down about each copy's coarse bracket); the fine pass's down ramp is the mirror of its
* up ramp in time, so the lag of the input filters cancels in the mean of the two trip points.
* Prints, per copy k, the time at which OUTL first rises (tup_k) and, on a ramp with a turn, first
* falls after it (tdn_k); the model bench turns them into trip levels.
.subckt wzm_cmp_fixture VDD VDDL RAMP CKS OUTL
RINP RAMP INP 1k
CINP INP 0 20p
VCMS VCMS 0 dc 1.4
RCM VCMS INM 1k
CCM INM 0 1n
RCK CKS CLKH 1k
XCWCK CLKH 0 cparasitic c=10f
XDUT VDD 0 VDDL INP INM CLKH OUTL RDYL wz_comparator
XCWO OUTL 0 cparasitic c=10f
XCWR RDYL 0 cparasitic c=10f
.ends wzm_cmp_fixture

* reltol 1e-3 (the header has 1e-4): a trip point needs no tighter solution, and it runs in
* about a third of the time. Not KLU: it gave the same trip times in 20 % less CPU at tt, but
* at ss_cold its fine pass printed 'singular matrix' on a draw's latch device, which the model
* bench counts as a failed run (CI's run of 199f793)
.options reltol=1e-3
VDD  VDD  0 {vdd}
VDDL VDDL 0 {vddl}
VCK CKS 0 pulse(0 {vdd} @@TCK0@@ 1n 1n @@TON@@ @@PER@@)
@@COPIES@@
* known start: each SR latch at OUTL = 0
@@IC@@

.control
set num_threads=1
tran 1n @@TSTOP@@ 0 10n
let halfl = v(vddl)[0]/2
@@MEAS@@
echo "copies_done = 1"
.endc
.end
