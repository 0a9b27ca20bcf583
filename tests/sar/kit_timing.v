// Timing model of the kit delay cell for the Icarus benches only. The kit's own Verilog model of
// sg13g2_dlygate4sd3_1 has zero delay, which would make the SAR's flops sample CMP at the very
// RDY edge. The liberty gives 0.35 ns (typ, light load) to 0.24 ns (fast,
// -40 C); the benches use 0.35 ns, and their comparator model raises RDY after CMP as the
// comparator does, so the flops take CMP four cells (1.4 ns) after RDY.
`timescale 1ns/1ps
`celldefine
module sg13g2_dlygate4sd3_1 (X, A);
  output X;
  input  A;
  assign #0.35 X = A;
endmodule
`endcelldefine
