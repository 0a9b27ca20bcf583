* wz_opamp_core: the op-amp's input stage core, to be drawn later as one leaf.
* Ports: VDD VSS VBP AINP AINM TRP TRM HP HM FP FM
*   AINP/AINM  op-amp inputs (after wz_cal_sw)
*   TRP/TRM    trim pair gates (FARS-DAC OUTP/OUTM); HP/HM half-step pair gates
*   FP         folding node of the AINP devices; TRP's and HP's drains join it (sign chain D2:
*              V(TRP)-V(TRM) up acts as V(AINP)-V(AINM) up)
*   FM         folding node of the AINM devices (TRM's and HM's drains)
*   VBP        PMOS current-source gate from wz_bias (unit L = 4 um, W = 40 um, about 26 uA at tt)
* Sizes from gmid/sg13_hv_pmos.csv (tt, 27 C, |VDS| = 1 V); operating points quoted at tt, 3.3 V.
.subckt wz_opamp_core VDD VSS VBP AINP AINM TRP TRM HP HM FP FM
* -- input quad, common-centroid ABBA, four separate instances (no m=): each W = 280 um, L = 2 um,
*    about 51 uA (0.18 uA/um, gm/ID ~ 10.5, gm 0.53 mS): twice the bias core's unit (W = 140 um,
*    same L and current density), so gm_in tracks the core's gm = ~1.1/RB (D8).
*    L = 2 um for flicker noise (10 kHz); area 1120 um^2 a side: sigma(Vos) of the pair
*    = 4.5 mV*um * sqrt(2/1120) = 0.19 mV. Bulks on the common source (own well).
XMA1 FP AINP TAIL TAIL sg13_hv_pmos w=280u l=2u ng=16
XMB1 FM AINM TAIL TAIL sg13_hv_pmos w=280u l=2u ng=16
XMB2 FM AINM TAIL TAIL sg13_hv_pmos w=280u l=2u ng=16
XMA2 FP AINP TAIL TAIL sg13_hv_pmos w=280u l=2u ng=16
* -- main tail, held by a local loop (doc/design_notes.rst "cmrr_dc at the range ends: attempts 2
*    and 3"): W/L 640/8 (32 fingers of 20 um), 8 times the replica MR below, its gate VT driven so
*    that MR's current stays at one reference unit whatever the input common mode. At VCM 1.8 V,
*    VDD 3.0 V the tail has only 0.1 V over VDSAT (ss_cold), where a plain mirror's current moved
*    2 %/V with the input (the trim ratio with it); the loop takes that out by its gain, and
*    the tail may go into triode (input_range_high 1.88 -> 1.94 V at ss_cold, schematic).
XMTAIL TAIL VT VDD VDD sg13_hv_pmos w=640u l=8u ng=32
* -- the loop. MR, one eighth of the tail (same L, same VSG), feeds MIR, half of one input
*    device at the input devices' current density with its gate on AINP: its source R sits at
*    TAIL's level, so MR sees the tail's VSD. MR's current, mirrored by MD1/MD2 and MPD/MPE, is
*    pushed into VT; MNS pulls the reference (MREF, a VBP-gated unit, through the diode MNR) out
*    of it. VT is the loop's one high-impedance node, loaded by the tail's gate (about 13 pF):
*    the dominant pole; R, DR, PD are sources or diodes. Sign: MR's current up -> VT up -> less.
XMR R VT VDD VDD sg13_hv_pmos w=80u l=8u ng=4
XMIR DR AINP R R sg13_hv_pmos w=140u l=2u ng=8
* MD1/MD2: W = 240 um, L = 8 um at 25 uA (VGS about 0.7 V at tt, so MIR keeps >= 0.3 V VSD at the
*    input's lowest level, R = 0.35 V + VSG). L = 8 um: MD2's drain (PD) follows VDD, and at
*    L = 2 um its channel-length modulation took the tail's current down 1.1 %/V of VDD, which
*    RX (+1.65 %/V in the DAC) no longer met: psrr_dc 67 dB (schematic)
XMD1 DR DR VSS VSS sg13_hv_nmos w=240u l=8u ng=12
XMD2 PD DR VSS VSS sg13_hv_nmos w=240u l=8u ng=12
* MPD/MPE, MREF: one tail unit each (W = 80 um, L = 8 um); MNR/MNS: W = 17.5 um, L = 3.5 um, short
*    on purpose: MNS's drain (VT) follows VDD, and its channel-length modulation gives the tail
*    the VDD slope that RX was sized against (+1.6 %/V with the bias core's own): psrr_dc 80.1 dB
*    worst at L = 3 um, 78.0 at L = 6 um, 76.5 at L = 12 um (schematic, ss_cold/ff_hot); with
*    every leaf extracted L = 3 um gave 80.06 dB (ss_cold, code 63; ff_hot 82.44) and L = 3.5 um
*    (W/L kept) 80.89 dB (ff_hot, code 0; ss_cold 82.49), the two corners' terms nearer balance
XMPD PD PD VDD VDD sg13_hv_pmos w=80u l=8u ng=4
XMPE VT PD VDD VDD sg13_hv_pmos w=80u l=8u ng=4
XMREF NR VBP VDD VDD sg13_hv_pmos w=80u l=8u ng=4
XMNR NR NR VSS VSS sg13_hv_nmos w=17.5u l=3.5u ng=2
XMNS VT NR VSS VSS sg13_hv_nmos w=17.5u l=3.5u ng=2
* -- trim pair: two tails of 1.25 VBP units (about 32 uA) and one degeneration resistor RD between
*    the sources (no DC current in it, so no headroom is lost). Differential
*    Gm = 1/(RD/2 + 1/gm_t): gm_t = 0.55 mS (W = 200 um, L = 0.5 um, gm/ID ~ 17, weak inversion),
*    RD = 18 rppd units of the bias resistor RB's unit (w = 1 um, l = 8 um, 2.1 kOhm), so
*    gm_t * RD/2 = 10.4 (10.0 at ss_cold) and Gm/gm_in = 0.0447 at tt (0.0446 ss_cold, 0.0451
*    ff_hot, flat within 0.2 % over +/-315 mV): the ratio is RB/RD times constants (D8).
*    A device cuts off only at |Vd| = 32 uA * (RD + 2/gm_t), about 1.3 V.
*    Tails at L = 4 um keep their (differential) noise at about 1 nV/rtHz each, input-referred.
XMTT1 TS1 VBP VDD VDD sg13_hv_pmos w=50u l=4u ng=2
XMTT2 TS2 VBP VDD VDD sg13_hv_pmos w=50u l=4u ng=2
XMT1 FP TRP TS1 TS1 sg13_hv_pmos w=200u l=0.5u ng=8
XMT2 FM TRM TS2 TS2 sg13_hv_pmos w=200u l=0.5u ng=8
XRT1 TS1 rt1 VSS rppd w=1u l=8u b=0
XRT2 rt1 rt2 VSS rppd w=1u l=8u b=0
XRT3 rt2 rt3 VSS rppd w=1u l=8u b=0
XRT4 rt3 rt4 VSS rppd w=1u l=8u b=0
XRT5 rt4 rt5 VSS rppd w=1u l=8u b=0
XRT6 rt5 rt6 VSS rppd w=1u l=8u b=0
XRT7 rt6 rt7 VSS rppd w=1u l=8u b=0
XRT8 rt7 rt8 VSS rppd w=1u l=8u b=0
XRT9 rt8 rt9 VSS rppd w=1u l=8u b=0
XRT10 rt9 rt10 VSS rppd w=1u l=8u b=0
XRT11 rt10 rt11 VSS rppd w=1u l=8u b=0
XRT12 rt11 rt12 VSS rppd w=1u l=8u b=0
XRT13 rt12 rt13 VSS rppd w=1u l=8u b=0
XRT14 rt13 rt14 VSS rppd w=1u l=8u b=0
XRT15 rt14 rt15 VSS rppd w=1u l=8u b=0
XRT16 rt15 rt16 VSS rppd w=1u l=8u b=0
XRT17 rt16 rt17 VSS rppd w=1u l=8u b=0
XRT18 rt17 TS2 VSS rppd w=1u l=8u b=0
* -- half-step pair: an exact copy of the trim pair (own tails, own RD), gates HP/HM
XMHT1 HS1 VBP VDD VDD sg13_hv_pmos w=50u l=4u ng=2
XMHT2 HS2 VBP VDD VDD sg13_hv_pmos w=50u l=4u ng=2
XMH1 FP HP HS1 HS1 sg13_hv_pmos w=200u l=0.5u ng=8
XMH2 FM HM HS2 HS2 sg13_hv_pmos w=200u l=0.5u ng=8
XRH1 HS1 rh1 VSS rppd w=1u l=8u b=0
XRH2 rh1 rh2 VSS rppd w=1u l=8u b=0
XRH3 rh2 rh3 VSS rppd w=1u l=8u b=0
XRH4 rh3 rh4 VSS rppd w=1u l=8u b=0
XRH5 rh4 rh5 VSS rppd w=1u l=8u b=0
XRH6 rh5 rh6 VSS rppd w=1u l=8u b=0
XRH7 rh6 rh7 VSS rppd w=1u l=8u b=0
XRH8 rh7 rh8 VSS rppd w=1u l=8u b=0
XRH9 rh8 rh9 VSS rppd w=1u l=8u b=0
XRH10 rh9 rh10 VSS rppd w=1u l=8u b=0
XRH11 rh10 rh11 VSS rppd w=1u l=8u b=0
XRH12 rh11 rh12 VSS rppd w=1u l=8u b=0
XRH13 rh12 rh13 VSS rppd w=1u l=8u b=0
XRH14 rh13 rh14 VSS rppd w=1u l=8u b=0
XRH15 rh14 rh15 VSS rppd w=1u l=8u b=0
XRH16 rh15 rh16 VSS rppd w=1u l=8u b=0
XRH17 rh16 rh17 VSS rppd w=1u l=8u b=0
XRH18 rh17 HS2 VSS rppd w=1u l=8u b=0
.ends wz_opamp_core
