* wz_opamp_out: the op-amp's output side, one leaf (drawn by layout/wz_opamp_out.py).
* Ports: VDD VSS FP FM OUT VBP VBPC VBNC VBN
*   FP, FM   folding nodes from wz_opamp_core (FP: the AINP side, with TRP's and HP's drains)
*   OUT      the op-amp's output (class-A, NMOS common source with a PMOS current-source load)
*   VBP VBPC VBNC VBN  bias from wz_bias (units: NMOS sink L = 6 um W = 30 um, PMOS source
*            L = 4 um W = 40 um, about 25 uA each at tt)
* Inner nodes: X (the fold's output at FP's cascode, the output device's gate), D1 (the mirror's
* diode side, at FM's cascode), PC1/PC2 (the mirror's cascode sources), CZ (Cc to Rz).
* Sign: FP current up -> X down -> OUT up (the parent's INP is non-inverting).
* Operating points quoted at tt, 3.3 V, follower at 1.4 V (sizes from gmid/sg13_hv_*.csv).
* Fingers (ng) as drawn, few and wide: an extracted finger is a device in every bench (98 MOS
* with the 4 dummies, where the first cut's ng would have given 156). The sinks are drawn as four
* pieces of two 33.75 um fingers a side, ABBAABBA, the mirror's sources as two pieces of two
* 27.5 um fingers a side, ABBA; MPL as two pieces of 20 fingers of 32 um (LU.a: no P+ over 20 um
* from a well tie). LVS merges the pieces back into these devices and drops the dummies.
.subckt wz_opamp_out VDD VSS FP FM OUT VBP VBPC VBNC VBN
* -- folding sinks: 9 VBN units, about 222 uA each = input 102 + trim 32 + half-step 32 + cascode
*    branch 58 uA. L = 6 um: the hv NMOS flicker noise dominated at 10 kHz with L = 2 um (20 nV/rtHz
*    a sink, input-referred); referred flicker scales as sqrt(I)/L. VDS 0.38 V, margin over
*    VDSAT >= 0.07 V at every corner. Offset share: 7 mV*um/sqrt(1620 um^2) x gm_s/gm_in ~ 0.2 mV.
XMS1 FP VBN VSS VSS sg13_hv_nmos w=270u l=6u ng=8
XMS2 FM VBN VSS VSS sg13_hv_nmos w=270u l=6u ng=8
* -- NMOS cascodes, about 58 uA at gm/ID ~ 12: wide so that X (about 0.91 V, set by the output
*    device) keeps >= 0.2 V over VDSAT at ff_hot. L = 2 um (D34): D1 follows VDD (VDD - 1.05 V)
*    while X does not, so MNC2's VDS moves 1 V per volt of VDD and FM with it by 1/(gm ro); FM
*    against FP then unbalances the sinks and the input pair. At L = 1 um FM moved 3.7 mV more
*    than FP from 3.0 to 3.6 V and the follower's own offset 79 uV/V at code 32 (tt); at L = 2 um
*    (W/L kept) 1.7 mV and 42 uV/V (bench/sens.sp, schematic). What stays is mostly MNC2's
*    drain-to-bulk current, which grows with its VDS (11 nA at 3.6 V, tt).
XMNC1 X VBNC FP VSS sg13_hv_nmos w=200u l=2u ng=8
XMNC2 D1 VBNC FM VSS sg13_hv_nmos w=200u l=2u ng=8
* -- PMOS cascoded load, self-biased (wide-swing) mirror, the sources' gates on D1:
*    sources L = 4 um gm/ID ~ 6 (flicker: 2.4 nV/rtHz each); cascodes L = 1 um, wide (low VDSAT)
*    because VSG(source) - VDS(source) must cover the cascode's VDSAT (tightest at ff_hot)
XMPS1 PC1 D1 VDD VDD sg13_hv_pmos w=110u l=4u ng=4
XMPS2 PC2 D1 VDD VDD sg13_hv_pmos w=110u l=4u ng=4
XMPC1 X VBPC PC1 VDD sg13_hv_pmos w=200u l=1u ng=8
XMPC2 D1 VBPC PC2 VDD sg13_hv_pmos w=200u l=1u ng=8
* -- output stage: NMOS common source, about 670 uA, L = 1 um, W = 150 um (gm/ID ~ 7, VGS 0.91 V,
*    high enough for the folded cascode's headroom): gm ~ 5 mS; PMOS load 32 VBP units (810 uA),
*    which covers 240 uA into 10 kOhm at 2.4 V (VDS 0.6 V at VDD 3.0 V, VDSAT ~ 0.4 V).
XMO OUT X VSS VSS sg13_hv_nmos w=150u l=1u ng=6
XMPL OUT VBP VDD VDD sg13_hv_pmos w=1280u l=4u ng=40
* -- Miller compensation: Cc = two 66 x 66 um cap_cmim plates in parallel (about 13.1 pF; one MIM
*    may hold at most 5625 um^2, MIM.g), UGB ~ gm_in/(2 pi Cc) lifted by Rz's zero: 12.6 MHz at
*    ss_cold (15 pF gave 9.86 MHz there). The top plate (first terminal) is on CZ, the bottom
*    plate (Metal5, with its wiring 89 fF to the substrate, extracted) on OUT, which its 20 pF
*    load and the output stage hold; on CZ it would load X through Rz.
*    Nulling resistor Rz = rppd 2 x 10 um (about 1.3 kOhm > 1/gm_o ~ 0.2 kOhm): the zero in the
*    left half plane near 11 MHz, below the output pole gm_o/(CL + Cc) ~ 24 MHz, adds phase at the
*    UGB and raises it (PM 69-78 deg over the corners, extracted; 2 x 8 um gave 66-75 deg and
*    10.7 MHz at ss_cold; 0.4 kOhm once gave 54 deg).
XCC1 CZ OUT cap_cmim w=66u l=66u
XCC2 CZ OUT cap_cmim w=66u l=66u
XRZ CZ X VSS rppd w=2u l=10u b=0
.ends wz_opamp_out
