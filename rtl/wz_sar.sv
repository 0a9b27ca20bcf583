// wz_sar: 6-bit successive-approximation search that trims the weld-zero op-amp at power-up.
//
// Ports (doc/interfaces.rst): CLK RST_N CMP -> S K[4:0] CAL CMPCLK DONE, all at VDDL.
//   code b[5:0]; S = b5; K_i = b_i XNOR b5 (the FARS-DAC fold, done here).
//   RST_N low: CAL = 1, code 100000, DONE = 0, CMPCLK keeps strobing (D3).
//   RST_N is released through a two-flop synchroniser; the search then takes its first decision
//   on the second delayed edge after the release, so the reset code has stood for at least one
//   whole period (in fact two) before the first strobe that counts.
//   Sign rule (D2): the trial bit is set, cleared when CMP = 1 (OUT > VCM), kept when CMP = 0.
//   Six decisions, then CAL = 0, CMPCLK held low, DONE = 1: at most 8 periods plus the delay
//   chain after RST_N rises (limit 9 periods). The code then holds until RST_N falls.
//
// Timing (D7): the comparator evaluates while CMPCLK (= CLK, gated) is high and holds its
// decision in an SR latch. All flops run on CLKD, CLK through a chain of kit delay cells that is
// longer than CLK -> CMPCLK -> up-shifter -> comparator decision -> OUTL at ss_cold with 1 mV at
// the comparator (see cells/wz_comparator.sp and doc/design_notes_logic.rst). So each code is
// applied a short fixed delay after the CLK rising edge whose strobe decided it, and settles for
// one period minus that delay before the next strobe.
//
// CMPCLK is glitch-free: it comes from the kit clock gate sg13g2_lgcp_1, whose enable latch is
// open only while CLK is low; DONE (and the reset) change only while CLK is high or
// asynchronously, so a strobe in progress is never cut and never started part-way.
//
// 15 flops: 2 synchroniser, 6 code, 6 one-hot trial pointer, 1 done.

module wz_sar #(
  // Delay cells in the CLK -> CLKD chain. Per cell (kit SPICE, scratch run): 0.36 ns tt,
  // 0.46 ns ss_cold, 0.33 ns ff_hot, so 32 cells are 11.6 / 14.8 / 10.6 ns against CLK ->
  // clock gate -> wz_upshift -> wz_comparator decision with 1 mV of 4.8 / 5.3 / 5.3 ns
  // (bench/cmp.sp): at least twice the decision at every corner.
  parameter int NDLY = 32
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CMP,
  output logic       S,
  output logic [4:0] K,
  output logic       CAL,
  output logic       CMPCLK,
  output logic       DONE
);

  // ---- CLKD: CLK through NDLY kit delay cells, kept through synthesis ----
  (* keep *) wire [NDLY:0] dly;
  assign dly[0] = CLK;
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
