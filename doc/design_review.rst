weld-zero design review table
=============================

Each finding of the plan's design review, in the project's words: what was done and the test or
run that shows it, or the pending row that holds it. "cal", "trim", ... are the benches of
signoff/weld_zero.toml; "sar" is tests/sar/sar_bench.sh. Figures are schematic simulations from
``signoff sim`` of the bench named, run while the blocks were built; the README's table holds the
figures of the whole ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - #
     - finding
     - what was done
     - shown by
   * - D1
     - a sign-only search leaves up to a whole LSB
     - half-step pair in wz_opamp_core, a copy of the trim pair whose gates see T32/T33 (-u) in
       CAL and T33/T33 after; the search decides halfway between applied levels
     - cal bench: 0.120 mV after trim at tt, nominal (schematic), against 0.224 mV half-LSB;
       sar bench's reference model uses the (2n - 64)u thresholds (0 failures in 1042
       searches); dac bench half_cal_u = -1.000, half_idle_u = 0 at every corner
   * - D2
     - the sign chain was not fixed end to end
     - one chain written in cells/wz_top.sp and doc/interfaces.rst; trim.range_mv signed,
       trim.monotonic 1 only if every step rises
     - trim bench: range_mv +14.12 / +12.78 / +15.53 (tt / ss_cold / ff_hot), monotonic 1;
       fault dac_trees_swapped gives range -14.12 mV and monotonic 0; fault sar_cmp_polarity
       gives 1042 failures in the sar bench; cal bench converges at tt
   * - D3
     - asynchronous reset release, stale first decision
     - two-flop synchroniser, clocked since D16 by the comparator's RDY (each strobe's decided
       signal); CMPCLK strobes during reset; the first decision is taken at the third strobe
       after the release, so the reset code has stood two periods less one decision time; SR
       latch with a known idle state
     - sar bench sweeps the release across a clock period (0 failures) and checks that the
       first decision comes from the third strobe; reset test samples
       every output every 250 ns and fails on any x or z (0 unknowns); cal bench checks the
       reset state at 7.5 us before the release
   * - D4
     - VCM still charging during calibration
     - VCM through 1 kOhm and 1 nF (tau 1 us) in every bench; release only after t_rst
     - cal bench prints vcm_first_strobe_v: 1.400 V at tt
   * - D5
     - offset before trim read through Rf/Ri and with the reset code's half step
     - vos_before_mv is V(AINM) - V(AINP) at the op-amp's own pins in CAL at the reset code,
       where the half-step pair cancels +u; current-carrying switches Ron <= 1 % of Ri
     - cal bench vos_before_mv (-0.105 mV at tt) against the trim bench's mid_mv (-0.104 mV at
       tt, the same op-amp with the trim at its centre); cal_sw end switches 0.32-0.39 % of Ri
   * - D6
     - comparator offset understated (A_VT per device)
     - StrongARM input pair sized for 3-sigma at most 5 mV with the latch pairs counted
     - cmp bench, 8 fixed-seed samples at tt: 3-sigma 3.30 mV (sigma 1.10 mV) in CI's run of commit f18a46a (project row comparator_offset,
       at most 5 mV); 0.065 mV input-referred after dividing by 51
   * - D7
     - 5 us of settling per code was not enough
     - the SAR takes each decision a few ns after its strobe, clocked by the comparator's
       decided signal RDY through 4 kit delay cells (D16), so each code settles for nearly a
       whole 10 us period
     - cal bench: settle_bound_uv_1..6 at most 1.26 uV over the 27 runs of the three corners
       (budget 50 uV) and apply_ns_max (each code or DONE moved within this many ns of its
       strobe) at most 8.98 ns, held at 100 ns by the project row code_apply_time; sar bench:
       each code applied within 100 ns of its strobe and standing 9.9 us (0 failures)
   * - D8
     - trim range used up by VDD alone
     - degenerated trim pair (gm Rs >= 10) against the constant-gm bias; span scales with VDD
     - trim bench: range 14.12 / 12.78 / 15.53 mV, LSB 0.448 / 0.406 / 0.493 mV, gm ratio
       0.0447 / 0.0446 / 0.0451 (tt / ss_cold / ff_hot), over the 11.5 mV budget everywhere
   * - D9
     - CI time hid the whole-circuit transients
     - one tt cal run timed first; CI's time measured and written in the README
     - one tt cal run timed first (14 minutes of one core with 15,615 points); CI's time in
       the README, section CI time
   * - D10
     - logic-level sources at a fixed 1.2 V
     - every VDDL-domain source takes the corner's {vddl}; the trim bench drives the
       up-shifters through a kit stdcell at {vddl}
     - cal and trim benches at ss_cold (VDDL 1.08 V); the up-shifter flips at ss, -40 C,
       VDD 3.6 V, VDDL 1.08 V in 1.4 / 3.0 ns (crossing run once, doc/design_notes.rst)
   * - D11
     - RST_N had no condition on VDD or VCM
     - README pin table states the RST_N rule and t_rst; the cal bench releases RST_N at exactly
       t_rst after VDD, VDDL and VCM are within range
     - cal bench at every corner; ``make cal-late-vdd`` (VDD 150 us late) ended at code 0 and
       -14.2 mV with the first SAR, as the finding said; since D16 the search waits for the
       comparator's first decision, and the same run ends at code 32 and +0.120 mV, DONE
       206 us after the release (doc/design_notes.rst)
   * - D12
     - the start-up bench passed a bias that never started
     - startup bench starts every node at 0 V, prints i_ratio against the started operating
       point at that corner, and settle_us only inside 0.5..2
     - project row startup_current: i_ratio 1.00 at every corner; fault bias_startup_open
       gives i_ratio 7.7e-5 at ss_cold (caught there) and settle_us 19.6 at tt; at ff_hot the
       core starts by itself (doc/design_notes.rst)
   * - D13
     - phase margin left out the input switch inside the shipped loop
     - ac bench closes the loop from OUT through the INM pin and wz_cal_sw in normal mode, with
       wire loads on AINP and AINM
     - ac bench: pm_deg 77.4 / 80.2 / 71.8, ugb 11.6 / 9.84 / 13.2 MHz (schematic, first
       landing); the switch: V(AINM) lags the INM pin by 1.4 deg at 10 MHz at tt (the ac deck
       with the extracted core, an equivalent pole near 420 MHz), over 30 times the UGB
   * - D14
     - four benches stood an ideal divider in for the DAC
     - ac, noise, thd and startup drive TRP, TRM, HP and HM from wz_fars_dac at code 32 with
       CAL = 0, each code line from a source at {vddl} through 1 kOhm, a kit stdcell on VDDL and
       wz_upshift, as wz_top wires them; the ideal 1 nF of the noise bench is gone
     - the four benches at tt / ss_cold / ff_hot (signoff sim, commit 5c6a37a, schematic core):
       gain 109.5 / 109.2 / 106.3 dB, PM 77.3 / 80.1 / 71.7 deg, noise 15.4 / 13.4 / 18.4
       nV/rtHz, i_ratio 1 / 1 / 1.00; the README's table from the CI run
   * - D15
     - the THD bench ran at a gain of -1.82
     - Ri is the source's impedance (two rppd units in parallel) plus two more units, Rf two
       units in series: a gain of exactly -2 from one matched unit; the bench prints gain_cl
     - thd bench: gain_cl -2.0000 at tt, ss_cold and ff_hot (signoff sim, commit 5c6a37a);
       thd_db in the README's table
   * - D16
     - the SAR's 32-cell delay chain was thin and costly
     - the SAR's flops clock on RDY, raised by the comparator once its SR latch holds the
       strobe's decision, through 4 kit delay cells; no delay has to outlast the decision
     - cmp bench: rdy_lag_ns (RDYL after OUTL) 0.326 / 0.398 / 0.301 ns at tt / ss_cold /
       ff_hot, held at 0.1 ns or more by the project row comparator_ready_order; cal bench:
       CMP settled 1.58 to 2.77 ns before the SAR's clock over the 27 runs, 1.69 and 2.08 ns at
       the crossings ff 3.0 V / 1.32 V and ss 3.6 V / 1.08 V (doc/design_notes.rst); the
       whole circuit is 1,138 MOS, was 1,352
   * - D17
     - the README's test command failed on a fresh machine
     - ``make test`` and ``make cal`` build what they use: a venv in build/ from
       requirements.txt (``make venv``), the SAR netlist and the drawn core's GDS
     - both commands run from a fresh clone with an empty HOME (README, "Use")
   * - D18
     - the whole loop never ran far from code 32 on transistors
     - two calibrations outside CI (``make cal-offset``) with one input-quad device widened in
       a copy (tests/cases/offset_*.patch)
     - cal bench at tt, schematic: +7.56 mV untrimmed ends at code 14 and -0.168 mV,
       -7.77 mV at code 49 and -0.038 mV, DONE 76.01 us in both (doc/design_notes.rst)
   * - D19
     - the folding sinks carry less than the worst-case current into a folding node
     - sinks left as they are, on the recovery shown: the cascode cuts off while the input
       pair is fully steered, and recovers well inside the 10 us that each code stands
     - step bench (bench/step.sp, make crossings on commit 931f8fa, core extracted): settling
       to 0.1 % in 0.18 to 0.23 us, recovery after the output leaves its range 0.42 to 0.92 us
       (1.10 us with the trim at code 63, schematic core), slew 5.5 to 13.7 V/us, at tt,
       ss_cold, ff_hot and the four crossings
       (doc/design_notes.rst, "Crossings and step response")
   * - D20
     - CI time after the model bench
     - one nominal tt calibration 3.9 minutes of a core (was 12 to 16); CI's time split by
       bench by .ci/ci_times.py in every .ci/run; the model bench runs its whole
       calibration beside its block runs (two ngspice runs at a time), the cmp bench's ramp at a
       10 ns maximum step, the faults aimed at rows held at tt alone (trim_monotonic_tt,
       model_offset_3sigma_blocks), since signoff starts runs in the rows' order and gives each
       fault two cores (doc/design_notes.rst, "CI time with the model bench and the flow")
     - README, section CI time, from the clean-clone run of 8a1f4bf: 43.0 minutes
       in all (b14540b, before these measures: 49.5)
   * - D21
     - the model's spreads cannot come from the header alone
     - model/model_bench.py draws the op-amp (24 copies, seed 11) and the comparator (16
       copies, seed 12) itself, in runs of the header with the kit's *_mismatch sections, and
       fails on a zero spread; it prints both spreads (model.oa_sigma_mv, model.cmp_sigma_mv)
     - model bench in CI (clean clone of 8a1f4bf): comparator sigma 1.18 / 1.20 / 1.09 mV at
       tt / ss_cold / ff_hot against the cmp bench's 8 samples at tt (sigma 1.11 mV); op-amp
       0.46 / 0.44 / 0.48 mV against the cal bench's 8 samples a corner (0.26 mV at tt; within
       the counts, doc/design_notes.rst, "Model of errors and noise")
   * - D22
     - an unsigned agreement cannot catch a wrong model
     - model.error_mv compares signed residues; the project's row model_code holds
       model.code_diff at 0; the model runs against the two large-offset calibrations
       (make model-offset)
     - model bench in CI: error_mv 0.00006 / 0.00012 / 0.00005 mV, code_diff 0 at tt / ss_cold /
       ff_hot (both sides at code 32); make model-offset: codes 14 and 49 as the transistors',
       residues within 2 uV, where an ideal DAC would end the first at code 15
   * - D23
     - the model's circuit fault cannot fail model_agreement
     - the project's rows model_offset_3sigma (model.offset_3sigma_mv, every corner) and
       model_offset_3sigma_blocks (the same figure from block runs alone in the short bench
       model_blocks, at tt), at most 0.6 mV; the [[fault]] dac_divider_short (the DAC
       divider's end resistors at two units of four: the LSB 1.8 times too large, still
       monotonic) aimed at the second; a comparator pair ten times too small moves the figure
       by about 0.01 mV only (the CAL gain divides it by 51), so it is not the planted slip
     - CI (clean clone of 8a1f4bf): the fault caught by model_offset_3sigma_blocks at tt
       (0.7184 mV against 0.3944 clean; the LSB 0.818 mV, the nominal search still at code 32
       with +0.305 mV)
   * - D24
     - the layout fault, as first planned, could not be caught
     - [[fault]] quad_gate_swapped in signoff/wz_opamp_core.toml: its patch wires the gate of
       the quad's B2 to the AINP track in layout/wz_opamp_core.py, build = "make layout",
       fails = "lvs"
     - signoff run signoff/wz_opamp_core.toml: the fault is caught by lvs (12 PMOS in the
       layout against 11 in the schematic, an extra gate on AINP); in CI's run M (3ffa2cf) on
       the patch that holds B2's gate alone, its stale hunk on the pins dropped (design notes,
       "Clean-up after run L")
   * - D25
     - the ac and noise benches reached their operating point only through ngspice's transient
       fallback
     - cause found node by node on the ss_cold ac deck: the amplifier's own high-gain loop (OUT,
       X, D1, FP and FM all needed), not the up-shifters' latches, the calibration network's
       island or the bias loop; the ac, noise, cmrr and range benches set those nodes by
       .nodeset (bench only); the psrr bench reaches its DC points by one DC sweep through the
       supplies' states from 0 V; range sweeps towards VDD in 0.2 V segments from a reset
     - logs of ac, noise, startup, thd, trim, dac, psrr, cmrr, range and cal at tt, ss_cold and
       ff_hot hold no "Transient op started" (helper runs and the clean-clone CI run named in
       the README: 4976d22, after the cal bench's start from the all-zero state); signoff's
       fallback note is gone from every configuration's output. Open:
       the drift bench (outside CI) at ss_cold with the output side extracted, pending drift_op
   * - D26
     - the power-up stopped the simulator at a skew corner, cold, inside the specification
     - the stop is numerical: the kit rppd model's contact nodes at the comparator's OUT-side
       input resistor (XRIP), taken over 35-64 ns steps in the supply ramp while every node sits
       within millivolts of zero (ideal resistor, or rc = 0: no stop; a 1 ns or 20 ns step: no
       stop); no circuit fault. The cal bench holds its steps at 20 ns through the ramp
       (0.4-3.0 us) by a bench-only pacer's breakpoints, 100 ns to 8 us, then 1 us
     - make powerup-corners (60 runs at 100 ns on 22c9440's circuits: 50 calibrate, |vos_after|
       at most 0.156 mV; 10 stopped at fs_cold_3v6, fs_cold_3v0, ff_cold_3v6 and the nominal of
       ff_cold_3v0); with the pacer on the merged circuits the stopped conditions calibrate
       (doc/design_notes.rst, "Power-up over the kit's process corners")
   * - D27
     - CI's cost leaves no room for a smaller machine
     - cmp bench: the trip point by a binary search over strobes from both sides (36 s a run
       against 157 s for the 200 us ramp, hysteresis still printed); cal bench: KLU and a 1 us
       maximum step after the power-up (tt 3.9 minutes and 6,162 points with the whole
       amplifier extracted, against 4.6 minutes and 6,680 points with the core alone); dac
       bench: each code's operating point from its own up-shifter states (ss_cold 2.3 minutes,
       was 8); the drift bench (6-9 minutes a corner) outside CI; .ci/ci_times.py prints the
       checks' seconds (DRC, LVS, extraction) and the command benches (flow, logic) beside the
       split
     - CI on a clean clone of 4976d22: 35.9 minutes (bound 40), 267.9 core-minutes (bound 252:
       missed, pending ci_core_minutes); cal 125.1 (was 156.4), cmp 9.3 (was 36.4), split in the
       README
   * - D28
     - "extracted" held for one leaf of seven
     - wz_opamp is a parent of two drawn leaves: wz_opamp_core and wz_opamp_out (folding sinks
       ABBAABBA and mirror sources ABBA with end dummies, cascodes mirrored about one axis, Cc as
       two 66 um cap_cmim plates with the bottom plate on OUT, Rz in rppd), each with its own
       configuration of kind analog; weld_zero.toml gives both their layout keys, so every bench
       simulates the whole amplifier extracted; planted layout fault sink_order_slip. The
       comparator's drawing is step 5
     - signoff run signoff/wz_opamp_out.toml: DRC clean, LVS match (13 devices, 9 ports),
       dc_gain 109.38 / 109.08 / 106.22 dB, the fault caught by lvs; every weld_zero bench on
       both extractions
   * - D29
     - the datasheet lacked drift, supply and common-mode rejection, ranges and output current
     - benches psrr, cmrr and range in CI at the three corners (codes 0, 32 and 63 in one deck,
       the worst code judged and code 32 beside it), drift outside CI (make drift,
       drift-samples, drift-offset); doc/datasheet.md's sections with their runs
     - CI of 4976d22: psrr_dc 80.65 / 79.87 / 78.60 dB (tt / ss_cold / ff_hot, pending
       psrr_dc); cmrr worst code 93.6 / 87.4 / 104.8 dB, code 32 113.4 / 111.6 / 140.3 dB;
       output range 0.041-2.921 / 0.032-2.909 / 0.071-2.851 V at 3.0 V; drift after trim at tt
       0.011 uV/C, no mismatch (the span's branch, output side schematic)
   * - D30
     - the trim was a fraction of VDD, so a trimmed part rejected its supply poorly
     - wz_fars_dac: the string hung from the VCM pin (about 12 uA, pin table) with RX from VDD
       cancelling Gm_trim/gm_in's slope with VDD, and the string units' heads giving the span a
       -79 ppm/K slope that cancels the ratio's temperature slope
     - psrr bench: the trim at codes 0 and 63 moves -14/+13, +16/-18, -50/+50 uV/V of VDD (budget
       100); drift bench: the full trim moves 8-21 uV over -40..125 C (budget 170); trim range
       14.2-14.5 mV, monotonic. DC PSRR at least 80 dB at every code is met at tt only:
       pending weld_zero:spec:psrr_dc after three recorded attempts
   * - D31
     - neither comparator row can see a drawing's systematic offset
     - the comparator drawn (layout/wz_comparator.py, step 5a) with its rows in
       signoff/wz_comparator.toml, among them comparator_offset_nominal: the nominal extracted
       offset within +/-2 mV at the three corners; the cmp bench's search approaches the trip
       point from both sides and prints the hysteresis
     - cmp bench at tt: trips -0.085 mV from below and -0.185 mV from above (offset -0.135 mV,
       hysteresis 0.10 mV), 3-sigma 3.42 mV over 8 samples; on the extraction (``signoff run
       signoff/wz_comparator.toml``, helper's run): +0.305 / +0.25 / +0.39 mV nominal, 3.93 mV
       mean + 3 sigma over 8 samples
   * - D32
     - the process-corner power-up, as first planned, never ran the worst switching cases
     - bench/powerup.toml: the five MOS corners, cold with VDD 3.6 and 3.0 V against VDDL 1.08 V,
       hot with VDD 3.0 and 3.6 V against VDDL 1.32 V (20 conditions), nominal and seeds 1 and 2
     - make powerup-corners (doc/design_notes.rst, the record's table; doc/datasheet.md)
   * - D33
     - the output-range row would be judged at another supply than the THD row it serves
     - rows output_range_low (at most 0.4 V) and output_range_high (at least 2.4 V), each with
       at = {vdd = 3.0}
     - range bench at 3.0 V at every corner: 0.026-0.067 V to 2.854-2.921 V (helper runs)
   * - D34
     - a trimmed part's supply and common-mode rejection rested on a cancellation at one corner
     - the terms found first (``make sens``, doc/design_notes.rst "D34: the terms"): the
       op-amp's own -67..-82 uV/V from MNC2's VDS following VDD through D1, and the trim's term
       from the bias core's own current slope (1.6 % per 0.6 V; the tail's own share 0.1 %).
       The NMOS cascodes at L 2 um and the main tail at L 8 um (both W/L kept), in the schematic
       and both drawings (attempt 1). Attempt 2, kept: the main tail held by a local loop (a
       replica of the tail beside a copy of an input device on AINP, its current held at one bias
       unit), so that its current no longer follows the input (194.150 to 194.154 uA from 0.4 to
       1.8 V, tt); MNR/MNS at L 3.5 um give back the VDD slope that RX was sized against.
       Attempt 3, not kept: the input quad and the bias PMOS at L 4 um (schematic). The bias
       cascodes with RX removed stay the lever for the 90 dB aim
     - whole amplifier and all leaves extracted (the README's CI run): psrr_dc met at every code
       and corner (80.9 dB worst in ``signoff sim`` before it, the 90 dB aim not); cmrr_dc met
       at 1.4 V (93.3 dB) and 1.8 V (94.6 dB), 77.0 dB at 0.4 V (ff_hot; the input devices' gm
       following their VSD), three recorded attempts (signoff/pending weld_zero:spec:cmrr_dc);
       input_range_high 1.94 V (a row, at least 1.8 V)
   * - D35
     - the VCM pin carries the string's DC current and every bench drove it from 1 kOhm
     - the pin table (README, datasheet) states the largest source impedance, 1 kOhm at DC, with
       the reason (0.011 R uV per volt of VDD at the end codes: 11 uV/V at 1 kOhm, 110 uV/V at
       10 kOhm)
     - the psrr and cal benches drive VCM through 1 kOhm with 1 nF (bench/psrr.sp, bench/cal.sp)
   * - D36
     - the span's temperature slope lives in the units' heads, and metal in series can move it
     - layout/wz_fars_dac.py: taps by stubs that carry no string current, units joined head to
       head; its header states the series metal per unit and its share of the span's slope by
       calculation (``--calc``): 0.19 Ohm of Metal1 a join, +0.72 ppm/K on the span
     - that statement, and dac_monotonic_drawn and the span on the extraction
       (signoff/wz_fars_dac.toml)
   * - D37
     - drift after trim was known only without mismatch
     - the drift bench's make targets for the 8 samples at tt and the two large-offset cases
       (``make drift-samples``, ``make drift-offset``) exist since step 4
     - ``make drift-samples`` and ``make drift-offset`` (doc/design_notes.rst "Drift record on
       the drawn leaves"): drift after trim 0.05 to 0.58 uV/C over the 8 samples at tt, equal to
       each sample's untrimmed drift within 0.015 uV/C; 28.5 uV/C in the +/-8 mV cases
       (schematic); every drift point a true operating point, checked on its loop (drift_op)
   * - D38
     - CI had no room for step 5 on a 2-core machine
     - the cal bench at trtol 20, with VDDL's edge in pieces and the pacer every 10 ns through
       the supply ramp (the two runs that had stopped ngspice run through; 5,100 to 5,300 time
       points against 6,500 to 6,700); the trim bench as one DC sweep through the codes (36 s of
       CPU against 90 s at tt); KLU in the model's op-amp draws (60 s against 380 s), its
       comparator draws and trim states, and the thd and range benches; the comparator's
       samples run once, in signoff/wz_comparator.toml; .ci/run prints its whole CPU time;
       then operating points by Newton instead of gmin stepping (nodesets, the cal bench's
       pacer a sine, 4,086 time points at tt against 5,206), the model's trim states, the dac
       and trim benches each as one DC sweep, the model's comparator draws' coarse pass up
       only, the thd record 2 periods after 1 ms and the cal bench's end before the
       comparator's reset edge
     - the README's clean-clone CI run M (3ffa2cf): 177.3 CPU-minutes and 26 minutes against
       200 and 40 (run L, 42d737a: 183.2 and 27; run K, 3b3d12b: 182.3 and 28); the savings measured one by one in
       doc/design_notes.rst "CI cost after step 5a", "Operating points by Newton, not gmin
       stepping", "dac and trim benches by one DC sweep" and "CI cost after run K"
   * - D39
     - drawing a leaf cut weld_zero's planted circuit faults off from the circuit simulated
     - dac_trees_swapped, dac_divider_short and bias_startup_open patch the layout script as well
       as the schematic, with build = "make layout"
     - the faults stage of ``signoff run signoff/weld_zero.toml`` in the clean-clone CI run
   * - D40
     - the drawn DAC's locked row could not fail on a wrongly drawn resistor
     - project rows in signoff/wz_fars_dac.toml: inl_max_u at most 0.1, half_cal_u within
       -1 +/- 0.05, half_idle_u within +/- 0.05, u_mv within 2 % of the schematic's at each
       corner; the layout slip dac_tap_slip
     - ``signoff run signoff/wz_fars_dac.toml``: u_mv 5.1007 / 5.0689 / 5.1185, inl_max_u at most
       0.00067, half_cal_u -1.00003; dac_tap_slip caught by lvs
   * - D41
     - the rejection's repair could buy rejection with input range
     - input_range_high a row (at least 1.8 V at 3.0 V, every corner and code); cmrr_dc at 1.4 V
       and at both ends of the stated range (0.4 and 1.8 V); ``make sens`` prints the main tail's
       VSD - VDSAT at 1.8 V
     - range bench 1.88 V worst; ``make sens`` 0.096..0.128 V of tail margin at 1.8 V, 3.0 V
   * - D42
     - the CI bound counted ngspice alone, on one machine
     - .ci/run prints user plus sys of the whole run (.ci/ci_times.py --cpu, with tests)
     - the README's CI time, from the clean-clone run M: 177.3 CPU-minutes (user plus sys of
       the whole run) and 26 minutes; run N (f383e20) 344.1 CPU-minutes and 52 minutes on a
       machine that ran the same ``make cal`` in 8.3 minutes against run M's 3.5, so
       ci_cpu_minutes is pending (run O of 37e59e4: 317.2 CPU-minutes, 48 minutes)
   * - D43
     - extraction renames the inner nodes that the benches' nodesets named
     - the nodesets inside the up-shifters' MIMs and on RB's joint removed (dac, psrr); every
       bench with nodesets reads each named node after its first operating point and stops when
       one is missing (ngspice only warns)
     - a copy of the ac bench with a node that does not exist stops with "a .nodeset names a
       node that does not exist"; no transient-fallback note in the clean-clone run; the model
       bench's op-amp draws had named x0.out (the fixture's port): they now name the outer node
       and the model bench fails a run that warns of a nodeset on no node
       (tests/test_model_bench.py)
