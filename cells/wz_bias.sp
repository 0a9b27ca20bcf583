* wz_bias: constant-gm (beta-multiplier) bias with start-up and cascode bias voltages.
* Ports: VDD VSS VBP VBPC VBNC VBN
*   VBP  gate of the op-amp's PMOS current sources (unit L = 4 um, W = 40 um, gm/ID ~ 5)
*   VBPC gate of the PMOS cascodes (folded-cascode loads)
*   VBNC gate of the NMOS cascodes (folded cascode)
*   VBN  gate of the NMOS current sinks (unit L = 6 um, W = 30 um, gm/ID ~ 5)
* Core: MPA (1 unit) and MPB (4 units, source resistor RB) set gm(MPA) = about 1.1/RB, so the
* op-amp's input pair, drawn as the same PMOS at the same current density, has gm ~ N/RB:
* the trim ratio gm_trim/gm_in then becomes the resistor ratio RB/RD (D8). Every branch
* carries about 25 uA at tt (18 uA ss_cold, 37 uA ff_hot); about 0.13 mA in all at tt.
* Sizes from gmid/sg13_hv_*.csv (tt, 27 C, |VDS| = 1 V).
.subckt wz_bias VDD VSS VBP VBPC VBNC VBN
* -- core, PMOS side: L = 2 um, W = 140 um at ~25 uA (gm/ID ~ 10.5): the input pair's unit
*    (half of one input-quad instance), bulks tied to own sources.
*    MPA (1 unit) is the diode; MPB (4 units) with RB in its source feeds the NMOS diode MNB.
*    Keeping the diodes on the unresistored PMOS and on the NMOS of the resistor branch leaves
*    no high-current state (a first cut with the diode on MPB had one, with MNA in triode at
*    VBN = 3.1 V): RB limits MPB's current and MNA's drain (pg) stays above VBN - Vth.
*    Drawn (layout/wz_bias.py) as B B A B B with 4 fingers of 35 um a device: the fewest that
*    keep every P+ point within 17.5 um of a tie, since each extracted finger is a device.
XMPA pg pg VDD VDD sg13_hv_pmos w=140u l=2u ng=4
XMPB1 VBN pg sb sb sg13_hv_pmos w=140u l=2u ng=4
XMPB2 VBN pg sb sb sg13_hv_pmos w=140u l=2u ng=4
XMPB3 VBN pg sb sb sg13_hv_pmos w=140u l=2u ng=4
XMPB4 VBN pg sb sb sg13_hv_pmos w=140u l=2u ng=4
* RB: 2 units of the op-amp's resistor unit (rppd w = 1 um, l = 8 um, 2.1 kOhm each), so the
* trim degeneration RD (18 units) tracks it
XRB1 VDD rb1 VSS rppd w=1u l=8u b=0
XRB2 rb1 sb VSS rppd w=1u l=8u b=0
* -- core, NMOS side: the sinks' unit (L = 6 um for flicker, W = 30 um), 1:1 mirror; MNB is the
*    diode (VBN), MNA mirrors into MPA
XMNB VBN VBN VSS VSS sg13_hv_nmos w=30u l=6u ng=2
XMNA pg VBN VSS VSS sg13_hv_nmos w=30u l=6u ng=2
* -- VBP: an NMOS unit sinks one unit current from a PMOS diode, L = 4 um, gm/ID ~ 5
XMNC VBP VBN VSS VSS sg13_hv_nmos w=30u l=6u ng=2
XMPC VBP VBP VDD VDD sg13_hv_pmos w=40u l=4u ng=2
* -- VBPC: PMOS diode of a quarter unit's W/L: VSG = Vth + 2 Vov, so a cascode sits about one Vov
*    plus margin below VDD at its source (the self-biased mirror then has >= 0.2 V on its sources)
XMND VBPC VBN VSS VSS sg13_hv_nmos w=30u l=6u ng=2
XMPD VBPC VBPC VDD VDD sg13_hv_pmos w=10u l=4u
* -- VBNC: a PMOS unit sources one unit current into an NMOS diode of W/L 0.27 unit; sets the
*    folding nodes near 0.38 V at tt (0.30 ss_cold, 0.53 ff_hot)
XMPE VBNC VBP VDD VDD sg13_hv_pmos w=40u l=4u ng=2
XMNE VBNC VBNC VSS VSS sg13_hv_nmos w=8u l=6u
* -- start-up: MNSU pulls the PMOS gate node pg down while the core is off. The detector node
*    sx is held high by a weak long PMOS (under 1 uA) and pulled to VSS by MNDET, an NMOS unit
*    on VBN, as soon as the core runs; MNSU then has VGS = 0 and carries no current (1e-14 A).
XMPPU sx VSS VDD VDD sg13_hv_pmos w=0.3u l=40u
XMNDET sx VBN VSS VSS sg13_hv_nmos w=30u l=6u ng=2
XMNSU pg sx VSS VSS sg13_hv_nmos w=1u l=1u
.ends wz_bias
