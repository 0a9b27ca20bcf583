* wz_opamp: two-stage op-amp, PMOS-input NMOS folded cascode + class-A NMOS common source.
* Ports: VDD VSS INP INM OUT TRP TRM HP HM VBP VBPC VBNC VBN
* Parent of two leaves and nothing else (D28), each drawn in its own layout:
*   wz_opamp_core  the input quad, tails, trim and half-step pairs (cells/wz_opamp_core.sp)
*   wz_opamp_out   the folding sinks and cascodes, the PMOS cascoded mirror, the class-A output
*                  stage, Cc and Rz (cells/wz_opamp_out.sp)
* Benches .include both leaves' files (or list them as cells). Bias from wz_bias.
* Sign: INP is the non-inverting input; FP (AINP side) feeds node X in wz_opamp_out, X drives the
* inverting output stage, so V(INP) up -> I(cascode at X) up -> X down -> OUT up.
.subckt wz_opamp VDD VSS INP INM OUT TRP TRM HP HM VBP VBPC VBNC VBN
XCORE VDD VSS VBP INP INM TRP TRM HP HM FP FM wz_opamp_core
XOUT VDD VSS FP FM OUT VBP VBPC VBNC VBN wz_opamp_out
.ends wz_opamp
