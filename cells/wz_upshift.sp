* wz_upshift: level up-shifter from the 1.2 V logic supply (VDDL) to the analog supply (VDD).
* Ports: VDD VSS VDDL IN OUT OUT_B. OUT follows IN at VDD level, OUT_B is its complement.
* Eight copies carry S, K0..K4, CAL and CMPCLK from the SAR (stdcells at VDDL) to the FARS-DAC
* tree, the calibration switches and the comparator clock.
*
* Structure: two lv inverters on VDDL make the true and complement gate drives (INR, INB) for a
* pair of hv NMOS pull-downs under a cross-coupled hv PMOS latch; two hv inverters on VDD buffer
* the latch nodes so the loads (TG gates, the comparator clock) never slow the latch. The latch
* draws current only while it flips; static current is leakage only.
*
* Worst case for the flip: ss, -40 C, VDDL 1.08 V driving the pull-downs against VDD 3.6 V on
* the PMOS (a crossing outside the three corners, run once). The pull-down must sink more than
* the fully-on latch PMOS (|VGS| = VDD) can source:
*   pull-down hv NMOS L 0.45 um at VGS 1.1 V: 33 uA/um (gmid/sg13_hv_nmos.csv, tt, L 0.45,
*     VGS 1.1 V), W 4 um -> about 130 uA at tt; cold ss roughly a third of that.
*   latch hv PMOS L 2 um: 8.9 uA/um at |VGS| 1.8 V (gmid/sg13_hv_pmos.csv, L 2.0), about 4x at
*     3.6 V; W 0.5 um -> about 18 uA. Ratio over 2 at the worst crossing.
* Simulated (IN through 1 kOhm, 200 fF on OUT and OUT_B): ss, -40 C, VDD 3.6 V, VDDL 1.08 V flips
* in 1.4 ns (OUT rising) and 3.0 ns (falling), and still flips with VDDL down to 0.9 V (not at
* 0.8 V); ff_hot 0.7 / 3.0 ns; static current 14 fA (ss_cold) to 1.7 nA (ff_hot, leakage).
* bench/upshift.sp (IN from a kit sg13g2_buf_1 on VDDL, 200 fF on each output; make crossings,
* doc/design_notes.rst): 0.72-1.57 ns rising and 4.1-5.0 ns falling at the four crossings; OUT's
* falling delay is the longer one. Since D16 no delay in the SAR has to outlast it.
.subckt wz_upshift VDD VSS VDDL IN OUT OUT_B

* ---- input inverters on VDDL (lv core devices, kit inv_1 sizes): INB = !IN, INR = IN ----
XNI1 INB IN  VSS VSS  sg13_lv_nmos w=0.74u l=0.13u
XPI1 INB IN  VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u
XNI2 INR INB VSS VSS  sg13_lv_nmos w=0.74u l=0.13u
XPI2 INR INB VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u

* ---- latch: A low when IN = 1, AB low when IN = 0 ----
* pull-downs: wide, minimum L, VGS only VDDL (see the header for the ratio)
XMN1 A  INR VSS VSS sg13_hv_nmos w=4u l=0.45u
XMN2 AB INB VSS VSS sg13_hv_nmos w=4u l=0.45u
* cross-coupled loads: narrow and long so the pull-downs win at 1.08 V
XMP1 A  AB VDD VDD sg13_hv_pmos w=0.5u l=2u
XMP2 AB A  VDD VDD sg13_hv_pmos w=0.5u l=2u

* power-up state: A rides up with VDD and AB stays at VSS (the IN = 0 state: OUT low, OUT_B high)
* while VDDL is still below the pull-downs' threshold, so the latch never starts balanced
* (3 x 3 um cap_cmim, about 14 fF, several times each node's own capacitance; it slows AB's
* rise through the 0.5 um latch PMOS by about 1 ns)
XCA  A  VDD cap_cmim w=3u l=3u
XCAB AB VSS cap_cmim w=3u l=3u

* ---- output buffers on VDD: OUT = !A (high when IN = 1), OUT_B = !AB ----
* N 2 um / P 4 um at minimum L: about 2-3 kOhm each way at VDD 3.0 V, for up to 0.3 pF of
* TG gates and wire (CMPCLK: the comparator's clock input)
XNO1 OUT   A  VSS VSS sg13_hv_nmos w=2u l=0.45u
XPO1 OUT   A  VDD VDD sg13_hv_pmos w=4u l=0.4u
XNO2 OUT_B AB VSS VSS sg13_hv_nmos w=2u l=0.45u
XPO2 OUT_B AB VDD VDD sg13_hv_pmos w=4u l=0.4u
.ends wz_upshift
