* wz_cal_sw: calibration switches and the Rf/Ri = 50 network (hv transmission gates, rppd).
* Ports: VDD VSS CAL CAL_B INP INM VCM OUT AINP AINM
*   CAL/CAL_B at VDD level (from wz_upshift). NMOS bulks on VSS, PMOS bulks on VDD.
*   Normal (CAL = 0): INP-AINP and INM-AINM closed; the network is cut at both ends
*   (Ri from VCM and Rf from OUT), so it loads neither OUT nor VCM.
*   Calibrate (CAL = 1): INP/INM open, AINP to VCM, AINM to the tap T (Ri to VCM, Rf to OUT),
*   so OUT - VCM = 51 (Vos + trim).
* Ri = one rppd unit w = 1 um l = 38 um (about 10 kOhm); Rf = 50 identical units in series, so
* the ratio is 50 by construction. Drawn (layout/wz_cal_sw.py) as one row of 51 units with a dummy
* at each end, Ri the middle unit, at the centroid of Rf's 50.
* CAL current into VCM: |OUT - VCM| / 510 kOhm, under 3 uA.
.subckt wz_cal_sw VDD VSS CAL CAL_B INP INM VCM OUT AINP AINM
* -- series input switches (signal path, normal mode): Ron about 0.4 kOhm at 1.4 V, VDD 3.0 V
*    (hv NMOS L = 0.45 um W = 12 um in triode at VGS 1.6 V, plus PMOS W = 24 um): 2.6 nV/rtHz
*    each; about 0.1 pF of its own on AINP/AINM. With the input pair (about 3.2 pF of gate a side
*    to TAIL, which follows) and the wiring, AINM lags the INM pin by 1.4 deg at 10 MHz (tt, ac
*    bench deck, extracted core): an equivalent pole near 420 MHz, over 30 times the UGB (D13)
XSNP INP CAL_B AINP VSS sg13_hv_nmos w=12u l=0.45u ng=2
XSPP INP CAL AINP VDD sg13_hv_pmos w=24u l=0.4u ng=2
XSNM INM CAL_B AINM VSS sg13_hv_nmos w=12u l=0.45u ng=2
XSPM INM CAL AINM VDD sg13_hv_pmos w=24u l=0.4u ng=2
* -- CAL-only gate switches: carry no DC current (they end on MOS gates), kept small to
*    load AINP/AINM little in normal mode
XCNP VCM CAL AINP VSS sg13_hv_nmos w=2u l=0.45u
XCPP VCM CAL_B AINP VDD sg13_hv_pmos w=4u l=0.4u
XCNM T CAL AINM VSS sg13_hv_nmos w=2u l=0.45u
XCPM T CAL_B AINM VDD sg13_hv_pmos w=4u l=0.4u
* -- network-end switches: carry the network current, Ron <= 1 % of Ri (D5): about 60 Ohm
*    (NMOS W = 80 um, PMOS W = 160 um)
*    NMOS drawn as 4 fingers of 20 um, the PMOS's finger height (8 x 20 um): each extracted
*    finger is a device in every whole-circuit bench. CAL gain on the extraction 50.81-50.84
*    (bench/calgain.sp, signoff/wz_cal_sw.toml): the 60 Ohm in series with Ri costs 0.3-0.4 %.
XENI VCM CAL RI0 VSS sg13_hv_nmos w=80u l=0.45u ng=4
XEPI VCM CAL_B RI0 VDD sg13_hv_pmos w=160u l=0.4u ng=8
XENF OUT CAL RF50 VSS sg13_hv_nmos w=80u l=0.45u ng=4
XEPF OUT CAL_B RF50 VDD sg13_hv_pmos w=160u l=0.4u ng=8
* -- Ri: one unit from RI0 to the tap T
XRI RI0 T VSS rppd w=1u l=38u b=0
* -- Rf: 50 units from T to RF50
XRF1 T RF1 VSS rppd w=1u l=38u b=0
XRF2 RF1 RF2 VSS rppd w=1u l=38u b=0
XRF3 RF2 RF3 VSS rppd w=1u l=38u b=0
XRF4 RF3 RF4 VSS rppd w=1u l=38u b=0
XRF5 RF4 RF5 VSS rppd w=1u l=38u b=0
XRF6 RF5 RF6 VSS rppd w=1u l=38u b=0
XRF7 RF6 RF7 VSS rppd w=1u l=38u b=0
XRF8 RF7 RF8 VSS rppd w=1u l=38u b=0
XRF9 RF8 RF9 VSS rppd w=1u l=38u b=0
XRF10 RF9 RF10 VSS rppd w=1u l=38u b=0
XRF11 RF10 RF11 VSS rppd w=1u l=38u b=0
XRF12 RF11 RF12 VSS rppd w=1u l=38u b=0
XRF13 RF12 RF13 VSS rppd w=1u l=38u b=0
XRF14 RF13 RF14 VSS rppd w=1u l=38u b=0
XRF15 RF14 RF15 VSS rppd w=1u l=38u b=0
XRF16 RF15 RF16 VSS rppd w=1u l=38u b=0
XRF17 RF16 RF17 VSS rppd w=1u l=38u b=0
XRF18 RF17 RF18 VSS rppd w=1u l=38u b=0
XRF19 RF18 RF19 VSS rppd w=1u l=38u b=0
XRF20 RF19 RF20 VSS rppd w=1u l=38u b=0
XRF21 RF20 RF21 VSS rppd w=1u l=38u b=0
XRF22 RF21 RF22 VSS rppd w=1u l=38u b=0
XRF23 RF22 RF23 VSS rppd w=1u l=38u b=0
XRF24 RF23 RF24 VSS rppd w=1u l=38u b=0
XRF25 RF24 RF25 VSS rppd w=1u l=38u b=0
XRF26 RF25 RF26 VSS rppd w=1u l=38u b=0
XRF27 RF26 RF27 VSS rppd w=1u l=38u b=0
XRF28 RF27 RF28 VSS rppd w=1u l=38u b=0
XRF29 RF28 RF29 VSS rppd w=1u l=38u b=0
XRF30 RF29 RF30 VSS rppd w=1u l=38u b=0
XRF31 RF30 RF31 VSS rppd w=1u l=38u b=0
XRF32 RF31 RF32 VSS rppd w=1u l=38u b=0
XRF33 RF32 RF33 VSS rppd w=1u l=38u b=0
XRF34 RF33 RF34 VSS rppd w=1u l=38u b=0
XRF35 RF34 RF35 VSS rppd w=1u l=38u b=0
XRF36 RF35 RF36 VSS rppd w=1u l=38u b=0
XRF37 RF36 RF37 VSS rppd w=1u l=38u b=0
XRF38 RF37 RF38 VSS rppd w=1u l=38u b=0
XRF39 RF38 RF39 VSS rppd w=1u l=38u b=0
XRF40 RF39 RF40 VSS rppd w=1u l=38u b=0
XRF41 RF40 RF41 VSS rppd w=1u l=38u b=0
XRF42 RF41 RF42 VSS rppd w=1u l=38u b=0
XRF43 RF42 RF43 VSS rppd w=1u l=38u b=0
XRF44 RF43 RF44 VSS rppd w=1u l=38u b=0
XRF45 RF44 RF45 VSS rppd w=1u l=38u b=0
XRF46 RF45 RF46 VSS rppd w=1u l=38u b=0
XRF47 RF46 RF47 VSS rppd w=1u l=38u b=0
XRF48 RF47 RF48 VSS rppd w=1u l=38u b=0
XRF49 RF48 RF49 VSS rppd w=1u l=38u b=0
XRF50 RF49 RF50 VSS rppd w=1u l=38u b=0
.ends wz_cal_sw
