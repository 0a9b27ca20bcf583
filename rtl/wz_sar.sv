// wz_sar: 6-bit successive-approximation search that trims the weld-zero op-amp at power-up.
//
// Ports (doc/interfaces.rst): CLK RST_N CMP RDY -> S K[4:0] CAL CMPCLK DONE, all at VDDL.
//   code b[5:0]; S = b5; K_i = b_i XNOR b5 (the FARS-DAC fold, done here).
//   RST_N low: CAL = 1, code 100000, DONE = 0, CMPCLK keeps strobing (D3).
//   Sign rule (D2): the trial bit is set, cleared when CMP = 1 (OUT > VCM), kept when CMP = 0.
//   Six decisions, then CAL = 0, CMPCLK held low, DONE = 1. The code then holds until RST_N falls.
//
// Timing (D7, D16): the comparator evaluates while CMPCLK (= CLK, gated) is high, holds its
// decision on CMP in an SR latch, and raises RDY once that latch holds this strobe's decision
// (cells/wz_comparator.sp); RDY falls when the strobe ends. Every flop here runs on CLKD, RDY
// through NDLY kit delay cells. So the flops take CMP a fixed few ns after the comparator has
// decided, however long the decision took, and each code is applied within a few ns of its
// strobe's decision and settles for one period less that before the next strobe. No delay has
// to outlast the decision (its time drops out); the margins left are both positive by order:
//   RDY after OUTL in the comparator (its AOI reads the latch's last-moving output):
//     cmp.rdy_lag_ns 0.33 / 0.40 / 0.30 ns at tt / ss_cold / ff_hot (bench/cmp.sp, schematic);
//   CLKD after CMP's last crossing at the SAR's pin: cal.cmp_to_clkd_ns 1.72 / 2.12 / 1.60 ns
//     (bench/cal.sp nominal runs, schematic), against CMP's own path to the flops' D of two
//     gates (o21ai or or2/nand2, then a21o, nand3b or o21ai in the synthesised netlist).
// Both sides of each margin sit on the same supply (the comparator's latch and AOI on VDD, the
// SAR's gates and delay cells on VDDL), so a VDD/VDDL crossing moves them together. The 32-cell
// chain on CLK that this replaces was only 2.0 times the decision at ff_hot (D16) and 256 MOS of
// every whole-circuit run.
// A strobe that does not decide gives no RDY: the search then waits a period, it never takes a
// stale decision. Without VDD the comparator gives no RDY edge at all, so the search cannot run
// ahead of the amplifier's supply (D11).
//
// Release (D3): RST_N is asserted asynchronously and released through a two-flop synchroniser on
// CLKD. Counting the strobes whose RDY comes after RST_N rises: the first sets sync1, the second
// sets run (the search's reset ends just after it), and the third is the first decision taken.
// So the reset code has stood for two periods, less at most one decision time, before the strobe
// of the first decision (tests/sar/tb_wz_sar.sv checks that it is the third strobe and that the
// reset code stood at least one whole period; in the cal bench, RST_N rises at 17.5 us and the
// strobes at 23.5, 33.5 and 43.5 us: the first decision is taken from the one at 43.5 us).
//
// CMPCLK is glitch-free: it comes from the kit clock gate sg13g2_lgcp_1, whose enable latch is
// open only while CLK is low; DONE (and the reset) change only while CLK is high (a few ns after
// its rising edge, on CLKD) or asynchronously, so a strobe in progress is never cut and never
// started part-way.
//
// 15 flops: 2 synchroniser, 6 code, 6 one-hot trial pointer, 1 done.

module wz_sar #(
  // Delay cells from RDY to CLKD: they cover CMP's path from its pin to the flops' D (two gates
  // in the synthesised netlist) and the flops' setup; about 0.35 ns a cell at tt (liberty, light
  // load). The margin is printed as cal.cmp_to_clkd_ns (see the header).
  parameter int NDLY = 4
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CMP,
  input  logic       RDY,
  output logic       S,
  output logic [4:0] K,
  output logic       CAL,
  output logic       CMPCLK,
  output logic       DONE
);

  // ---- CLKD: RDY through NDLY kit delay cells, kept through synthesis ----
  (* keep *) wire [NDLY:0] dly;
  assign dly[0] = RDY;
  for (genvar i = 0; i < NDLY; i++) begin : g_dly
    (* keep *) sg13g2_dlygate4sd3_1 u_dly (.X(dly[i+1]), .A(dly[i]));
  end
  wire clkd = dly[NDLY];

  // ---- reset: asynchronous assertion, release through two flops on CLKD ----
  logic sync1, run;
  always_ff @(posedge clkd or negedge RST_N)
    if (!RST_N) {run, sync1} <= 2'b00;
    else        {run, sync1} <= {sync1, 1'b1};

  // ---- search state ----
  logic [5:0] b;      // code under trial / final code
  logic [5:0] ptr;    // one-hot: the bit whose trial the present strobe decides
  logic       done;

  always_ff @(posedge clkd or negedge run)
    if (!run) begin
      b    <= 6'b100000;
      ptr  <= 6'b100000;
      done <= 1'b0;
    end else if (!done) begin
      for (int i = 0; i < 6; i++) begin
        if (ptr[i]) b[i] <= ~CMP;                 // D2: clear on CMP = 1, keep on CMP = 0
        if (i < 5 && ptr[i+1]) b[i] <= 1'b1;      // set the next trial bit
      end
      ptr  <= ptr >> 1;
      done <= ptr[0];
    end

  // ---- outputs ----
  assign S    = b[5];
  assign K    = ~(b[4:0] ^ {5{b[5]}});            // K_i = b_i XNOR b5
  assign CAL  = ~done;
  assign DONE = done;

  // Strobe while not done (also all through reset: done is 0 there, D3).
  sg13g2_lgcp_1 u_cmpclk (.GCLK(CMPCLK), .CLK(CLK), .GATE(~done));

endmodule
