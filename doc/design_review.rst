weld-zero design review table
=============================

Each finding of the plan's design review, in the project's words: what was done and the test or
run that shows it, or the pending row that holds it. "cal", "trim", ... are the benches of
signoff/weld_zero.toml; "sar" is scripts/sar_bench.sh. Figures are schematic simulations from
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
     - two-flop synchroniser on CLK, CMPCLK strobing during reset, one whole period at the reset
       code before the first decision, SR latch with a known idle state
     - sar bench sweeps the release across a clock period (0 failures); reset test samples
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
     - cmp bench, 8 fixed-seed samples at tt: 3-sigma 3.96 mV in signoff sim, 3.30 mV in the CI run (project row comparator_offset,
       at most 5 mV); 0.08 mV input-referred after dividing by 51
   * - D7
     - 5 us of settling per code was not enough
     - the SAR acts a short kit-delay-cell delay after each strobe, so each code settles for
       nearly a whole 10 us period
     - cal bench prints settle_bound_uv_1..6 before each decision strobe: 0.45 to 0.63 uV
       at tt, 0.08 to 0.82 uV at ss_cold (budget 50 uV); the SAR's delay chain (32 kit delay cells, 11.6 / 14.8 / 10.6 ns) is over twice
       the comparator's decision with 1 mV plus the up-shifter (4.8 / 5.3 / 5.3 ns)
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
     - cal bench at every corner; ``make cal-late-vdd`` (VDD 150 us late) ends at code 0 and
       -14.2 mV, as the finding said: outcome in doc/design_notes.rst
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
