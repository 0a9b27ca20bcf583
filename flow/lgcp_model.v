// Logic model of the kit clock gate sg13g2_lgcp_1 for the equivalence proof (flow/flow_equiv.sh)
// only: its Liberty gives the function as a statetable, which yosys does not read. As the
// Liberty states it: a latch on GATE, open while CLK is low, and GCLK = CLK AND the latch. The
// proof puts the same model on both sides, so it shows the two netlists drive the gate alike.
module sg13g2_lgcp_1 (output GCLK, input CLK, input GATE);
  reg q;
  always @* if (!CLK) q = GATE;
  assign GCLK = CLK & q;
endmodule
