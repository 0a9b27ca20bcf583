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
* -- main tail: 8 VBP units of W/L, about 200 uA, at L = 8 um (D34): twice the bias unit's L, so
*    that its current follows the input common mode (its VSD = VDD - VCM - VSG, 0.5 V at ss_cold,
*    3.0 V, 1.4 V) and VDD half as much as at L = 4 um. The DC sensitivity run (bench/sens.sp,
*    doc/design_notes.rst "D34: the terms of the supply and common-mode rejection") gave at
*    code 63, 1.4..1.5 V: 33..41 uV/V at L = 4 um, 20..26 uV/V at L = 8 um. The same gm/ID and
*    VDSAT as before (W/L kept), so no headroom is spent.
XMTAIL TAIL VBP VDD VDD sg13_hv_pmos w=640u l=8u ng=32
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
