# weld-zero datasheet

Self-trimming precision op-amp, hard IP on IHP SG13G2 (sg13_hv MOS, VDD 3.0 to 3.6 V, -40 to
125 C). At power-up the IP nulls its own input offset to 0.6 mV or better through an auxiliary
trim pair, set by a 6-bit SAR search with a StrongARM comparator and a folded-alternated
resistor-string DAC (FARS-DAC). The amplifier is a PMOS-input folded cascode with a class-A
output stage and Miller compensation, for a load of 10 kOhm || 20 pF.

Every figure on this page is a simulation (ngspice 45, the kit's PSP models), never a
measurement. Its source is one of:

- **amplifier extracted**: both leaves of the op-amp, wz_opamp_core (input quad, tails, trim and
  half-step pairs, layout/wz_opamp_core.py) and wz_opamp_out (folding sinks, cascodes, mirror,
  class-A output, Cc and Rz, layout/wz_opamp_out.py), simulated from their drawings'
  extractions (capacitance only), every other block as schematic transistors, the SAR as kit
  stdcell SPICE. Every bench of signoff/weld_zero.toml runs so from run H on; signoff's own
  tables call it "schematic" because the other blocks are.
- **all leaves extracted**: the seven analog leaves (the op-amp's two, wz_comparator,
  wz_fars_dac, wz_cal_sw, wz_bias, wz_upshift) simulated from their drawings' extractions
  (capacitance only), the SAR as kit stdcell SPICE. Every bench of signoff/weld_zero.toml runs so
  from run I on (step 5a); each leaf's own rows are on its extraction alone.
- **core extracted**: the same with only wz_opamp_core drawn (runs A to G, before issue 13's
  drawing of the output side; those runs are also on the DAC whose span divided VDD).
- **schematic**: every block as schematic transistors (the comparator's and the DAC's own benches,
  which do not contain the op-amp core).
- **model**: the Python model of errors and noise (model/weld_zero_model.py), whose parameters
  come from block runs at the same corner in the `model` bench of signoff/weld_zero.toml (block
  decks through the corner's header and netlist, its own fixed-seed mismatch draws of the op-amp
  and the comparator, and one whole calibration on transistors to compare with).

## The runs

| run | what | when, commit | used for |
|---|---|---|---|
| A, CI | `signoff run signoff/weld_zero.toml` in CI (`.ci/run`) on a clean clone of commit ecbd60a, empty HOME; nominal and 8 fixed-seed mismatch samples for the cal rows, nominal elsewhere | 2026-12-23 | the electrical table at tt, ss_cold, ff_hot; the calibration waveform |
| B, crossings | `make crossings` (bench/crossings.toml: startup, trim, ac, cmp, dac, upshift, step at the four crossings; step at tt, ss_cold, ff_hot), nominal | 2026-12-23, benches of c440b05; 23.0 minutes at two runs at a time | the crossings' columns; slew and settling |
| C, curves | `make datasheet-curves` (`signoff sim signoff/weld_zero.toml ac noise thd --corner tt,ss_cold,ff_hot --samples 0`; thd at VDD 3.0 V), into build/signoff/datasheet | 2026-12-23, benches of c440b05; 4.7 minutes | gain and phase, noise density, THD spectrum |
| D, linearity | `make dac-linearity` (`signoff sim bench/crossings.toml trim dac` at the three corners and the four crossings, nominal), into build/signoff/dac_linearity | 2026-12-23, benches of c440b05; 17.9 minutes at two runs at a time | trim transfer, INL and DNL |
| G, CI of the model and flow | `signoff run signoff/weld_zero.toml` in CI (`.ci/run`) on a clean clone of commit 8a1f4bf, empty HOME (SIGNOFF PASS); every figure of run A again, the same to every printed digit but the comparator's (its ramp now runs at a 10 ns maximum step) | 2026-12-23 | the model, the SAR's flow, the comparator's offset; the offset plot with the model's draws |
| E, crossings of the table | `make datasheet-crossings` (`signoff sim bench/crossings.toml cal noise thd` at the four crossings, nominal; thd at VDD 3.0 V as its row states), into build/signoff/datasheet_crossings | 2026-12-23, benches of c440b05; 21.4 minutes at two runs at a time | the crossings' offset, power, calibration time, noise and THD |
| I, CI of step 5a | `.ci/run` on a clean clone of commit b819800, empty HOME: `signoff run` of weld_zero.toml and the seven leaves' configurations; all leaves extracted; the cal bench at trtol 20 | 2026-12-23; 42 minutes, 251.9 CPU-minutes | the electrical table (below, first) but its cal and model rows; the drawn leaves' rows; psrr, cmrr, ranges after D34 |
| I', cal and model on run I's circuits | `signoff sim signoff/weld_zero.toml cal --corner tt,ss_cold,ff_hot` (nominal and 8 samples) and `... model` at the three corners, with the cal bench back at the default trtol (commit f8441ca) | 2026-12-23 | the cal and model rows of the table below |
| J, CI of issue 16 | `.ci/run` on a clean clone of commit 4113ba2, empty HOME: `signoff run` of weld_zero.toml and the seven leaves' configurations; all leaves extracted; the core with its tail loop (D34) | 2026-12-24; 31 minutes, 204.7 CPU-minutes | the same circuits and drawings as run L, before the benches' savings |
| L, CI of issue 16's end | `.ci/run` on a clean clone of commit 42d737a, empty HOME: `signoff run` of weld_zero.toml and the seven leaves' configurations; all leaves extracted; the circuits and drawings of run J, the benches of "CI cost after run K" (the thd record 2 periods after 1 ms, the follower read 1.5..4.8 us after DONE) | 2026-12-24; 27 minutes, 183.2 CPU-minutes | the electrical table (below, first); the drawn leaves' rows; psrr, cmrr, ranges after D34 |
| M, CI after issue 16's clean-up | `.ci/run` on a clean clone of commit 3ffa2cf, empty HOME: `signoff run` of weld_zero.toml and the seven leaves' configurations; all leaves extracted; run L's circuits, drawings and benches, with the op-amp's two layout scripts on layout/kit.py (the seven GDS the same by XOR) and the model and range benches tidied (doc/design_notes.rst, "Clean-up after run L") | 2026-12-24; 26 minutes, 177.3 CPU-minutes | every figure of run L's electrical table, its drawn leaves' rows and its rejection table, to the printed digit |
| H, CI of issue 13 | `signoff run` of signoff/weld_zero.toml, wz_opamp_core.toml and wz_opamp_out.toml in CI (`.ci/run`) on a clean clone of commit 4976d22, empty HOME; nominal and 8 fixed-seed mismatch samples for the cal rows, nominal elsewhere; the whole amplifier extracted | 2026-12-23 | the electrical table at tt, ss_cold, ff_hot (below, first); psrr, cmrr, ranges; the drawn output side |

Runs A to G are on the circuits before issue 13 (only the core drawn, the DAC's span a fraction
of VDD, Cc 15 pF and Rz 2 x 8 um); run H and the sections of issue 13 below are on today's.
Runs B to E are on the same circuits as run A: the commits between ecbd60a and them change
docs, tests and the benches' `wrdata` lines only. Run C's and run D's printed figures at tt,
ss_cold and ff_hot equal run A's to every printed digit (gain, UGB, PM, noise at 1 and 10 kHz,
THD, closed-loop gain; every figure of the trim and dac benches), and run B's equal the crossings
record in doc/design_notes.rst (commit 931f8fa).

## Block diagram

```
            VDD ──► wz_bias ──► VBP VBPC VBNC VBN (to the op-amp)
 INP ─┐                                  wz_opamp (two drawn leaves)      ┌──────► OUT (10k||20p)
 INM ─┤ wz_cal_sw ─ AINP/AINM ─► wz_opamp_core ─ FP/FM ─► wz_opamp_out ──┤
 VCM ─┤  (Rf/Ri=50, hv TGs)   │  (input quad, trim     (sinks, cascodes, └─► wz_comparator (OUT vs VCM,
      │                       │   and half-step pairs)  mirror, class A,        StrongARM, ↓VDDL)
      │         TRP/TRM HP/HM ┘                         Cc, Rz)                  │ CMP, RDY (decided)
      │                                                                          ▼
      └─► wz_fars_dac ◄── wz_upshift x8 ◄── wz_sar (SystemVerilog → sg13g2_stdcell) ◄─ CLK, RST_N
   (string from VCM)      (S, K[4:0], CAL, CMPCLK)         └─► DONE
```

In calibration (CAL = 1) the switches open INP and INM, tie AINP to VCM and close the amplifier
around Rf/Ri = 50, so OUT - VCM = 51 (Vos + trim). The comparator reads OUT against VCM at each
CLK strobe; the SAR, clocked by the comparator's decided signal RDY, sets one bit a period from
the reset code 100000 (32). The DAC's output Vd = (2n - 63) u drives the trim pair (input-referred
trim 0.0444 Vd); the half-step pair holds -u during the search and 0 after it, so the search
decides halfway between the levels it applies. After six decisions CAL falls, DONE rises and the
code holds until RST_N falls. Ports and the sign chain: doc/interfaces.rst.

## Pins

| pin | level | use |
|---|---|---|
| VDD, VSS | 3.0-3.6 V, 0 | analog supply (sg13_hv MOS) |
| VDDL | 1.08-1.32 V | logic supply (sg13g2_stdcell); in every bench VDDL is up before VDD |
| VCM | 1.4 V | common-mode reference and the trim DAC's reference: the DAC's string hangs from it, a DC current of about 11.8 uA out of the pin at tt, 3.3 V (11.1 to 12.6 uA over the three corners, the dac bench of CI's run in the Results; -1.1 uA per volt of VDD), in every mode; in CAL add at most (OUT - VCM)/(Rf + Ri), falling to zero as the search converges. Drive it from a reference that holds 1.4 V under that load, **with a source impedance of at most 1 kOhm at DC** (D35): the trim scales with V(VCM) (about 10 uV input-referred per mV at the end codes), and the pin's -1.1 uA per volt of VDD through a source of R Ohm adds about 0.011 R uV per volt of VDD at the end codes: 11 uV/V at 1 kOhm, which the psrr and cal benches include (both drive VCM through 1 kOhm with 1 nF), and 110 uV/V at 10 kOhm, which alone would miss the 80 dB psrr_dc row. No row was shown above 1 kOhm |
| INP, INM, OUT | | the op-amp; OUT drives 10 kOhm \|\| 20 pF |
| CLK | VDDL | 100 kHz calibration clock, 50 % duty |
| RST_N | VDDL | low = calibrate from the start (CAL = 1, code 32, DONE = 0, the comparator strobing) |
| DONE | VDDL | high once the code is final; the trim then holds until RST_N falls |

**The RST_N contract.** RST_N must stay low until VDD, VDDL and VCM are all within range, and for
t_rst = 10 us after that. The first decision is taken at the third comparator strobe after the
release (two-flop synchroniser on RDY), and DONE rises 76.0 us after the release at 100 kHz.
Released before VDD, the search waits for the comparator's first decision and starts once VDD is
up (cal bench at tt with VDD 150 us late: code 32, +0.120 mV, core schematic;
doc/design_notes.rst, D11). Released before VCM or the bias has settled, the code can be wrong
until RST_N falls again.

## Operating conditions

| quantity | range | corners simulated |
|---|---|---|
| VDD | 3.0 to 3.6 V | tt 3.3 V, ss_cold 3.0 V, ff_hot 3.6 V; crossings 3.0 and 3.6 V |
| VDDL | 1.08 to 1.32 V | tt 1.2 V, ss_cold 1.08 V, ff_hot 1.32 V; crossings 1.08 and 1.32 V |
| temperature | -40 to 125 C | tt 27 C, ss_cold -40 C, ff_hot 125 C |
| VCM | 1.4 V, fed through 1 kOhm with 1 nF in every bench | |
| load | 10 kOhm \|\| 20 pF to VSS | every bench |
| CLK | 100 kHz, 50 % duty, at VDDL | |

Corners: tt (tt MOS, 3.3 V, 27 C, VDDL 1.2 V); ss_cold (ss MOS, 3.0 V, -40 C, VDDL 1.08 V, rppd
and MIM wcs); ff_hot (ff MOS, 3.6 V, 125 C, VDDL 1.32 V, rppd and MIM bcs). Crossings (runs B, D and
E): ss_3v6_cold (ss, 3.6 V, -40 C, VDDL 1.08 V, wcs), ff_3v0_hot (ff, 3.0 V, 125 C, VDDL 1.32 V,
bcs), ss_cold_rbcs (ss, 3.0 V, -40 C, VDDL 1.08 V, rppd bcs against MIM wcs), ff_hot_rwcs (ff,
3.6 V, 125 C, VDDL 1.32 V, rppd wcs against MIM bcs).

## Electrical characteristics

### Run L: every row at the three corners (all leaves extracted, step 5a)

Made by doc/gen/results_table.py from run L's spec/values.csv (run M's gives the same table to the printed digit) ("schematic" in its "from" column written "all leaves extracted": only the SAR's stdcells are not extracted); the worst value at each corner over that corner's runs. Against run J, on the same circuits: function_tt and offset_after_trim up by at most 0.13 uV (the follower read before the comparator's reset edge), model_offset_3sigma 0.4161 / 0.4102 / 0.4253 mV against 0.4232 / 0.4172 / 0.426 (the comparator draws' narrower fine window, a5597b0), model_agreement within 0.2 uV, psrr_dc at ss_cold 82.4966 dB against 82.49 (its sweep now starts with the supplies up, 0b13cce), every other figure to the printed digit. The same table, with the drawn
leaves' own rows, is in the README. The stated input common-mode range is 0.4 to 1.8 V at VDD
3.0 V (input_range_high and cmrr_dc are judged against it; D41); the VCM pin's source impedance
is at most 1 kOhm (pin table, D35).

| row | limit | unit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| function_tt | <= 0.6 | mV | 0.1805 | - | - | all leaves extracted |
| function_corners | <= 100 | us | 76.01 | 76.01 | 76.01 | all leaves extracted |
| offset_after_trim | <= 0.6 | mV | 0.2093 | 0.2013 | 0.2208 | all leaves extracted |
| offset_before_trim | reported (stretch) | mV | -0.679 .. 0.854 | -0.641 .. 0.819 | -0.727 .. 0.88 | all leaves extracted |
| power | <= 7 | mW | 4.913 | - | - | all leaves extracted |
| trim_range | >= 10 | mV | 14.55 | 14.46 | 14.7 | all leaves extracted |
| trim_monotonic | >= 1 |  | 1 | 1 | 1 | all leaves extracted |
| dc_gain | >= 85 | dB | 114.7 | 114.5 | 111 | all leaves extracted |
| phase_margin | >= 55 | deg | 72.06 | 75.09 | 66.44 | all leaves extracted |
| ugb | >= 10 (stretch) | MHz | 14.58 | 12.46 | 16.31 | all leaves extracted |
| thd | <= -80 | dB | -117.9 | -117.7 | -111.7 | all leaves extracted |
| thd_stretch | <= -90 (stretch) | dB | -117.9 | -117.7 | -111.7 | all leaves extracted |
| noise | <= 25 | nV/rtHz | 15.58 | 13.5 | 18.56 | all leaves extracted |
| bias_startup | <= 10 | us | 0 | 0 | 0 | all leaves extracted |
| model_agreement | <= 0.2 | mV | 0.00059 | 0.00038 | 0.00074 | model, all leaves extracted |
| model_yield | reported (stretch) | % | 100 | 100 | 100 | model, all leaves extracted |
| model_dynamic_range | reported (stretch) | dB | 97.46 | 98.8 | 95.67 | model, all leaves extracted |
| logic_bench | <= 0 |  | 0 | - | - | model, all leaves extracted |
| logic_reset | <= 0 |  | 0 | - | - | model, all leaves extracted |
| flow_violations | <= 0 |  | 0 | - | - | model, all leaves extracted |
| flow_slack_slow | >= 0 | ns | 0.286 | - | - | model, all leaves extracted |
| flow_slack_fast | >= 0 | ns | 0.1201 | - | - | model, all leaves extracted |
| startup_current | >= 0.5 and <= 2 |  | 1 | 1 | 1 | all leaves extracted |
| code_apply_time | <= 100 | ns | 9.224 | 11.63 | 9.147 | all leaves extracted |
| trim_monotonic_tt | >= 1 |  | 1 | - | - | all leaves extracted |
| dac_monotonic | >= 1 |  | 1 | 1 | 1 | model, all leaves extracted |
| flow_netlist_equal | >= 1 |  | 1 | - | - | model, all leaves extracted |
| flow_gates_bench | <= 0 |  | 0 | - | - | model, all leaves extracted |
| flow_gates_reset | <= 0 |  | 0 | - | - | model, all leaves extracted |
| flow_electrical_slow | <= 0 |  | 0 | - | - | model, all leaves extracted |
| flow_electrical_fast | <= 0 |  | 0 | - | - | model, all leaves extracted |
| model_code | >= 0 and <= 0 |  | 0 | 0 | 0 | model, all leaves extracted |
| model_offset_3sigma | <= 0.6 | mV | 0.4161 | 0.4102 | 0.4253 | model, all leaves extracted |
| model_offset_3sigma_blocks | <= 0.6 | mV | 0.4161 | - | - | model, all leaves extracted |
| psrr_dc | >= 80 | dB | 85.12 | 82.5 | 80.89 | all leaves extracted |
| cmrr_dc | >= 90 | dB | 87.92 | 90.52 | 77.02 | all leaves extracted |
| cmrr_dc_14 | reported (stretch) | dB | 94.82 | 95.67 | 93.31 | all leaves extracted |
| cmrr_1k | reported (stretch) | dB | 94.79 | 95.63 | 93.28 | all leaves extracted |
| cmrr_dc_c32 | reported (stretch) | dB | 108.1 | 106.8 | 111.1 | all leaves extracted |
| cmrr_1k_c32 | reported (stretch) | dB | 107.1 | 106.1 | 109.5 | all leaves extracted |
| output_range_low | <= 0.4 | V | 0.03135 | 0.02936 | 0.0609 | all leaves extracted |
| output_range_high | >= 2.4 | V | 2.921 | 2.909 | 2.851 | all leaves extracted |
| input_range_low | reported (stretch) | V | 0.04 | 0.04 | 0.24 | all leaves extracted |
| input_range_high | >= 1.8 | V | 1.98 | 1.94 | 2.02 | all leaves extracted |
| input_range_high_c32 | reported (stretch) | V | 2.26 | 2.16 | 2.38 | all leaves extracted |
| short_current_source | reported (stretch) | mA | 0.8061 | 0.5644 | 1.237 | all leaves extracted |
| short_current_sink | reported (stretch) | mA | 40.29 | 46.04 | 32.72 | all leaves extracted |
### Run H: every row at the three corners (the whole amplifier extracted)

Made by doc/gen/results_table.py from run H's spec/values.csv: the worst value at each corner
over that corner's runs (the cal rows: nominal and 8 samples; elsewhere nominal). The rows of
the comparator and the DAC alone are schematic (their benches hold no op-amp); "configured"
rows are the logic's (RTL in Icarus, the routed SAR). Stretch and reported rows gate nothing.

| row | limit | unit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| function_tt | <= 0.6 | mV | 0.123 | - | - | amplifier extracted |
| function_corners | <= 100 | us | 76.01 | 76.01 | 76.01 | amplifier extracted |
| offset_after_trim | <= 0.6 | mV | 0.2117 | 0.2083 | 0.1972 | amplifier extracted |
| offset_before_trim | reported (stretch) | mV | 0.102 .. 0.587 | 0.123 .. 0.592 | 0.052 .. 0.611 | amplifier extracted |
| power | <= 7 | mW | 4.576 | - | - | amplifier extracted |
| trim_range | >= 10 | mV | 14.36 | 14.23 | 14.53 | amplifier extracted |
| trim_monotonic | >= 1 |  | 1 | 1 | 1 | amplifier extracted |
| dc_gain | >= 85 | dB | 109.4 | 109.1 | 106.2 | amplifier extracted |
| phase_margin | >= 55 | deg | 75.58 | 78.4 | 70.15 | amplifier extracted |
| ugb | >= 10 (stretch) | MHz | 14.82 | 12.71 | 16.54 | amplifier extracted |
| thd | <= -80 | dB | -118.1 | -118.6 | -111 | amplifier extracted |
| thd_stretch | <= -90 (stretch) | dB | -118.1 | -118.6 | -111 | amplifier extracted |
| noise | <= 25 | nV/rtHz | 15.39 | 13.3 | 18.35 | amplifier extracted |
| bias_startup | <= 10 | us | 0 | 0 | 0 | amplifier extracted |
| model_agreement | <= 0.2 | mV | 0.00056 | 0.00034 | 0.00069 | amplifier extracted |
| model_yield | reported (stretch) | % | 100 | 100 | 100 | amplifier extracted |
| model_dynamic_range | reported (stretch) | dB | 97.55 | 98.91 | 95.76 | amplifier extracted |
| logic_bench | <= 0 |  | 0 | - | - | RTL or routed SAR |
| logic_reset | <= 0 |  | 0 | - | - | RTL or routed SAR |
| flow_violations | <= 0 |  | 0 | - | - | RTL or routed SAR |
| flow_slack_slow | >= 0 | ns | 0.286 | - | - | RTL or routed SAR |
| flow_slack_fast | >= 0 | ns | 0.1201 | - | - | RTL or routed SAR |
| startup_current | >= 0.5 and <= 2 |  | 1 | 1 | 1 | amplifier extracted |
| comparator_offset | <= 5 (3-sigma) | mV | 3.417 (-3.242 .. +3.417 about the mean, 8 samples) | *samples at tt only* | *samples at tt only* | schematic (the comparator alone) |
| comparator_ready_order | >= 0.1 | ns | 0.3255 | 0.3971 | 0.301 | schematic (the block alone) |
| code_apply_time | <= 100 | ns | 6.974 | 8.452 | 6.985 | amplifier extracted |
| trim_monotonic_tt | >= 1 |  | 1 | - | - | amplifier extracted |
| dac_monotonic | >= 1 |  | 1 | 1 | 1 | schematic (the block alone) |
| flow_netlist_equal | >= 1 |  | 1 | - | - | RTL or routed SAR |
| flow_gates_bench | <= 0 |  | 0 | - | - | RTL or routed SAR |
| flow_gates_reset | <= 0 |  | 0 | - | - | RTL or routed SAR |
| flow_electrical_slow | <= 0 |  | 0 | - | - | RTL or routed SAR |
| flow_electrical_fast | <= 0 |  | 0 | - | - | RTL or routed SAR |
| model_code | >= 0 and <= 0 |  | 0 | 0 | 0 | amplifier extracted |
| model_offset_3sigma | <= 0.6 | mV | 0.4087 | 0.4076 | 0.4107 | amplifier extracted |
| model_offset_3sigma_blocks | <= 0.6 | mV | 0.4087 | - | - | amplifier extracted |
| psrr_dc | >= 80 | dB | 80.65 | 79.87 | 78.6 | amplifier extracted |
| cmrr_dc | >= 90 (stretch) | dB | 93.58 | 87.43 | 104.8 | amplifier extracted |
| cmrr_1k | reported (stretch) | dB | 93.55 | 87.42 | 104.5 | amplifier extracted |
| cmrr_dc_c32 | reported (stretch) | dB | 113.4 | 111.6 | 140.3 | amplifier extracted |
| cmrr_1k_c32 | reported (stretch) | dB | 111.4 | 110.2 | 116 | amplifier extracted |
| output_range_low | <= 0.4 | V | 0.04086 | 0.03191 | 0.07138 | amplifier extracted |
| output_range_high | >= 2.4 | V | 2.921 | 2.909 | 2.851 | amplifier extracted |
| input_range_low | reported (stretch) | V | 0.04 | 0.04 | 0.2 | amplifier extracted |
| input_range_high | reported (stretch) | V | 1.88 | 1.86 | 1.86 | amplifier extracted |
| input_range_high_c32 | reported (stretch) | V | 2.28 | 2.16 | 2.44 | amplifier extracted |
| short_current_source | reported (stretch) | mA | 0.8053 | 0.5639 | 1.235 | amplifier extracted |
| short_current_sink | reported (stretch) | mA | 40.29 | 46.04 | 32.72 | amplifier extracted |

### Runs A to E: the table before issue 13, with the crossings

The table below is on the circuits before issue 13 (core extracted, the DAC's span from VDD, the
old compensation); at tt, ss_cold and ff_hot run H above supersedes it. Its crossings' columns
(runs B and E) have not been run again on today's circuits.

Min and max are over the nominal runs and mismatch samples at tt, ss_cold and ff_hot and over
the four crossings where a run exists there; typ is tt, nominal. "where" names the corner (and
sample) of the min and the max. A: CI's run of ecbd60a; B: `make crossings`; C: the curves run;
D: `make dac-linearity`; E: `make datasheet-crossings` (cal, noise and thd at the four crossings,
nominal). Core extracted unless the source says schematic. Rows of the specification first;
**(stretch)** marks a stretch row, which gates nothing.

| parameter | condition | min | typ | max | unit | where: min / max | limit (row) | source, runs |
|---|---|---|---|---|---|---|---|---|
| offset before trim **(stretch, reported)** | V(AINM) - V(AINP) in CAL at the reset code | -0.224 | -0.105 | +0.567 | mV | ff_hot sample 6 / ff_hot sample 7 | reported (offset_before_trim) | A (27 runs: nominal and 8 samples at each corner); E, nominal at the crossings: -0.152 to -0.067 |
| offset after trim | follower after DONE, whole IP on transistors | -0.242 | +0.120 | +0.208 | mV | ff_hot sample 4 / ff_hot sample 5 | abs at most 0.6 (offset_after_trim, function_tt) | A (27 runs); E, nominal at the crossings: +0.087 to +0.143 |
| trim range | the smaller of t(63) - mid and mid - t(0) | 12.78 | 14.12 | 15.53 | mV | ss_cold / ff_hot | at least 10 (trim_range) | A, D (crossings 13.05 to 15.17) |
| trim step (LSB) | mean step (t(63) - t(0))/63 | 0.406 | 0.448 | 0.493 | mV | ss_cold / ff_hot | - | A, D (crossings 0.414 to 0.482) |
| trim step, single | smallest and largest of the 63 steps | 0.4054 | - | 0.4932 | mV | ss_cold / ff_hot | monotonic (trim_monotonic: met everywhere) | A, D |
| trim transconductance ratio | gm_trim / gm_in | 0.0441 | 0.0447 | 0.0455 | | ss_3v6_cold / ff_3v0_hot | 0.0444 nominal (doc/interfaces.rst) | A, D |
| open-loop DC gain | at 1 Hz, ac bench | 105.7 | 109.5 | 111.1 | dB | ff_hot_rwcs / ss_cold_rbcs | at least 85 (dc_gain) | A, B |
| phase margin | unity-gain follower, input switch in the loop | 71.2 | 77.9 | 81.8 | deg | ff_3v0_hot / ss_3v6_cold | at least 55 (phase_margin) | A, B |
| unity-gain bandwidth **(stretch)** | ac bench | 9.86 | 11.65 | 13.29 | MHz | ss_cold / ff_hot | at least 10 (ugb, stretch): missed at ss_cold | A, B |
| THD | gain -2, 2 Vpp at OUT about 1.4 V, 1 kHz, VDD 3.0 V, harmonics 2-9 | -118.9 | -117.7 | -110.2 | dB | ss_cold_rbcs / ff_hot and ff_3v0_hot | at most -80 (thd); at most -90 (thd_stretch, **stretch**) | A; E (at 3.0 V, as the row states, so ss_3v6_cold and ff_3v0_hot repeat ss_cold and ff_hot) |
| input noise density | 10 kHz, .noise | 13.07 | 15.42 | 18.63 | nV/rtHz | ss_cold_rbcs / ff_hot_rwcs | at most 25 (noise) | A, C; E |
| input noise density | 1 kHz, .noise | 35.6 | 42.5 | 52.3 | nV/rtHz | ss_3v6_cold / ff_3v0_hot | - | C, E |
| power, calibration idle | VDD and VDDL, after DONE | see below | 4.62 | see below | mW | | at most 7 at tt and 3.3 V (power) | A, E; each corner below |
| calibration time | DONE after RST_N's release, CLK 100 kHz | 76.006 | 76.007 | 76.009 | us | tt sample 4 / ss_cold sample 7 | at most 100 (function_corners) | A (27 runs); E (76.0065 to 76.0080 at the crossings) |
| slew rate | non-inverting gain 1.9, 0.76 V output step, 20-80 %, the smaller edge | 5.54 | 8.82 | 13.72 | V/us | ss_3v6_cold / ff_hot | - | B (step bench) |
| settling to 0.1 % | the same steps | 0.175 | 0.208 | 0.233 | us | ss_cold_rbcs / ss_3v6_cold | - | B (step bench) |
| overload recovery to 0.1 % | after the output sat at its floor | 0.42 | 0.57 | 0.92 | us | ff_3v0_hot / ss_3v6_cold | - | B (step bench) |
| bias start-up | bias current within 5 % after the supply ramp | 0 | 0 | 0 | us | | at most 10 (bias_startup) | A, B |
| comparator offset | 3-sigma of 8 fixed-seed samples at tt | - | 3.33 | - | mV | mean +0.09, -3.24 .. +3.42 | at most 5 (comparator_offset) | G, schematic (A: 3.30 at a 5 ns step) |
| comparator offset, input-referred | the above divided by 51 | - | 0.065 | - | mV | | budget 0.10 | G, schematic |
| code apply time | each code or DONE after its strobe's CLK edge | 6.90 | 6.94 | 8.48 | ns | ff_hot_rwcs / ss_cold_rbcs | at most 100 (code_apply_time) | A, E |
| DAC span REFT - REFB | dac bench | 286.7 | 315.8 | 344.2 | mV | ss_cold / ff_hot | scales with VDD | A, D (schematic) |
| DAC current | divider and string, from VDD | 15.2 | 18.2 | 21.6 | uA | ss_cold / ff_hot | at most 50 at 3.6 V (DAC's block figure) | A, B (schematic) |
| DAC settling | to 0.1 u after a code edge | 91.9 | 97.3 | 108.6 | ns | ff_hot / ff_3v0_hot | at most 110 (wz_fars_dac's figure) | A, B (schematic) |

Power at each corner (calibration idle, VDD and VDDL, A: nominal and 8 samples; E: nominal):

| corner | VDD, temp | power (mW) | runs |
|---|---|---|---|
| tt | 3.3 V, 27 C | 4.51 to 4.69 (nominal 4.62) | A, 9 |
| ss_cold | 3.0 V, -40 C | 2.85 to 2.97 (nominal 2.92) | A, 9 |
| ff_hot | 3.6 V, 125 C | 7.61 to 7.88 (nominal 7.77) | A, 9 |
| ss_3v6_cold | 3.6 V, -40 C | 3.58 | E, 1 |
| ff_3v0_hot | 3.0 V, 125 C | 6.39 | E, 1 |
| ss_cold_rbcs | 3.0 V, -40 C, rppd bcs | 3.89 | E, 1 |
| ff_hot_rwcs | 3.6 V, 125 C, rppd wcs | 5.86 | E, 1 |

The power row (at most 7 mW) is stated at tt and 3.3 V, where it is met with 4.69 mW at most;
at ff_hot (3.6 V, 125 C) the IP draws 7.61 to 7.88 mW, over 7 mW: the constant-gm bias's
currents roughly double at 125 C, and the supply is 9 % higher.

## Curves

### Open-loop gain and phase

![open-loop gain and phase](img/ac_openloop.png)

The loop gain T = -V(OUT)/V(INM pin) of the ac bench: unity-gain follower with the input switch
in normal mode inside the loop, broken for AC only by a series source between OUT and the INM
pin; the DAC at code 32 on the trim and half-step gates. Run C, tt / ss_cold / ff_hot, core
extracted. The phase margin is 180 deg plus the phase at the 0 dB crossing (the dashed line is
-125 deg, a 55 deg margin).

### Input noise density

![input noise density](img/noise_density.png)

`inoise_spectrum` of the noise bench (.noise from OUT to the input source: the follower with the
input switches in the signal path and the DAC on the trim gates; the bench's own source
resistors noiseless), run C, tt / ss_cold / ff_hot, core extracted. The row reads it at
10 kHz. Below a few kHz it is flicker noise of the hv devices.

### THD spectrum

![THD spectrum](img/thd_spectrum.png)

OUT of the thd bench (inverting gain -2.000 with rppd Ri and Rf, the source's impedance counted,
2 Vpp at OUT about 1.4 V, 1 kHz, VDD 3.0 V), run C, tt / ss_cold / ff_hot, core extracted. The
spectrum is an FFT in doc/gen/datasheet_data.py of the bench's linearized record: 4 whole periods
from 2 ms, 8000 points of 0.5 us, rectangular window (coherent: the fundamental and its
harmonics fall on bins of 250 Hz), amplitudes relative to the 1 kHz line. THD is harmonics 2 to
9, as the bench: the FFT gives -117.67 / -117.83 / -110.24 dB, the bench's own DFT -117.675 /
-117.834 / -110.243 dB. The simulator's floor (a linear RC through the same DFT reads -241 dB) is
in doc/design_notes.rst. The bench has recorded 2 periods from 1 ms since commit b560d3e (bins of
500 Hz; the same THD within 0.002 dB on run K's circuits, doc/design_notes.rst "CI cost after run
K"); the plot above is run C's 4-period record.

### Trim transfer over the 64 codes

![trim transfer](img/trim_transfer.png)

The input-referred trim t(n) = V(OUT) - V(INP) of the trim bench (the op-amp as a follower, the
code through kit stdcells on VDDL, the up-shifters and the DAC, CAL = 0), code n held 1 us and read
over its last 0.2 us; the lower panel is its endpoint-fit INL. Run D, the three corners (solid)
and the four crossings (dashed), core extracted. t(n) includes the op-amp's own systematic offset
(trim.mid_mv, -0.08 to -0.13 mV at the corners); mismatch is not in this bench.

### The power-up calibration

![power-up calibration at tt](img/cal_tt.png)

The cal bench at tt, nominal (no mismatch): the whole IP on transistors, powered from zero, RST_N
released 10 us after the supplies and VCM are within range. OUT - VCM (51 times the residual
offset plus trim during CAL), the code decoded from S and K[4:0], CMP and CAL, RST_N and DONE.
Run A (CI on ecbd60a), core extracted: DONE 76.0 us after the release, code 32, +0.120 mV after
trim. The plot is doc/gen/calwave.py's, called from doc/gen/datasheet_plots.py.

### Offset before and after trim

![offset before and after trim](img/offset_trim.png)

At tt: the model's 2000 draws (histograms; run G, the model bench in CI) and the whole circuit's
nominal run and 8 fixed-seed mismatch samples (red lines; run A's cal bench, core extracted),
before trim (left: the op-amp's own input difference at the reset code; the model draws it from
the nominal untrimmed offset and the spread of its 24 op-amp draws) and after trim (right). Made
by doc/gen/model_hist.py (`make model-hist MODEL_RUNS=... CAL_RUNS=...`), which names the runs in
the plot.

The transistor samples alone (run A, core extracted, 8 fixed-seed mismatch samples and the
nominal run at each corner): before trim -0.224 to +0.567 mV, after trim -0.242 to +0.208 mV. The
model's draws at tt: before trim sigma 0.46 mV about -0.10 mV (24 op-amp draws: wider than the
whole circuit's 8 samples, 0.26 mV, within what the counts allow; doc/design_notes.rst), after
trim within +/-0.27 mV (sigma 0.131 mV), yield 100 %.

### The drawn core

![wz_opamp_core](img/wz_opamp_core.png)

wz_opamp_core as drawn by layout/wz_opamp_core.py (`make layout`, build/gds/wz_opamp_core.gds),
pictured by layout/plot_layout.py: outline 316 x 210 um on the assembly grid (65,874 um^2 as
signoff counts it), zero DRC errors (the kit's main and extra KLayout rules), LVS match, 11 ports
(signoff/wz_opamp_core.toml, in run L's CI job). Bottom to top: the two degeneration strings of
rppd, the trim and half-step devices, the input quad A1 B1 B2 A2 (common centroid) between
dummies, the five tails in one VDD well, then the main tail's loop (D34, cmrr_dc): its PMOS row
(the input-device copy MIR in its own well, MREF MPD MPE and the tail's replica MR) and its NMOS
row (MD1 MD2 MNR MNS). The port tracks run from x = 0 on the grid of doc/interfaces.rst.

### The drawn output side

![wz_opamp_out](img/wz_opamp_out.png)

wz_opamp_out as drawn by layout/wz_opamp_out.py (`make layout`, build/gds/wz_opamp_out.gds),
pictured by layout/plot_layout.py: 202.9 x 198.0 um (40,178 um^2), zero DRC errors (the kit's
main and extra KLayout rules), LVS match (13 devices, 9 ports), 1,686 fF of extracted wiring
capacitance (signoff/wz_opamp_out.toml, in run H's CI job). Bottom to top: the folding sinks
interdigitated ABBAABBA between dummies, the NMOS cascodes mirrored about the axis with the
output device at the right, the mirror's sources ABBA between dummies flanked by the PMOS
cascodes, the PMOS load in two pieces; at the right Cc as two 66 x 66 um MIM plates (bottom plate
on OUT, where its 90 fF to the substrate is under 0.5 % of the 20 pF load) and Rz in rppd under
them. The interdigitation keeps the sinks' share of the offset (about 0.2 mV input-referred)
free of gradients.

## Trim against supply, VCM and temperature; supply rejection and drift

Runs S (branch i13-span, the circuit of commit ffaa630): `signoff sim signoff/weld_zero.toml
BENCH --corner C --samples 0` for BENCH psrr, drift, dac and trim at tt, ss_cold and ff_hot,
nominal (no mismatch); psrr at tt from the same circuit in commit d12b57d; drift with the deck of
commit 28e42a1. Core
extracted; the DAC, up-shifters, bias and switches schematic. These figures replace the rows
"DAC span" and "DAC current" of the table above (run A, the old divider off VDD). The span now
hangs from VCM (wz_fars_dac: RT from VCM to REFT, the string, RB to VSS), with two deliberate
terms that cancel the op-amp's own trim ratio Gm_trim/gm_in: RX from VDD to REFT (+1.65 % of
span per volt against the ratio's -1.4..-1.9 %/V) and the rppd heads' share in the string's
units (-79 ppm/K against the ratio's +80 ppm/K).

The DAC (bench/dac.sp, schematic):

| figure | tt | ss_cold | ff_hot | what it shows |
|---|---|---|---|---|
| span REFT - REFB (mV) | 321.3 | 319.3 | 322.5 | the span no longer follows VDD (286.7 / 315.8 / 344.2 mV before) |
| taps' centre (V) | 0.975 | 0.971 | 0.980 | the trim and half-step pairs' gates sit lower, which only widens their tails' headroom |
| current out of VCM / from VDD (uA) | 11.8 / 2.5 | 11.1 / 2.0 | 12.6 / 3.1 | the VCM pin carries DC current (pin table); the old divider drew 15-22 uA from VDD |
| settling to 0.1 u after a full-scale step (ns) | 112.5 | 126.0 | 103.2 | far inside a decision's 10 us (93-109 ns before) |
| monotonic, half-step in CAL (u) | 1, -1.000 | 1, -1.000 | 1, -1.000 | the decode and the half-step pair are unchanged |

The trim's sensitivity (bench/psrr.sp: the follower's offset vos(n) = V(OUT) - V(INP) at codes
0, 31, 32 and 63 from one DC sweep that walks the supplies; trim(n) = vos(n) - (vos(31) +
vos(32))/2; bench/drift.sp: the same over temperature):

| figure | tt | ss_cold | ff_hot | budget | what it shows |
|---|---|---|---|---|---|
| trim at code 0 / 63 against VDD, 3.0 to 3.6 V (uV/V) | -14 / +13 | +16 / -18 | -50 / +50 | 100 | the full trim (about 14 mV) moves under 0.4 % per volt: a code taken at power-up at 3.0 V still holds at 3.6 V (4.3 mV/V, 30 %/V, with the divider off VDD) |
| trim at code 0 / 63 over -40..125 C, max - min (uV; drift bench, runs S) | 8.4 / 8.8 | 12.1 / 11.6 | 20.4 / 21.2 | 170 | the trim itself added at most 0.13 uV/C at full scale in runs S (194 uV before the heads' TC was used); on main's circuits of 19ed300 it is 54 to 109 uV (the drift table below) |
| vos against VCM, code 0 / 32 / 63 (uV per mV) | -9.7 / +0.15 / +9.7 | -9.6 / +0.15 / +9.6 | -9.8 / +0.16 / +9.8 | - | the trim scales with V(VCM): a 1 % drift of the reference after power-up moves a full trim by 0.14 mV |
| trim range (mV) | 14.36 | 14.23 | 14.53 | at least 10 | the range is now nearly the same at every corner (12.78 to 15.53 before) |

Supply rejection of the trimmed follower, input-referred (bench/psrr.sp; DC from operating
points at both ends of each supply's range, so it holds the trim's own shift; AC 1 V on one
supply at a time at the corner's supplies):

| figure (dB) | tt | ss_cold | ff_hot | row | what it shows |
|---|---|---|---|---|---|
| PSRR DC from VDD, code 0 / 32 / 63 | 80.6 / 82.1 / 83.7 | 83.8 / 81.8 / 80.1 | 78.6 / 83.6 / 95.1 | - | the op-amp's own offset moves 66 to 81 uV/V with VDD (code 32); the trim's residual adds to it at one end code and takes from it at the other |
| PSRR DC, worst code and supply (psrr_dc_db) | 80.64 | 80.12 | **78.61** | at least 80 (psrr_dc): **missed at ff_hot** | at ff_hot, code 0, the trim's residual (-50 uV/V) and the op-amp's own (about -66 uV/V) add up |
| PSRR DC from VDDL, every code | > 160 | > 160 | > 160 | - | VDDL reaches the analog side only through the up-shifters' rails: no change above the bench's 1 nV floor |
| PSRR 1 kHz, worst / code 32 | 80.3 / 82.9 | 81.8 / 83.7 | 81.1 / 81.8 | - | below the dominant pole the rejection is the DC one |
| PSRR 100 kHz, worst / code 32 | 74.2 / 80.4 | 71.2 / 79.9 | 77.3 / 80.5 | - | the end codes lose 3 to 9 dB against code 32 at 100 kHz, where the trim path's supply coupling no longer cancels as at DC (not traced further here) |

Offset drift after a trim taken at the corner's temperature (bench/drift.sp of commit b919753 on
main's circuits of 19ed300, all seven leaves extracted, capacitance only; `make drift`, that is
`signoff sim bench/crossings.toml drift --corner tt,ss_cold,ff_hot --samples 0 -j 2`: six
decisions by the SAR's rule over DC operating points in CAL, then the code held in the follower
over -40..125 C in six steps; no comparator; every point a true DC solution, no transient
fallback, 37 points checked on their loop at each corner, none off):

| figure | tt | ss_cold | ff_hot | what it shows |
|---|---|---|---|---|
| code found | 32 | 32 | 32 | the same code as the whole circuit's calibration (cal bench, tt: code 32) |
| vos at the corner's temperature / at -40 C / at 125 C (mV) | +0.180 / +0.180 / +0.180 | +0.192 / +0.192 / +0.191 | +0.167 / +0.158 / +0.167 | the nominal part holds its trimmed offset within 10 uV over the whole range |
| drift at the found code (uV/C) | 0.006 | 0.009 | 0.059 | without mismatch the design's own drift is at the simulator's resolution (a few uV over 165 C, see below) |
| drift of the untrimmed offset, (vos(31) + vos(32))/2 (uV/C) | 0.010 | 0.004 | 0.063 | the same as the trimmed part's: the trim neither adds nor removes drift |
| trim at code 0 / 63 over -40..125 C, max - min (uV) | 97 / 97 | 109 / 109 | 54 / 77 | the full trim (14.6 mV) moves 0.4 to 0.7 %, inside D30's 170 uV; 8 to 21 uV in runs S (28e42a1); the schematic at tt gives 95 / 95 uV, so the drawing is not the cause |
| drift at code 0 / 63 (uV/C) | 0.59 / 0.58 | 0.66 / 0.66 | 0.38 / 0.41 | a full trim adds at most 0.7 uV/C |

The drift with mismatch (`make drift-samples`: the same bench, 8 fixed-seed samples at tt, the
same commit and leaves) and with a large untrimmed offset (`make drift-offset`: the two test
cases of tests/cases/, one input device 17 % wider or narrower, on the schematic because the
patch is the schematic's; tt):

| figure | 8 samples: mean / sd / min / max | +8 mV case | -8 mV case | what it shows |
|---|---|---|---|---|
| code found | 30 to 34 | 15 | 48 | |
| untrimmed offset at -40 C (mV) | -0.94 to +0.76 | +5.81 | -5.91 | |
| drift after trim (uV/C) | 0.22 / 0.17 / 0.05 / 0.58 | 28.5 | 28.5 | the drift that the chopped version must remove |
| drift of the untrimmed offset (uV/C) | 0.22 / 0.17 / 0.05 / 0.59 | 28.2 | 28.1 | each sample's trimmed drift is its untrimmed offset's within 0.015 uV/C, and the cases' within 0.31 uV/C: the trim cancels the offset at one temperature and none of its drift |
| trim at code 0 / 63 over -40..125 C (uV, mean) | 72 / 76 | 96 / 92 | 92 / 96 | mismatch does not move the trim's own temperature slope |

The drift of the two test cases follows their construction. A width step on one input device
makes an offset that scales with the pair's overdrive, so it drifts strongly (8 mV that moves
4.6 mV over 165 C). A threshold mismatch of the same size would drift much less. This record does
not separate the two. Resolution: the -40 C points at codes 0 and 63 moved by 3.4 uV at tt, and
code 0 by 30 uV at ff_hot, when reached by another route (commit 38133fc, a sweep of the code
lines) on the same circuit. That is inside Newton's tolerance at reltol 1e-4 on a 1.4 V node, so
figures under about 0.06 uV/C (10 uV over 165 C) are at the simulator's resolution.

## DAC linearity

Run D (`make dac-linearity`, 2026-12-23, 17.9 minutes at two runs at a time): the 64 levels
of the trim bench (t(n), input-referred, as the trim pair applies them in the op-amp) and of the
dac bench (Vd(n) = V(OUTP) - V(OUTM) of wz_fars_dac with its up-shifters, operating points), at
the three corners and the four crossings, nominal (no mismatch). INL and DNL are endpoint-fit, in
LSB of each reading (doc/gen/dac_linearity.py; the table is build/signoff/dac_linearity.rst, every
code in build/signoff/dac_linearity.csv). The trim reading is core extracted; the dac reading is
schematic (the DAC alone).

| corner | trim LSB (mV) | trim max abs INL (LSB) | trim DNL (LSB) | DAC step 2u (mV) | DAC max abs INL (LSB) | DAC DNL (LSB) | monotonic |
|---|---|---|---|---|---|---|---|
| tt | 0.4483 | 0.0029 | -0.0007 .. +0.0002 | 10.025 | < 0.00001 | -0.00000 .. +0.00000 | both |
| ss_cold | 0.4058 | 0.0045 | -0.0011 .. +0.0004 | 9.101 | < 0.00001 | -0.00000 .. +0.00000 | both |
| ff_hot | 0.4931 | 0.0016 | -0.0005 .. +0.0002 | 10.928 | 0.00005 | -0.00006 .. +0.00001 | both |
| ss_3v6_cold | 0.4815 | 0.0072 | -0.0014 .. +0.0005 | 10.922 | < 0.00001 | -0.00000 .. +0.00000 | both |
| ff_3v0_hot | 0.4143 | 0.0011 | -0.0006 .. +0.0004 | 9.107 | 0.00005 | -0.00007 .. +0.00001 | both |
| ss_cold_rbcs | 0.4184 | 0.0030 | -0.0009 .. +0.0003 | 9.212 | < 0.00001 | -0.00000 .. +0.00000 | both |
| ff_hot_rwcs | 0.4780 | 0.0022 | -0.0006 .. +0.0002 | 10.819 | 0.00006 | -0.00006 .. +0.00001 | both |

Every reading is monotonic and rising at every corner and crossing; nothing missed. Worst: the
trim's INL 0.0072 LSB and DNL -0.0014 LSB at ss_3v6_cold; the DAC's INL 0.00006 LSB at
ff_hot_rwcs (the hot corners' TG leakage). The trim's INL is a smooth S over the codes (plot
above) with a small alternation between even and odd codes, where the DAC's upper and lower taps
take turns to move: the residual non-linearity of the degenerated trim pair over the DAC's span.
The largest single step anywhere is 0.4932 mV (ff_hot), so the half-step search leaves at most
0.247 mV from the step alone. These are nominal figures: the mismatch of the string's rppd units,
the trees and the trim pair is not in this record (the trim and dac benches have no mismatch row,
so `--samples` draws none), nor in the model, which reads the 64 nominal levels of the trim
bench's circuit at each corner (doc/design_notes.rst, "Model of errors and noise").

## The model of errors and noise

Run G: the `model` bench of `signoff run signoff/weld_zero.toml` in CI on a clean clone of
8a1f4bf (2026-12-23; the run before it, of b14540b, gave the same figures). At each corner the bench reads from block runs: the untrimmed offset and
the 64 levels as the trim pair applies them (DC states of the op-amp with the real DAC), the
half-step, the open-loop gain (the CAL gain 51 A / (A + 51)), the comparator's nominal offset and
the spread of 16 fixed-seed copies (seed 12), the op-amp's spread over 24 copies (seed 11), the
noise at the comparator's decision (.noise of the CAL loop, 10 Hz to 100 MHz: an estimate), and
the static transfer at gain -2 with its output noise (10 Hz to 20 kHz). It runs the SAR's search
on them and compares with one whole calibration on transistors at the same corner.

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| final code, model / transistors | 32 / 32 | 32 / 32 | 32 / 32 | model_code: difference 0 |
| post-trim offset, model / transistors (mV) | +0.1198 / +0.1197 | +0.1255 / +0.1254 | +0.1151 / +0.1151 | model_agreement: at most 0.2 (signed) |
| error (mV) | 0.00006 | 0.00012 | 0.00005 | |
| post-trim offset over 2000 draws, mean / sigma / largest (mV) | +0.001 / 0.131 / 0.274 | -0.001 / 0.119 / 0.266 | -0.000 / 0.145 / 0.323 | |
| \|mean\| + 3 sigma of the 2000 draws (mV) | 0.394 | 0.358 | 0.435 | model_offset_3sigma: at most 0.6 |
| yield within 0.6 mV (%) | 100 | 100 | 100 | model_yield (stretch, reported) |
| output dynamic range (dB), 10 Hz to 20 kHz | 97.6 | 98.9 | 95.8 | model_dynamic_range (stretch, reported) |
| largest output within -80 dB THD (V peak, static transfer) | 1.380 | 1.380 | 1.360 | |
| output noise, 10 Hz to 20 kHz (uV rms) | 12.9 | 11.0 | 15.6 | |
| op-amp offset sigma, 24 draws (mV) | 0.464 | 0.443 | 0.485 | |
| comparator offset sigma, 16 draws (mV; the cmp bench's 8 samples at tt: 1.10) | 1.18 | 1.20 | 1.09 | |
| noise at the decision, at OUT / input-referred (uV rms) | 542 / 10.6 | 451 / 8.8 | 673 / 13.2 | |

The table above is run G's, on the circuits before issue 13. Run L (all leaves extracted, the
model bench of commit 42d737a) at tt / ss_cold / ff_hot: final code 32 / 32 / 32 from both the
model and the transistors; post-trim offset, model / transistors, +0.1799 / +0.1805, +0.1915 /
+0.1919 and +0.1669 / +0.1676 mV (model_agreement 0.00059 / 0.00038 / 0.00074 mV); over the 2000
draws mean +0.0035 / +0.0012 / +0.0053 mV, sigma 0.1375 / 0.1363 / 0.1400 mV, |mean| + 3 sigma
0.4161 / 0.4102 / 0.4253 mV, yield 100 %; op-amp offset sigma over 24 draws 0.359 / 0.347 /
0.371 mV; comparator offset sigma over 16 draws 1.084 / 1.081 / 1.138 mV (each copy's trip read
on a fine ramp of 0.62 mV steps, so to about +/-0.3 mV; referred to the input through the CAL
gain of 50.6 that is about 6 uV); noise at the decision 577 / 479 / 717 uV rms at OUT, 11.4 /
9.5 / 14.2 uV input-referred; output dynamic range 97.46 / 98.80 / 95.67 dB.

Outside CI (doc/design_notes.rst, "Model of errors and noise"): against the two large-offset
calibrations of `make cal-offset` (schematic, tt), `make model-offset` gives code 14 and
-0.1697 mV for +7.56 mV untrimmed (transistors: 14, -0.168 mV) and code 49 and -0.0368 mV for
-7.77 mV (transistors: 49, -0.038 mV); an ideal DAC would have ended the first at code 15.

## The SAR logic through the kit's stock OpenROAD flow

`make flow` (flow/flow_bench.sh, the `flow` bench of signoff/weld_zero.toml, run once with no
analog corner) takes rtl/wz_sar.sv through the kit's stock OpenROAD flow with flow/config.mk and
flow/wz_sar.sdc (CLK at 100 kHz, RDY a clock of the same period that rises after CLK, 5 % derate
early and late) to a routed GDS, then times it with OpenSTA on the routed design and the flow's
parasitics, one Liberty corner loaded at a time. Run F: `signoff sim signoff/weld_zero.toml flow`
on commit ac0169e, 2026-12-23 (run G's flow bench gave the same violations and slacks):

| figure | value | row |
|---|---|---|
| violations (routing DRC, antenna nets, the kit's KLayout DRC without the chip-level density rules) | 0 | flow_violations, at most 0 |
| worst setup or hold slack, slow (1.08 V, 125 C) | 0.286 ns (setup 1.633 ns) | flow_slack_slow, at least 0 |
| worst setup or hold slack, fast (1.32 V, -40 C) | 0.120 ns (setup 0.821 ns) | flow_slack_fast, at least 0 |
| slew, capacitance and fanout violations, slow / fast | 0 / 0 | flow_electrical_slow / _fast |
| routed netlist proven the same logic as the simulated one (yosys) | 1 | flow_netlist_equal |
| the SAR's logic bench and reset test on the routed netlist (Icarus) | 0 failures, 0 unknowns | flow_gates_bench, flow_gates_reset |
| cells, area | 78 cells, 1,393 um^2 on a 100 x 100 um die | - |

The whole-circuit benches simulate build/sar/wz_sar.sp, made from the synthesised netlist of
rtl/synth_sar.sh; the flow's routed netlist (with its clock buffers and resized cells) is
proven the same logic by flow/flow_equiv.sh in every flow run.

## Changes from the published design

The published design (Morimoto et al., Japanese Journal of Applied Physics 51, 02BE10 (2012),
and the final research report of the KAKENHI project "Study on automatic operating margin
maximization for analog VLSI circuits with endurance for device variation and aging", Kyushu
Institute of Technology, 2009-2011): a closed-loop offset amplifier (Rf/Ri) read by a
comparator, a successive-approximation search and a 6-bit FARS-DAC whose output pair biases an
auxiliary input pair, in 0.35 um CMOS; offset after calibration at most 1.5 mV, measured. The
technique is kept whole. What weld-zero changes, and why (D numbers: doc/design_review.rst):

| change | why |
|---|---|
| Process: IHP SG13G2, sg13_hv MOS at 3.0-3.6 V for every analog block, rppd string and resistors, MIM capacitors; the SAR on the kit's 1.2 V stdcells | the product's kit and supply; thick-oxide MOS for 3.3 V |
| Half-step pair and half-step search (D1): a second degenerated pair, a copy of the trim pair, whose gates see taps T32/T33 (-u) during CAL and T33/T33 after it | a sign-only search brackets zero between two levels and keeps one, leaving up to a whole LSB; with the half step the search decides halfway between the levels it then applies, so the residue is half an LSB (0.22 mV at tt). At the reset code the -u cancels the code's +u, so the offset read there is the untrimmed one (D5) |
| Degenerated trim pair (D8): the auxiliary pair is source-degenerated with rppd (gm Rs >= 10), its gm set against the constant-gm bias by a resistor ratio; trim = 0.0444 Vd | an undegenerated pair saturates within about +/-70 mV of Vd and its gm moves with the corner; the ratio is flat within 0.2 % over the DAC span and 0.0441 to 0.0455 over the corners and crossings, and the DAC's span scales with VDD, so the range holds at every corner (12.8 mV at ss_cold against the 10 mV row) |
| Up-shifted code (D10): the SAR runs at VDDL (1.08-1.32 V) and each of its lines (S, K[4:0], CAL, CMPCLK) reaches the 3.3 V DAC tree through its own wz_upshift; K_i = b_i XNOR b5 is made in the logic | the DAC's transmission gates and the hv switches need full VDD levels; every bench drives these lines from sources at the corner's VDDL through kit stdcells, so the crossing of the lowest VDDL with the highest VDD is covered |
| The comparator's input isolation: each input gate of the StrongARM sits on its own 2 pF MIM behind about 20 kOhm of rppd (tau 40 ns) | at each strobe the tail's fall kicked both gates through Cgs; OUT (20 pF) moved about 50 times more than VCM (1 nF), a 7 mV differential kick during the decision and a systematic offset. Now both inputs take the same charge on the same capacitance (nominal offset -0.08 to -0.20 mV) |
| The comparator's SR latch behind inverters, and an input pair of 96 um^2 a device (D6) | a latch straight on the StrongARM's outputs loaded them unequally (more than 10 mV of hysteresis, now 0.19 mV); the pair's size holds the 3-sigma offset at 3.3 mV (5 mV aim), 0.065 mV at the input after dividing by 51 |
| RDY-clocked SAR (D16): the comparator raises RDY once its latch holds the strobe's decision; the SAR's flops, synchroniser included, clock on RDY through 4 kit delay cells | a delay of CLK that must outlast a decision on another supply cannot track it; now each code moves 6.9-8.5 ns after its strobe and stands nearly the whole 10 us period (D7), a strobe without a decision makes the search wait, and the whole circuit has 1,138 MOS (was 1,352) |
| Reset: a two-flop synchroniser; the comparator strobes during reset and the first decision is the third strobe after the release; the RST_N contract (D3, D11) | an asynchronous release could take a stale first decision; released before VDD the search now waits instead of running to code 0 |
| Rf/Ri = 50 on rppd with hv transmission gates whose current-carrying switches are at most 1 % of Ri; the network is cut at both ends in normal mode (D5) | the calibration gain of 51 within 1 %; in normal mode the network loads neither OUT nor VCM |
| A PMOS-input folded cascode, class-A output, Miller compensation with a nulling resistor; the input switch counted inside the loop (D13) and the folding sinks left at 9 bias units (D19) | the specification's first stage for input range; phase margin shown with the shipped switch; the sinks' overload recovers within 0.42-0.92 us, well inside the 10 us a code stands |
| The offset before trim is read at the op-amp's own pins in CAL at the reset code (D5) | no Rf/Ri or switch ratio enters the reported figure |

The published 1.5 mV is a measurement of silicon; weld-zero's 0.242 mV (worst of 27 runs, run A)
is a simulation with fixed-seed mismatch samples, not a comparable figure.

## Supply and common-mode rejection after D34 (run L, all leaves extracted; run J's and run M's figures to the printed digit)

The DC sensitivity record (``make sens``, schematic, doc/design_notes.rst "D34: the terms") found
two terms: the op-amp's own, from the NMOS cascode on the mirror's diode side whose VDS follows
VDD, and the trim's, from the bias core's current, which follows VDD and sets gm_in. The cascodes
at L 2 um halved the first; the main tail at L 8 um halved the trim's common-mode slope at 1.4 V
(attempt 1); the main tail held by a local loop (attempt 2: a replica of the tail beside a copy of
an input device on AINP, its current held at one bias unit) keeps the tail's current flat from
0.4 to 1.8 V (194.150 to 194.154 uA at tt), which cleared the top of the range. At 0.4 V the
input devices themselves limit it: at ff_hot they have 0.45 V from source to drain and their gm
moves with it (doc/design_notes.rst "cmrr_dc at the range ends").

| figure (worst of codes 0, 32, 63) | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| psrr_dc (dB) | 85.1 | 82.5 | 80.9 | at least 80 (aim 90): met |
| cmrr_dc at 1.4 V (dB) | 94.8 | 95.7 | 93.3 | reported beside the row |
| cmrr_dc at 1.8 V (dB) | 97.9 | 94.6 | 95.8 | part of the row: met |
| cmrr_dc at 0.4 V (dB) | 87.9 | 90.5 | 77.0 | part of the row: missed (pending, three attempts) |
| cmrr_dc at code 32 (dB) | 108.1 | 106.8 | 111.1 | reported |
| input_range_high at 3.0 V (V) | 1.98 | 1.94 | 2.02 | at least 1.8: met |

What it shows: the amplifier's own rejection at code 32 is above 106 dB; what limits a trimmed
part is the trim's share, which is divided by the input pair's gm. With the tail held by its loop
the top of the range is clear; at the bottom, at ff_hot, the input devices' own VSD moves their
gm. A cascode bias that lowers the folding node at hot only, and a bias whose current follows
neither VDD nor the input (its cascodes cut the bias's VDD slope from 2.6 to 0.38 %/V on a
scratch copy; the lever for the 90 dB PSRR aim) are the levers left.

## Common-mode rejection, input and output ranges, output current (issue 13)

Runs of the helper branch i13-op, on the circuits of 22c9440 (the DAC's span still divides VDD,
D30; the op-amp core extracted, every other block schematic: "core extracted"), nominal, at codes
0, 32 and 63 in one deck each (alterparam and reset; the code from kit stdcells through the
up-shifters into the real DAC). Not yet from a clean-clone CI run.

**CMRR** (bench/cmrr.sp as of commit 50bbf6b; `signoff sim signoff/weld_zero.toml cmrr --corner C
--samples 0`, each corner at its own VDD; 0.1 to 0.5 minutes a corner). Both inputs move by the same 1 V AC source
while the loop holds OUT, so V(OUT) is the input-referred common-mode error and CMRR = |vc/V(OUT)|;
DC is the 1 Hz point of the small-signal loop.

| corner | DC, code 0 | DC, code 32 | DC, code 63 | 1 kHz, code 0 | 1 kHz, code 32 | 1 kHz, code 63 | worst DC / 1 kHz |
|---|---|---|---|---|---|---|---|
| tt (3.3 V, 27 C) | 93.7 | 113.5 | 95.7 | 93.7 | 111.5 | 95.7 | 93.7 / 93.7 dB |
| ss_cold (3.0 V, -40 C) | 88.3 | 111.4 | 89.6 | 88.3 | 110.1 | 89.6 | 88.3 / 88.3 dB |
| ff_hot (3.6 V, 125 C) | 105.3 | 135.3 | 104.2 | 104.9 | 116.0 | 104.0 | 104.2 / 104.0 dB |

At the trim's centre the amplifier rejects the common mode by 111 to 135 dB; at the end codes the
trim pair's own common-mode sensitivity sets it, 88.3 dB at ss_cold, under the architecture's
90 dB budget (the stretch row cmrr_dc): the part of the trim that D30 also traces to the supply.

**Ranges and output current** (bench/range.sp as of commit 28faf2c; `signoff sim
signoff/weld_zero.toml range --corner C --at vdd=3.0 --samples 0`, each corner at VDD 3.0 V as the
rows state, D33; 1.0 minute at ff_hot, 1.3 at ss_cold, 5.4 at tt, where each segment's start needs
gmin stepping).
Input common-mode range: the follower's input over which its offset stays within 0.1 mV of its
value at 1.4 V (half a trim step). Output range: gain -1 into 10 kOhm (inputs held at 1.4 V), the
OUT values over which the amplifier's own input error stays within 0.1 mV of its value at
OUT = 1.4 V. Short-circuit current: OUT driven to one rail while shorted (1 Ohm) to the other.
Worst of the three codes, code 32 in brackets; sweep step 20 mV.

| corner at 3.0 V | input range | output range | sources into a short to VSS | sinks from a short to VDD |
|---|---|---|---|---|
| tt, 27 C | 0.04 to 1.88 (0.04 to 2.32) V | 0.041 to 2.921 (0.041 to 2.921) V | 0.81 mA | 40.2 mA |
| ss_cold, -40 C | 0.04 to 1.88 (0.02 to 2.18) V | 0.026 to 2.915 (0.021 to 2.921) V | 0.56 mA | 46.0 mA |
| ff_hot, 125 C | 0.20 to 1.86 (0.14 to 2.52) V | 0.067 to 2.854 (0.061 to 2.861) V | 1.24 mA | 32.7 mA |

The output swings to within 0.15 V of either rail into 10 kOhm at 3.0 V, well over the 0.4 to
2.4 V that the THD row uses (rows output_range_low and output_range_high, met at every corner).
The input range's top is set at the end codes by the trim pair, 0.3 to 0.7 V below code 32's: a
trimmed part should be specified for inputs up to about VDD - 1.1 V. The output sources only its
class-A load current (0.56 to 1.24 mA) and sinks 33 to 46 mA: a load to VDD or a capacitive
fall is driven hard, while a 10 kOhm load to VSS at 2.4 V takes 19 to 43 % of the source current.

## The power-up over the kit's process corners (D26, D32)

Run: `make powerup-corners` (bench/powerup.toml, tests/powerup_corners.sh) on the helper branch
i13-op, circuits of 22c9440 (the DAC's span still divides VDD; the op-amp core extracted, every
other block schematic), cal deck with its 100 ns maximum step; the nominal and two fixed-seed
mismatch draws (seeds 1 and 2) at each of 20 conditions: the kit's five MOS corners, cold with
VDD 3.6 and 3.0 V against VDDL 1.08 V, hot with VDD 3.0 and 3.6 V against VDDL 1.32 V; passives
wcs at ss, bcs at ff, typ otherwise. Then the conditions that stopped ngspice, nominal, at a 20 ns
maximum step (`tests/powerup_rerun.sh 0 ...`, `--at tmax=2e-8`). Every run's row:
`python3 doc/gen/powerup_table.py build/signoff/powerup build/signoff/powerup_20n`
(doc/design_notes.rst, "Power-up over the kit's process corners"). Minutes are wall time with two
or three runs of this record beside other work on the machine.

| condition | VDD, VDDL, temp | runs at 100 ns | codes | vos_after (mV) | vos_before (mV) | minutes a run |
|---|---|---|---|---|---|---|
| tt_cold_3v6 | 3.6 V, 1.08 V, -40 C | 3 of 3 pass | 31, 32 | -0.093 to +0.110 | -0.197 to +0.149 | 6.2-8.2 |
| ss_cold_3v6 | 3.6 V, 1.08 V, -40 C | 3 of 3 pass | 31, 32 | -0.086 to +0.115 | -0.190 to +0.154 | 7.6-9.9 |
| ff_cold_3v6 | 3.6 V, 1.08 V, -40 C | 0 of 3 pass, 3 stopped (0.73 us, 0.74 us, node vcm); at 20 ns: 1 of 1 pass (nominal code 32, +0.107 mV) | - | - | - | - |
| sf_cold_3v6 | 3.6 V, 1.08 V, -40 C | 3 of 3 pass | 31, 32 | -0.102 to +0.111 | -0.192 to +0.139 | 6.0-7.1 |
| fs_cold_3v6 | 3.6 V, 1.08 V, -40 C | 0 of 3 pass, 3 stopped (0.78 us, 0.79 us, node vcm); at 20 ns: 1 of 1 pass (nominal code 32, +0.110 mV) | - | - | - | - |
| tt_cold_3v0 | 3.0 V, 1.08 V, -40 C | 3 of 3 pass | 31, 32 | -0.000 to +0.122 | -0.147 to +0.204 | 5.4-6.0 |
| ss_cold_3v0 | 3.0 V, 1.08 V, -40 C | 3 of 3 pass | 31, 32 | +0.005 to +0.125 | -0.142 to +0.208 | 7.4-7.7 |
| ff_cold_3v0 | 3.0 V, 1.08 V, -40 C | 2 of 3 pass, 1 stopped (0.80 us, node vcm); at 20 ns: 1 of 1 pass (nominal code 32, +0.120 mV) | 31, 32 | -0.005 to +0.056 | -0.153 to +0.202 | 5.2-5.2 |
| sf_cold_3v0 | 3.0 V, 1.08 V, -40 C | 3 of 3 pass | 31, 32 | -0.008 to +0.124 | -0.141 to +0.196 | 5.7-6.8 |
| fs_cold_3v0 | 3.0 V, 1.08 V, -40 C | 0 of 3 pass, 3 stopped (0.84 us, 0.85 us, node vcm); at 20 ns: 1 of 1 pass (nominal code 32, +0.120 mV) | - | - | - | - |
| tt_hot_3v0 | 3.0 V, 1.32 V, 125 C | 3 of 3 pass | 31, 32 | +0.075 to +0.151 | -0.084 to +0.279 | 4.4-4.9 |
| ss_hot_3v0 | 3.0 V, 1.32 V, 125 C | 3 of 3 pass | 31, 32 | +0.083 to +0.152 | -0.078 to +0.285 | 5.3-5.7 |
| ff_hot_3v0 | 3.0 V, 1.32 V, 125 C | 3 of 3 pass | 31, 32 | +0.068 to +0.149 | -0.091 to +0.274 | 4.7-5.7 |
| sf_hot_3v0 | 3.0 V, 1.32 V, 125 C | 3 of 3 pass | 31, 32 | +0.067 to +0.156 | -0.081 to +0.271 | 4.6-5.0 |
| fs_hot_3v0 | 3.0 V, 1.32 V, 125 C | 3 of 3 pass | 31, 32 | +0.084 to +0.144 | -0.088 to +0.288 | 4.5-5.2 |
| tt_hot_3v6 | 3.6 V, 1.32 V, 125 C | 3 of 3 pass | 31, 32 | -0.008 to +0.150 | -0.124 to +0.235 | 4.5-5.0 |
| ss_hot_3v6 | 3.6 V, 1.32 V, 125 C | 3 of 3 pass | 31, 32 | -0.001 to +0.151 | -0.118 to +0.240 | 5.6-5.7 |
| ff_hot_3v6 | 3.6 V, 1.32 V, 125 C | 3 of 3 pass | 31, 32 | -0.016 to +0.150 | -0.131 to +0.231 | 4.7-5.8 |
| sf_hot_3v6 | 3.6 V, 1.32 V, 125 C | 3 of 3 pass | 31, 32 | -0.016 to +0.156 | -0.121 to +0.227 | 4.2-4.5 |
| fs_hot_3v6 | 3.6 V, 1.32 V, 125 C | 3 of 3 pass | 31, 32 | -0.001 to +0.143 | -0.128 to +0.243 | 4.2-5.8 |

Wherever ngspice went through, the calibration holds: DONE 76.01 us after the release, code 31
or 32, |vos_after| at most 0.156 mV against 0.6 mV. At the cold fast-NMOS corners (fs at both
supplies, ff at 3.6 V, ff's nominal at 3.0 V) the 100 ns step stopped ngspice at 0.73 to 0.85 us
in the supply ramp on node vcm (D26); the cause is numerical, in the kit resistor model's
contact nodes of the comparator's input resistor on OUT while every node sits near 0 V, and a
20 ns step through the ramp removes it: each stopped condition's nominal then calibrates (code
32, +0.107 to +0.120 mV). The 20 ns reruns of the seeds there were not run in this branch's time.

## Not run, or open

What this page does not show, and why:

- **The model leaves out** the mismatch of the DAC's string and trees and of the trim ratio (it
  reads the nominal 64 levels at each corner), dynamic distortion (its harmonics come from the
  static transfer), and the latch's own noise during evaluation (the noise at the decision is
  .noise of the CAL loop at the comparator's gates: an estimate, since ngspice has no periodic
  noise analysis).
- **Mismatch only at the three corners and only in the cal rows.** The offset before and after
  trim has 8 fixed-seed samples at tt, ss_cold and ff_hot (run A); at the crossings it is nominal
  (run E). The trim, dac and ac benches are nominal everywhere, so the DAC's linearity above has
  no mismatch in it.
- **CMRR at the low end of the stated input range is under 90 dB** (the row cmrr_dc, pending
  after three recorded attempts): 77.0 dB at 0.4 V at ff_hot (87.9 at tt, 90.5 at ss_cold), an
  end code, while 93.3 dB or more at 1.4 V and 94.6 dB or more at 1.8 V. There the input devices
  have 0.45 V from source to drain and their gm, which sets the trim's input-referred size, moves
  with it. DC PSRR is met at every code and corner (80.9 dB worst, ff_hot, code 0) but not the
  90 dB aim: the bias core's own current still follows VDD by 2.6 %/V, which RX offsets, and the
  residue has opposite signs at ss_cold and ff_hot (doc/design_notes.rst, D34).
- **The drift bench runs outside CI** (bench/crossings.toml, `make drift`, 1 to 3 minutes a
  corner): every DC point is a true operating point with the transient fallback switched off,
  checked on its loop; the three corners, the 8 samples and the two large-offset cases ran on
  commit b919753 (the drift tables above).
- **The IP is not yet assembled** (step 5b): each leaf is drawn on the assembly grid and signed
  off alone.
- **The records outside CI were not run again on the drawn leaves**: crossings, the process-corner
  power-up, the DAC's full linearity, the large-offset calibrations (the drift record was: the
  tables above).
- **Power over 7 mW at ff_hot** (8.22-8.44 mW at 3.6 V, 125 C in runs J and L, with the tail loop's
  100 uA; 7.61-7.88 before it): the power row is held at tt and 3.3 V, where it is met (4.91 mW).
- **No run** for the noise of the clocked circuit (ngspice has no periodic noise analysis; the noise here is .noise of the
  amplifier in normal mode, with calibration idle).
- **The SAR's layout is not part of this IP's drawing yet**: the flow below routes wz_sar alone
  (a 100 x 100 um block); placing it beside the drawn core is later work.
