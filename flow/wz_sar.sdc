# wz_sar: timing constraints for the kit's stock flow (flow/config.mk) and for the slack figures
# of flow/flow_bench.sh (flow/sta_corner.tcl reads this file again on the routed design).
# Units are the kit Liberty's: ns and pF. Ports and timing: rtl/wz_sar.sv, doc/interfaces.rst.

set period 10000.0   ;# CLK: 100 kHz, 50 % duty (doc/interfaces.rst, Calibration timing)

# ---- clocks -----------------------------------------------------------------------------------
# CLK clocks only the kit clock gate sg13g2_lgcp_1, whose GCLK is CMPCLK (the comparator's strobe).
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]

# RDY is the comparator's "decided" signal: it rises once the comparator has decided on the strobe
# that CLK's rising edge started (CLK -> lgcp -> CMPCLK -> up-shifter -> decision -> RDYL) and
# falls after CLK falls, when the strobe ends. It clocks all 15 flops through the 4 delay cells
# (CLKD). It is a clock of CLK's period with a stated relation to CLK: its rising edge comes
# between rdy_min and rdy_max after CLK's.
#   rdy_min 1.0 ns: the CMPCLK up-shifter alone takes at least 0.53 ns rising (cmp.tup_ns at the
#     crossings, doc/design_notes.rst), and the decision and RDYL's own gates come on top; the
#     least is taken, since the early RDY is the one that closes on the clock gate's hold.
#   rdy_max 100 ns: the logic bench's slowest decisions are 80 ns, and the whole-circuit row
#     code_apply_time (cal.apply_ns_max) holds a decision's code within 100 ns of its CLK edge.
#     A slower decision, up to the strobe's end at half the period, still gives RDY; the one
#     path between the clocks, DONE's flop into the clock gate's enable, then has half a period
#     in place of nearly a whole one, still thousands of times its few ns.
set rdy_min 1.0
set rdy_max 100.0
create_clock -name rdy -period $period \
    -waveform [list $rdy_min [expr {$period / 2 + $rdy_min}]] [get_ports RDY]
# The waveform places RDY at its earliest. Paths from rdy to clk (DONE's flop into the clock
# gate's enable) must also hold with RDY at its latest: their setup loses rdy_max - rdy_min.
set_clock_uncertainty -setup [expr {$rdy_max - $rdy_min}] -from [get_clocks rdy] -to [get_clocks clk]

# ---- derate: 5 % early and late, on cells and nets, data and clock paths (the specification) ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drivers and loads --------------------------------------------------------------------------
# Every input comes from a VDDL-level gate: CMP and RDY from the comparator's down-shifted
# outputs, CLK and RST_N from the bench's or the product's logic. A kit sg13g2_buf_1 (the weakest
# plain driver) stands in for each, so the edges are no faster than the real ones.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# S, K[4:0], CAL and CMPCLK each drive one up-shifter input (a pair of sg13_hv gates, a few fF)
# and its wire; DONE leaves the IP to the product's logic. 20 fF each covers both with margin.
set_load 0.02 [all_outputs]

# ---- CMP: the decision, taken by the flops on the same RDY edge ----------------------------------
# The comparator holds its decision on CMP (OUTL) in an SR latch and raises RDYL only after OUTL
# has settled: RDY follows CMP by at least 0.1 ns, the bound of the project row
# comparator_ready_order (cmp.rdy_lag_ns, measured 0.30 to 0.40 ns on the schematic at the
# crossings; the bound is taken). So CMP settles at the latest cmp_lead before the RDY edge
# that must take it: relative to the previous RDY edge, one period less cmp_lead. The flops then
# take it on CLKD, that same edge through the delay cells (cal.cmp_to_clkd_ns is the margin on
# transistors). CMP moves next at the next strobe's decision, no earlier than the next CLK edge,
# which is at least period - rdy_max after this RDY edge.
set cmp_lead 0.10
set_input_delay -clock rdy -max [expr {$period - $cmp_lead}] [get_ports CMP]
set_input_delay -clock rdy -min [expr {$period - $rdy_max}] [get_ports CMP]

# ---- RST_N: asynchronous ------------------------------------------------------------------------
# RST_N is the product's power-on reset, held low until the supplies are good and released at any
# time (README, pin table): it has no relation to CLK or RDY. It clears sync1 and run at once and,
# through run, the search's flops; its release reaches the search through the two-flop
# synchroniser on CLKD (sync1 -> run), which is there because that release can come at any time
# (run's D is sync1, still 0 at the release, so run cannot leave reset on the edge that the
# release meets). The recovery and removal checks that bind are those of run's release at the
# search's flops (rdy to rdy), which are timed as they are. RST_N itself keeps a bound from its
# pin to every clear pin (the reset's assertion arrives within 10 ns), and no hold check, since
# its timing against CLKD is the synchroniser's job.
set_input_delay -clock clk 0 [get_ports RST_N]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# ---- outputs launched on CLKD -------------------------------------------------------------------
# S and K[4:0] go through up-shifters to the DAC, CAL to the calibration switches, DONE out of the
# IP. Each decision's code must move within 100 ns of its strobe's CLK edge (row
# code_apply_time); RDY comes up to 80 ns after that edge in the logic bench's slowest decisions,
# so the SAR is given out_budget = 20 ns from RDY to its pins: CLKD (4 delay cells), the clock
# tree, a flop and the fold's XNOR. The code settles in analog circuits downstream, which set no
# hold requirement: -min 0.
set out_budget 20.0
set_output_delay -clock rdy -max [expr {$period - $out_budget}] [get_ports {S K[*] CAL DONE}]
set_output_delay -clock rdy -min 0.0 [get_ports {S K[*] CAL DONE}]

# ---- CMPCLK: CLK through the clock gate ------------------------------------------------------------
# CMPCLK is CLK gated by ~done in sg13g2_lgcp_1; each of its edges starts or ends the strobe that
# RDY answers, so its delay from CLK is part of RDY's delay (rdy_min, rdy_max above). Both edges
# are held to cmpclk_budget from the CLK edge that makes them, a small share of rdy_max; the
# bound counts from CLK's pin (no clock latency), as CLK and CMPCLK both cross the IP's edge. The
# gate's enable (done -> GATE) is timed by the cell's own setup and hold against CLK (Liberty),
# from rdy to clk.
set cmpclk_budget 2.0
set_max_delay $cmpclk_budget -ignore_clock_latency -from [get_ports CLK] -to [get_ports CMPCLK]
set_min_delay 0.0 -ignore_clock_latency -from [get_ports CLK] -to [get_ports CMPCLK]
# the port's reference for the checks above (both bounds replace its required times)
set_output_delay -clock clk 0.0 [get_ports CMPCLK]
