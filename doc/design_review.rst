weld-zero design review table
=============================

Each finding of the plan's design review, in the project's words: what was done and the test or
run that shows it, or the pending row that holds it. "cal", "trim", ... are the benches of
signoff/weld_zero.toml; "sar" is scripts/sar_bench.sh.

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
     - cal bench (vos_after_abs_mv at every corner and sample); sar bench's reference model uses
       the (2n - 64)u thresholds; trim bench prints the step (lsb_mv)
   * - D2
     - the sign chain was not fixed end to end
     - one chain written in cells/wz_top.sp and doc/interfaces.rst; trim.range_mv signed,
       trim.monotonic 1 only if every step rises
     - trim bench at every corner; cal bench converges; fault sar_cmp_polarity
   * - D3
     - asynchronous reset release, stale first decision
     - two-flop synchroniser on CLK, CMPCLK strobing during reset, one whole period at the reset
       code before the first decision, SR latch with a known idle state
     - sar bench sweeps the release across a clock period; reset test fails on any x or z
   * - D4
     - VCM still charging during calibration
     - VCM through 1 kOhm and 1 nF (tau 1 us) in every bench; release only after t_rst
     - cal bench prints vcm_first_strobe_v
   * - D5
     - offset before trim read through Rf/Ri and with the reset code's half step
     - vos_before_mv is V(AINM) - V(AINP) at the op-amp's own pins in CAL at the reset code,
       where the half-step pair cancels +u; current-carrying switches Ron <= 1 % of Ri
     - cal bench vos_before_mv; compared with the trim bench's step in doc/design_notes.rst
   * - D6
     - comparator offset understated (A_VT per device)
     - StrongARM input pair sized for 3-sigma at most 5 mV with the latch pairs counted
     - cmp bench with 8 fixed-seed mismatch samples a corner
   * - D7
     - 5 us of settling per code was not enough
     - the SAR acts a short kit-delay-cell delay after each strobe, so each code settles for
       nearly a whole 10 us period
     - cal bench prints settle_bound_uv_1..6 before each decision strobe
   * - D8
     - trim range used up by VDD alone
     - degenerated trim pair (gm Rs >= 10) against the constant-gm bias; span scales with VDD
     - trim bench at every corner (range_mv, lsb_mv)
   * - D9
     - CI time hid the whole-circuit transients
     - one tt cal run timed first; CI's time measured and written in the README
     - README, section CI time
   * - D10
     - logic-level sources at a fixed 1.2 V
     - every VDDL-domain source takes the corner's {vddl}; the trim bench drives the
       up-shifters through a kit stdcell at {vddl}
     - cal and trim benches at ss_cold (VDDL 1.08 V)
   * - D11
     - RST_N had no condition on VDD or VCM
     - README pin table states the RST_N rule and t_rst; the cal bench releases RST_N at exactly
       t_rst after VDD, VDDL and VCM are within range
     - cal bench at every corner; one run with VDD arriving after the release, its outcome in
       doc/design_notes.rst
   * - D12
     - the start-up bench passed a bias that never started
     - startup bench starts every node at 0 V, prints i_ratio against the started operating
       point at that corner, and settle_us only inside 0.5..2
     - project row startup_current at every corner; fault bias_startup_open
   * - D13
     - phase margin left out the input switch inside the shipped loop
     - ac bench closes the loop from OUT through the INM pin and wz_cal_sw in normal mode, with
       wire loads on AINP and AINM
     - ac bench at every corner (pm_deg)
