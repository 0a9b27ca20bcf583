// Timing model of the kit delay cell for the Icarus benches only. The kit's own Verilog model of
// sg13g2_dlygate4sd3_1 has zero delay, which would make the SAR sample CMP at the very CLK edge
// that starts the comparator. The liberty gives 0.35 ns (typ, light load) to 0.24 ns (fast,
// -40 C); the benches use 0.35 ns and a comparator model that decides within half the chain.
`timescale 1ns/1ps
`celldefine
module sg13g2_dlygate4sd3_1 (X, A);
  output X;
  input  A;
  assign #0.35 X = A;
endmodule
`endcelldefine
