weld-zero design notes
======================

Each design failure met while building weld-zero: symptom, cause, fix. Figures are schematic
simulations (ngspice 45, PSP103 through OSDI, the IHP SG13G2 kit) run through ``signoff sim``
unless named otherwise.

Whole circuit and cal bench
---------------------------

Supply series resistance stopped the power-up transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: the cal bench, run at ss_cold and ff_hot, stopped within the supply ramp with
"timestep too small ... trouble with node vdd" (or vddl); the tt run went through.
Cause: with VDD and VDDL fed through 0.2 and 0.5 Ohm, the supply nodes were free nodes that ngspice
could not converge while the SAR's stdcells came up near VDDL = 0.4 V. Cut down to the SAR netlist
alone with a ramped VDDL, the same stop came with a 1 mOhm series resistor and went away with
the source tied straight to the pin; removing the delay chain, the flip-flops, the tie cell, the
clock gate or the logic gates one group at a time did not remove it.
Fix, in part: the supplies come straight from their sources (the signal, clock and reset
sources keep their 1 kOhm), VDDL ramps 0.1 us ahead of VDD, the maximum step is 20 ns, and each
up-shifter now has a power-up state (a 14 fF MIM from its latch node A to VDD and from AB to
VSS, so the latch never starts balanced while VDDL is below the pull-downs' threshold). With
these, the nominal runs go through at all three corners and the tt and ff_hot samples too, but
5 of 8 ss_cold samples still stop at 1.23-1.33 us (VDD near 1.2 V, VDDL near 0.45 V), where the
SAR's delay cells and synchroniser flops resolve. Tried without a cure there: the KLU and
SPARSE solvers, maxord 2, looser vntol and abstol, rshunt 1e12 and 1e9 (1e10 went through once),
gmin 1e-10, a 20 ns or 20 us VDDL ramp, VDDL 0.1 us behind VDD, VDD before VDDL, an operating
point at full supply with .nodeset, uic, and a 1 mV pulse train forcing 5 ns breakpoints in the
ramp (slower, no better). A 5 ns maximum step let 8 of 9 short power-ups through but would make
each run about 30 minutes. Then open; closed by the next note.

ss_cold samples stopped in the power-up ramp (issue 8): VDDL now rises in 1 ns from time 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: samples 1, 2, 5, 7 and 8 at ss_cold stopped with 'timestep too small' at 1.23-1.33 us.
Cause, from a diagnosis run of the deck as it was: at the stop the fastest nodes were the first
delay cell's (input CLK) and the two synchroniser flops'; shorting all 32 delay cells moved the
stop only to 1.39 us; with VDDL already up before VDD ramped, all eight samples passed the first
6 us. The trouble is the logic's sub-threshold stretch while VDDL ramps slowly at -40 C, not a
circuit fault: RST_N is low all along and the flops are held in reset.
Attempts (each a scratch copy of the deck that signoff wrote, ngspice run directly, stopped
after the ramp; the SAR of the next note unless said):

1. VDDL 0 -> {vddl} in 10 ns at 0.1 us, maximum step 100 ns, old SAR: ss_cold samples 1 and 2
   stopped at 0.104 us ('trouble with node vcm').
2. VDDL in 1 ns at 0.1 us, maximum step 100 ns, old SAR: ss_cold samples 1 and 2 went through
   8 us (70 and 95 s); the whole ss_cold and tt nominal runs then went through with the new SAR,
   but the ff_hot nominal stopped at 0.1003 us ('trouble with node vcm').
3. VDDL in 5 ns at 0.1 us: the ss_cold nominal and samples 1, 2, 3 and 5 (all that had
   finished when the set was stopped) stopped at 0.1015 us ('trouble with node clk').
4. VDDL in 1 ns from time 0 (the supply's first breakpoint is the simulation's start), 100 ns
   maximum step: all 27 ramp-only runs (tt, ss_cold, ff_hot; nominal and samples 1-8; 3 us
   each) went through.
5. With 4, the whole ss_cold nominal run stopped at the RST_N release, 17.5003 us ('trouble with
   node rst_n'), though the run before (VDDL at 0.1 us) had gone through there. The pin had only
   its few fF behind the source's 1 kOhm. With 1 pF of pad and board wire on the pin (1 ns with
   the 1 kOhm) the same deck went through to 19 us (scratch copy, 1.8 minutes).

Fix: the cal bench's VDDL rises from 0 in 1 ns at time 0, then VDD and VCM ramp 0.5..2.5 us,
RST_N low throughout and released at t_ok + t_rst as before (D11), and the RST_N pin carries
1 pF; the known-start checks at 7.5 us stay. The supplies still come from zero; only VDDL's
edge is fast. The maximum step is 100 ns (was 20 ns). The whole 27-run check is in "Cost of a whole-circuit run" below.

D16: the SAR clocks on the comparator's decided signal, not on a 32-cell delay of CLK
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom (D16, by reading): CLKD was CLK through 32 kit delay cells on VDDL, 2.0 times the
comparator's decision at ff_hot and by estimate 1.6-1.7 times at the VDD 3.0 V / VDDL 1.32 V
crossing (the chain on VDDL, the comparator on VDD); it was 256 of about 1,250 MOS of every
whole-circuit run and switched in the ramp where ss_cold stopped.
Cause: a delay that must outlast a decision on another supply cannot track it.
Fix: wz_comparator gets an output RDYL, an hv AOI22 RDYB = NOT((SM AND LQ) OR (SP AND LQB))
down-shifted to VDDL like OUTL (10 MOS): RDY rises once the SR latch holds this strobe's
decision and falls when CLKH falls. The SAR's flops (synchroniser included) run on RDY through
4 delay cells (32 MOS). The decision time drops out; what is left are two orderings on one
supply each: RDYL after OUTL (cmp.rdy_lag_ns 0.33 / 0.40 / 0.30 ns at tt / ss_cold / ff_hot,
bench/cmp.sp, schematic) and CLKD after CMP at the SAR (cal.cmp_to_clkd_ns 1.72 / 2.12 / 1.60 ns,
nominal cal runs, schematic, against CMP's two gates to the flops' D). The code now moves 6.9 /
8.4 / 6.9 ns after its strobe's CLK edge (cal.apply_ns_max; D7 asks for 100 ns). Offset and
hysteresis of the comparator are unchanged at tt (cmp bench: -0.139 mV and 0.19 mV with and
without the AOI); the decision to OUTL is 4.37 ns against 4.15 ns. The logic bench's comparator
model raises RDY after CMP; it now also runs 40 searches with slow decisions (up to 80 ns) and
with strobes that give no decision (the search must wait), and checks that the first decision
is the third strobe after the release. The whole circuit is 1,138 MOS in place of 1,352 (counted
from the cell files and the kit's stdcell SPICE: the SAR 758 MOS in 58 kit cells, was 982 in 86,
of which 480 are its 15 flops; the comparator 35, was 25).
At the two crossings (``--at vdd=3.0 --at vddl=1.32`` at ff_hot, the case D16 named, and
``--at vdd=3.6 --at vddl=1.08`` at ss_cold; nominal, schematic): cmp.rdy_lag_ns 0.38 / 0.33 ns
(decision to OUTL 5.39 / 4.28 ns); whole calibration code 32, vos_after_mv +0.116 / +0.115,
DONE 76.01 us, cmp_to_clkd_ns 1.69 / 2.08, apply_ns_max 7.3 / 8.4 ns, settle_bound_uv at most
0.61 / 0.84.
Side effect (D11): without VDD the comparator gives no RDY, so a release before VDD arrives makes
the search wait instead of running to code 0; see the D11 note below for the run.

Cost of a whole-circuit run (D9, D16, D20)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: one tt calibration took about 21,000 time points and 12-16 minutes of a core.
Cause: the 20 ns maximum step over 112 us (5,600 points at least), and each CLK edge (two a
period) walking through the 32-cell chain and the logic on fine steps.
Fix: the SAR of the note above; the maximum step 100 ns once VDDL's edge is fast; the run ends
88 us after the release (DONE at 76 us, the follower read 6..10 us after DONE), not 95; the
waveform file has one time column and the 12 vectors that doc/gen/calwave.py plots (1.6 MB, was
about 10 MB). Each CLK edge still costs about 220 time points (about 320 where the code moves):
most of the remaining points.
Runs (``signoff sim signoff/weld_zero.toml cal --corner C --samples 8 -j 2``, schematic, commit
0e26a8a's benches and cells; four of these ngspice runs at a time beside the other work on the
8-core machine, load average 4 to 8, so a run alone is likely somewhat faster):

=========  ==========================  ===========================  =====================
corner     nominal: minutes, points    8 samples: minutes           8 samples: points
=========  ==========================  ===========================  =====================
tt         3.9, 6,673                  3.7 - 4.0                    6,692 - 6,757
ss_cold    6.5, 6,808                  5.7 - 6.3                    6,827 - 6,906
ff_hot     3.9, 6,515                  3.3 - 4.0                    6,477 - 6,571
=========  ==========================  ===========================  =====================

All 27 went through; every cal row was met: offset_after_trim worst 0.194 / 0.199 / 0.174 mV
(tt / ss_cold / ff_hot), function_tt 0.120 mV, function_corners 76.01 us at each corner, power
4.62 mW at tt; settle_bound_uv at most 1.26 uV (ss_cold sample 6), apply_ns_max at most 8.98 ns.
Levers weighed and left: the SAR's 15 flops (480 of its 758 MOS; a 3-bit pointer would save
about 3 flops), and the 26 us from the release to the first decision (the two-flop synchroniser
and D3's whole period at the reset code stand; the CLK phase in the bench could save at most
5 us, about one CLK edge pair).

Trim bench's operating point failed after the up-shifters got their power-up MIMs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: in the CI run the trim bench gave no value at tt and ss_cold: gmin and source stepping
failed, then "Transient op failed, timestep too small"; .nodeset on the latches and the bias did
not help. The same deck with the up-shifters of the first cut converged by source stepping.
Cause: not found; the 14 fF MIMs (with their series resistance node) changed the stepping path.
Fix: the trim bench ramps VDDL and VDD from 0 as the cal bench does, with a 20 ns maximum step,
and starts the codes at 10 us; signoff sim then gives range 14.12 / 12.78 / 15.53 mV and
monotonic 1 at tt / ss_cold / ff_hot, the same figures as before the change.

The cal bench's waveforms at tt, as read (D9)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Not a failure; the record that the issue asks for. Run: ``make cal`` (the cal bench at tt,
nominal; blocks schematic, the op-amp core extracted from its drawing) on the merged tree of this
landing (commit faa20f8), 2026-12-23, plotted by doc/gen/calwave.py from that run's
cal_wave.txt (doc/img/cal_tt.png now shows the same bench in CI's run of ecbd60a, by ``make
datasheet-plots``: the same code 32, +0.120 mV and DONE 76.0 us after the release).
Read: VDDL is up from the start, VDD and VCM ramp by 2.5 us; OUT - VCM swings to about -300 mV
in the ramp and settles to -5 mV (51 x the -0.105 mV untrimmed offset) by about 6 us. RST_N rises
at 17.5 us. The code stays at the reset code 32 through the synchroniser and one whole period;
the first decision's strobe at 43.5 us (the third CLK edge after the release) reads CMP = 0 (OUT
below VCM), so the MSB stays and the trial goes to 48; OUT - VCM jumps to about +360 mV (16 LSB x
0.447 mV x 51), CMP turns 1 at the next strobe and stays 1 through the trials 40, 36, 34 and 33,
each clearing its bit; OUT - VCM halves at each step. DONE rises at 93.5 us (76.0 us after the
release), CAL falls, and the follower reads +0.120 mV (-0.105 mV untrimmed + one half-LSB step of
0.224 mV at code 32). The search looks as a SAR search should: one bit decided a period, each
trial settled long before its strobe. The run took 4.6 minutes of one core and 6,680 time points
(100 ns maximum step) while five other simulations shared the machine; the first landing's
took 16.6 minutes and 21,188 points.

RST_N released before VDD arrives (D11), run once outside CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Run: ``make cal-late-vdd`` (``signoff sim`` of bench/cal.sp at tt, nominal, with
VDD's ramp delayed by 150 us; VDDL, VCM, CLK and the RST_N release at 17.5 us as usual), on the
schematic, before the comparator's input pair was doubled and the up-shifters got their
power-up state (neither bears on this case).
Outcome: with VDD absent the comparator's latch sits at 0 V, so its down-shift inverter on VDDL
reads CMP = 1 at every strobe; the SAR cleared every bit and raised DONE at 76.0 us after the
release, as in a normal run, with code 0 (S = 0, K = 11111). When VDD arrived at 152.5 us the
amplifier came up with the trim at -63u: the follower read -14.2 mV (vos_after_mv) where the
normal run reads +0.12 mV. This is D11's case: the IP cannot know, so the README's pin table
states that RST_N stays low until VDD, VDDL and VCM are within range and for t_rst = 10 us after
that (the bias is within 5 % before the supply ramp ends at every corner in the startup bench,
and the CAL loop's time constant is under 1 us, so 10 us leaves more than ten of them); the cal
bench releases RST_N at exactly that point at every corner. A power-good hold-off inside the IP
is later work (the architecture's "beyond the specification").
Run again after D16 (the SAR clocked by the comparator's RDY): ``signoff sim
signoff/weld_zero.toml cal --corner tt --samples 0 --at vdd_late=150u`` (what ``make
cal-late-vdd`` runs), schematic, same timing. Without VDD the comparator gives no RDY, so the
search did not start at the release: the first decision came from the strobe at 173.5 us, the
third CLK edge after VDD reached its level at 152.5 us (vos_before_mv -0.105, as in the normal
run). DONE rose 206.0 us after the release (71 us after VDD was within range), code 32, and the
follower read +0.120 mV (vos_after_mv), the normal run's figure. So the case of VDD arriving
after the release no longer leaves a wrong trim; the pin table's condition still stands for VCM,
for the bias and the loop settling before the first decision, and for any supply that comes up
but is not yet within range. This run misses function_corners (DONE 206 us after the release
against 100 us) by construction: the row is measured from the release.

A '>' in a control-language let is a redirect
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: the first tt run printed "ambiguous output redirect" twice and code_final = 38.4.
Cause: ngspice's control language reads '>' and '<' in ``let`` as redirections.
Fix: the cal bench compares with ``gt``, ``lt`` and ``eq``.

Comparator offset 5.4 mV 3-sigma against the 5 mV aim (D6)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: bench/cmp.sp, 8 fixed-seed samples at tt, gave sigma 1.8 mV (3-sigma 5.4 mV).
Cause: the input pair (48 um^2 a device, 1.43 mV sigma) and the latch pairs divided by the
pair's gain add in quadrature.
Fix: input pair doubled to 96 um^2 a device (W 48 um, L 2 um): 8 samples at tt gave sigma
1.32 mV, 3-sigma 3.96 mV in the first signoff sim; CI's run of commit f18a46a, with the same
devices and the RDY gate added since (D16), gives sigma 1.10 mV, 3-sigma 3.30 mV, the figure
that the README and the comparator's header quote; the decision with 1 mV takes 4.1-4.2 ns, and the kick on VCM is
0.30 mV (it was 0.15 mV), settled long before the next code.

Bias, op-amp and calibration switches
-------------------------------------

gm/ID tables gave constant columns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: a DC sweep of VGS wrote the same ID, gm and gds on every row.
Cause: the OSDI device's saved operating-point values are not updated point by point in a DC
sweep. (A first deck also failed because a parameter was named ``ln``, a built-in function.)
Fix: ``gmid/gmid_sweep.sp`` runs one ``op`` per point and prints ``ROW`` lines, which
``gmid/make_tables.py`` parses (tests in ``tests/test_make_tables.py``).

Beta multiplier had a second, high-current state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: the first ac bench converged to OUT = 3.25 V with VBN = 3.1 V and 4.7 mA in each sink.
Cause: with the PMOS diode on the resistor branch, the unresistored PMOS was a mirror output whose
current was unlimited; with MNA's twin in triode the NMOS mirror broke and a second DC solution
existed.
Fix: the diodes are the unresistored PMOS (MPA) and the NMOS of the resistor branch (MNB); RB now
bounds the only mirror-output PMOS current, and the state is gone at all three corners.

AC loop break by 1 GH / 1 F lost the operating point at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: ac at ss_cold printed -147 dB gain; the log showed gmin and source stepping failing and
a "transient op" (the inductor cannot carry the loop in a pseudo-transient).
Fix: the loop is closed at DC and broken by a series AC voltage source between OUT and the INM
pin; the INM side (switch into about 1.9 pF effective: 8.4 kOhm at 10 MHz, measured at tt on the
ac deck with the extracted core) is far above OUT's < 0.3 kOhm there.

Folded-cascode headroom at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: ff_hot gain 70 dB and -1.6 mV systematic offset; the X-side NMOS cascode had VDS 75 mV.
Cause: the constant-gm currents double at 125 C; the VBNC diode's overdrive rose with them and
lifted the folding nodes, while X (the output device's VGS) stayed near 0.77 V.
Fix: output NMOS narrower (VGS 0.91 V), cascodes wider (lower VDSAT), VBNC and VBPC diode ratios
retuned: every device keeps >= 0.06 V over VDSAT at the three corners; gain 106-110 dB.

Noise 32.5 nV/rtHz at 10 kHz, from hv NMOS flicker
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: noise at tt 32.5 nV/rtHz (row: 25). Each folding sink gave about 20 nV/rtHz
input-referred, almost all flicker (a lone W 90 / L 2 um hv NMOS at 0.24 mA has its flicker
corner near 200 kHz). A bench bug first printed sqrt() of ``inoise_spectrum``, which is already
a density.
Cause: input-referred flicker of a current source scales as sqrt(I)/L, and L was 2 um.
Fix: sinks L = 6 um, PMOS current sources L = 4 um, input quad L = 2 um (same W/L): 15.4 nV/rtHz
at tt, 13.3 ss_cold, 18.4 ff_hot. rppd noise checked: a 9.8 kOhm unit gives 12.8 nV/rtHz in
.noise, as 4kTR predicts.

Phase margin fell to 54 degrees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: after the longer devices, PM 53.5 deg at tt.
Cause: more capacitance on the folding nodes and AINM (3.2 pF of input pair a side).
Fix: nulling resistor 0.4 -> 1.0 kOhm (left-half-plane zero near 13 MHz): PM 72-80 deg,
UGB 9.8-13.2 MHz.

Trim ratio 10 % high
~~~~~~~~~~~~~~~~~~~~
Symptom: gm_trim/gm_in = 0.0487 at tt (target 0.0444).
Fix: RD 16 -> 18 units and trim-pair W 100 -> 200 um (keeps gm_t * RD/2 >= 10): 0.0447 tt,
0.0446 ss_cold, 0.0451 ff_hot, flat within 0.2 % over the DAC span.

THD operating point failed at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: "Transient op failed, timestep too small" at ss_cold with reltol 1e-6.
Cause: in normal mode the Rf/Ri network is an island cut at both ends (as specified), with only
off-switch leakage to the rest; at -40 C the matrix is singular.
Fix: the thd deck sets ``rshunt=1e12`` (1.4 pA at 1.4 V). The ac and noise decks converge
without it. The cal bench starts in CAL, where the network is connected.

Start-up fault: the core also starts without its start-up device (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: with ``tests/faults/bias_startup_open.patch`` applied, the startup bench gives
tt: i_ratio 1.0, settle_us 19.6 (fails bias_startup); ss_cold: i_ratio 7.7e-5 (fails the
window); ff_hot: i_ratio 1.0, settle_us 0 (not caught).
Cause: near zero current the beta multiplier is in weak inversion, where its loop gain is the
mirror ratio K = 4 > 1; subthreshold conduction during the VDD ramp (large at 125 C) starts it.
Not fixed: a weak shunt on VBN (W/L 0.3/40 hv NMOS, gate on VDD) made the zero state hold at tt
and ss_cold, but not at ff_hot, and would add a bias error; the design was not changed for the
fault. The lead decides.

Simulator floor of the thd bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Check: the same DFT on a linear RC reads -241 dB; the op-amp at tt reads -118.02 dB with
reltol 1e-6 and 0.5 us steps, -118.02 dB with reltol 1e-7 and 0.25 us, -118.00 dB with
reltol 1e-3: the figure is the circuit's, not the integrator's.

FARS-DAC, up-shifters, dac and trim benches
-------------------------------------------

Transmission gates wired gate-for-source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: the first dac bench never finished its first operating point (gmin and source stepping
failed, then "timestep too small" in the transient operating point, over 10 minutes); a DAC-only
operating point gave V(OUTP) = V(OUTM) = 1.41 V, U = L = 0.59 V and inner tree nodes at 3.3 V
and 0 V.
Cause: the tree's MOS lines were written drain, source, gate, bulk; the kit's sg13_hv_nmos and
sg13_hv_pmos take drain, gate, source, bulk, so every select line drove a channel and every tap
drove a gate.
Fix: every TG written drain, gate, source, bulk. The dac bench now checks the decode against
(2n - 63) u at every code (``dac.inl_max_u``, a wrong tap reads 2 or more) and that every
up-shifter output sits at a rail (``dac.logic_ok``).

Bench vectors lost between analyses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: the dac bench's half-step and settling figures failed with "vector u is not available"
although ``u`` had been computed a few lines before.
Cause: in the ngspice control language a vector made by ``let`` after an analysis belongs to that
analysis' plot and is hidden once the next analysis makes a new plot; ``{vdd}`` is not visible in
``.control`` at all.
Fix: every scalar and result vector is made at the top of ``.control`` (the constants plot, which
every plot sees) and filled by index; corner parameters reach the control section through
``.csparam``; measure thresholds pass as ``set`` variables.

Trim bench: 64 operating points took 8.5 minutes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: the first trim bench (``alter`` of the code sources and ``op`` per code) gave the right
figures but took 8.5 minutes at tt; each operating point went through failed dynamic and true
gmin stepping before source stepping converged. ``.nodeset`` on the bias and op-amp nodes did not
change that.
Cause: ngspice starts each ``op`` from zero, and the op-amp with its self-biased core does not
converge by plain Newton from there.
Fix: one transient (one operating point at its start), the code from a 6-bit counter of pulse
sources at VDDL through 1 kOhm, kit stdcells making S and K_i = b_i XNOR b5 as the SAR does,
1 us a code. Same figures within 1 uV, 2.3 minutes a corner; ``trim.settle_uv`` shows that the
value read at the end of each code had settled (0.1 uV or less at mid-window).

Comparator and SAR logic
------------------------

Comparator: OUTL stuck at its last value (offset beyond 10 mV)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom
  In bench/cmp.sp at tt, OUTL never changed over the whole -10..+10 mV ramp; OP always fell.
Cause
  The NAND SR latch sat directly on OM and OP. With the latch holding LQ = 0, the NMOS on OM had
  its channel formed (drain and source near 0 V) and the one on OP did not, so OM carried more
  gate capacitance than OP. The StrongARM's outputs then raced with unequal loads: a memory
  effect (hysteresis) of more than 10 mV in favour of the last decision.
Fix
  One hv inverter on each of OM and OP (SM, SP) and a NOR SR latch behind them: the load on OM
  and OP no longer depends on the latch state. Hysteresis now 0.09 mV at tt (0.1 mV ramp steps).

Comparator: kick-back onto OUT made a systematic offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom
  At each strobe V(INP) - V(INM) dipped by about 7 mV at tt with OUT modelled as 1 kOhm and 20 pF
  and VCM as 1 kOhm and 1 nF.
Cause
  When CLKH rises the tail node falls by about 0.8 V and pulls both input gates down through Cgs
  (about 0.1 pC for 48 um^2 devices). The same charge moves OUT (20 pF) about 50 times more than
  VCM (1 nF), so the comparator saw a differential kick during its own decision.
Fix
  Each input gate sits on its own 2 pF MIM behind about 20 kOhm of rppd (tau 40 ns): within the
  decision both gates take the same charge on the same capacitance, whatever drives the pins.
  Nominal offset now -0.05 mV (tt), -0.08 mV (ss_cold).

Comparator: offset spread above the 5 mV 3-sigma target with a strong tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom
  With a tail switch of 8 um / 0.45 um, six mismatch samples at tt spread with a standard
  deviation of about 2.3 mV (3-sigma about 7 mV), against 1.43 mV from the input pair alone.
Cause
  With the tail fully on, the input pair runs at VGS about 1.4 V (gm/ID about 2.6 /V at L 2 um,
  gmid/sg13_hv_nmos.csv), so its gain before the latch engages is small and the latch pairs'
  mismatch is divided by little.
Fix (first cut)
  Tail 2 um / 1 um so the pair runs at lower overdrive, latch pairs 6 um / 1.5 um. Decision time
  with 1 mV rose from 1.7 ns to 4.0 ns (tt and ss_cold), still far inside the SAR's delay chain.
  Eight samples at tt then gave sigma 1.8 mV (3-sigma about 5.4 mV, still just above the
  target); a weaker tail (1 um / 2 um) gave 9.4 ns and about the same spread. Open: a larger
  input pair (about 96 um^2 a device) is the next step.

Simulation: "timestep too small" in mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom
  Three of eight mismatch samples of bench/cmp.sp stopped at a strobe edge ("trouble with node
  inm"), and ff_hot stopped in the up-shifter, with ``tran 10n 201u``.
Cause
  A coarse maximum step beside 1 ns clock edges; the first step after each breakpoint was too
  large for the PSP devices to converge.
Fix
  ``tran 1n 201u 0 5n`` (smaller print step and 5 ns maximum step).

SAR bench: Icarus and the kit's cell models
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom
  With the kit's Verilog models the SAR sampled CMP at the very CLK edge that starts the
  comparator (the kit's delay cell has zero delay in Verilog), and reading the models gives many
  "sorry: ifnone" notes.
Cause
  The kit's Verilog models carry no delay; Icarus does not support ``ifnone`` with edge paths.
Fix
  The bench compiles with ``-gno-specify`` and replaces only sg13g2_dlygate4sd3_1 with a timing
  model of 0.35 ns (tests/sar/kit_timing.v, liberty typical at light load); the comparator model
  answers within half the chain.

SAR bench: RTL never left x at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom
  All outputs x in the first version of the benches.
Cause
  RST_N was declared low from time zero, so the flops' ``negedge RST_N`` never fired in the RTL
  simulation.
Fix
  The benches leave RST_N undriven (x) for 1 ns and then pull it low, as a pin does at power-up.

Whole search on transistors: no operating point at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom
  The scratch deck (kit stdcell SPICE of the synthesised SAR, wz_upshift, wz_comparator and a
  bench stand-in for the loop) found no operating point at ss_cold (gmin and source stepping
  failed); with VDD and VDDL ramped from zero under ``uic`` it stopped at 0.46 us with
  "timestep too small" on node CLK, also with ``rshunt``.
Cause
  Not found in the time of the first cut: the kit stdcell flops and latches at -40 C on the
  ss models, at low supply during the ramp.
Fix (first cut)
  Full DC supplies from time zero with ``uic`` (every node starts at 0 V, the SR latch from its
  .ic). The whole search then runs at ss_cold and tt. The cal bench's power-up from zero at
  ss_cold may meet the same stop.

Drawn op-amp core
-----------------

layout/wz_opamp_core.py (gdstk; every device from the kit's PCells through KLayout, one at a time)
draws wz_opamp_core into build/gds/wz_opamp_core.gds (``make layout``, about 1 s; never
committed). Picture: doc/img/wz_opamp_core.png (layout/plot_layout.py). Floorplan, top to bottom,
mirrored about the quad's axis: the five tails in one VDD well (TT1 HT1 TAIL HT2 TT2); the input
quad in one well on TAIL, A1 B1 B2 A2 (ABBA) between two shorted two-finger dummies; the trim and
half-step devices T1 H1 | H2 T2, each in its own well on its source; the two degeneration strings,
18 rppd units each between two shorted end dummies, between substrate-tie rows (VSS). Every well
has an n-tap row above and below its devices (LU.a: no P+ active over 20 um from a tie). Each
device terminal is a Metal2 bar across the device, Metal3 runs from it to its net's Metal4 track,
and each port is labelled on its track. 171.6 x 142.2 um (24,412 um^2).

The schematic is unchanged: LVS drops the shorted dummies and merges the fingers and the series
units, so cells/wz_opamp_core.sp matches as written.

Wire loads: no estimate stood for wiring inside the core (cells/wz_top.sp's and the benches'
estimates are for wires between blocks, such as AINP/AINM from the switches to the core's
edge), so none was dropped; the extraction adds the core's own, about 0.2 pF a side on AINP and
AINM. Mismatch on the extraction: the extracted netlist holds each quad and pair device as 8 or
16 single-finger instances, each with its own draw; the kit's sg13_hv mismatch scales
delvto as A / sqrt(w l) of the instance (models/sg13g2_moshv_mod_mismatch.lib), so the fingers'
draws average to the same spread as one drawn device. The 8 samples of CI's run of commit
f18a46a give offset_before_trim -0.16 .. +0.52 mV at tt, of the size the schematic samples gave
(-0.83 .. +0.42 mV; other draws).

Results (``signoff run signoff/wz_opamp_core.toml``, 2026-12-22, 17 s, SIGNOFF PASS): DRC zero
errors (the kit's main and extra KLayout rules), LVS 49 devices and 11 ports match, extracted
wiring capacitance 1105 fF (C only; TAIL 388 fF, AINP 212 fF, AINM 201 fF, FP 105 fF, FM 114 fF).
Phase margin on the extraction (ac bench, extracted): 77.92 deg at tt, 80.57 deg at ss_cold,
72.35 deg at ff_hot (schematic at tt, ``signoff sim ... --schematic``: 77.44 deg). The planted
layout fault quad_gate_swapped (B2's gate strap on AINP) is caught by lvs.

First DRC of the drawn core: six rules broken
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom
  ``signoff run signoff/wz_opamp_core.toml --only drc``: NW.e1 (36), NBL.b (4), M1.b (4), V1.b (4),
  V3.a (7) and via1_drw_Offgrid (528); LVS already matched.
Cause
  Wells drawn 0.5 um around the n-taps (NW.e1 asks 0.62 in thick oxide), and narrower than the
  PCells' own wells, so the deck's generated buried layer (NWell less 1 um) had a notch against
  the taps' nBuLay (NBL.b); via centres off the 5 nm grid; two vias on one resistor pad 0.21 um
  apart; two Metal3 stubs of one net close enough for their Via3s to merge; a dummy's gate strap
  0.11 um from its outer strip.
Fix
  One well rectangle 0.8 um around its taps and devices; every coordinate snapped to 5 nm; pad
  vias 0.23 um apart; stubs of the same net kept apart like any others; the dummy's strap drawn
  across its outer strips. Zero errors since.

Extracted core: the ac bench's operating point at tt needs ngspice's transient fallback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom
  With the extraction, the ac analysis's own operating point at tt fails gmin and source stepping
  and is found by the transient fallback ("singular matrix" at a string node during stepping);
  signoff notes it. The deck's first ``op`` (source stepping) gives the same V(OUT), 1.3999 V, and
  ss_cold and ff_hot converge directly. The schematic converges directly at tt.
Cause
  Not found. Not the shorted dummies, the coupling capacitors or the extracted junction areas:
  a copy of the tt deck without each of them still fails the same way. The extraction writes each
  quad and pair device as 8 or 16 single-finger devices, the schematic one device with ng.
Status
  Open (a note, not a failure): the figures at tt come from the transient fallback's operating
  point, which agrees with the first op.

Crossings and step response
---------------------------

The record of ``make crossings`` (issue 8, items 4 and 5; D19). Run on the merged tree of this
landing (commit 931f8fa: the op-amp core simulated from its drawing's extraction, the comparator
with RDY, the trim bench at a 10 ns maximum step), 2026-12-23, ``make crossings CROSS_JOBS=8``
(6.3 minutes): blocks schematic, nominal (``--samples 0``, no mismatch), ngspice 45 through
``signoff sim bench/crossings.toml``. A first run on commit 73d5934 (schematic core, the
comparator before D16) gave the same verdicts; its trim bench then went through at ff_hot_rwcs,
which the extracted core's run did not until the step was halved (the failure below). bench/crossings.toml takes signoff/weld_zero.toml whole and
adds four crossing corners and the benches step and upshift:

============  =======  ========  =========  =======  ============================================
corner        MOS      VDD (V)   temp (C)   VDDL     passives (rppd, MIM)
============  =======  ========  =========  =======  ============================================
ss_3v6_cold   ss       3.6       -40        1.08     wcs, wcs
ff_3v0_hot    ff       3.0       125        1.32     bcs, bcs
ss_cold_rbcs  ss       3.0       -40        1.08     bcs, wcs (ss MOS against the other rppd side)
ff_hot_rwcs   ff       3.6       125        1.32     wcs, bcs (ff MOS against the other rppd side)
============  =======  ========  =========  =======  ============================================

The short benches (startup, trim, ac, cmp, dac, upshift, step) ran at the four crossings
(build/signoff/crossings), and the step bench at tt, ss_cold and ff_hot
(build/signoff/crossings_step). The table is ``doc/gen/crossings_table.py``'s, from those runs'
logs; a limit is the row named beside it (or the block's own stated figure), "reported" has none:

=================  =========================================  ======  =======  ======  ===========  ==========  ============  ===========
bench.figure       limit                                      tt      ss_cold  ff_hot  ss_3v6_cold  ff_3v0_hot  ss_cold_rbcs  ff_hot_rwcs
=================  =========================================  ======  =======  ======  ===========  ==========  ============  ===========
startup.i_ratio    >= 0.5 and <= 2 (startup_current)          -       -        -       1            1           1             0.9999
startup.settle_us  <= 10 (bias_startup)                       -       -        -       0            0           0             0
trim.range_mv      >= 10 (trim_range)                         -       -        -       15.17        13.05       13.18         15.06
trim.monotonic     >= 1 (trim_monotonic)                      -       -        -       1            1           1             1
trim.logic_ok      >= 1 (trim bench: lines at the rails)      -       -        -       1            1           1             1
ac.gain_db         >= 85 (dc_gain)                            -       -        -       109.5        106         111.1         105.7
ac.pm_deg          >= 55 (phase_margin)                       -       -        -       81.75        71.18       78.65         75.24
ac.ugb_mhz         >= 10 (ugb (stretch))                      -       -        -       10.09        13.08       11.72         11.39
cmp.offset_mv      reported                                   -       -        -       -0.199       -0.0755     -0.081        -0.201
cmp.hyst_mv        reported                                   -       -        -       0.19         0.191       0.09          0.09
cmp.tdec_ns        reported                                   -       -        -       4.284        5.39        4.478         4.99
cmp.tup_ns         reported                                   -       -        -       1.33         0.5318      1.21          0.5569
dac.monotonic      >= 1 (dac_monotonic)                       -       -        -       1            1           1             1
dac.i_ua           <= 50 (DAC brief: divider current)         -       -        -       18.19        17.98       18.5          17.68
dac.settle_ns      <= 110 (wz_fars_dac: 0.1 u within 110 ns)  -       -        -       92.96        108.6       100.4         98.24
dac.logic_ok       >= 1 (dac bench: lines at the rails)       -       -        -       1            1           1             1
upshift.delay_ns   reported                                   -       -        -       4.115        4.961       4.616         4.148
upshift.istat_na   reported                                   -       -        -       1.869e-05    1.383       1.512e-05     1.699
upshift.flip_ok    >= 1 (upshift bench: flips both ways)      -       -        -       1            1           1             1
step.slew_vus      reported                                   8.817   5.64     13.72   5.543        13.67       7.706         10.52
step.settle_us     reported                                   0.2075  0.2276   0.1794  0.2326       0.1814      0.1751        0.2144
step.recover_us    reported                                   0.5666  0.791    0.4666  0.9246       0.4231      0.5636        0.5788
=================  =========================================  ======  =======  ======  ===========  ==========  ============  ===========

Reading:

- No row misses at any crossing; nothing goes to signoff/pending from this run.
- The up-shifter flips both ways at every crossing, from a kit sg13g2_buf_1 on VDDL into 200 fF
  on each output; its falling delay (OUT falling, IN at VDDL/2 to OUT at VDD/2) is the longer,
  4.1 to 5.0 ns (rising 0.72 to 1.57 ns), and its static current is leakage (15 fA cold, 1.7 nA
  hot). The figures in the header of cells/wz_upshift.sp (3.0 ns falling, from a 1 kOhm source)
  are lower than these; that file is not this record's to change.
- The slowest DAC settling, 108.6 ns to 0.1 u at ff_3v0_hot (low VDD, so the highest TG
  resistance, and hot), is within the 110 ns that wz_fars_dac states and far inside the 10 us
  that a code is held in the search.
- The comparator's decision (tdec_ns, 4.3 to 5.4 ns) and the CMPCLK up-shifter (tup_ns) are
  recorded; since D16 they set no margin (the SAR clocks on RDY), and RDYL follows OUTL by 0.30 to
  0.40 ns at the four crossings (project row comparator_ready_order, met).

Step response and the folding sinks (D19)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Finding: each folding sink carries about 222 uA (9 VBN units), while a fully steered input
pair puts its whole tail (about 200 uA) plus its trim and half-step devices (32 uA each at code
32, up to about 40 uA for the trim device at an end code) into one folding node. The cascode
then cuts off and the node rises.

The step bench (bench/step.sp: wz_opamp with wz_cal_sw in normal mode, CAL from its up-shifter,
the DAC at code 32, bias, 10 kOhm || 20 pF, non-inverting gain 1.9 with rppd) measures it: in
each plain 0.76 V output step the folding nodes do rise, to 1.8-2.3 V (0.3-0.6 V at rest), and
in the overload (input 0.2 V, OUT at its floor of 10-38 mV) FP sits at 1.38-1.65 V. The
recovery is still clean: the 0.1 % settling of a plain step takes 0.18-0.23 us at all seven
corners, the recovery from the overload to the same band 0.42-0.92 us (a 1.0 V step at a slew
rate of 5.5-13.7 V/us and the settling of a plain step, plus 0.1-0.5 us for the folding node
and the input pair to come back).
With the trim at an end code (a copy of the deck with code 63, and one with code 0, at
ss_3v6_cold, the slowest corner; not committed): recovery 1.10 us (code 63) and 0.89 us (code
0), settling 0.24 and 0.26 us. The calibration holds each code for a 10 us clock period, and a
user's overload recovers within about 1.1 us at worst, so the sinks stay as they are:
cells/wz_opamp.sp is not changed. Sizing them above the worst case (about 330 uA into a node,
so 14 to 15 VBN units) would raise the folded branch's current from about 58 uA to about
200 uA a side, adding 0.25 to 0.3 mA from VDD (0.8 to 1 mW at 3.3 V, against 4.62 mW now and a
7 mW limit) and the noise of the larger sink and load currents, to shorten a recovery that
already ends well inside the calibration period.

Benches on the shipped trim interface (D14, D15)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ac, noise, thd and startup benches now take TRP, TRM, HP and HM from wz_fars_dac at code 32
with CAL = 0, and the switches' CAL from its up-shifter, each line from a source at {vddl}
through 1 kOhm into kit stdcells on VDDL (S = b5 buffered, K_i = b_i XNOR b5) and one wz_upshift,
as in wz_top; the noise bench's ideal 1 nF on the divider is gone with the divider. The thd bench
runs at a gain of exactly -2: the source's own impedance is two rppd units in parallel and Ri
two more, so Rs + Ri is one unit, and Rf is two units in series (all units w 1 um, l 38 um).
``signoff sim bench/crossings.toml ac noise thd startup --corner tt,ss_cold,ff_hot``
(schematic, nominal; build/x/repaired, on the benches of commit 5c6a37a):

==================  ==========  ==========  ==========  ======================================
figure              tt          ss_cold     ff_hot      before (README table, divider benches)
==================  ==========  ==========  ==========  ======================================
ac.gain_db          109.48      109.21      106.25      109.5, 109.3, 106.3
ac.pm_deg           77.34       80.07       71.67       77.44, 80.16, 71.79
ac.ugb_mhz          11.60       9.83        13.22       11.61, 9.837, 13.23
noise.en_10k_nv     15.44       13.36       18.41       15.41, 13.32, 18.36
thd.thd_db (3.0 V)  -117.67     -117.83     -110.24     -118, -118.1, -111.3 (gain -1.82)
thd.gain_cl         -2.0000     -2.0000     -2.0000     (not printed)
startup.i_ratio     1           1           0.99999     1, 1, 1
startup.settle_us   0           0           0           0, 0, 0
==================  ==========  ==========  ==========  ======================================

The DAC tree adds about 1 nV/rtHz input-referred in quadrature (15.41 to 15.44 at tt), as D14
estimated; the half-step gates, tied to one tap through CAL = 0, add nothing differential. The
ugb stretch row reads 9.83 MHz at ss_cold, as before (9.837).

Failures met on the way:

Operating point of ac and noise with the DAC's up-shifters
  Symptom: gmin stepping, source stepping and the transient operating point all failed
  ("timestep too small"), at tt first, and with .nodeset on every up-shifter latch and on the
  bias. Cause: not fully found. The same deck converged with the switches' CAL fed from
  resistors to the rails as before, and with the op-amp removed; with ``rshunt=1e12`` tt
  converged and ss_cold did not. Fix: ``.options rshunt=1e10`` in both decks (10 GOhm to ground
  on every node; over 1000 times the highest node resistance, about 5 MOhm at X, and under 0.4
  nA a node), with .nodeset on the latches and the bias. The figures above agree with the
  divider benches' to 0.1 dB, 0.13 deg and 0.05 nV/rtHz.
Operating point of the startup bench's design current
  Symptom: the .op (the design current that i_ratio divides by) fell into the transient
  operating point, which found the bias's zero-current state (3.45 nA, i_ratio -36734). With the
  trim gates on a divider it converged; with TRP/TRM alone, or HP/HM alone, from the DAC it
  converged; with all four from the DAC it did not, with or without .nodeset on the op-amp's
  nodes, rshunt 1e10 or gmin 1e-14. Fix: in that .op the op-amp's side (VDDA, VDDL and the code
  source) sits at its DC value 0; the bias meets the op-amp only at MOS gates, so the design
  current is the same (126.8333 uA at tt, equal to 7 digits to the .op of the whole powered
  with the trim gates on a divider). The transient from zero is unchanged, with every source
  ramped.
Operating point of the thd bench
  Symptom: the same failure at tt, 3.0 V, with the DAC. Fix: supplies and the code source ramp
  from 0 (as in the trim and cal benches); the 2 ms before the analysed periods cover the start.
Trim bench at ff MOS / wcs rppd once the core was extracted
  Symptom: the ``make crossings`` rerun on the merged tree (the op-amp core now simulated from its
  drawing's extraction) stopped the trim bench at ff_hot_rwcs with 'timestep too small' at 15 us,
  on the K0 up-shifter's latch node, as K0 changed (every other corner and bench went through).
  Cause: not fully found; a numerical stop at a code edge, not a circuit failure (the same bench
  on the schematic core had given 15.06 mV there). Tried on a copy of the run's deck: tstep 5 ns
  (stopped at the same place), rshunt 1e12 (stopped), maximum step 10 ns (went through: range
  15.06 mV, monotonic). Fix: bench/trim.sp's maximum step is 10 ns (was 20 ns); ``signoff sim
  bench/crossings.toml trim --corner tt,ss_cold,ff_hot,ff_hot_rwcs``: range 14.12 / 12.78 /
  15.53 / 15.06 mV, monotonic at all four, each run about 3 minutes with four at a time.

Planted fault: ``tests/faults/bias_startup_open.patch`` still applies unchanged (wz_bias.sp is
not changed), and with it the new startup bench gives i_ratio 7.72e-5 at ss_cold (fails
startup_current), i_ratio 1 with settle_us 19.96 at tt (fails bias_startup) and i_ratio 1 at
ff_hot, as the note "Start-up fault: the core also starts without its start-up device" above
describes for the earlier bench (same command on a patched copy; the earlier bench on that copy
gives settle_us 19.62 at tt).

Why step and upshift are not CI benches: no row of the specification reads them, so in CI they
would take time (about a minute a corner for step) and gate nothing; they run in this record,
and the step response goes to the datasheet from it.

Large offsets on transistors (D18), run once outside CI
-------------------------------------------------------

Run: ``make cal-offset`` (tests/cal_offset.sh) on the merged tree of this landing (commit
faa20f8), 2026-12-23: two copies of the project, each with one test case of tests/cases/
applied (one device of the input quad widened from 280 to 328 um), the cal bench at tt, nominal,
on the schematic (``--schematic``: the test case patches the schematic, so the drawn core's
extraction must not stand in for it), the two side by side, 4.2 minutes.

===================  ==============  ==========  ================  =========  ==========
case                 device          vos_before  code_final        vos_after  done_us
===================  ==============  ==========  ================  =========  ==========
offset_plus8mv       XMB1 (AINM)     +7.56 mV    14                -0.168 mV  76.01
offset_minus8mv      XMA1 (AINP)     -7.77 mV    49                -0.038 mV  76.01
===================  ==============  ==========  ================  =========  ==========

Read: both searches ran from the reset code 32 to a code 17 or 18 steps away (18 x 0.447 mV = 8.0
mV, 17 x 0.447 mV = 7.6 mV, near the untrimmed offsets), through the fold at code 32 and the
large early steps, and both residues are within the half LSB of 0.224 mV. No slew-limited first
step or fold glitch left a wrong code. The first step, with the output far from VCM, is the case
D19 names; the step bench's recovery (under 1.1 us) is well inside the 10 us that each code
stands.

The SAR through the kit's stock OpenROAD flow
---------------------------------------------
``make flow`` (flow/flow_bench.sh, the flow bench): flow/config.mk and flow/wz_sar.sdc on
$FLOW_HOME's Makefile, work in build/flow (or $SIGNOFF_DIR). Failures met while building it:

The delay cells lost their supplies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: the PDN step logged ODB-0383 "g_dly[i].u_dly is marked do not touch and will be skipped
in global connections" for the four delay cells RDY -> CLKD.
Cause: the cells are marked do-not-touch before the floorplan (flow/dont_touch.tcl), since their
Liberty function is a buffer's and remove_buffers and repair_timing would take them out or
resize them; global_connect skips such cells, so their VDD and VSS pins stayed unconnected.
Fix: a PRE_PDN_TCL (flow/pdn_connect.tcl) lifts the mark, connects their supply pins by the
platform's rules and marks them again; the routed database shows VDD and VSS on all four.

CMPCLK's falling edge was timed against CLK's next rising edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: the first run's final report gave -4998.3 ns on CMPCLK.
Cause: CMPCLK is CLK through the clock gate (a clock as data to the port); an output delay
relative to CLK's rising edge checks the falling edge, launched at 5 us, against the next
rising edge.
Fix: CMPCLK is held to 2 ns from the CLK edge that makes each of its edges by set_max_delay and
set_min_delay from the CLK port, which replace the output delay's required times.

The first equivalence proof did not close
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: a miter of the synthesised and the routed netlists (clocks and latches made explicit
with clk2fflogic) under k-induction failed at every length up to 40 (7 minutes).
Cause: with its registers unpaired the induction starts from states that no reset reaches: a
pointer that differs while RDY stays low never shows at the outputs within any bounded length.
Fix: flow/flow_equiv.sh pairs registers by name (the flow keeps them: b[i], ptr[i], sync1,
run, and DONE through its output buffer), hides the names that each tool gives freely, and
proves every pair with equiv_simple and equiv_induct in under a second. A copy with one gate
swapped (o21ai for a21oi) is not proven (tests/test_flow_equiv.py).

abc was given a zero clock target
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom: the flow's synthesis log showed ``abc ... -D 0``.
Cause: the platform reads abc's target from ``-period N`` in the SDC, and flow/wz_sar.sdc gives
the period by a variable.
Fix: ABC_CLOCK_PERIOD_IN_PS = 10000000 in flow/config.mk; the mapped netlist came out the same.

Figures of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~
Run: flow/flow_bench.sh on commit 7d1272c, routed layout with the flow's OpenRCX parasitics;
2.1 to 2.6 minutes of at most two cores on a shared machine (2.4 on a clean clone with
SIGNOFF_DIR set, same figures), of which the flow about 1 and the kit's KLayout DRC 1.2 to 1.4. violations = 0 (routing DRC 0,
antenna nets 0, the kit's run_drc.py with every rule and its antenna rules 0; its density rules,
global and over 800 um windows, are the chip's with its fill and are not run: the flow's minimal
deck gave 15 markers, all of them such rules); slack_slow_ns = 0.286 and slack_fast_ns = 0.120,
both the CLK -> CMPCLK minimum delay (the least register hold: the synchroniser's run flop, 0.297
and 0.125; setup 1.633 and 0.821, the CMP path at the fast corner with CMP settling 0.1 ns
before RDY, the bound of row comparator_ready_order); no slew, capacitance or
fanout violation at either corner; 78 cells, 1393 um2 of cells on a 100 x 100 um die; netlist_equal = 1; the SAR's logic
bench (1082 searches) and reset test (160 samples) on the routed netlist: failures = 0,
reset_unknowns = 0.

DAC linearity (issue 9), run once outside CI
--------------------------------------------

Run: ``make dac-linearity`` on the benches of commit c440b05 (the circuits of ecbd60a; the trim
and dac benches only gained their ``wrdata`` lines), 2026-12-23, 17.9 minutes at two runs at a
time: ``signoff sim bench/crossings.toml trim dac`` at tt, ss_cold, ff_hot and the four crossings,
nominal, then doc/gen/dac_linearity.py (endpoint-fit INL and DNL in LSB of each reading;
build/signoff/dac_linearity.rst). The trim reading is t(n), the input-referred trim in the
op-amp (core extracted); the dac reading is Vd(n) of wz_fars_dac alone (schematic). The printed
figures of both benches at tt, ss_cold and ff_hot equal CI's run of ecbd60a digit for digit.

=============  ========  =========  ===================  =========  =========
corner         trim LSB  trim INL   trim DNL             DAC 2u     DAC INL
               (mV)      (LSB)      (LSB)                (mV)       (LSB)
=============  ========  =========  ===================  =========  =========
tt             0.4483    0.0029     -0.0007 .. +0.0002   10.025     < 0.00001
ss_cold        0.4058    0.0045     -0.0011 .. +0.0004   9.101      < 0.00001
ff_hot         0.4931    0.0016     -0.0005 .. +0.0002   10.928     0.00005
ss_3v6_cold    0.4815    0.0072     -0.0014 .. +0.0005   10.922     < 0.00001
ff_3v0_hot     0.4143    0.0011     -0.0006 .. +0.0004   9.107      0.00005
ss_cold_rbcs   0.4184    0.0030     -0.0009 .. +0.0003   9.212      < 0.00001
ff_hot_rwcs    0.4780    0.0022     -0.0006 .. +0.0002   10.819     0.00006
=============  ========  =========  ===================  =========  =========

Read: no miss; every reading rises monotonically at every corner and crossing (the trim at
ff_hot_rwcs too, which first stopped there on the extracted core, see "Trim bench at ff MOS /
wcs rppd" above). The DAC alone is linear to 1e-4 LSB (its DNL at most 7e-5 LSB, the hot
corners' TG leakage); the trim's INL, at most 0.0072 LSB (ss_3v6_cold), is the degenerated
pair's residual curvature over the DAC span. Open: the record is nominal; the mismatch of the
string's rppd units, the trees and the trim pair is not in it, since the trim and dac benches
have no mismatch row and ``--samples`` draws none for them.

Calibration, noise and THD at the crossings (issue 9), run once outside CI
--------------------------------------------------------------------------

Run: ``make datasheet-crossings`` on the benches of commit c440b05, 2026-12-23, 21.4 minutes at
two runs at a time: the whole calibration, noise and thd at the four crossings of
bench/crossings.toml, nominal (the thd row holds VDD at 3.0 V, so its ss_3v6_cold and ff_3v0_hot
runs repeat ss_cold's and ff_hot's -117.83 and -110.24 dB). ``make crossings`` on the same
benches gave the table of "Crossings and step response" above digit for digit.

=============  ==========  =========  =======  ========  ========  ==========  ===========
crossing       vos_before  vos_after  code     done_us   power     noise 10k   THD (3.0 V)
               (mV)        (mV)                          (mW)      (nV/rtHz)   (dB)
=============  ==========  =========  =======  ========  ========  ==========  ===========
ss_3v6_cold    -0.126      +0.115     32       76.008    3.58      13.16       -117.83
ff_3v0_hot     -0.091      +0.116     32       76.007    6.39      18.54       -110.24
ss_cold_rbcs   -0.067      +0.143     32       76.008    3.89      13.07       -118.88
ff_hot_rwcs    -0.152      +0.087     32       76.007    5.86      18.63       -113.47
=============  ==========  =========  =======  ========  ========  ==========  ===========

Read: no miss; every row that reads these benches would be met at the crossings (offset after
trim, DONE time, noise, THD; power too, though its row is held at tt). The highest power of any
run is at ff_hot (7.61-7.88 mW over CI's nine runs, not a row), above these crossings'.

Model of errors and noise (D20-D23)
-----------------------------------

model/weld_zero_model.py is the model; model/model_bench.py runs its block decks (model/*.sp and
bench/cal.sp) through the corner's header and netlist and prints the figures; two command benches
of signoff/weld_zero.toml run it: ``model`` (every block, the model's draws, the amplifier's
transfer and noise, and one whole calibration) and ``model_blocks`` (the block runs and the draws
alone, for the row that the model's circuit fault is aimed at, D23).

What the model reads, each a block run at the corner (nominal sections unless named):

- trim: wz_opamp as a follower with wz_bias and wz_fars_dac, DC operating points of the 64 codes
  with CAL = 0 and of codes 32 and 31 with CAL = 1: the untrimmed offset (Vd = 0, between codes
  31 and 32), the 64 levels as the trim pair applies them, and the half-step h as applied;
- op-amp draws: 24 written-out copies of wz_opamp with its own wz_bias in one run of the kit's
  *_mismatch sections (MOS lv and hv, RES, CAP, HBT; DIO has none), seed 11, trim and half-step
  gates at the middle tap (Vd = 0): the spread of the untrimmed offset;
- comparator: one nominal copy and 16 written-out copies with the mismatch sections, seed 12,
  each with its own ramp at OUT level (2 MHz strobes as in bench/cmp.sp, a coarse sinh ramp to
  +/-150 mV, then a fine linear ramp of 12 steps about each copy's trip points; the two runs have
  the same netlist and seed, so the same draws): offset = mean of the up and down trips;
- loop: the open-loop gain (|T| at 1 Hz, the loop broken at INM as in bench/ac.sp; CAL gain
  51 A / (A + 51)), and .noise of the CAL loop at the comparator's gates (its 20 kOhm / 2 pF input
  network included), integrated 10 Hz to 100 MHz: the noise at the decision, an estimate (ngspice
  has no periodic noise analysis; the latch's own noise during evaluation is not in it);
- thd: the static transfer of the thd configuration (gain -2) swept by DC, and the output noise
  integrated 10 Hz to 20 kHz (the band of the dynamic range).

The model runs the SAR's search on these (sign rule D2, half-step thresholds, the reset code,
six decisions, CMP = 1 when Gcal (Vos + T(n) - h) is above the comparator's offset and the
decision's noise at OUT). model.error_mv is |model's signed residue - transistors' signed
vos_after_mv|, model.code_diff the model's final code less the transistors'. The 2000 draws
(seed 2000) draw the untrimmed offset, the comparator offset (normal, the draws' sigma about the
nominal) and a noise value a decision; offset_3sigma_mv is |mean| + 3 sigma (ddof 1) of their
signed post-trim offsets, yield_pct the share within 0.6 mV. The dynamic range is the largest
output amplitude whose THD, from the DFT of the static transfer driven by a sine, stays within
the thd row's -80 dB, in rms over the integrated output noise. Left out: the op-amp's mismatch of
the trim ratio (the levels are nominal), the DAC's mismatch, and dynamic distortion.

Run: ``signoff sim signoff/weld_zero.toml model --corner tt`` (the command itself, same decks, at
tt) and ``--corner ss_cold,ff_hot -j 2``, schematic blocks and the drawn core's extraction,
2026-12-23, on this branch (i9-model); the figures of ``model_blocks`` are the same runs' (same
decks, seeds and draws).

=====================================  =========  =========  =========
figure (model.NAME)                    tt         ss_cold    ff_hot
=====================================  =========  =========  =========
untrimmed offset, trim block (mV)      -0.1046    -0.0777    -0.1317
LSB (mV), half-step h (mV)             0.4484,    0.4059,    0.4931,
                                       0.2242     0.2030     0.2466
open-loop gain (dB), CAL gain          109.5,     109.3,     106.3,
                                       50.991     50.991     50.987
noise at the decision, at OUT (uV)     542        451        673
op-amp offset sigma, 24 draws (mV)     0.464      0.443      0.485
comparator offset sigma, 16 draws      1.18       1.20       1.09
(mV at OUT; cmp bench: 1.10, 8 samples)
model: final code, post-trim (mV)      32, +0.1198  32, +0.1255  32, +0.1151
transistors (cal.code_final,           32, +0.1197  32, +0.1254  32, +0.1151
vos_after_mv)
error_mv                               0.0001     0.0001     0.0000
code_diff                              0          0          0
offset_3sigma_mv (max 0.6)             0.394      0.358      0.435
yield_pct                              100        100        100
dr_db (10 Hz..20 kHz, THD -80 dB)      97.6       98.9       95.8
largest output (V peak), noise (uV)    1.380, 12.9  1.380, 11.0  1.360, 15.6
=====================================  =========  =========  =========

Read: the nominal search ends at code 32 at every corner (the untrimmed offset is below half an
LSB) on the model and on the transistors, and the signed residues agree within a microvolt: both
read the same follower at the same code, and the comparator's offset and the noise at the
decision, divided by the CAL gain of 51, are 0.02 mV and 0.01 mV, far from any threshold. The
2000 draws stay within about +/-0.3 mV (the half LSB plus the comparator and noise), so the
yield is 100 % and offset_3sigma_mv is the quantisation's 3 sigma, 3 x LSB / sqrt(12). The CAL
loop's V(AINM) - V(AINP) at code 32 equals the follower's untrimmed offset within 0.3 uV at every
corner (printed by the loop deck), so the follower's offset is the one that the search sees.

Time of the model bench (one core, beside one other ngspice run of this branch and the other
worktrees' runs): tt 13.0 minutes (block runs 5.9, the static transfer 1.1, the whole calibration
6.0), ss_cold 17.2 (block runs 5.6, transfer 1.9, calibration 9.7), ff_hot 10.7 (block runs 5.4,
transfer 0.5, calibration 4.9); ``minutes = 30``. (tt ran with the comparator decks' first 5 ns
maximum step: its comparator draws took 3.2 minutes against 2.6 to 2.8 at 10 ns.) model_blocks: 6.2 minutes at ss_cold (5 ns step), 4.9 at tt (the
fault check below, 10 ns step); ``minutes = 15``.

Model bench: DC states of the op-amp needed source stepping
    Symptom: the trim deck's 66 operating points (one a code) took about 6.5 s each, 7 minutes
    a corner: with the extracted core's capacitor-only nodes, gmin stepping failed at each op and
    source stepping ran instead. Cause: each ``op`` starts again from the .nodeset guess of the
    bias alone. Fix: 10 GOhm rshunt on every node (as bench/ac.sp) and a first run at code 32
    whose node voltages become the .nodeset of the 66 states and of every op-amp copy of the
    draws: 0.4 s a state, the trim block in about 40 s.

Model bench: rshunt in the CAL loop moved its output by 7 mV
    Symptom: in CAL at code 32 the loop deck gave V(OUT) - V(VCM) = +2.2 mV where 51 times the
    untrimmed offset is -5.3 mV, while V(AINM) - V(AINP) agreed with the follower. Cause: rshunt
    = 10 GOhm puts 0.14 nA to ground at each of the about 50 nodes of Rf's 500 kOhm chain: a few
    nA through Rf. Fix: rshunt 1 TOhm in that deck (as bench/thd.sp): -5.23 mV, -0.1026 mV over the
    CAL gain.

Model bench: the comparator's offset depends on the strobe rate
    Symptom: the same 4 draws (seed 12) gave offsets of +1.42, +1.02, -0.33, +0.33 mV at 2 MHz
    strobes and +0.66, -0.66, -1.10, -0.66 mV at 4 MHz. Cause: each strobe's kick-back recovers
    through the 20 kOhm / 2 pF input filter (tau 40 ns) and differently on OUT's 20 pF and VCM's
    1 nF, so a fast strobe leaves a memory of the last decision. Fix: the draws strobe at 2 MHz as
    bench/cmp.sp (the product strobes at 100 kHz); sigma over 16 draws 1.18 mV at tt against the
    cmp bench's 1.10 mV over its 8 samples. The offset enters the search divided by the CAL gain,
    so the model does not need it closer.

Model bench: the comparator transient at a 20 ns maximum step
    Symptom: 'timestep too small' on x0.clkh at 11 us, tt, reltol 1e-3. Fix: 10 ns (5 ns gave the
    same trips in a third more time); reltol 1e-3 in the comparator decks alone (the trip points
    need no tighter solution: the same trips as 1e-4 on 4 draws, in half the time).

Model bench: the integrated noise is not always plot noise2
    Symptom: ``setplot noise2`` after op, ac and a second op held the noise spectrum, and
    onoise_total was missing. Cause: ngspice numbers its plots by kind over the whole run. Fix:
    read onoise_total from the current plot, which the noise analysis leaves at its integrated
    noise.

The model's circuit fault (D23): the comparator pair ten times too small is not caught
    Symptom: with the comparator's input pair at 4.8 um x 2 um (a dropped digit, a tenth of the
    area), 16 draws at tt gave a sigma of 3.21 mV at OUT against 1.18 mV: 0.063 mV input-referred
    after the CAL gain of 51, so offset_3sigma_mv moves from 0.394 to about 0.40 mV, nowhere near
    0.6 mV. Cause: in CAL the comparator sees 51 times the input, so its offset counts 51 times
    less; a pair would have to be at the kit's minimum size (sigma near 27 mV) to move the figure
    past 0.6 mV. Fix: the planted fault is a slip in the DAC, which the model reads as the trim
    pair applies it: dac_divider_short (tests/faults/dac_divider_short.patch), the divider's end
    resistors left at two units of four, so u and the LSB grow about 1.8 times (0.818 mV at tt,
    half-step 0.409 mV). Every step still rises and the trim range only grows, so no other row
    should miss, and the whole circuit's residues stay within about 0.41 mV plus the comparator
    and noise (eight samples should pass offset_after_trim; not run); offset_3sigma_mv from block runs alone becomes 0.718 mV at tt (yield still 100 %): the row
    model_offset_3sigma misses. Checked by hand: the patch applied to a copy of the project
    (with build/gds, build/sar), ``signoff sim signoff/weld_zero.toml model_blocks --corner tt``:
    "row model_offset_3sigma, missed on the schematic: 0.7184 mV (at most 0.6) at tt", in 5.0
    minutes. At ss_cold and ff_hot the LSB scales the same way (0.41 and 0.49 mV now), so the
    figure should land near 0.65 and 0.79 mV there (not run).

The model against the large offsets (D22), run once outside CI
    Run: ``make model-offset`` (tests/model_offset.sh) on this branch, 2026-12-23: the two test
    cases of tests/cases/ each applied to a copy, bench model_blocks at tt on the schematic, the
    two side by side, 3.9 minutes. The model reads the patched op-amp's offset and levels (its
    LSB falls to 0.4416 mV: the wider input device raises gm_in against the trim pair's Gm).

    ===================  =============  ==================  ==================================
    case                 untrimmed      model: code, mV     transistors (make cal-offset, above)
    ===================  =============  ==================  ==================================
    offset_plus8mv       +7.5600 mV     14, -0.1697         +7.56 mV: 14, -0.168
    offset_minus8mv      -7.7663 mV     49, -0.0368         -7.77 mV: 49, -0.038
    ===================  =============  ==================  ==================================

    Read: the same codes, the signed residues within 2 uV. An ideal 0.448 mV LSB would have ended
    the +7.56 mV case at code 15 (+0.16 mV): the model follows the measured levels, not ideal ones.

Histograms of the model's 2000 draws (make model-hist): the generator doc/gen/model_hist.py run
on the model bench's run folders above (the same parameters and draws as model_blocks) gave
mean +0.0009 / -0.0005 / -0.0003 mV, sigma 0.131 / 0.119 / 0.145 mV, largest |offset| 0.274 /
0.266 / 0.323 mV at tt / ss_cold / ff_hot, yield 100 % (build/model/offset_trim_CORNER.png, not
committed). doc/img/offset_trim.png (generated, by doc/gen/model_hist.py --doc, named in the
image) draws the whole circuit's offsets before and after trim at tt (the cal bench on the
extracted core, nominal and its 8 fixed-seed samples: ``signoff sim signoff/weld_zero.toml cal
--corner tt --samples 8 -j 2``, this branch, 24 minutes on two cores) over the model's 2000 draws
at tt: before trim -0.16 .. +0.521 mV (sigma 0.26 mV over the 8 samples), after trim -0.154 ..
+0.175 mV, all inside the model's +/-0.27 mV.

The op-amp's spread, model against whole circuit
    The model's 24 op-amp draws (seed 11, one run) give sigma 0.46 mV at tt; 12 single-copy runs
    of the same deck (seeds 1 to 12, one draw a run, as signoff draws its samples) give 0.38 mV;
    the whole circuit's 8 samples 0.26 mV. The three agree within their counts (an F test of 0.46
    against 0.26 mV with 23 and 7 degrees of freedom sits near the 6 % level), so no fault of the
    copies is shown; the model's figures do not hang on it (the trim range is 30 sigma, and the
    post-trim offset is the quantisation's). More draws would tell, at 2 to 3 s of a core each.

CI time with the model bench and the flow (D20)
    Symptom: ``.ci/run`` on a clean clone of b14540b (the model, its fault and the flow merged),
    8 cores, empty HOME: both configurations SIGNOFF PASS, but 49.5 minutes in all, over the 45
    minutes of D20 (weld_zero 2,881 s: spec 2,501 s, faults 379 s; wz_opamp_core 69 s). The
    whole calibrations took 176 core-minutes (134 and 161 in the two runs of the issue before,
    the same circuit: the machine's speed varies by about 15 % between runs).
    Cause: signoff starts the runs in the order of the rows that use them, the locked rows
    first, whatever the order of the [[bench]] entries: the model bench (its rows come after the
    cal, trim, ac, thd, noise and startup rows) started 24.8 minutes in, after the 27 cal runs and
    15 short ones, and ran 11 to 17 minutes a corner with its block runs and its calibration one
    after the other, so the spec stage ended at 41.7 minutes. In the fault stage each of the four
    faults gets two of the 8 cores: dac_trees_swapped reran the trim bench at three corners in
    two waves (6.3 minutes), and dac_divider_short's model_blocks ran 4.5 minutes.
    Fix: model/model_bench.py runs two ngspice runs at a time (each on one thread): in the model
    bench the whole calibration beside the block runs, in model_blocks the comparator's runs
    beside the op-amp's; bench/cmp.sp's 201 us ramp runs at a 10 ns maximum step (the model
    bench's comparator decks showed the same trips as at 5 ns, in three quarters of the time);
    the fault dac_trees_swapped is aimed at a twin of trim_monotonic held at tt alone
    (trim_monotonic_tt), so that it reruns one trim run, not three. The total work stays about
    290 core-minutes, 36 minutes of the 8 cores at best.
    Result: ``.ci/run`` on a clean clone of 8a1f4bf, empty HOME: 43.0 minutes in all, both
    configurations SIGNOFF PASS, the same figures (the comparator's 3-sigma offset 3.33 mV against
    3.30 at a 5 ns step; its 8 samples moved by 0.05 mV at most). The model bench took 7.5 to 11.4
    minutes a corner (its calibration 7.1 to 11.4, beside its block runs), model_blocks 3.1, the
    fault stage 221 s (was 379). Left: the dac bench at ss_cold, 8 minutes (gmin stepping at each
    of its operating points at -40 C), started 30 minutes in as its row is among the last, ended
    the spec stage; a .nodeset from a first operating point, as in the model's trim deck, is the
    next lever.

make cal with HOME unset: magic crashed in the core's extraction
    Symptom: ``make cal`` on a fresh clone, run as ``env -u HOME make cal``, stopped with "magic
    exited with -11" in signoff's extraction of wz_opamp_core; every cal row "not measured".
    Cause: magic (8.3.629) takes a segmentation fault at start-up when HOME is unset (the same
    extraction script passes with HOME set to an empty folder). .ci/run already set HOME to
    build/home; the Makefile did not.
    Fix: the Makefile makes an unset, missing or unwritable HOME build/home for every target.
    ``make cal`` and ``make test`` were then run again on a fresh clone with HOME unset.

Output side in its own leaf, drawn (wz_opamp_out)
-------------------------------------------------

wz_opamp is now a parent of two leaves and nothing else (D28): wz_opamp_core (unchanged, drawn)
and wz_opamp_out ``VDD VSS FP FM OUT VBP VBPC VBNC VBN`` (cells/wz_opamp_out.sp: the folding
sinks, the NMOS cascodes, the PMOS cascoded mirror, the class-A output stage, Cc and Rz, with
their sizing comments). Every deck that includes cells/wz_opamp.sp includes
cells/wz_opamp_out.sp too (signoff drops the deck's copy of a listed cell; in the model decks the
netlist of $SIGNOFF_NETLIST comes first and ngspice keeps a subcircuit's first definition), and
weld_zero.toml lists it as a leaf, with its layout key. The split alone changed no figure: ac at
tt, schematic leaves, core extracted, 109.49 dB, 11.65 MHz, 77.89 deg before and after (``signoff
sim signoff/weld_zero.toml ac --corner tt --samples 0``, commits 22c9440 and 1462b00).

layout/wz_opamp_out.py draws it in the core's manner (``make layout``, about 2 s; the GDS is never
committed; picture doc/img/wz_opamp_out.png by layout/plot_layout.py). Floorplan, bottom to top,
mirrored about x = 0: the folding sinks ABBAABBA (four pieces of two 33.75 um fingers a side,
L = 6 um) between one-finger dummies on VSS, substrate ties below and above; the NMOS cascodes
MNC1 | MNC2 mirrored about the same axis, the output device MO at the right end; one VDD well
holding the mirror's sources ABBA (two pieces of two 27.5 um fingers a side) between one-finger
dummies on VDD, flanked by the PMOS cascodes MPC1 | MPC2, and above them the PMOS load MPL in two
pieces of 20 fingers of 32 um; at the right, Cc as two 66 x 66 um cap_cmim plates stacked, the
lower one beside MO, and Rz (rppd 2 x 10 um) under them, its top end on the plates' TopMetal1
through a via stack. Cc's bottom plate (Metal5) is on OUT and its top plate (TopMetal1) on the Rz
side (CZ): the plate's 90 fF to the substrate (extracted OUT to VSS, with OUT's wiring) is under
0.5 % of OUT's 20 pF load, where on CZ it would load X, the high-impedance node (75 fF of wiring
in all), through Rz. 202.9 x 198.0 um (40,178 um^2; the first cut, with the plates above Rz and
MO, took 44,946 um^2).

The schematic's finger counts follow the drawing: few and wide fingers, since an extracted
finger is a device in every bench. Sinks ng 18 -> 8, cascodes ng 8 -> 4 (NMOS) and 8 (PMOS),
mirror sources 8 -> 4, MO 8 -> 6, MPL 64 -> 40: 98 extracted MOS with the 4 dummies, where the
first schematic's counts would have given 156. W and L are unchanged.

Results (``signoff run signoff/wz_opamp_out.toml``, commit ae12fe4, 15 s, SIGNOFF PASS): DRC zero
errors (main and extra rules), LVS 13 devices and 9 ports match, extracted wiring 1,686 fF (C
only; VDD 842, VBP 687, VSS 584, VBN 423, OUT 231, D1 172, X 75, CZ 28 fF, coupling counted on
both nets), dc_gain 109.38 / 109.08 / 106.22 dB at tt / ss_cold / ff_hot on the drawn block
alone (its ac bench has the core and the rest schematic; UGB 14.73 / 12.64 / 16.42 MHz, PM 75.0 /
77.9 / 69.5 deg there).

First drawing of the output side: MIM.g, LU.a and overlapping ties
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom
  Cc as the schematic's one 100 x 100 um cap_cmim would break MIM.g (at most 5,625 um^2 a MIM
  device; the PCell's Cmax of 8 pF says the same). The first DRC of the drawing (``signoff run
  signoff/wz_opamp_out.toml --only drc,lvs``) gave one LU.a marker in MPL; the first fix gave
  260 Cnt.b, one Cnt.b1 and one M1.b markers. LVS matched from the start.
Cause
  MPL drawn as one PCell of 32 fingers of 40 um left the middle of its P+ 21 um from the n-taps
  above and below (LU.a: 20 um). Split into two pieces of 20 fingers of 32 um, each piece drew an
  n-tap row above and below, and the tie above the first piece overlapped the tie below the
  second.
Fix
  Cc as two 66 x 66 um plates in parallel (XCC1, XCC2 in the schematic, no m=), their bottom
  plates joined in Metal5 and their top plates in TopMetal1; MPL as two pieces of 20 fingers of
  32 um (ng = 40 in the schematic), one n-tap row shared between them. Zero markers since.

UGB at ss_cold (the stretch row; issue 13, item 7)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Symptom
  UGB 9.86 MHz at ss_cold (stretch row of at least 10 MHz) with Cc = 15 pF and Rz = rppd 2 x 8 um.
Cause
  UGB ~ gm_in / (2 pi Cc); gm_in is lowest at ss_cold, -40 C (bias current 18 uA a unit).
Attempts (ac bench, three corners; gain, UGB, PM at tt / ss_cold / ff_hot)
  1. Cc two 66 x 66 um plates (13.1 pF), Rz 2 x 8 um, schematic: 12.63 / 10.73 / 14.39 MHz, PM
     72.2 / 74.9 / 66.5 deg. Extracted (both blocks): 12.63 / 10.72 / 14.39 MHz, PM 72.1 / 74.7 /
     66.4 deg: met with 7 % to spare at ss_cold.
  2. Cc two 64 x 64 um plates, Rz 2 x 8 um, output side extracted: 13.01 / 11.07 / 14.79 MHz, PM
     68.8 / 71.5 / 63.0 deg: the UGB bought with phase margin.
  3. Rz 2 x 10 um (about 1.3 kOhm) with the 64 um plates: 15.09 / 12.96 / 16.82 MHz, PM 72.5 /
     75.4 / 66.9 deg; with the 66 um plates: 14.73 / 12.64 / 16.42 MHz, PM 75.0 / 77.9 / 69.5 deg.
     Rz 2 x 12 um: 17.69 / 15.39 / 19.27 MHz, PM 73.9 / 76.5 / 69.2 deg (the UGB then follows Rz
     more than Cc: not taken).
Fix
  Cc two 66 x 66 um plates, Rz 2 x 10 um: the zero in the left half plane near 11 MHz, below the
  output pole gm_o / (CL + Cc) (about 24 MHz), adds phase and magnitude at the UGB. The bias and
  so the power are unchanged. With both blocks extracted (``signoff sim signoff/weld_zero.toml ac
  --corner tt,ss_cold,ff_hot --samples 0``, commit 8a31024): dc_gain 109.38 / 109.08 / 106.22 dB,
  UGB 14.83 / 12.71 / 16.55 MHz, PM 75.6 / 78.4 / 70.2 deg.

Run cost of the whole amplifier extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The output side extracts to 98 MOS (the core to 124); every bench that holds an op-amp pays for
them. Runs on this branch, ``signoff sim signoff/weld_zero.toml BENCH --corner C --samples 0``,
both blocks extracted, the machine shared with other work (load average 6 to 9 on 8 cores), so
the absolute times are long; the comparison with 22c9440 ran beside it at the same time:

=================================  ==================================  ===========================
run                                this branch (ae12fe4)               22c9440 (core extracted)
=================================  ==================================  ===========================
cal, tt (``make cal``'s run)       5.9 min, 6,640 time points          5.4 min, 6,680 points (beside
                                   (6.1 min in a later run)            it; 4.1 min in CI's run)
ac, three corners                  0.75 min in all, no fallback        2.5 min in CI's run
noise, three corners               0.37 min in all, no fallback        1.2 min in CI's run
thd, three corners                 9.6 min (3.0 / 3.5 / 3.0)           7.7 min in CI's run
thd, tt, side by side              2.75 min                            2.28 min
trim, tt, side by side             3.35 min (range 14.12 mV)           2.83 min (14.12 mV)
model_blocks, tt                   4.5 min (op-amp draws 206 s)        3.0 min alone, later
                                                                       (op-amp draws 108 s)
=================================  ==================================  ===========================

A calibration thus costs about 10 % more (355 s against 322 s side by side), at the same
points; the 27 cal runs of CI would add about 15 core-minutes at CI's speed. The thd bench costs
20 % more; the model's op-amp draws (24 copies of the op-amp in one deck) twice as much, and
they become the longest block run of model_blocks (its offset_3sigma_mv 0.401 against 0.394 mV,
oa_sigma_mv 0.409 against 0.464 mV: the extracted fingers draw their mismatch one by one).
Scaled to the CI run of d2a31e7 (252 to 283 core-minutes), the whole amplifier extracted adds
about 16 core-minutes in the calibrations, 1.5 in thd, 2 in trim, 4 in model_blocks and its
fault, and some 5 in the model bench's op-amp draws (beside its calibration), and saves about
2.5 in ac and noise: some 25 core-minutes more, to be paid from the savings of D27. The ac and noise
benches got cheaper: with the output side extracted their operating points converge by DC at
all three corners (no "Transient op started" in their logs), where 22c9440 needed the
transient fallback at ss_cold and ff_hot, and so did the schematic output side with this
branch's finger counts. The cause was not looked for here (D25 is another part of issue 13).
Figures of these runs, tt / ss_cold / ff_hot: dc_gain 109.38 / 109.08 / 106.22 dB, UGB 14.83 /
12.71 / 16.54 MHz, PM 75.6 / 78.4 / 70.1 deg, THD -118.09 / -118.62 / -110.99 dB (VDD 3.0 V),
noise 15.39 / 13.31 / 18.36 nV/rtHz at 10 kHz; the cal run at tt: code 32, offset after trim
0.119 mV, DONE at 76.01 us, power 4.627 mW (4.620 mW on 22c9440 beside it).

The new compensation at the crossings and in the step bench (both op-amp leaves extracted,
commit a9fd3b6's circuit, outside CI): ``signoff sim bench/crossings.toml ac --corner
ss_3v6_cold,ff_3v0_hot,ss_cold_rbcs,ff_hot_rwcs --samples 0`` gave UGB 13.06 / 16.23 / 14.97 /
14.35 MHz and PM 79.6 / 68.9 / 76.4 / 73.0 deg (dc_gain 105.6 dB at least; 30 s for the four);
``signoff sim bench/crossings.toml step --corner tt,ss_cold,ff_hot --samples 0`` gave slew 10.75
/ 6.97 / 16.60 V/us (8.82 / 5.64 / 13.72 with Cc = 15 pF), settling to 0.1 % in 0.174 / 0.210 /
0.185 us (0.208 / 0.228 / 0.179) and recovery from the overload in 0.539 / 0.715 / 0.408 us
(0.567 / 0.791 / 0.467): the zero below the UGB leaves no slow doublet in the settling.

Whole calibrations at the other two corners on this drawing (``signoff sim signoff/weld_zero.toml
cal --corner ss_cold,ff_hot --samples 0 -j 2``, nominal): ss_cold code 32, offset after trim
0.125 mV, DONE at 76.01 us, 6,773 time points, 8.3 minutes; ff_hot code 32, 0.115 mV, 76.01 us,
6,493 points, 4.8 minutes (power 7.78 mW there, at 3.6 V and 125 C; the power row is held at tt,
where it is 4.627 mW). 22c9440 gave 0.1254 and 0.1151 mV.

The trim's span against VDD and temperature; the psrr and drift benches (issue 13: D30, D29, D27)
---------------------------------------------------------------------------------------------------

All runs in this section: ``signoff sim signoff/weld_zero.toml BENCH --corner C --samples 0``
on branch i13-span, the op-amp core extracted (capacitance only), every other block schematic.

The trim moved 4.3 mV per volt of VDD at codes 0 and 63 (D30)
    Symptom: REFT and REFB divided VDD, so u and every trim level scaled with VDD.
    Attempt 1, the span from VCM: the string hung from the VCM pin to VSS (REFT = VCM, RB 108
    units, every piece one rppd unit of w 2 um, l 4 um, so that the heads' own TC is the same
    share of every piece). Vd became flat (V(TRP) - V(TRM) at code 63: 312.366 mV at VDD 3.0 V,
    312.369 mV at 3.6 V, tt), but bench/psrr.sp still gave the input-referred trim at codes 0/63
    moving +232/-233 uV/V at tt, +258/-260 ss_cold, +203/-203 ff_hot (the trim's magnitude
    falling 1.66, 1.86 and 1.44 %/V), and DC PSRR 70.1 / 69.4 / 71.4 dB at code 63.
    Cause: the other factor of the trim, Gm_trim/gm_in, moves with VDD. The main tail XMTAIL
    (L 4 um) has VSD = VDD - V(TAIL), V(TAIL) = 2.19 V fixed by the input common mode, so its
    current, and gm_in with it, rises with VDD by channel-length modulation; the degenerated
    trim pair's Gm (RD-set) barely moves. (The trim tails also see VDD - V(TS), but the
    degeneration makes Gm nearly independent of their current.)
    Attempt 2, kept: RT (30 units) from VCM to REFT = T63 and RX (682 kOhm, four long rppd
    pieces) from VDD to T63, RB 80 units: the span gets +1.65 %/V of VDD, T63 = 1.145 V, u = 5.13
    mV at tt. Residual, bench/psrr.sp: dtrim_vdd_uv_v_0/63 = -18/+17 (tt), +13/-15 (ss_cold),
    -54/+53 uV/V (ff_hot), inside the 100 uV/V budget at every corner.
    Left: DC PSRR (3.0 to 3.6 V, the worst of codes 0, 32 and 63) 80.30 dB tt, 80.40 ss_cold,
    78.33 ff_hot (code 0). The op-amp's own offset moves about -67 uV/V at ff_hot (code 32 alone:
    83.6 dB), and the trim's residual adds -54 uV/V at code 0; no single RX serves both ss_cold
    (code 63, 0.4 dB margin, under-compensated) and ff_hot (code 0, over-compensated). The
    op-amp's own supply rejection (the main tail's CLM, XMTAIL in wz_opamp_core, not in this
    branch's files) is the lever: a main tail whose current does not follow VDD would take both
    the own offset's share and the need for RX away.

The trim moved 0.19 mV over -40..125 C at the end codes (D30)
    Symptom: with attempt 2's divider (every piece but RX the same unit, so a span flat in
    temperature) bench/drift.sp at tt gave trim_move_mv_0/63 = 0.194/0.195 mV (budget 0.17) and
    drift_uv_c_0/63 = 1.18 uV/C; the full trim grew from 14.24 to 14.43 mV (half-range) between
    -40 and 125 C, +82 ppm/K.
    Cause: Gm_trim/gm_in itself rises with temperature (Gm = 1/(RD/2 + 1/gm_t) leans on the
    trim devices' gm_t, about 10 % of it, and gm_in on the bias's constant-gm loop).
    Fix: the span takes the opposite TC from rppd's heads (tc1rc -950 ppm/K against the sheet's
    +170 ppm/K): the string's units became w 1 um, l 2.5 um (heads 10 %, about +61 ppm/K),
    RB (two pieces), RT (one) and RX (four) long pieces (+170 ppm/K), so S/(S + RB) falls about
    79 ppm/K. Result, bench/drift.sp at tt: trim_move_mv_0/63 = 0.0084/0.0088 mV, drift_uv_c_0/63
    = 0.045/0.059 uV/C; bench/psrr.sp at tt: dtrim_vdd_uv_v_0/63 = -14.5/+13.4 uV/V, psrr_dc_db
    80.64 (RT and RX both long, so the VDD term keeps its TC). ss_cold and ff_hot: the datasheet's
    section, runs g_*.

The span's units: 9 uA from VCM doubled the settling
    Symptom: with units of l 8 um (RB 108 units, 9 uA from VCM) bench/dac.sp gave settle_ns
    238.8 at ss_cold (the old divider: 93 to 109 ns).
    Cause: T0 sits at the end of a 108-unit RB chain whose own capacitance makes it a
    distributed RC line; the fold's charge kicked T0 by 66 mV, which decayed with tau about 44 ns.
    Fix: units of l 4 um (2 squares); settle_ns 141 at ss_cold with attempt 1's divider. The
    final divider (RB two long pieces) has no such line.

The psrr bench's operating points fell back to the transient op (D25)
    Symptom: the first bench/psrr.sp (alterparam and reset per code and supply, .nodeset on the
    up-shifters' latches and the bias) fell back to "Transient op started" 6 times at tt, and
    code 32 read as code 63 (vos 13.86 mV at both) where a fallback left the latches wrong.
    Cause: the follower with the DAC and seven up-shifters from scratch: with the latch nodes
    alone set, dynamic and true gmin stepping failed and source stepping sometimes failed too.
    Setting every node from a converged solution (450 .nodeset lines) converged directly; setting
    the up-shifters' inner nodes (the lv inverters' outputs and the power-up MIMs' inner nodes)
    from the code helped, but some codes still needed source stepping, and one in a few still
    fell back.
    Fix: the DC figures come from one DC sweep of a control voltage SW that walks every supply,
    VCM and code line (tables of SW in B-sources, the code lines at b x V(VDDL)) from all zero
    through 34 states, so every point continues from the one before: no operating point from
    scratch. The AC points (codes 0, 32, 63) still start from scratch, with the up-shifters'
    inner nodes set from the code: no fallback at tt, ss_cold or ff_hot (logs of psrr_tt4,
    psrr_ss4, psrr_ff4 hold no "Transient op"). bench/drift.sp reaches each point the same way
    (a sweep of SW from 0, nested in the temperature sweep).

A search loop that repeated its decisions (drift bench)
    Symptom: the first bench/drift.sp printed the same V(OUT) - V(VCM) for the decisions at
    codes 16, 24, 28 and 30, and no "Reset re-loads circuit" before every second decision.
    Cause, as far as the log shows: the loop kept its trial bits in a vector and changed it while
    the current plot was the last DC sweep's; at those decisions the alterparam values were the
    previous ones, and no new circuit was loaded. Fix: the code is one scalar, its bits are
    computed from it in each pass, and the pass returns to the constants plot (setplot const)
    before the next alterparam and reset. The
    decisions then ran 32, 16, 24, 28, 30, 31 at tt with V(OUT) - V(VCM) = +2.1, -368, -183,
    -90, -44, -21 mV: code 31.

The dac bench's time at ss_cold (D27)
    Symptom: 8 minutes of gmin stepping for its 66 operating points at ss_cold (CI of 8a1f4bf).
    Fix: each operating point is given the up-shifters' states of its own code (.nodeset from
    parameters, alterparam and reset per code). With the states of code 0 for every op: 119 s
    at ss_cold; with each code's own states 107 / 135 / 119 s at tt / ss_cold / ff_hot. Every op
    still starts with dynamic gmin stepping (which completes; no true gmin or source stepping,
    no transient op), so the nodesets alone do not make it converge directly; a DC sweep
    through the 64 codes as in bench/psrr.sp is the next lever, not tried.

The DAC's two planted faults on the new divider
    tests/faults/dac_trees_swapped.patch is the same slip (the odd and even trees swapped at
    their outputs), regenerated against the new file. tests/faults/dac_divider_short.patch
    was "two of the four units of RB and RT" on the old divider off VDD, which no longer exists;
    it is now both RB pieces typed with l = 11.04 um instead of 110.4 um (the decimal point one
    place off, copied to the second line), which doubles u: the same kind of slip (the string
    takes too large a share), caught by the same row (model_offset_3sigma_blocks), with
    trim_range, trim_monotonic and dac_monotonic still met. Runs in copies made by
    tests/case_copy.sh, figures in the table below.

DC PSRR at least 80 dB at every code (the project's row psrr_dc): three attempts, unmet at ff_hot
    1. Span from VCM alone: psrr_dc_db 70.1 / 69.4 / 71.4 dB (tt / ss_cold / ff_hot), code 63.
    2. RX from VDD cancelling the trim ratio's VDD slope: 80.30 / 80.40 / 78.33 dB.
    3. With the string's TC from the heads (the final circuit): 80.64 / 80.12 / 78.61 dB.
    The worst is ff_hot, code 0: the op-amp's own offset moves about -66 uV/V (code 32: 83.6 dB)
    and the trim's residual there is -50 uV/V. A smaller RX would help ff_hot and hurt ss_cold
    (code 63, 0.1 dB of margin), so no divider serves both. The lever is the op-amp: its main
    tail's current follows VDD (XMTAIL, L 4 um, VSD = VDD - 2.19 V); a cascoded or longer main
    tail would lower the own offset's slope and the trim ratio's together (then RX shrinks).
    wz_opamp_core is not in this branch's files: pending row weld_zero:spec:psrr_dc.

The drift bench's CAL point differed from the cal bench's
    Symptom: at tt bench/drift.sp's first decision (code 32 in CAL) read V(OUT) - V(VCM) =
    +2.2 mV, as if the CAL-mode offset were +0.041 mV, and the search ended at code 31; the cal
    bench on the same circuit (``make cal``, wz_top) reads vos_before_mv = -0.105 mV at that point
    and ends at code 32 (+0.123 mV after trim).
    Cause: the deck's ``.options rshunt=1e10`` (10 GOhm from every node to ground, for the
    calibration network's island in normal mode) draws about 0.14 nA from each of the 51 nodes of
    the 510 kOhm Rf/Ri network, which in CAL carries only about 10 nA: V(AINM) - V(AINP) read
    -0.1046 mV, the cal bench's figure, while OUT - VCM was +2.2 mV instead of 51 times that.
    Fix: the deck decides on V(AINM) - V(AINP), which has the sign of OUT - VCM wherever the
    network is exact (OUT - VCM = 51 (V(AINM) - V(AINP))). Result (commit 28e42a1): code 32
    at tt, ss_cold and ff_hot, vos after trim +0.124 / +0.148 / +0.099 mV (the cal bench at tt:
    code 32, +0.123 mV); the drift figures are unchanged to the printed digits at codes 0, 63.

Runs of this branch, final circuit (commit ffaa630 or the same netlist in d12b57d), minutes of one
core, nominal, ``signoff sim signoff/weld_zero.toml BENCH --corner C --samples 0`` (two runs at a
time on a shared 8-core machine, load about 5):

=============  ======================================  ========  ========  ========
bench          rows / figures                          tt        ss_cold   ff_hot
=============  ======================================  ========  ========  ========
trim           trim_range 14.36 / 14.23 / 14.53 mV,    3.1       5.1       3.5
               monotonic 1
dac            dac_monotonic 1, span 321/319/322 mV    1.8       2.3       2.0
psrr           psrr_dc 80.64 / 80.12 / 78.61 dB        1.3       2.9       0.3 (*)
drift          trim_move_mv_0 0.008/0.012/0.020,       6.0       8.7       7.4
               code 32 at every corner
ac             dc_gain, PM, UGB as before (the D25     1.1       1.5       0.8
               fallback at ss_cold and ff_hot as on
               main)
thd            -117.7 / -117.8 / -110.2 dB             2.5       2.6       2.1
model_blocks   offset_3sigma_mv 0.401/0.401/0.405      2.6       2.4       2.6
cal (make cal) function_tt 0.123 mV, code 32, power    4.9       -         -
               4.57 mW
=============  ======================================  ========  ========  ========

(*) signoff returns 1 there because the row psrr_dc is missed; the figures are all printed.

The planted faults in copies (tests/case_copy.sh, this branch's ffaa630):
dac_divider_short: model_blocks at tt, offset_3sigma_mv 0.804 (row model_offset_3sigma_blocks,
at most 0.6: caught; 2.5 minutes). dac_trees_swapped: trim at tt, range_mv -14.36 and
monotonic 0 (trim_monotonic_tt: caught; 2.7 minutes).

Operating points, the process-corner power-up, cmrr and range (issue 13)
------------------------------------------------------------------------
Notes of the helper branch i13-op (from 22c9440): D25, D26 and D32, and the new cmrr and range
benches. Runs are ``signoff sim`` on the configured netlists (the drawn core extracted, every
other block schematic), unless named otherwise.

D25: the ac and noise benches' operating point came from the transient fallback
    Symptom: at ss_cold and ff_hot the ac bench's ``op`` and its ``ac`` each failed direct Newton,
    dynamic gmin, true gmin and source stepping, then "Transient op started" (77 s a run at
    ss_cold, the fallback twice); signoff noted it for ac and noise.
    Cause: found node by node on a copy of the ss_cold deck: every node of the settled point
    (the fallback's, 351 circuit nodes) given as a nodeset converged by Newton in 1.5 s; dropping
    one group of nodesets at a time, the up-shifters' latches, the bias core, the calibration
    network's island (which sits at 0.60 V on rshunt and leakage at ss_cold) and the DAC each
    made no difference, while dropping the op-amp's own nodes brought the fallback back. Within
    them, OUT, X, D1, FP and FM are all needed (any three or four of them: gmin stepping or the
    fallback again): the two-stage loop holds the folded cascode's high-impedance nodes at
    110 dB, and Newton from the nodesets of the bias and the latches alone leaves the mirror's
    D1 and the fold X far from their basin. Not the latches, not the island, not the bias loop.
    Fix: the ac and noise benches give those five nodes near their values, in one line, from
    the circuit (OUT 1.4 V, X 0.9 V, D1 VDD - 1.1 V, FP = FM = 0.38 V); no block changed. Run:
    ac and noise at tt, ss_cold and ff_hot in both configurations (weld_zero.toml,
    wz_opamp_core.toml): direct Newton everywhere, no fallback; 4 s a run (ac at ss_cold was
    77 s); ac at ss_cold as from the fallback's point (109.21 dB, 9.863 MHz, 80.55 deg, both
    ways), noise 13.331 / 15.416 / 18.374 nV/rtHz at 10 kHz (ss_cold / tt / ff_hot; tt as the
    datasheet's 15.42; ss_cold and ff_hot were not rerun the old way to compare).
    Every bench's log at tt, ss_cold and ff_hot, searched for "Transient op started" (runs of
    this branch, build/signoff/fb_* and fb2_*): ac, noise (both configurations), startup, step
    (bench/crossings.toml), thd (at 3.0 V, as its rows), trim, dac, cmrr and range: none. The
    cal runs of the record below: none. (dac took 11 minutes for the three corners, most of it
    gmin stepping at ss_cold: D27's lever, not a fallback.)

cmrr bench: the code's low bits also drove CAL
    Symptom: the first cmrr deck read 179 dB at code 63 with OUT at 2.11 V.
    Cause: the deck was made from the ac bench, where CAL's stdcell buffer is fed from the same
    0 V source as b4..b0; driving b4..b0 high for code 63 set CAL, so the calibration switches
    closed around the network. A bench slip, not a circuit fault.
    Fix: CAL has its own 0 V source in the cmrr and range benches, and each deck prints CALH
    beside the code's V(OUT) - V(INP) (about -14, 0.12 and +14 mV at codes 0, 32 and 63).

range bench: the transient fallback after a sweep's end, and inside a sweep
    Symptom: first, an ``op`` after a DC sweep that had driven OUT to a rail fell back to the
    transient operating point (tt, codes 32 and 63); then, with each sweep started from a reset,
    the sweeps towards VDD still fell back at ss_cold (five times, codes 32 and 63), at points
    0.3 V and more beyond the range's edge, where the loop has saturated; a finer step (5 mV) and
    higher iteration limits (itl1, itl2 = 500) did not help.
    Cause: ngspice starts the next operating point from the last solution, a saturated loop; and
    a DC sweep continued deep into saturation loses Newton's basin at some point.
    Fix: every sweep starts from a ``reset`` (the nodesets then apply) and takes its centre point
    from its own first point; a sweep towards VDD runs to well inside the range (input to
    VDD - 1.2 V, OUT to VDD - 0.4 V), then on in segments of 0.2 V, each from a reset whose OUT
    nodeset follows the segment's start, and stops after the first segment that leaves the band.
    Run: range at tt, ss_cold and ff_hot at 3.0 V: no fallback, the same figures as the single
    sweeps; 1.3 to 5.4 minutes a corner (tt the longest: its segment starts need gmin stepping).

D26: the power-up stopped ngspice in the supply ramp at cold fast-NMOS corners
    Symptom: the process-corner record (below), at 22c9440's cal bench (maximum step 100 ns):
    every run at fs_cold_3v6, fs_cold_3v0 and ff_cold_3v6 (nominal and both seeds) and the
    nominal at ff_cold_3v0 stopped with "Timestep too small ... trouble with node vcm" at
    0.73 to 0.85 us, in the supply ramp (VDD about 0.5 V); the seeds at ff_cold_3v0 went through.
    No slow-NMOS or hot condition stopped. The same as D26's report (0.75 us, vcm, skew, cold).
    Cause: searched on a copy of the fs_cold_3v6 nominal deck, run to 0.9 us (30 s each):
    - not the devices on vcm: without the network-end switches XENI/XEPI, or without the CAL
      gate switches XCNP/XCPP, or with the comparator's VCM-side rppd (XRIM) as an ideal
      resistor, it still stopped at 0.789 us on vcm;
    - the comparator's OUT-side input resistor XRIP (rppd w 0.5 l 38, 20 kOhm, r3_cmc model,
      between OUT and the gate node GP) as an ideal 20 kOhm: no stop; the same rppd with its
      contact resistance rc set to 0 (no internal contact nodes): no stop; with its ca and cp set
      to 0 but rc kept: stops. OUT and GP sit at 5 to 7 mV then, the body at 0 V;
    - its DC I-V near zero bias at -40 C is linear and smooth (19.26 kOhm, a sweep of -20 to
      +30 mV);
    - a 1 ns or a 20 ns maximum step: no stop (to 3 us); 100 ns: the step grows to 35-64 ns in
      the quiet ramp, the point at 0.789 us is accepted, and no step from it converges (method
      trap, KLU and gmin 1e-11 alike).
    So the stop is numerical: the kit resistor model's internal contact nodes on OUT's side of
    the comparator, taken over long steps while every node sits within millivolts of zero. No
    circuit fault was found there (the resistor carries no current, its value is right).
    Fix: the calibration bench's maximum step at 20 ns at least through the supply ramp. The
    cal deck's maximum-step lines belong to the lead's change (the step after the power-up), so
    this branch does not edit them: the four stopped conditions were run again with a 20 ns
    maximum step for the whole run (``signoff sim bench/powerup.toml powerup --corner COND
    --samples 0 --at tmax=2e-8``, tests/powerup_rerun.sh): every one calibrates, code 32,
    +0.110 to +0.120 mV, DONE at 76.01 us, 10,927 time points against about 6,900 at 100 ns and
    about the same minutes (6 to 7 a run). Proposed for bench/cal.sp: at most 20 ns until t_ok
    (7.5 us), then the larger step. The pin table's supply order stands (no change).

Power-up over the kit's process corners (D26, D32)
    Run: ``make powerup-corners`` (bench/powerup.toml: the cal deck at the kit's five MOS corners,
    cold -40 C with VDD 3.6 and 3.0 V and VDDL 1.08 V, hot 125 C with VDD 3.0 and 3.6 V and VDDL
    1.32 V; passives wcs at ss, bcs at ff, typ at tt, sf and fs), the nominal and two fixed
    seeds (1 and 2: signoff draws two or more) a condition, on this branch's circuits (those of
    22c9440: the DAC's span still divides VDD, the op-amp core extracted, the rest schematic);
    two or three runs at a time beside the other helpers' work. Then the stopped conditions again
    at a 20 ns maximum step (above). Table: ``python3 doc/gen/powerup_table.py
    build/signoff/powerup build/signoff/powerup_20n``; minutes are wall time (the 30 minutes of
    fs_cold_3v0 at 20 ns include two stops of that process while other runs were timed).

    ===========  =======  ========  ====  =============  ============  =======  ============================  =======
    condition    run      max step  code  vos_before mV  vos_after mV  done us  result                        minutes
    ===========  =======  ========  ====  =============  ============  =======  ============================  =======
    ff_cold_3v6  1        100 ns    -     -              -             -        stopped at 0.74 us, node vcm  0.3
    ff_cold_3v6  2        100 ns    -     -              -             -        stopped at 0.73 us, node vcm  0.5
    ff_cold_3v6  nominal  100 ns    -     -              -             -        stopped at 0.73 us, node vcm  0.4
    ff_cold_3v6  nominal  20 ns     32    -0.138         0.107         76.01    pass                          6.9
    fs_cold_3v6  1        100 ns    -     -              -             -        stopped at 0.78 us, node vcm  0.5
    fs_cold_3v6  2        100 ns    -     -              -             -        stopped at 0.79 us, node vcm  0.5
    fs_cold_3v6  nominal  100 ns    -     -              -             -        stopped at 0.79 us, node vcm  0.5
    fs_cold_3v6  nominal  20 ns     32    -0.134         0.110         76.01    pass                          6.9
    sf_cold_3v6  1        100 ns    32    -0.192         0.053         76.01    pass                          7.1
    sf_cold_3v6  2        100 ns    31    0.139          -0.102        76.01    pass                          6.0
    sf_cold_3v6  nominal  100 ns    32    -0.132         0.111         76.01    pass                          6.6
    ss_cold_3v6  1        100 ns    32    -0.190         0.053         76.01    pass                          9.2
    ss_cold_3v6  2        100 ns    31    0.154          -0.086        76.01    pass                          7.6
    ss_cold_3v6  nominal  100 ns    32    -0.126         0.115         76.01    pass                          9.9
    tt_cold_3v6  1        100 ns    32    -0.197         0.048         76.01    pass                          8.2
    tt_cold_3v6  2        100 ns    31    0.149          -0.093        76.01    pass                          6.2
    tt_cold_3v6  nominal  100 ns    32    -0.132         0.110         76.01    pass                          7.0
    ff_cold_3v0  1        100 ns    32    -0.153         0.056         76.01    pass                          5.2
    ff_cold_3v0  2        100 ns    31    0.202          -0.005        76.01    pass                          5.2
    ff_cold_3v0  nominal  100 ns    -     -              -             -        stopped at 0.80 us, node vcm  0.4
    ff_cold_3v0  nominal  20 ns     32    -0.087         0.120         76.01    pass                          6.1
    fs_cold_3v0  1        100 ns    -     -              -             -        stopped at 0.84 us, node vcm  0.5
    fs_cold_3v0  2        100 ns    -     -              -             -        stopped at 0.84 us, node vcm  0.4
    fs_cold_3v0  nominal  100 ns    -     -              -             -        stopped at 0.85 us, node vcm  0.4
    fs_cold_3v0  nominal  20 ns     32    -0.085         0.120         76.01    pass                          30.0
    sf_cold_3v0  1        100 ns    32    -0.141         0.065         76.01    pass                          6.8
    sf_cold_3v0  2        100 ns    31    0.196          -0.008        76.01    pass                          5.7
    sf_cold_3v0  nominal  100 ns    32    -0.080         0.124         76.01    pass                          6.2
    ss_cold_3v0  1        100 ns    32    -0.142         0.063         76.01    pass                          7.6
    ss_cold_3v0  2        100 ns    31    0.208          0.005         76.01    pass                          7.4
    ss_cold_3v0  nominal  100 ns    32    -0.078         0.125         76.01    pass                          7.7
    tt_cold_3v0  1        100 ns    32    -0.147         0.059         76.01    pass                          6.0
    tt_cold_3v0  2        100 ns    31    0.204          -0.000        76.01    pass                          5.9
    tt_cold_3v0  nominal  100 ns    32    -0.082         0.122         76.01    pass                          5.4
    ff_hot_3v0   1        100 ns    32    -0.060         0.149         76.01    pass                          4.8
    ff_hot_3v0   2        100 ns    31    0.274          0.068         76.01    pass                          4.7
    ff_hot_3v0   nominal  100 ns    32    -0.091         0.116         76.01    pass                          5.7
    fs_hot_3v0   1        100 ns    32    -0.063         0.144         76.01    pass                          4.5
    fs_hot_3v0   2        100 ns    31    0.288          0.084         76.01    pass                          5.2
    fs_hot_3v0   nominal  100 ns    32    -0.088         0.118         76.01    pass                          5.1
    sf_hot_3v0   1        100 ns    32    -0.050         0.156         76.01    pass                          4.6
    sf_hot_3v0   2        100 ns    31    0.271          0.067         76.01    pass                          4.7
    sf_hot_3v0   nominal  100 ns    32    -0.081         0.123         76.01    pass                          5.0
    ss_hot_3v0   1        100 ns    32    -0.052         0.152         76.01    pass                          5.7
    ss_hot_3v0   2        100 ns    31    0.285          0.083         76.01    pass                          5.4
    ss_hot_3v0   nominal  100 ns    32    -0.078         0.126         76.01    pass                          5.3
    tt_hot_3v0   1        100 ns    32    -0.057         0.151         76.01    pass                          4.9
    tt_hot_3v0   2        100 ns    31    0.279          0.075         76.01    pass                          4.4
    tt_hot_3v0   nominal  100 ns    32    -0.084         0.121         76.01    pass                          4.7
    ff_hot_3v6   1        100 ns    32    -0.099         0.150         76.01    pass                          5.8
    ff_hot_3v6   2        100 ns    31    0.231          -0.016        76.01    pass                          4.7
    ff_hot_3v6   nominal  100 ns    32    -0.131         0.115         76.01    pass                          5.4
    fs_hot_3v6   1        100 ns    32    -0.103         0.143         76.01    pass                          4.4
    fs_hot_3v6   2        100 ns    31    0.243          -0.001        76.01    pass                          5.8
    fs_hot_3v6   nominal  100 ns    32    -0.128         0.117         76.01    pass                          4.2
    sf_hot_3v6   1        100 ns    32    -0.090         0.156         76.01    pass                          4.3
    sf_hot_3v6   2        100 ns    31    0.227          -0.016        76.01    pass                          4.2
    sf_hot_3v6   nominal  100 ns    32    -0.121         0.122         76.01    pass                          4.5
    ss_hot_3v6   1        100 ns    32    -0.093         0.151         76.01    pass                          5.6
    ss_hot_3v6   2        100 ns    31    0.240          -0.001        76.01    pass                          5.7
    ss_hot_3v6   nominal  100 ns    32    -0.118         0.124         76.01    pass                          5.7
    tt_hot_3v6   1        100 ns    32    -0.096         0.150         76.01    pass                          5.0
    tt_hot_3v6   2        100 ns    31    0.235          -0.008        76.01    pass                          4.5
    tt_hot_3v6   nominal  100 ns    32    -0.124         0.120         76.01    pass                          4.7
    ===========  =======  ========  ====  =============  ============  =======  ============================  =======

    54 of 64 runs passed

    Result: 54 of 64 runs calibrate; every run that ngspice finished holds |vos_after| at most
    0.156 mV (code 31 or 32, DONE 76.01 us); the 10 that stopped are D26's (above), at the cold
    fast-NMOS corners, and each stopped condition's nominal calibrates at a 20 ns step. Not run:
    the seeds of fs_cold_3v6, fs_cold_3v0 and ff_cold_3v6 at 20 ns (signoff/pending).

Lead's notes of issue 13: CI cost, the cal bench's steps, the structure
-----------------------------------------------------------------------

The comparator's offset by a search over strobes (D27, D31)
    Symptom: the cmp bench took about 3 minutes a run (157 s at tt, alone on a core) for its
    200 us ramp at 0.1 mV a strobe; with 8 samples at tt and the three corners it was 36
    core-minutes of CI.
    Fix: a binary search over strobes, from each side: each trial is a 1 us transient of two
    strobes, the first at -10 mV (from below) or +10 mV (from above) so that the latch, its SR
    stage and the VCM pin's kick-back come from the opposite decision as on a slow ramp, the
    second at the trial level; eleven trials a side leave a bracket of 0.01 mV. The trip is the
    mean of the bracket's two V(INP) - V(INM), read at the trial strobes.
    Runs (``signoff sim signoff/weld_zero.toml cmp --samples 0``, schematic, commit 890f06b): tt
    36 s (the ramp: 157 s); offset -0.135 mV, hysteresis 0.10 mV (trips -0.085 and -0.185 mV),
    where the ramp printed -0.093 and 0.091 mV: the ramp read each trip at the first strobe past
    it, so its hysteresis held up to one 0.1 mV step of quantisation. ss_cold -0.185 mV and
    0.22 mV, ff_hot -0.080 mV and 0.03 mV. 8 samples at tt: 3-sigma 3.42 mV (the ramp: 3.33),
    2.7 minutes for the 9 runs at two at a time.

The cal bench's maximum step, KLU, and the power-up's stops (D26, D27)
    Symptom: 6,680 time points for one tt calibration at a 100 ns maximum step, of which about
    1,000 come from the step limit alone over the 105 us; and the helper's process-corner record
    showed the supply ramp stopping ngspice at the cold fast-NMOS corners at 100 ns (D26).
    Fix: the maximum step is 1 us; through the power-up, a bench-only pacer (a PWL source into its
    own 1 kOhm, tied to nothing else) puts breakpoints every 20 ns from 0.4 to 3.0 us (the VDD
    and VCM ramp) and every 100 ns to 8 us, which the solver must land on. ngspice's sparse
    solver KLU (``.options klu`` in the cal deck) computes the same points faster.
    Runs (``signoff sim signoff/weld_zero.toml cal --samples 0``, nominal): at 100 ns pacing
    through 8 us, tt 6,201 points (was 6,680), ss_cold 6,315 (was about 6,850), the same code
    32, vos_after_mv 0.1197 / 0.1254 and DONE 76.0065 us as before; KLU against the default
    solver side by side at tt: 3.9 against 4.6 minutes, the same 6,201 points and figures; ss_cold
    with KLU, nominal and 2 samples: 4.6 minutes a run (three at a time), the same points as
    without. With the 20 ns pacing and the whole amplifier extracted: bench/powerup.toml's
    fs_cold_3v6 and ff_cold_3v6 nominal calibrate (code 32, +0.109 and +0.106 mV, 6,762 and 6,674
    points), where the 100 ns step stopped them. A 1 us step after the power-up moves no printed
    figure: settle_bound_uv reads 0.69-0.75 uV at tt (0.61-0.84 before), from the coarser
    points.

CI's time split beside the checks (D27)
    .ci/ci_times.py now prints, beside the split of the ngspice runs and outside its totals, each
    check's seconds from the run's report.json (drc, lvs, pex, spec, faults) and each command
    bench that runs no ngspice of its own (the flow, the logic bench). On the drawn blocks' own
    configurations (make layout, then ``signoff run``): wz_opamp_core drc 11 s, lvs 3 s, pex 3 s;
    wz_opamp_out drc 9 s, lvs 3 s, pex 3 s.

scripts/ split by subject (issue 13, item 9)
    The 17 files of scripts/ (and the three the power-up record added) now stand with their
    subject: the SAR's synthesis and netlist in rtl/ (synth_sar.sh, sar_spice.py), its logic
    bench runner in tests/sar/ (sar_bench.sh), the flow's bench, figures and proof in flow/, the
    docs' generators in doc/gen/ (the cal plot, the datasheet's plots, the DAC's linearity, the
    model's histograms, the results, crossings and power-up tables), the test-case and power-up
    runners in tests/, CI's time split in .ci/. ``make test`` passed (164 tests, the SAR bench 0
    failures); every make target names the new paths.

The drift bench left CI
    Symptom: on the merged tree (the whole amplifier extracted) bench/drift.sp at ss_cold fell
    back to ngspice's transient operating point at 7 of its points in its first 10 minutes
    (the helper's runs, with the output side schematic, had none) and costs 6-9 minutes a corner.
    Fix: not found in this issue's time. The bench stands in bench/crossings.toml with ``make
    drift`` (three corners), ``make drift-samples`` and ``make drift-offset``, outside CI, and
    pending drift_op holds its operating points.

The stopped power-up conditions again, with the pacer and the merged circuits (D26)
    Run: ``signoff sim bench/powerup.toml powerup --corner fs_cold_3v6,fs_cold_3v0,ff_cold_3v6
    --samples 2 -j 4`` on the merged tree (the cells and cal deck of commit ab175d1: the DAC's string from VCM,
    the whole amplifier extracted, the cal deck with KLU and the 20 ns pacer through the ramp),
    the nominal and seeds 1 and 2 of the three conditions whose every run had stopped at 100 ns.
    All nine calibrate, none stops: fs_cold_3v6 code 32 / 31 / 31, vos_after_mv +0.094 / +0.194
    / -0.153; fs_cold_3v0 32 / 30 / 31, +0.144 / -0.205 / -0.101; ff_cold_3v6 32 / 31 / 31,
    +0.091 / +0.180 / -0.170; 6,584 to 6,772 time points; DONE 76.01 us. The other 17
    conditions were run at 100 ns on 22c9440's circuits only (the table above).

The cal bench's operating point with KLU at ss_cold with mismatch (D25, D27)
    Symptom: CI's clean-clone run of 5678f05 (.ci/run, empty HOME) ended green (weld_zero SIGNOFF
    OPEN on psrr_dc alone, both drawn leaves SIGNOFF PASS) but signoff noted "bench cal: an
    operating point converged only by ngspice's transient fallback": 7 of the 8 ss_cold samples
    logged "singular matrix: check node xtop.xusk2.a", gmin and source stepping failed, then
    "Transient op started". The same samples had converged with the default solver.
    Cause: the operating point at t = 0 is taken with every supply at 0 V, where an
    up-shifter's latch node floats between off devices; KLU, which the cal deck now uses, finds the
    matrix singular there where the default solver's pivoting did not.
    Fix: the run starts from the all-zero state (``tran ... uic``): every source of the deck is
    0 V at t = 0 and no block holds a source, so that state is the exact DC point and no
    operating point is solved. Runs (``signoff sim signoff/weld_zero.toml cal``): ss_cold nominal
    and samples 1 and 2, tt nominal: no "Transient op" in any log; the same figures as CI's run
    (tt +0.123 mV, code 32, 6,533 points; ss_cold +0.148 / -0.201 / -0.103 mV, codes 32 / 30 /
    31).

wz_comparator drawn
-------------------

The drawing (layout/wz_comparator.py, ``make layout``): the input quad dummy A1 B1 | B2 A2
dummy (each input device in two halves of 2 x 12 um fingers), the tail switch under it on the
axis, the cross-coupled pairs, precharge switches and buffers mirrored about the quad's axis,
RIP/CIP and RIM/CIM mirrored at the two sides, the SR latch, AOI, down-shifters and the latch's
two small MIMs beside at the right; 200.0 x 78.0 um. The extraction holds 44 MOS devices (the
schematic's 38, with the input pair as 8 fingers; the dummies are not in it). The schematic is
unchanged: LVS merges the halves and fingers into XM1 and XM2.
Figures below are from ``signoff sim signoff/wz_comparator.toml cmp`` on the extraction (C
only) unless they say schematic; the schematic gives -0.135 mV nominal offset at tt.

A drain-to-gate coupling of a fF is over a mV of offset (D31)
    Symptom: the first cut, LVS-clean, gave -2.35 mV nominal offset at tt, against -0.135 mV on
    the schematic (the new row comparator_offset_nominal, at most 2 mV, missed it). Moving each
    quad half's gate and drain stubs to opposite ends of the half turned it into +2.87 mV.
    Cause: the gate tracks ran beside the drain tracks (NP GP GM NQ, 1 um pitch) and the quad's
    drain and gate stubs stood side by side over lengths that follow the tracks' heights, which
    differ between the sides. The extraction had 6.3 fF NP-GP against 7.3 fF NQ-GM (first cut),
    then 6.8 against 6.2 fF (both drains counted). At each strobe the drains NP and NQ fall by up
    to VDD together, and what reaches a gate through wiring kicks its 2 pF: about 1.5 mV per fF
    of imbalance, 2.6 mV per fF measured between the two cuts. The tail switch between B1 and
    B2, with the CLKH riser on the axis, also put 0.3 fF of CLKH on GM against 0.1 fF on GP.
    Fix: band 2 reads VSS, GP, GM, VSS, NP, NQ, VSS, so no drain track runs beside a gate track,
    each of a pair has the same neighbours, and every quad drain stub crosses both gate tracks;
    the shields run from the left riser past the GM via stack. In each half the gate and drain
    stubs stand about 4 um apart, the drains of A and B facing each other, GP at the dummies and
    GM at the axis; the tail switch moved under the quad and CLKH climbs to its second track at
    the left edge. Extraction: GP to both drains 3.00 fF, GM 3.05 fF; NP 16.92 / NQ 16.88 fF;
    GP 39.26 / GM 39.00 fF; OM 29.24 / OP 28.85 fF; CLKH-GP 0.14 fF, CLKH-GM 0.01 fF. Nominal
    offset (``signoff run signoff/wz_comparator.toml``): +0.305 mV tt, +0.25 mV ss_cold,
    +0.39 mV ff_hot; hysteresis 0.10 / 0.23 / 0.03 mV. What is left (about +0.4 mV against the
    schematic) is not traced: the OM/OP difference (0.4 fF, OM's stubs from row P are longer by
    the 2 um between the OM and OP tracks) and the 0.1 fF CLKH-GP are the candidates.

A settled OUTL read as a failed measure (bench/cmp.sp)
    Symptom: on the extraction the cmp bench printed "a trial strobe gave no reading" at 9 of
    its 22 trials and gave no figures. Cause: the search took any reading below 0 V as the
    measure's -1 sentinel; a settled OUTL low read -27 nV. Fix: the test sits at -0.5 V.

Mismatch and timing on the drawing
    ``signoff run signoff/wz_comparator.toml`` (SIGNOFF PASS, 4.4 minutes, 8.1 CPU-minutes with
    -j 2): 3-sigma offset 3.59 mV about a mean of +0.35 mV over the 8 fixed-seed samples (the rows
    judge mean + 3 sigma, 3.93 mV, against 5 and 10 mV; CI's schematic run of f18a46a: 3.30 mV),
    samples from -1.84 to +2.47 mV; decision time (1 mV) 6.1 ns at tt against 4.4 ns on the
    schematic, 6.6 ns ss_cold, 6.8 ns ff_hot; ready order 0.61 / 0.75 / 0.56 ns; kick-back on
    the VCM pin 0.28 mV peak-to-peak at tt. The planted slip cmp_half_on_other_input (A2's gate
    on GM) fails lvs as it should.

The whole circuit with the comparator extracted (D43)
    Nodesets and probes that reach into the comparator: bench/cmp.sp's .ic on xdut.lq and
    xdut.lqb, the model's .ic on x<k>.xdut.lq/lqb (model/model_bench.py) and its noise probe
    v(xcmp.gp, xcmp.gm) (model/loop.sp); LQ, LQB, GP and GM keep their names in the extraction
    (lq, lqb, gp, gm). bench/cal.sp and the other weld_zero benches probe only the comparator's
    ports (xtop.cmp, xtop.rdy). Runs, nominal, tt: ``signoff sim signoff/weld_zero.toml cal
    --corner tt --samples 0`` with the comparator's layout key: 4.2 minutes, 6,449 time points,
    code 32, vos_after_mv +0.1230, DONE 76.008 us, apply_ns_max 8.60 ns, cmp_to_clkd_ns 2.11,
    4.576 mW; the same run on 3f7c58c (comparator schematic), beside it on the same machine:
    4.0 minutes, 6,533 points, code 32, +0.1230 mV, 76.007 us, 6.97 ns, 1.73 ns, 4.576 mW.
    ``signoff sim signoff/weld_zero.toml model_blocks --corner tt --samples 0``: 3.4 minutes,
    offset_3sigma_mv 0.416, cmp_sigma_mv 1.09, no error.
wz_cal_sw, wz_bias, wz_upshift drawn
------------------------------------

The three leaves are drawn by layout/wz_upshift.py, layout/wz_bias.py and layout/wz_cal_sw.py
on the assembly grid (doc/interfaces.rst), each with its own configuration of kind analog that
states the three corners of signoff/wz_fars_dac.limits.toml. Figures below are from
``signoff run signoff/NAME.toml`` on the extracted leaf (capacitance only) unless named otherwise.

Narrow devices had no room for two bars across them
    Symptom: kit.Block.mos draws the source and drain bars across the device at 0.3 and 0.7 of
    its height; on the up-shifter's 0.5 um latch PMOS and 0.74 um inverter NMOS the two 0.5 um
    Metal2 bars overlap.
    Fix: each of the three scripts draws its MOS with dev(): the source bar 0.6 um and the drain
    bar 1.5 um below the active area, reached by the Metal1 strips run down past its edge, and
    the gate head widened to 0.3 um of poly round each contact; every bar at least 4 um (5 um in
    wz_cal_sw) long so that the stubs of a column fit beside each other.

Stubs of the up-shifter's columns met in the track band
    Symptom: ``no room for a Metal3 stub of OUT`` at the first drawing: the NMOS drain and gate
    stubs rise and the PMOS ones fall through the same band at each column, four stubs in 2.4 um.
    Fix: columns 6 um apart and bars 4 um long (3.4 um of stub positions, 0.7 um a stub).

RB's VDD bar did not reach its second via (wz_bias)
    Symptom: DRC M2.c1 (Via1 endcap) at the resistor's top pad and LVS "port VDD lacks 1 rppd
    end".
    Cause: the bar that runs 3 um to the left of unit 1 was drawn from the pad's centre - 0.5 um
    outwards, so the right one of the pad's two Via1 stood outside it.
    Fix: the bar spans the whole pad and then runs outwards.

The switches' 160 um PMOS columns too close (wz_cal_sw)
    Symptom: DRC pSD.b (pSD notch 0.31 um) between the end switches EPI and EPF, 0.4 um apart at
    a 7 um column pitch.
    Fix: each column is as wide as its wider device plus 3 um.

Two stubs on one unit of the network (wz_cal_sw)
    Symptom: ``no room for a Metal3 stub of T``: Ri's top (RI0) and bottom (T) bars on the same
    1 um unit put two stubs on one x across the same tracks.
    Fix: T is taken from Rf1's end of the T joint (the next unit), 2 um to the right.

Substrate ties on both sides of row N (wz_cal_sw; LU.b)
    The end switches ENI and ENF are NMOS of four fingers 20 um tall (active area y = 6..26 um).
    LU.b, as the kit's rule text words it, asks every part of N+Activ in PWell to lie within
    20 um of a substrate tie. Row N therefore has a tie strip below it (y = 3..4 um) and one just
    above its gate heads (y = 28..29 um), both on VSS by their own Metal3 stubs; the farthest
    part of any NMOS active area, the middle of those fingers, is 12 um from either strip.
    The kit's KLayout deck, which signoff's drc runs, judges LU.b by whole shapes: an N+Activ
    shape that touches the tie grown by 20 um passes whole. So for fingers over 20 um tall that
    deck does not show a far end out of reach, and the rule holds here by the drawing.
    Figures (``signoff run signoff/wz_cal_sw.toml``, extracted leaf): SIGNOFF PASS, DRC and LVS
    clean, CAL gain error 0.310 / 0.370 / 0.355 % of 51 (tt / ss_cold / ff_hot).

RB's joint rb1 has no name in the extraction (D43)
    Symptom: the extracted wz_bias names the joint between RB's two units net_100_26_6_07.
    Cause: the match merges series resistors, so rb1 is no net of the matched schematic and
    keeps Magic's name. pg, sb and sx keep theirs; in the up-shifter A, AB, INB and INR keep
    theirs, and the two cap_cmim become unnamed devices (X3, X7).
    Effect: with wz_upshift's key in weld_zero.toml, ``signoff sim signoff/weld_zero.toml dac``
    and ``psrr --corner ss_cold`` stop at once with ".nodeset syntax error" (the names become
    v(xuss.xca_1), which no node has, and the whole continued .nodeset line is refused).
    Fix: none in the leaf: bench/psrr.sp's .nodeset on v(xb.rb1), and bench/dac.sp's and
    bench/psrr.sp's on v(xus*.xca.1) and v(xus*.xcab.1), must go (v(xus*.a), v(xus*.ab),
    v(xus*.inr), v(xus*.inb) and v(xb.sb) stay); those benches are not this branch's. Run on a
    scratch copy with those terms removed and all three keys in (ss_cold, nominal): dac 2.1
    minutes, monotonic 1, no "Transient op"; psrr 1.5 minutes, psrr_dc 80.09 dB, no "Transient
    op". ac (8 s) and cmrr (15 s) at ss_cold, whose nodesets name only kept nets, ran unchanged
    with no "Transient op".

The planted start-up fault at ff_hot (D39)
    Run: tests/faults/bias_startup_open.patch applied to a copy (schematic and layout script),
    ``make layout``, ``signoff run signoff/wz_bias.toml``: LVS matches, startup_current fails
    with i_ratio 2.9e-5 at ss_cold and 2.9e-3 at tt; at ff_hot it is 0.99999, since leakage at
    125 C starts the beta multiplier without MNSU. The row fails at two corners of three, so
    the fault is caught; no design change was made for it. The same copy with all three keys,
    ``signoff sim signoff/weld_zero.toml startup --corner tt,ss_cold,ff_hot``: the extracted
    wz_bias carries MNSU's drain on su_open, i_ratio 7.4e-4 (tt), 1.8e-5 (ss_cold), 0.99999
    (ff_hot): startup_current missed at two corners. Not run: weld_zero's own fault stage
    (``signoff run ... --only faults`` first reruns every spec row of the clean copy, a whole
    sign-off's simulations); it was started and stopped after 3 minutes.

The whole calibration with the three leaves extracted
    Run: ``signoff sim signoff/weld_zero.toml cal --corner tt --samples 0 -j 1``, the two runs
    side by side on this machine: before the three keys (commit 3f7c58c) 4 min 25 s, 6,533 time
    points, vos after trim +0.1230 mV, code 32, 4.576 mW, code apply 6.97 ns; with them 4 min
    45 s, 6,540 points, +0.1229 mV, code 32, 4.583 mW, 7.42 ns; no "Transient op" (the run
    starts from the all-zero state). ``signoff sim signoff/weld_zero.toml startup --corner
    tt,ss_cold,ff_hot``: i_ratio 1.000 / 1.000 / 0.99999, settle_us 0 at all three.

D34: the terms of the supply and common-mode rejection
------------------------------------------------------

The record: ``make sens`` (bench/sens.sp through tests/sens_run.sh, outside CI): the trimmed
follower of bench/psrr.sp, every block as its schematic so that each branch's current can be
read from its device (the extractions are capacitance only, so the DC points are the same), at
codes 32, 63 and 0 at the three corners; operating points from scratch with nodesets that follow
the code, the supply and the input level, each checked to be the follower's. Figures below are
from its runs on commit c328fbd's circuits unless they say otherwise; the "before" figures are
the same deck on 53a2a01's circuits (scratch copies, not committed).

**Symptom.** DC PSRR 78.6 dB at ff_hot code 0 and 79.9 dB at ss_cold code 63; CMRR 87.4 dB at
ss_cold at an end code (CI of 53a2a01).

**The terms, found.** The follower's offset against VDD (3.0 to 3.6 V, input 1.4 V), before:

- *The op-amp's own term*, at code 32: -79 (tt), -82 (ss_cold), -67 (ff_hot) uV/V. Its cause is
  the folded cascode's asymmetry: D1, the mirror's diode side, sits at VDD - 1.05 V and follows
  VDD, while X, the other side, is held at the output device's VGS (0.91 V). So the NMOS cascode
  MNC2 sees its VDS move 1 V per volt of VDD and MNC1 does not; through MNC2's finite gm ro, FM
  rose 3.7 mV more than FP from 3.0 to 3.6 V (tt), and FM against FP unbalances the sinks
  (38 nA) and the input pair. MNC2's drain-to-bulk current, which grows with its VDS, adds
  11 nA at 3.6 V that the mirror does not see. The loop takes the sum back out of the input
  pair: 48 nA of ia - ib, 47 uV.
- *The trim's term*, at the end codes: the trim ratio Gm_trim/gm_in follows gm_in, and gm_in
  follows the main tail's current. That current rose 1.67 % from 3.0 to 3.6 V (tt), and the
  bias core's own current (the diode MPA) rose 1.57 %: almost all of the tail's slope is the
  beta-multiplier's own supply sensitivity (channel-length modulation of MPB and MNA, whose
  VDS follow VDD), not the tail's (0.1 % of the 1.67 %). With the trim pair degenerated (its Gm
  set by RD) the ratio falls 1.44..1.86 %/V and RX adds +1.65 %/V: -9/+8 uV/V at ss_cold,
  -24/+23 at tt, -61/+59 at ff_hot (codes 0/63, less the code-32 term).

Against the input level (VDD 3.0 V), before: code 32 -2..-3 uV/V, so the op-amp's own CMRR is
above 110 dB; at the end codes 18..46 uV/V at 1.4 V and up to 100 uV/V towards 1.8 V: the trim's
term again, through the tail's channel-length modulation, since the tail's VSD (VDD - VIN -
VSG) falls with the input. Nothing cancels it.

**Fix (attempt 1 of the rows' repair, commit 013da87).**

- The NMOS cascodes MNC1/MNC2 at L = 2 um (W 200 um, W/L kept, 8 fingers): MNC2 holds FM better.
  The own term fell to -43 / -48 / -32 uV/V (tt / ss_cold / ff_hot); FM - FP moved 1.7 mV
  (tt). The mirror's PMOS cascodes at L = 2 um changed nothing (tried on a scratch copy).
- The main tail at L = 8 um (W 640 um, W/L kept, 32 fingers of 20 um so that every point of its
  active lies within 20 um of a tie, LU.a): the CM slope at the end codes, 1.4 to 1.5 V, fell
  from 33..46 to 17..27 uV/V. The core's drawing grew from 171.6 to 315.7 um wide.
- The bias: cascodes on MPB (gate VBPC) and MNA (gate VBNC), tried on the bias alone (scratch):
  its current's slope fell from 2.6 %/V to 0.38 %/V, at 6 % less current. Not taken in this
  step: the cascodes' gates come from branches that the core's own current feeds, so the
  start-up must be shown again, the drawing of wz_bias (this step's) redone, and RX then
  removed from the drawn DAC, since it would overcompensate by +1.3 %/V. It is the next lever.

**After** (``make sens`` at c328fbd, schematic; dvos/dVDD in uV/V at codes 32 / 63 / 0; CM
slope in uV/V at 1.4..1.5 V and 1.4..1.8 V, worst end code; the main tail's VSD - VDSAT at
1.8 V, VDD 3.0 V):

========  ===================  ==========================  ===============
corner    dvos/dVDD             CM slope (worst end code)   tail margin
========  ===================  ==========================  ===============
tt        -43.0 / -20.3 / -67.2  25 / 48                    0.113 V (c63)
ss_cold   -48.1 / -56.8 / -39.8  27 / 54                    0.101 V (c63)
ff_hot    -32.0 / +26.8 / -93.2  19 / 59                    0.096 V (c63)
========  ===================  ==========================  ===============

Branch currents at code 32, 3.0 -> 3.6 V (uA): tail 195.6 -> 198.7 (tt), 136.3 -> 138.8
(ss_cold), 301.4 -> 305.4 (ff_hot); bias diode 25.20 -> 25.59, 17.65 -> 17.96, 38.65 -> 39.16;
sinks 223.5 -> 225.7 (tt); output device 665 -> 677 (tt). The whole list of each point is in
build/sens/CORNER/run.log ("point" and "currents_ua" lines).

With the whole amplifier and the five new leaves extracted (``signoff sim`` psrr, cmrr at the
three corners on e0f1225): psrr_dc 80.56 dB (ff_hot, code 0; the other corners to 84.76 dB);
cmrr_dc at 1.4 V 91.05 dB (ss_cold) and at the stated range's ends 73.7 dB (1.8 V) and 77.7 dB
(0.4 V). psrr_dc meets 80 dB at every code and corner but not the 90 dB aim; cmrr_dc meets 90 dB
at 1.4 V only (signoff/pending). At 1.8 V and VDD 3.0 V the tail has 0.10 to 0.13 V over its
VDSAT (the record's last column): its current there moves with the input by its triode region,
not its length, so a longer tail cannot reach the range's top; a regulated tail (a local loop
holding its VSD) or a lower VSG of the input pair is the next attempt.
wz_fars_dac drawn
-----------------
layout/wz_fars_dac.py draws cells/wz_fars_dac.sp from the kit's PCells (one row of 99
transmission gates, one finger each, under the string of 33 units and two dummies; RB, RT and
RX as horizontal strips above the string; 214 x 154 um). Its header states the metal in series
with each unit and its share of the span's temperature slope (D36): 0.19 Ohm of Metal1 a join,
6.3 Ohm in the 22.6 kOhm string, +0.72 ppm/K on the span; ``python layout/wz_fars_dac.py
--calc`` prints them from the drawing. Runs are on branch i16-dac; "extracted" is the C-only
extraction that ``signoff sim`` or ``signoff run`` makes from ``make layout``'s GDS.

DRC: the salicide block over the units' heads
    Symptom: 70 Sal.c errors (SalBlock extension over GatPoly) along the string's heads.
    Cause: the string's SalBlock, pSD and EXTBlock were drawn as one rectangle each over the
    whole row so that no slivers stand between the units, the SalBlock over the heads too,
    where the PCell leaves the poly salicided under its contacts.
    Fix: the one SalBlock rectangle covers the bodies' height only; pSD and EXTBlock the whole.

DRC: Via1 end caps on the gate lines
    Symptom: 198 V1.c1 errors at the gate lines' Via1.
    Cause: 0.26 um Metal1 pads around a 0.19 um via leave 0.035 um, under the end-cap rule.
    Fix: 0.30 um pads, as in every other via stack of the script.

DRC: the fan-out's stubs end to end
    Symptom: one M3.b error, two Metal3 stubs of different taps 0.1 um apart end to end.
    Cause: the jog levels were 0.5 um apart and each stub runs 0.2 um past its via, so where a
    tap's lower stub stands under the next tap's upper stub they came within 0.1 um. The
    script's own crossing check compared only stubs that overlap.
    Fix: jogs 0.7 um apart; the check counts the end-to-end spacing too.

LVS: the schematic's estimated wire loads
    Symptom: lvs failed at once: "the schematic holds ideal elements, which can't be drawn: XcU,
    XcL".
    Cause: cells/wz_fars_dac.sp carried 5 fF cparasitic loads on U and L as an estimate of the
    wiring to the fold, which no drawing holds.
    Fix: removed; the extraction carries the wiring's own capacitance. RX, four pieces of
    848.4 um in the schematic, is drawn as 24 pieces of 141.4 um: LVS merges series resistors
    and matched it; the simulated RX has 20 more heads, 1.4 kOhm (0.16 %), which moves the
    span's slope by +0.06 ppm/K (``--calc``).

The dac bench's operating points on the extracted DAC at ss_cold (D27, D43)
    Symptom: ``signoff run signoff/wz_fars_dac.toml`` passed, but its dac run at ss_cold took
    7 min 15 s against 1 min 18 s at tt, its log full of the extracted rppd's "vmax" warnings;
    all 66 operating points went through dynamic gmin stepping (the schematic's ss_cold run
    does the same and takes 3 minutes).
    Cause: not the nodesets: the same deck with the up-shifters' MIM inner nodes set again (the
    deck before D43) took 427 s too. The trees' nodes behind off TGs have no DC path; at ss_cold
    that leaves the matrix near singular from the nodeset's start, and the extracted DAC's
    steps cost more than the schematic's.
    Fix: ``.options rshunt=1e10`` in bench/dac.sp, as bench/ac.sp and bench/psrr.sp have: no
    gmin stepping, 80 s at ss_cold; inl_max_u 0.00067 instead of 1e-6, u_mv 5.0689 instead of
    5.0684, i_ua 11.144 instead of 11.129, ivdd_ua 2.09 instead of 1.96 (the shunts of the
    VDD-level nodes), settling unchanged (155.9 ns).

The nodesets that name no node (D43)
    Symptom: ngspice 45 takes ``.nodeset v(nosuch)=1`` with "Warning : Nodeset on non-existent
    node - nosuch, ignored" and runs on (a scratch deck, exit 0), so a nodeset whose node
    extraction renamed would silently drop out.
    Fix: bench/dac.sp names only the up-shifters' A, AB, INR, INB and the outputs (the MIMs'
    inner terminals v(xus*.xca.1), v(xus*.xcab.1) are gone), and after its first operating
    point reads every one of them into one vector; a missing node makes that an ngspice error
    ("Error: RHS ... invalid"), which voids the run.

Runs with the DAC's layout key in weld_zero.toml (D39)
    ``signoff sim signoff/weld_zero.toml dac --corner tt``: 60.6 s before the key (schematic
    DAC, the deck before D43), 79.0 s after (extracted DAC, the deck with rshunt): span 321.34 /
    321.34 mV, u 5.1006 / 5.1007 mV, monotonic 1 / 1, inl_max_u 8e-7 / 0.00064, half_cal_u -1 /
    -1, i_ua 11.84 / 11.86, settle_ns 112.5 / 137.1. ``... trim --corner tt``: 207 s before, 314
    s after (the machine shared with other runs both times): range_mv 14.359 / 14.358, lsb_mv
    0.45585 / 0.45583, mid_mv -0.105 / -0.105, gm_ratio 0.044688 / 0.044688, monotonic 1 / 1.
    The two circuit faults, each patched into a copy of the branch (``patch -p1``, ``make
    layout``; ``signoff extract`` matched both): dac_trees_swapped, trim at tt: range_mv
    -14.359, monotonic 0, trim_monotonic_tt missed; dac_divider_short (the extraction holds RB's
    two pieces at l = 11.04 um), model_blocks at tt: offset_3sigma_mv 0.8095 against 0.6,
    model_offset_3sigma_blocks missed. ``... cal --corner tt`` (nominal and 8 samples), both run
    at once on the shared machine: 889 s without the key, 893 s with it; vos_after_mv 0.1230 /
    0.1230, code 32 / 32, timepoints 6,535 / 6,539, offset_after_trim worst 0.212 mV / 0.206
    mV, no transient fallback. A copy of the dac deck with one nodeset on a node that
    does not exist: the run gave no value ("Error: RHS ... invalid"), the row not measured.

CI cost after step 5a (D38, D42)
--------------------------------

**Symptom.** A clean-clone run of 53a2a01 used 211 minutes of CPU (user plus sys) and 229.7
ngspice core-minutes; step 5a adds five configurations and puts seven extractions in every
bench, against a bound of 200 CPU-minutes (aim 180).

**Cause.** As the review found, the cal run spends about 220 time points at each CLK edge and
about 10 between edges. Read from the tt run's waveform (the run of 3f7c58c, whose circuits are
53a2a01's: ``signoff sim ... cal --corner tt``): the falling edge at 98.5 us after DONE took 225
points in its first 7 ns, in steps of 10 to 40 ps, in two bursts (the CLK edge through the
SAR's stdcells, 0 to 1.7 ns; the gated strobe's and RDY's paths, 4 to 7 ns), and a dozen more
steps to grow back to 1 us. The steps are set by the truncation-error bound (trtol, 7 by default,
with reltol 1e-4) on the stdcells' internal nodes, which switch in tens of ps.

**Fix.** ``.options trtol=20`` in the cal and trim benches (the model bench's whole calibration
is bench/cal.sp too). At tt the cal run took 4,617 time points instead of 6,533 (2.9 minutes
against 4.0 on an idle core) with the same figures to the printed digit (offset after trim
0.122989 against 0.123009 mV, code 32, DONE 76.0065 us); at ss_cold 4,624 and at ff_hot 4,590
points, both calibrating (DONE 76.008 us; runs of 013da87). trtol 50 stopped ngspice at the VDDL edge ('timestep
too small' on clk at 0.5 ns, tt). The trim bench took 3.4 minutes instead of 3.9 at tt with the
same figures (range 14.592 mV, lsb 0.46325 mV, settle 0.62 uV). The thd bench keeps the default:
its -110 dB figures rest on the integration's accuracy. The comparator's 8 samples and its three
corners now run once, in signoff/wz_comparator.toml, not in weld_zero.toml. .ci/run prints its
whole CPU time last (.ci/ci_times.py --cpu, bash's ``times`` of the script and its children).
Not done: the model bench's comparator draws by the cmp bench's search over strobes, and the
trim bench by one DC sweep through the codes.

**And back (run I).** In the clean-clone CI run of b819800 (all seven leaves extracted) the cal
bench at trtol 20 stopped ngspice with 'timestep too small' on clk at ss_cold nominal (0.59 ns,
the VDDL edge) and at tt sample 4 (1.0 us, in the supply ramp), so function_corners,
offset_after_trim, code_apply_time and the model's rows gave no value there and weld_zero ended
SIGNOFF FAIL. The runs of 013da87 had passed at the three corners with only the op-amp's leaves
extracted: the newly extracted leaves' nodes (the up-shifters', the DAC's) take steps that the
looser bound lets grow too far at the first edges, where every node sits near zero. Fix: the cal
bench is back at ngspice's default trtol (the trim bench keeps trtol 20: it starts its codes at
10 us, after the ramp, and ran clean at the three corners and in the fault stage). The cal and
model rows of the README's table come from ``signoff sim`` runs of the reverted deck (run I').
The cost returns (about 35 CPU-minutes), and the run stays over D42's bound (pending
ci_cpu_minutes).

**Savings after run I (issue 16, item 8).** Each measured by ngspice's own CPU time (user) on a
copy of a run folder of 19ed300's circuits, all leaves extracted, both versions on the same
machine at the same load:

- *The cal bench, trtol 20 again.* The two runs that stopped in run I (ss_cold nominal, tt
  sample 4) were rerun from their CI run folders with VDDL's 1 ns edge as ten 0.1 ns pieces of
  its PWL and the pacer's corners every 10 ns (not 20) through 0.4..3.0 us: both ran through,
  with 5,264 and 5,157 time points against 6,733 and 6,480 at the default trtol, and the same
  figures (offset after trim 0.192254 against 0.192329 mV and 0.073496 against 0.073538 mV,
  code 32, DONE 76.0106 and 76.0085 us). The cause of the stops was the first nanosecond and the
  ramp, where every node sits near zero and the looser bound let steps grow past what the
  extracted up-shifters and DAC allow; breakpoints there hold the steps without loosening
  anything after 3 us.
- *The trim bench as one DC sweep* through its 64 codes (SW from 0 to 65.02 in steps of 0.05:
  VDDL, then VDD and VCM, then code n at SW = 2 + n; each bit line the straight line between its
  values at the two codes about SW, so each up-shifter's latch is carried through its flip by
  continuation, as bench/psrr.sp does). At tt the same range and LSB as the transient to the
  printed digit (14.5922 mV, 0.46325 mV) in 36 s of CPU against 90 s; 14.503 / 14.727 mV at
  ss_cold / ff_hot (the transient's 14.50 / 14.73). Its first point, every source at 0 V, has
  floating latch nodes: without rshunt it fell back to ngspice's transient op (30 s); with 10
  GOhm the range read 14.6009 mV (0.06 % off, the shunts' currents in the string and trees);
  with 1 TOhm and KLU it reads the transient's figure. The planted fault dac_trees_swapped still
  gives monotonic 0 at tt (a copy with the patch applied and ``make layout``).
  ``trim.settle_uv`` is gone with the transient: the settling after a code change is the cal
  bench's (settle_bound_uv_1..6).
- *KLU in the model bench's block decks.* The op-amp draws (24 copies, one operating point)
  took 60 s of CPU against 380 s with the same 24 offsets to the printed digit; the comparator
  draws (coarse pass, 16 copies) 72 s against 90 s with the same trip times; the 66 trim states
  the same figures. The op-amp draws' nodesets also named x0.out and x0.inp, which do not exist
  (the fixture's ports are OUTk and INPk outside it): ngspice had dropped 48 of them with a
  warning. They now name the outer nodes, and the model bench fails a run that warns of a
  nodeset on no node (D43; tests/test_model_bench.py).
- *KLU in the thd and range benches.* thd at tt: the same gain and THD (-1.99998, -117.856 dB)
  in 172 s of CPU against 216 s; range at tt: all 24 figures the same in 115 s against 159 s.
  Tried and not taken: the psrr bench (41 s against 61 s, but its AC figures moved by up to
  2.3 dB at code 63, where the supply's term cancels: its operating points from scratch land a
  little apart) and the dac bench (93 s against 73 s, slower).
- *Checked after the changes* (``signoff sim`` on 4b516f6 and its successor, all leaves
  extracted): cal at the three corners with 8 samples each, all 27 calibrated, 5,097 to 5,313
  time points a run (the default trtol gave 6,480 to 6,733), offset_after_trim at most
  0.2426 mV (ff_hot sample 8), function_corners 76.008 to 76.011 us; thd -117.86 to -111.72 dB
  and range (input_range_high 1.88 V, output range 0.061 / 2.851 V worst) the same as CI's run
  of 19ed300; model_blocks at tt 0.4195 mV 3-sigma in 232 s of block runs (op-amp draws 72 s,
  comparator draws 190 s). Not done: the comparator draws by bench/cmp.sp's search over
  strobes; they are now the model's largest block run.
- *And two back, after the clean-clone CI run of 3a49000* (with the core's tail loop, merged
  after the checks above): the model's trim states with KLU printed 'singular matrix' on a core
  device during the first operating point's source stepping at tt, which the model bench counts
  as a failed run (so model and model_blocks gave no value at tt, and the fault
  dac_divider_short, which reruns model_blocks, could catch nothing); and the range bench with
  KLU reached two corners' operating points (tt, ss_cold) by ngspice's transient fallback. Both
  are back on the default solver. The range bench's fallback was not KLU's alone: on the default
  solver ss_cold still fell back, since its nodesets named nothing in the new tail loop; they now
  set VT, PD, R, TAIL, NR and DR (read back, D43), and the three corners reach every point
  without it (the same figures: input_range_high 1.94 V, output range 0.061 / 2.851 V worst).
  In the next clean-clone run (199f793) the comparator draws' fine pass with KLU printed
  'singular matrix' on a draw's latch device at ss_cold, and they are back on the default
  solver too. KLU stays in the op-amp draws, the trim bench and the thd bench, which ran clean at
  the three corners and in the fault stage in both runs.
- *A race in the drawing scripts* (same run): the fault stage builds two patched copies at once
  (``make layout`` in each), and the kit's PCell library writes a preprocessed module to
  tempfile.gettempdir() under a fixed name (/tmp/via_stack_code_pre.py) and deletes it after
  import; one copy deleted the other's, and dac_trees_swapped's build failed with
  FileNotFoundError, which signoff rightly counts as no catch. layout/kit.py now gives each
  process its own temporary folder before it imports the library, and pcell() names its GDS with
  the process id (six copies of layout/wz_upshift.py drawn at once: all six ran, the same
  polygons as one alone; before, one of six failed). The earlier submission's CI failure (19ed300,
  exit 1, its weld_zero verdict not in the part of the output on record) may have been this race;
  the clean-clone run of the same commit here gave SIGNOFF OPEN.

wz_opamp_core and wz_opamp_out on the assembly grid (issue 16 item 4)
---------------------------------------------------------------------

Both scripts keep their rows as drawn (about x = 0, from the bottom ties at y = 0) and change only
their tracks and boundary: every Metal4 track, port or inner, sits on a whole grid track
(``grid_y``: a band of the former 1.2 um pitch on consecutive tracks from the one nearest where it
began), and at the end ``to_grid`` moves the whole drawing so that the outline's lower left is
(0, 0) and the port tracks start at x = 0; ``kit.grid_ports`` draws the pins over the first 2 um
and widens VDD and VSS to 2 um (doc/interfaces.rst states the outlines and tracks by k).

**The OUT track left the lower Cc plate.** Symptom: ``python layout/wz_opamp_out.py`` stopped on
``assert yM + 1.0 < yo < ys[0] + CC_SIDE - 1.0``. Cause: band B (VBNC, X, D1, OUT) now spans
6 um instead of 3.6, so OUT's track moved from y = 81.05 to 82.97 (in the script's own
coordinates), above the lower MIM's top less 1 um (82.18), where the check wanted OUT's Metal5
tab. The check was narrower than the drawing: the two plates' bottom plates are one Metal5
rectangle across the 2 um gap. Fix: the check bounds the tab by the joined plate (up to the upper
MIM's top less 1 um); the tab now lands beside the gap, DRC clean, LVS match.

Runs (schematic unchanged; the extracted figures are from the drawings of this branch against the
same commands on an unchanged copy of main 19ed300, made by ``make layout``):

- ``signoff run signoff/wz_opamp_core.toml``: SIGNOFF PASS (DRC 0, LVS match, the
  quad_gate_swapped fault caught by lvs); phase margin 66.43 to 75.26 deg (worst ff_hot) against
  66.19 to 75.04 on main; wiring 1,611 fF against 1,700; outline 316.0 x 144.0 um (drawn
  315.7 x 143.3; main drew 315.7 x 142.2 from (-157.85, -0.03)).
- ``signoff run signoff/wz_opamp_out.toml``: SIGNOFF PASS (DRC 0, LVS match, sink_order_slip
  caught by lvs); DC gain 110.97 to 114.68 dB, as on main; wiring 1,751 fF against 1,769;
  outline 204.0 x 200.0 um (drawn 202.9 x 199.3; main 202.9 x 198.0).
- ``signoff extract`` of each: the same device lines as on main, terminal for terminal (core 140
  PMOS and 40 rppd, out 106 MOS, 2 cap_cmim and 1 rppd; besides, one 1e15 Ohm Rfloat for
  each floating node, 40 and 1, as on main); the core's netlist has 355 wiring capacitors
  against 350 (five new couplings of 0.008 to 0.014 fF between AINP or AINM and TRP, TRM or
  VBP), the output side's 65 as before. The core's string joints keep coordinate names
  (net_138_35_14_53 in place of net_n19_5_14_5); no bench names them.
- ``signoff extract signoff/weld_zero.toml``: every leaf matches.
  ``signoff sim signoff/weld_zero.toml ac --corner tt --samples 0``: gain 114.68 dB (114.68 on
  main), UGB 14.593 MHz (14.564), phase margin 72.08 deg (71.71).
- ``signoff sim signoff/weld_zero.toml cal --corner tt --samples 0``: 4 min 12 s, 6,465 time
  points, against 4 min 18 s and 6,463 on main (the two run at once on a shared machine, load
  about 12 on 8 cores); offset after trim 0.180877 mV, DONE 76.0084 us, 4.58407 mW in both.

cmrr_dc at the range ends: attempts 2 and 3
-------------------------------------------

The row cmrr_dc (at least 90 dB at codes 0/32/63, corners tt/ss_cold/ff_hot, at 1.4 V and at the
stated input range's ends 0.4 and 1.8 V) after attempt 1 (D34 above): 91.06 dB at 1.4 V (ss_cold,
code 0), 73.71 dB at 1.8 V (ss_cold, code 63), 77.66 dB at 0.4 V (ff_hot, code 0), whole amplifier
and all leaves extracted (``signoff sim signoff/weld_zero.toml cmrr --corner tt,ss_cold,ff_hot
--samples 0 -j 2`` on 19ed300; the schematic of the op-amp's leaves and the bias, the others
extracted, gives 92.50 / 73.77 / 77.62 dB). psrr_dc 80.56 dB and input_range_high 1.88 V (the
record above and signoff/pending, not rerun here). "Schematic" below: a scratch copy of
signoff/weld_zero.toml without wz_opamp_core's layout key (the other six leaves extracted);
"extracted": signoff/weld_zero.toml itself after ``make layout``.

**Both ends are the trim's term.** The end codes carry about +/-14.6 mV of trim (vos at code 0
and 63 in ``make sens``), injected as the trim pair's current difference Gm_t V_trim and referred
to the input through gm_in. Code 32 rejects the common mode by 110 to 148 dB at both ends; codes 0
and 63 move by opposite amounts, so the error is the trim ratio Gm_t/gm_in moving with the input:
90 dB at 14.6 mV asks that gm_in move less than 0.2 %/V. bench/sens.sp now has the 0.4 V point
and prints the input devices' VSD - VDSAT and the input and trim pairs' gm at every point; a
scratch copy of its deck at 0.35, 0.45, 1.75 and 1.85 V gave (VDD 3.0 V, schematic):

- *At 1.8 V* (ss_cold, code 63): the tail's current fell 0.23 % from 1.75 to 1.85 V (0.10 V over
  VDSAT at 1.8 V) and gm_in 0.14 %, 200 uV/V of vos. Even at 1.4 to 1.5 V (0.5 V over VDSAT) the
  tail at L = 8 um moves 0.44 %/V, 26 uV/V at an end code: no single device, however long,
  clears 90 dB near the range's top with the 0.3 V that VDD 3.0 V - 1.85 V - VSG (0.875 V) leaves.
- *At 0.4 V, found here*: not the tail (its current rises 0.01 % from 0.45 to 0.35 V) but the
  input devices. At ff_hot their VSD at 0.35 V input is only 0.45 V (VSG 0.67 V at 125 C, the
  folding node FP at 0.576 V), 0.25 V over their VDSAT; their gm at the same current falls
  0.065 % from 0.45 to 0.35 V (their gds rises from 1.5 to 2.1 uS), 112 uV/V at code 0. At tt
  (VSD 0.72 V) gm still moves 0.17 %/V with VSD, 27 uV/V. The code-32 term at ff_hot, 0.4 V (94 dB)
  is the same gds acting on FM - FP = 4.3 mV (the folded cascode's asymmetry of D34).
- A probe of the cause (attempt 1, schematic, not kept): FP lowered by a wider VBNC diode (MNE
  W 8 -> 14 um) took ff_hot 0.4 V to 93.1 (code 0) and 83.3 dB (code 63), and ss_cold's operating
  point failed (the sinks' margin there is 0.10 V, at ff_hot 0.20 V).

**Attempt 2: a tail held by a local loop (kept).** The main tail keeps its size (W/L 640/8) with
its gate on a new node VT; a replica MR (one eighth of it) feeds MIR, half of one input device at
the input devices' current density with its gate on AINP, so MR's drain sits at TAIL's level and
MR sees the tail's VSD; MR's current (mirrors MD1/MD2, MPD/MPE) is pushed into VT, and MNS pulls
one VBP-gated unit (MREF through the diode MNR) out of it. VT, loaded by the tail's gate, is the
loop's one high-impedance node. The tail's current no longer follows the input: 194.150 to
194.154 uA from 0.4 to 1.8 V (tt, code 32, ``make sens``'s deck on the scratch copy), and the tail
may enter triode at the top. The loop's sizes took three steps, all on the schematic:

============================================  ===================================  ========
loop sizes                                     cmrr_dc 1.4 / 1.8 / 0.4 V (dB)       psrr_dc
============================================  ===================================  ========
MD1/MD2 60/2, MPD/MPE/MREF 40/4, MNR/MNS 30/6  93.43 / 94.49 / 77.16                 67.18
MD, MPD, MPE, MREF at L 8, MNR/MNS 60/12        93.48 / 94.23 / 77.07                 76.48
MNR/MNS 15/3 (the drawn sizes)                 93.53 / 94.10 / 76.99                 80.10
============================================  ===================================  ========

psrr_dc fell because RX in the DAC (+1.65 %/V) was sized against a tail whose current rose with
VDD about as the bias core's does (1.67 % from 3.0 to 3.6 V, D34). With MD2 at L = 2 um (MREF and MNR/MNS already long) MD2's drain
(PD) follows VDD and its channel-length modulation at L = 2 um took the tail's current down with
VDD (-0.66 % from 3.0 to 3.6 V, tt); at L = 8 um the tail rose 1.15 % (RX still over by about
0.4 %/V, dtrim -87 uV/V at tt); MREF back at L = 4 um moved nothing (77.7 dB at tt); MNS, whose
drain VT follows VDD, made short (L 6 um: 78.0 dB at ff_hot, 79.6 at tt; L 3 um: 80.1 dB) gives back the slope RX
expects. That is the same cancellation as before (ss_cold code 63 +51, ff_hot code 0 -43 uV/V of
the trim's term), not the aim of 90 dB; bias cascodes with RX removed remain the lever for it.

Drawn in layout/wz_opamp_core.py as two new rows above the tails (row L: MIR in its own well on
R, MREF MPD MPE MR in one VDD well; row N: MD1 MD2 MNR MNS on the substrate inside ThickGateOx,
ties below and above), the tracks VT PD R NR DR between them; the main tail's gate strap on VT.
No port track moved. Drawing 315.7 x 208.7 um; 52 more extracted devices (the NMOS in 28 fingers).
``signoff run signoff/wz_opamp_core.toml --only drc,lvs``: drc PASS, lvs PASS.

Extracted figures (``signoff sim signoff/weld_zero.toml BENCH --samples 0`` at the three corners,
after ``make layout``):

- cmrr_dc 77.00 dB worst (0.4 V, ff_hot, code 0): 93.32 dB at 1.4 V (ff_hot), 94.62 dB at 1.8 V
  (ss_cold, code 0), 0.4 V: 87.93 (tt), 90.54 (ss_cold), 77.00 (ff_hot); cmrr_1k 93.29 dB. The
  row is met at 1.4 and 1.8 V and not at 0.4 V.
- psrr_dc 80.06 dB (ss_cold, code 63; tt 85.76, ff_hot 82.44): met, with 0.5 dB less margin
  than attempt 1's 80.56.
- input_range_high 1.94 V (ss_cold; tt 1.98, ff_hot 2.02), was 1.88 V.
- ac: dc_gain 111.05 dB, phase_margin 65.98 deg (ff_hot; was 69 at the worst), ugb 12.45 MHz
  (ss_cold); noise 18.53 nV/rtHz (ff_hot); bias_startup 0 us and startup_current 1.0 at every
  corner.
- cal at tt (``signoff sim signoff/weld_zero.toml cal --corner tt --samples 0 --out
  build/signoff/h_cal``): converges, code 32, vos after trim 0.180 mV (function_tt), DONE at
  76.008 us, power 4.914 mW (was 4.584: the loop's four 25 uA branches), 6,612 time points,
  4.25 minutes with one other ngspice run beside it.
- trim (``... trim --corner tt,ss_cold,ff_hot``): trim_range 14.43 mV worst (ss_cold; 14.52 tt,
  14.68 ff_hot), monotonic at every corner, lsb 0.458 to 0.466 mV, gm_ratio 0.04519 / 0.04518 /
  0.04552 (tt / ss_cold / ff_hot; was 0.0447 / 0.0446 / 0.0451): the ratio stays flat over the
  corners (D8), 1 % higher, since the tail's current is now the reference unit's eight times.
- Not shown here: a transient of the loop alone against a common-mode step (its stability rests
  on the ac bench, the cal bench's power-up and the startup bench, which all pass); the mismatch
  samples (the tail's current now carries the mirrors' random error, MREF/MNR/MNS/MPE/MPD/MD1/MD2,
  about 1 to 2 % sigma, so gm_in and the trim's step move with it); the model and thd benches.

**Attempt 3: the input quad and the bias core's PMOS at L = 4 um (not kept).** To take the 0.4 V
term (the input devices' gm against their VSD) down, on top of attempt 2's middle sizes: the quad
at W = 560 um, L = 4 um a device, MIR 280/4, the bias core's MPA/MPB 280/4 (same current density,
D8). Schematic, all three of the op-amp's leaves and the bias: 0.4 V 90.84 dB at tt, 82.52 dB at
ff_hot (from 87.8 and 77.1), 1.8 V 98.13 dB; ss_cold's operating point failed (no figure). Not
kept: ff_hot stays 7.5 dB short, the quad's area and input capacitance grow four times, and the
bias would be redrawn; psrr and range were not run.

**What is left at 0.4 V, ff_hot**: the input devices run 0.25 V over VDSAT there, so gm_in moves
0.6 %/V. Each lever found moves one corner: FP's level comes from VBNC, whose margin at ss_cold is
0.10 V, so a VBNC that follows the sinks' VDSAT over temperature (FP lower at hot only) and longer
input devices together are the next attempt; the trim's Gm cannot follow gm_in while it is set
by RD.

Drift record on the drawn leaves
--------------------------------

Branch i17-drift (pending drift_op and drift_samples; D29, D37). Every run is ``signoff sim
bench/crossings.toml drift`` on main's circuits of 19ed300. The branch changes only
bench/drift.sp, the drift part of bench/crossings.toml, the drift targets of the Makefile and
these records. All seven leaves are extracted (capacitance only) unless a run says schematic.
Minutes are wall time on the shared machine (load 10 to 16).

The drift bench's DC points (drift_op)
    Symptom: on 19ed300 ``signoff sim bench/crossings.toml drift --corner ss_cold --samples 0``
    took 11.4 minutes. Its run.log held "Transient op started" 3 times (the temperature sweep at
    the found code). Every one of the six decisions' sweeps logged "Dynamic gmin stepping failed"
    and "True gmin stepping failed" before source stepping completed. The deck printed nothing
    to show that a point was its loop's.
    Cause: every point was the end of a DC sweep of SW from all-zero supplies. While VDD rises,
    the bias starts and the up-shifters' latches settle, and Newton from the point before fails
    there at any step size. Scratch runs on the ss_cold netlist (one CAL sweep at code 32) called
    the gmin stepping 2 or 3 times at SW steps of 0.05, 0.02 and 0.01. itl2 = 1000 was worse
    (146 s, true gmin stepping failed). The temperature sweep repeated that ramp at each of its
    six temperatures.
    Attempt 1 (85d8616): each analysis from scratch at the run's code, with psrr.sp's nodeset
    list made to follow each up-shifter's line and CAL, read back (D43), the temperature sweep
    continued. It passed tt, ss_cold and ff_hot (2 minutes at ss_cold, the same figures as the
    old deck to 4 digits) and 8 samples. On the schematic, in the -8 mV case, the follower from
    scratch at code 48 failed dynamic gmin, true gmin and source stepping. The nominal schematic
    failed at code 48 too, while codes 0, 31, 32 and 63 converged directly. Raising itl1 did not
    help, nor did naming the MIMs' inner nodes (which D43 forbids anyway). ``optran`` overrides
    gminsteps and srcsteps.
    Attempt 2 (38133fc): every point as the end of a sweep of the code lines (a control CS moves
    b4..b0 one at a time) from code 0, 31, 32 or 63, nested in the temperature sweep. It passed
    the three corners, 8 samples and the -8 mV case. In the +8 mV case (schematic) the sweep from
    code 31 to 15 at -40 C failed gmin and source stepping at b4's up-shifter flip (CS 0.45).
    Steps of 0.25 and of 0.05 failed the same way.
    Fix (b919753, kept): the points at the corner's temperature come from the code-line sweep.
    Each temperature sweep starts from scratch at the run's own code at -40 C, with that code's
    nodesets, and continues in temperature. ``optran 0 1 1 0 0 0`` switches the transient
    fallback off. A point that stepping cannot reach then aborts its analysis, and signoff voids
    the run, so such a point gives no figure at all. Every point that counts is checked and printed: CS at its end,
    the input error within 30 mV, OUT in 0.3 V .. VDD - 0.3 V, FP and FM in 0.2..0.8 V, and every
    up-shifted line and complement within 10 % of VDD of its code's level. It is counted in
    points_checked (37) and points_off (0). A point off stops the bench, and the rows
    drift_points_off (at most 0) and drift_points_checked (at least 37) judge them.
    Result, ``make drift``: 37 points and none off at every corner. No run.log holds "Transient
    op", "stepping failed" or "source stepping". The corners took 0.9, 2.7 and 1.0 minutes (tt,
    ss_cold, ff_hot); dynamic gmin stepping completed 2, 17 and 4 times, at the starts from
    scratch and at the code lines' flips. On the schematic both large-offset cases pass
    (0.4 minute each).

The same point by two routes (resolution)
    Attempts 1 and 2 reach the same points by different routes. They agree to the printed digit
    everywhere except the -40 C starts from scratch at codes 0, 63 and 31: 3.4, 3.3 and 0.05 uV
    apart at tt, and 30 uV at code 0 at ff_hot (drift_uv_c_0 0.377 against 0.538 uV/C). That is
    inside Newton's tolerance at reltol 1e-4 (140 uV on a 1.4 V node). Drift figures under about
    0.06 uV/C (10 uV over 165 C) are therefore at the simulator's resolution. A tighter reltol
    in this deck was not tried.

Figures (b919753, nominal, ``make drift``; tt / ss_cold / ff_hot)
    code 32 / 32 / 32; vos at the corner's temperature +0.180 / +0.192 / +0.167 mV; drift at the
    found code 0.006 / 0.009 / 0.059 uV/C, and of the untrimmed offset (vos(31) + vos(32))/2
    0.010 / 0.004 / 0.063 uV/C: without mismatch the design's own drift is at the resolution
    above. Trim at code 0 / 63 over -40..125 C: 97 / 97, 109 / 109, 54 / 77 uV. Runs S
    (28e42a1, core alone extracted) gave 8 to 21 uV. The schematic at tt on 19ed300 (``signoff
    sim bench/crossings.toml drift --corner tt --samples 0 --schematic``) gives 95 / 95 uV, so
    the drawings are not the cause: the schematics changed after runs S (cause not traced here,
    and cells/ are not this branch's). It is inside D30's 170 uV, and it is 0.6 uV/C at full
    trim. cells/wz_fars_dac.sp said 8 uV; its comment gives these figures since 0b13cce.

Drift with mismatch (b919753, ``make drift-samples``: 8 fixed-seed samples at tt, extracted)
    codes 30 to 34; untrimmed offsets -0.94 to +0.76 mV. Drift after trim: mean 0.22, sd 0.17,
    0.05 to 0.58 uV/C (sample 1 the largest). The drift of each sample's untrimmed offset is the
    same within 0.015 uV/C (mean 0.22, 0.05 to 0.59): a trim taken at one temperature cancels
    the offset there and none of its drift. That drift, 0.6 uV/C at most in 8 samples, is what
    a chopped version must remove. The trim's own move at the end codes is 55 to 110 uV in
    every sample (mean 72 / 76 uV): mismatch does not change it. 1.1 to 2.2 minutes a sample;
    no fallback, every point checked.

Drift of a large offset (D37; b919753, ``make drift-offset``: tests/cases/, schematic, tt)
    +8 mV case (XMB1 wider): code 15; untrimmed 5.81 mV at -40 C, 10.46 mV at 125 C (28.16
    uV/C); after trim -1.75 to +2.95 mV, 28.47 uV/C. -8 mV case: code 48; -5.91 to -10.56 mV
    (28.15 uV/C); after trim +1.65 to -3.05 mV, 28.46 uV/C. A trim that cancels 8 mV drifts as
    the offset it cancels, within 0.31 uV/C; the trim itself moves 92 to 96 uV at full scale.
    The cases' 28 uV/C belongs to their construction. A width step on one input device makes an
    offset that scales with the pair's overdrive. This record does not separate that from a
    threshold mismatch, which would drift much less.

Operating points by Newton, not gmin stepping (issue 16, item 8; D38, D42)
---------------------------------------------------------------------------

**Symptom.** Two clean-clone CI runs of the same drawings used 204.7 (4113ba2) and 251.3
(051997c) CPU-minutes against D42's 200. Re-running CI's run folders of 051997c with ngspice's
``rusage`` after each analysis (all seven leaves extracted, tt) showed where the time went:

- the cal bench: 87 % of its CPU in device evaluation (matrix load 220 s of 253 s), 22,970
  Newton iterations for 4,087 accepted and 1,649 rejected time points; 1,823 of its 5,206 time
  points (35 %) before 8 us, in the power-up;
- the DC and AC benches: cmrr 125 s of CPU at tt, psrr 142 s, range 164 s, of which the
  analyses' own solving was a small part. Every operating point of cmrr (four a code: op, the
  ac's op and the two sweeps' first points) took 1,700 to 1,900 iterations; psrr's DC sweep from
  0 V took 12,865, 11,400 of them in the supplies' ramp (SW 0 to 2), and each of its six AC
  operating points 1,750 to 2,050; range's code-63 sweeps about 2,000 each;
- the model bench's 66 trim states: 70 s of CPU for 1,053 iterations, about 1 s an ``op``;
  the dac bench's 66 ``alterparam``/``reset``/``op``: 73 s.

**Cause.** Two things. (1) Those operating points missed Newton's 100 iterations and went to
ngspice's dynamic gmin stepping ('Note: Starting dynamic gmin stepping', about 1,700 iterations
each). Found by dumping a converged operating point (cmrr, tt, code 63) and giving it back as
nodesets by group: the op-amp's and bias's named nodes changed nothing; the 54 top-level nets
brought it to 34 iterations, and of those the five XNOR outputs K0_A..K4_A alone to 40 (the
buffers' outputs K0..K4 already had nodesets, the XNOR stage ahead of them had none, and at code
63, every input high, it started at 0 V). At codes 0 and 32 the missing nodesets were the core's
tail loop (VT, PD, R, TAIL, NR, DR, added to the range bench last step but to no other). At
ss_cold psrr's TAIL nodeset, {vdd-1.11}, put TAIL at 1.89 V where it sits at 2.27 V (one VSG
above the inputs' 1.4 V, not a drop below VDD): every ss_cold operating point went to gmin
stepping. (2) Each new analysis (``op``, ``reset``) sets up every PSP and r3_cmc instance again,
about 1 s here against a few dozen iterations, so 66 operating points cost a minute whatever
their convergence. In the cal bench the power-up pacer's PWL corners, every 10 ns from 0.4 to
3.0 us and every 100 ns to 8 us, were breakpoints after each of which ngspice restarts at a tenth
of the step: about 4.4 time points a corner.

**Fix.**

- *Nodesets* on K0_A..K4_A (vddl times the K line's level) and on the tail loop (VT {vdd-1.08},
  PD {vdd-1.09}, R and TAIL 2.2 V, NR 0.9 V, DR 0.68 V) in bench/cmrr.sp, range.sp, psrr.sp,
  ac.sp and noise.sp, and on the op-amp's own nodes and the tail loop in the model's trim,
  loop and thd decks; each read back after its first analysis (D43). psrr's TAIL and R at
  2.2 V. ``signoff sim signoff/weld_zero.toml cmrr range psrr ac noise --corner
  tt,ss_cold,ff_hot`` (0b13cce's benches): every figure within 1e-4 of CI's run of 051997c
  except psrr's dtrim_vdd_uv_v_0/63 (-12.0662 against -12.0603 uV/V at tt, 6 nV/V) and the
  VDDL figures at 167 dB, the solver's floor; no gmin stepping left in cmrr, ac, noise and
  psrr at tt and ff_hot, one event in psrr at ss_cold.
- *psrr's sweep starts with the supplies up* (SW 0 to 2 at the first state's supplies) so its
  first point is an operating point by Newton from the nodesets: 18.7 s of CPU at tt against
  142 s, 1,672 iterations for the sweep against 12,865. The sweep still walks every code and
  supply state by continuation, and the AC operating points are still checked against it.
- *range's short-circuit operating points at code 32 alone*: the input pair is driven fully to
  one side there, so the trim's +/-15 mV cannot reach the output stage's limit (codes 0, 32 and
  63 gave the same currents to five digits at the three corners in CI's run of 051997c), and
  those saturated points need gmin stepping, 600 to 1,300 iterations each. The sweeps into
  saturation at ss_cold still fall to gmin stepping at some points (8 events): 90 s at tt and
  128 s at ss_cold against 164 s and about 190 s.
- *The model's trim states as one DC sweep*, one point a state (state k at SW = k, each line a
  B-source of SW), each state solved by Newton from the one before: 2.8 to 4 s against 70 to
  144 s. Points between states (lines part way through their swing) went to gmin stepping at
  some transitions (ss_cold: 5 events with steps of 0.2 state, 7 with 0.5, 10 with 1/7), whole
  steps at none of the three corners. The trim levels moved by at most 1.4 uV (t_63 14.5066
  against 14.5060 mV at tt), the Newton tolerance; model_code 0 and error_mv within 0.02 uV of
  CI's at every corner.
- *The model's comparator draws' coarse pass up only*: a third fewer strobes (cmp_draws 102 to
  116 s of ngspice against 238 to 296 s in CI's run, with the trim sweep's and nodesets' share).
  The fine pass's window is now set by the up ramp's bracket alone (3.73 mV at 0) instead of the
  up and down trips of the coarse pass, whose down trip, after the ramp's large steps, landed a
  bracket lower (at -3.73 mV for a nominal offset of +0.3 to +0.5 mV at ss_cold): the fine
  steps about 0 are 0.63 mV instead of 1.1 mV. cmp_sigma_mv reads 1.084 / 1.081 / 1.138 mV
  against 1.092 / 1.106 / 1.163 and model_offset_3sigma 0.416 / 0.410 / 0.425 mV against
  0.423 / 0.417 / 0.426 (tt / ss_cold / ff_hot; ``signoff sim signoff/weld_zero.toml model
  --corner tt,ss_cold,ff_hot`` on a5597b0). The model bench's ngspice runs took 197 to 210 s a
  corner against 608 to 646 s.
- *The cal bench's pacer as a sine*: a 1 V sine of 300 ns period across its own 1 nF from 0.4
  to 3.0 us, which the truncation-error bound follows with steps of about 15 ns, with no
  breakpoints: 4,086 time points at tt against 5,206. All 27 runs of CI's run of 051997c
  repeated with it (from their run folders): the same code, done_us, vos_before_mv,
  vos_after_mv, power_mw and apply_ns_max to the printed digit; tt sample 4, which stopped with
  corners every 20 ns, ran through. CPU with the old and new decks side by side on four of them
  at the same load: 262.9 against 282.7 s (tt), 282.5 against 295.3 (ss_cold), 260.7 against
  280.9 (ff_hot sample 1), 267.7 against 290.6 (tt sample 4), 5 to 8 % less: the removed
  points were the cheap ones.
- *Tried and not taken in the cal bench*: trtol 40 took 3,108 time points and 16 % less CPU at
  tt with the same figures, but trtol 60 gave DONE at 61.0 us and code 33 at ff_hot (offset
  after trim 0.634 mV) and stopped ngspice at ss_cold, and trtol 80 gave DONE at 66.0 us at tt:
  the SAR's edges integrated too coarsely to keep its timing, which a limit row may not catch
  (61 us meets function_corners). 20 keeps a factor of three to that, 40 only 1.5. reltol 2e-4
  and 3e-4 took 24 % and 27 % less CPU, with the same code and done_us at tt, but they loosen
  every DC figure of the main function as well; chgtol 1e-13 stopped ngspice at 336 time
  points. None is used.

The core's tail loop: step response (issue 16, an open finding of the last step)
--------------------------------------------------------------------------------

The main tail has been held by a local loop since attempt 2 of cmrr_dc ("cmrr_dc at the range
ends: attempts 2 and 3"), and no run had looked at that loop's own stability. bench/tailloop.sp
(outside CI, bench/crossings.toml, ``make tailloop``) steps 0.1 uA into VT, the loop's one
high-impedance node (the tail's and the replica's gates), through 10 MOhm from a 1 ns pulse, with
the whole op-amp as a follower at code 32 (bench/ac.sp's fixture, all leaves extracted), and reads
V(VT): the shift 28 us after the step, the overshoot past it and the 2 % settling time.

``signoff sim bench/crossings.toml tailloop --corner tt,ss_cold,ff_hot,ss_3v6_cold,ff_3v0_hot,
ss_cold_rbcs,ff_hot_rwcs --samples 0`` (this branch after a5597b0): dvt 0.82 to 0.96 mV,
overshoot 5.0 % (ff_3v0_hot) to 7.3 % (ss_3v6_cold), settled within 2 % in 0.48 to 0.58 us, no
gmin stepping. As a second-order response 7.3 % is a damping of 0.64, about 63 degrees of phase
margin; the loop settles in a twentieth of the SAR's 10 us period. No row holds it (the
specification has none for an inner loop); the figure is a record.

dac and trim benches by one DC sweep
------------------------------------

Branch i18-dacsweep (CI cost, D38, D42). It changes bench/dac.sp and bench/trim.sp and this
section only. Every run is on main's circuits of 09a62b4 with the drawn leaves that each
configuration extracts (``signoff sim signoff/weld_zero.toml dac|trim`` and ``signoff sim
signoff/wz_fars_dac.toml dac``, extracted by signoff in each run). CPU is ngspice's user time,
``/usr/bin/time -f %U ngspice -b run.sp`` in a copy of each run folder with its .spiceinit, on
the shared machine (other helpers' runs beside it, so about 10 % either way). "Before" is the
same command on 09a62b4's decks. Iterations come from ``rusage totiter`` added to a copy.

The dac bench's 66 operating points (dac)
    Symptom: 66 x (alterparam, reset, op) for parts 1 and 2, 66 to 78 s of CPU a run (before:
    weld_zero 78.4 / 68.5 / 75.1 s at tt / ss_cold / ff_hot, wz_fars_dac 72.6 / 74.9 / 66.0 s).
    Cause: each reset sets up and temperature-updates every PSP and r3_cmc device again.
    Fix: one DC sweep of a control voltage SW through the states, B-sources for the line levels
    (.func cd/bit/sl/kl/cl, each line the straight line between two states), one point a state:
    code 32 with CAL = 0 first (an op by Newton from the nodesets of that state, 11 iterations
    at tt; the transient starts from the same state and nodesets, so part 3 runs as before),
    CAL = 1, CAL = 0, codes 33..63, code 0, code 0 again, codes 1..31; the transient's code edges
    come from two pwl sources added to the lines. Nodesets are read back after the sweep (D43).
    Tried and left: 4 points a state (lines passing through the lv inverters' threshold): at tt
    the S line's flip (code 63 -> 0, a full-scale swap of OUTP and OUTM) fell to gmin stepping,
    7,504 DC iterations; 8 and 20 points a state did too (8,178 and 11,771); itl2 = 300 did not
    help. One point a state: 998 iterations, none. Then at ss_cold code 0, the point after the S
    flip, sat 5.2 uV (0.001 u) from the solution, inside Newton's tolerance (reltol 1e-4; an op
    at reltol 1e-8 gives the earlier deck's level to 0.1 nV), so code 0 is taken twice and read
    at the second point (within 0.1 nV of the earlier deck at every corner).
    The loops over codes now look up copies of the swept vectors in the constants plot: in the
    sweep's plot, with a vector for every node of the extracted circuits, the trim bench's loop
    took 8.7 s of CPU at tt, as long as its sweep.
    After (c4a6e6e): weld_zero 20.1 / 20.2 / 21.5 s, wz_fars_dac 19.1 / 19.8 / 19.8 s at tt /
    ss_cold / ff_hot, no gmin stepping note at any corner; about 17 s of each is part 3's
    transient (9,380 iterations at tt, unchanged). Every printed figure within 1e-4 relative of
    the earlier deck at every corner in both configurations, and every level of dac_levels.txt
    within 0.15 nV; half_idle_u, a level near 0, moves by at most 1.1e-9 u (tt, weld_zero:
    3.5e-10 against 4.6e-10). At tt: span_mv 321.343, u_mv 5.10068, step_min_mv 10.1975,
    step_max_mv 10.2048, inl_max_u 0.000643, half_cal_u -1.00003, i_ua 11.8585, ivdd_ua 2.61841,
    settle_ns 121.857 (weld_zero) and 137.127 (wz_fars_dac), monotonic 1, logic_ok 1.

The trim bench's supply ramp (trim)
    Symptom: the DC sweep ramped VDDL, then VDD and VCM, from 0 V over SW 0..2 before the codes:
    3 gmin stepping events and 2 'singular matrix' warnings at tt (8,706 iterations), 39.0 /
    71.9 / 93.5 s of CPU at tt / ss_cold / ff_hot, with 3 / 6 / 10 gmin stepping events and 2 /
    1 / 3 'singular matrix' warnings.
    Cause: the ramp from 0 V (in the lead's profile 11,400 of psrr's 13,000 iterations were its
    own such ramp), and the loop's look-ups in the sweep's plot (8.7 s).
    Fix: supplies and VCM at the corner's levels throughout, code n at SW = n, the first point
    (code 0) an op by Newton from nodesets of code 0 (the up-shifters' A, AB, INR, INB and
    outputs, the stdcell buffers' outputs, K0_A..K4_A, the bias as bench/psrr.sp, OUT, X, D1,
    FP, FM as bench/ac.sp, the core's tail loop as bench/range.sp; 30 iterations at tt, 37 at
    ss_cold), read back after the sweep (D43); one point a code; the loop on copies in the
    constants plot. KLU kept (rshunt 1e12 kept, so the figures stay).
    Steps tried at tt: 20 points a code 6,191 iterations (27.8 s with the old loop), 2 a code
    7,134, one a code 2,799.
    After (9bc8e48, one point a code): 10.0 / 61.0 / 8.5 s at tt / ss_cold / ff_hot, no
    'singular matrix' warning; no gmin stepping at tt and ff_hot, but 9 events at ss_cold, all
    at code changes below 32 (5 in codes 0..15; S low, K = NOT b). Every figure within 1e-4
    relative at the three corners (largest: lsb_min_mv at tt, 0.461672 against 0.461696,
    5.2e-5; trim_curve.txt within 37 nV). At tt: range_mv 14.5515, lsb_mv 0.461955,
    lsb_max_mv 0.462041, mid_mv -0.0505131, gm_ratio 0.0452873, monotonic 1, logic_ok 1.
    Not cured at ss_cold (open): itl2 = 200 (11 events, 126.8 s), the default solver instead of
    KLU (14 events, 127.0 s), 20 points a code (2 events at ss_cold, 39.7 s, but 3 at ff_hot,
    42.7 s, and 22.3 s at tt); 20 points a code in codes 0..15 alone at ss_cold had none. A
    rshunt of 1e10 (a probe only; it moves the range) had 15 events in codes 0..15. 4 points a
    code: 17 events at ss_cold (146.8 s), none at ff_hot (12.0 s, sweep alone).
    Planted fault: tests/faults/dac_trees_swapped.patch applied to a copy of this branch (with
    ``make venv sar layout`` there), ``signoff sim signoff/weld_zero.toml trim --corner tt``:
    monotonic 0, range_mv -14.5517, lsb_mv -0.46196, no gmin stepping and no 'singular matrix'
    note.

CI cost after run K
-------------------

Run K, CI's clean-clone run of 3b3d12b (empty HOME, 8 cores), met D42's bounds: 182.3
CPU-minutes (user plus sys, as ``.ci/run`` prints it) against 200, and 28 minutes against 40.
Two runs of the same code on this machine have differed by about 20 % (204.7 and 251.3
CPU-minutes for 4113ba2's and 051997c's equal circuits), and the issue puts machines 17 % apart,
so two more savings were made for margin, each checked against run K's own run folders.

The thd bench's record (thd)
    Symptom: each thd run took about 4 minutes of a core (245 s at tt in run K), the third bench
    by cost after cal and the model.
    Cause: 6 ms of transient at 0.5 us steps and reltol 1e-6: 2 ms to settle, then 4 periods.
    Fix: 1 ms to settle, then 2 periods (``tran 0.5u 3m 1m 0.5u``; still a coherent record of
    whole periods, 4,000 points). THD on copies of run K's three thd folders: -117.861 /
    -117.652 / -111.739 dB at tt / ss_cold / ff_hot against -117.861 / -117.650 / -111.739, gain
    -1.99998 / -1.99998 / -1.99997 as before. 0.5 ms of settling moved ff_hot's by 0.005 dB
    (-111.744), so 1 ms is kept. CPU at tt (``/usr/bin/time``, the two runs side by side on a
    loaded machine): 165 s against 287 s. doc/gen/datasheet_plots.py reads the number of periods
    off the record's span, so both the old and the new records plot.

The cal bench's end (cal, and the model's own whole calibration)
    Symptom: after DONE (93.5 us at every corner) nothing strobes, yet the falling CLK edge at
    98.5 us cost about 150 time points at tt (149 / 153 / 148 at tt / ss_cold / ff_hot) and the
    run went on to 105.5 us to read the follower 6..10 us after DONE.
    Cause: the comparator resets at that edge from its last decision (the rising edge at 103.5
    us, with no strobe, cost 27); its kick moved OUT by 0.6 uV a microsecond later, inside the
    old reading window.
    Fix: the follower and the power are read 1.5..4.8 us after DONE and the run stops 80.9 us
    after the release (98.4 us), before that edge. In run K's waveforms OUT sits within 0.2 uV of
    its 6..10 us mean from 1.5 us after DONE at the three corners. All 27 runs of the cal bench
    (``signoff sim signoff/weld_zero.toml cal --corner tt,ss_cold,ff_hot``, nominal and 8
    samples, on 3b3d12b's drawings) against run K: 106,757 time points against 111,732 (4.5 %
    fewer, 182 to 186 a run), the same final code and DONE time in every run, power within
    0.0001 mW, and vos_after_mv within 0.13 uV (the largest move +0.130 uV at ss_cold, where the
    old window held the reset's kick). With vdd_late = 150u (``make cal-late-vdd``) the window
    ends at 228.3 us, before that run's end at 243.4 us.
    Not taken: the model bench's own whole calibration, which repeats the cal bench's nominal
    run at each corner (about 4 minutes of a core each): model.error_mv needs both the model's
    figure and the transistors' in one bench, and one bench reading another's run folder would
    depend on the order in which signoff runs them.

Clean-up after run L (no drawing, deck or figure changes)
---------------------------------------------------------
Findings of the review of stop 18's change, mended with no change to what is drawn or simulated.

The op-amp's two layout scripts on layout/kit.py
    Symptom: layout/wz_opamp_core.py and wz_opamp_out.py each carried their own copy of kit.py's
    layer table, PCell reader and Block (about 200 lines each); ``duplicates`` listed them.
    Cause: kit.py was taken from wz_opamp_out.py after both were drawn, and the copies stayed so
    that the two planted layout patches kept applying.
    Fix: both draw with ``kit.Block(TOP, PORTS)``; the core's subclass adds only its degeneration
    strings, and its dummies use ``Block.dummy``. Check: ``make layout`` before and after, and an
    XOR of every layer of each leaf's flattened top cell with the labels compared
    (KLayout's Region XOR, per layer and datatype): the seven GDS are the same, shape for shape.
    Then ``signoff run signoff/wz_opamp_core.toml`` and ``wz_opamp_out.toml`` on the new scripts:
    SIGNOFF PASS each, DRC and LVS clean, both planted faults caught by lvs.
    Found on the way: the core's planted patch (tests/faults/quad_gate_swapped.patch) carried a
    second hunk besides B2's gate. It put the port pins at the two track ends in turn, as the
    drawing had them before the assembly grid moved every pin to the left edge, so the patched
    copy differed from the tree in two ways where its header names one. The patch now holds
    B2's gate alone; lvs still fails on it. Both patches are at the scripts' present lines.

The model bench and the range bench
    model/model_bench.py: the trim sweep's step setting (TRIM_STEP = 1, and TRIM_PTS derived from
    it) had one used value; the sweep now steps by one state and point k is state k, with the
    reason for whole steps beside the ``dc`` line (the generated control text is the same up to
    ``1`` for ``1.0``). The strobe index that trip_levels and up_bracket both computed is one
    function, strobe_before; the turn time is computed only for a ramp that turns.
    bench/range.sp: the short-circuit operating points run at code 32 alone, so their
    worst-of-codes comparison went; the bench prints isc_src_ma and isc_snk_ma there, and a run
    that skips the block prints no figure (signoff fails a missing one) where the old sentinel
    would have printed 1e9. ``signoff sim signoff/weld_zero.toml range --corner tt --samples 0``:
    0.806123 and 40.2917 mA, input_range_high 1.98 V, as run L.

The late-VDD case again (make cal-late-vdd)
    Run on this tree (``signoff sim signoff/weld_zero.toml cal --corner tt --samples 0 --at
    vdd_late=150u``, 4.3 minutes of a core, 4,904 time points): DONE 206.0 us after the release,
    code 32, the follower read +0.180 mV over the bench's window of 225.0..228.3 us (DONE plus
    1.5..4.8 us; ngspice's meas printed its last point, 228.5 us), the nominal run's figure (0.180
    mV), before the run's end at 243.4 us. function_corners is missed by construction, as before
    (206 us against 100 us from the release), so the make target exits non-zero.
