// Reset test of rtl/wz_sar.sv in Icarus: every output must be 0 or 1 (never x or z) from the
// moment RST_N is low, with CMP and RDY unknown (a comparator that has not decided yet, or has no
// supply), at power-up
// and again after a reset in the middle of a search. Samples every output every 250 ns over two
// clock periods in each case and prints "reset_unknowns = N" (output samples that were x or z).
`timescale 1ns/1ps

module tb_wz_sar_reset;
  localparam real TCLK = 10000.0;

  logic CLK = 0, RST_N = 1'bx, CMP = 1'bx;  // RST_N undriven until 1 ns, as at power-up
  // RDY: unknown at power-up as CMP is; then the comparator's decided signal, 6.5 ns after each
  // strobe starts, low when it ends
  logic RDY = 1'bx;
  logic rdy_known = 0;
  wire  S, CAL, CMPCLK, DONE;
  wire [4:0] K;
  int   unknowns = 0, samples = 0;

  wz_sar dut (.CLK(CLK), .RST_N(RST_N), .CMP(CMP), .RDY(RDY), .S(S), .K(K), .CAL(CAL), .CMPCLK(CMPCLK),
              .DONE(DONE));

  always #(TCLK/2) CLK = ~CLK;
  always @(posedge CMPCLK) if (rdy_known) RDY <= #6.5 1'b1;
  always @(negedge CMPCLK) if (rdy_known) RDY <= #1.0 1'b0;

  task automatic sample_outputs(input real span);
    for (real t = 0.0; t < span; t += 250.0) begin
      logic [9:0] o;
      o = {S, K, CAL, CMPCLK, DONE};
      samples++;
      for (int i = 0; i < 10; i++) if (o[i] !== 1'b0 && o[i] !== 1'b1) begin
        unknowns++;
        if (unknowns <= 20) $display("UNKNOWN t=%0.1f ns: {S,K,CAL,CMPCLK,DONE} = %b", $realtime, o);
      end
      #250.0;
    end
  endtask

  initial begin
    // power-up: RST_N low from time 0, CMP unknown
    #1.0 RST_N = 0;
    #1.0;
    sample_outputs(2.0*TCLK);
    // a search with a known comparator, then a reset in its middle with CMP unknown again
    CMP = 1'b0;
    RDY = 1'b0;
    rdy_known = 1;
    RST_N = 1;
    #(4.3*TCLK);
    RST_N = 0;
    CMP = 1'bx;
    rdy_known = 0;
    RDY = 1'bx;
    #1.0;
    sample_outputs(2.0*TCLK);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
