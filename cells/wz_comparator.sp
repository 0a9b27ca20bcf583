* wz_comparator: StrongARM latch comparator on sg13_hv, SR latch, down-shift to VDDL.
* Ports: VDD VSS VDDL INP INM CLKH OUTL RDYL
*   INP = the op-amp's OUT (+), INM = VCM (-), both about 1.4 V in calibration (OUT may sit
*   anywhere in 0.4..2.4 V far from the threshold); CLKH = up-shifted CMPCLK at VDD level, high =
*   evaluate, low = reset (precharge). OUTL = 1 exactly when V(INP) > V(INM), at VDDL level, and
*   held through the reset phase by the SR latch until the next decision. RDYL (at VDDL) rises
*   once this strobe's decision has reached the SR latch (so OUTL already holds it) and falls when
*   CLKH falls: the SAR clocks its flops on RDYL through a few kit delay cells (D16), so no delay
*   has to outlast the decision at any corner or crossing.
*
* Polarity: INP > INM discharges NP (under XM1) first, so OM falls and OP stays high; SM = !OM
* rises and sets the NOR SR latch to LQ = 1, LQB = 0; the down-shift inverter (input LQB) gives
* OUTL = 1.
*
* Offset (D6): kit A_VT is per device, 7 mV*um for hv NMOS, so a pair is 9.9 mV*um. Input pair
* W 48 um x L 2 um = 96 um^2 a device: sigma 9.9/sqrt(96) = 1.0 mV; the latch pairs, divided by
* the integration gain, add in quadrature (target 3-sigma <= 5 mV in all). Measured
* (bench/cmp.sp, 8 fixed-seed samples, tt, in CI's run of commit f18a46a): sigma 1.10 mV, 3-sigma
* 3.30 mV about a mean of +0.08 mV. The first cut, at
* 48 um^2 a device, gave sigma 1.8 mV (3-sigma 5.4 mV, doc/design_notes.rst).
* Bias point (gmid/sg13_hv_nmos.csv, L 2): the weak tail holds the pair's VGS below the 1.4 V
* common mode, towards 0.9-1.0 V (gm/ID 5-6 /V, 2.2-3.9 uA/um at L 2) at the start of the
* evaluation; L 2 keeps the pair's drain-induced and short-channel mismatch small.
* The pins see 20 kOhm into 2 pF (see the input isolation below); what kick-back reaches OUT and
* VCM decays with tau 1 us or less, long before the next code.
.subckt wz_comparator VDD VSS VDDL INP INM CLKH OUTL RDYL

* ---- input isolation (kick-back) ----
* At each strobe the tail falls about 0.8 V and pulls both gates down through Cgs (about 0.15 pF
* a side): about 0.1 pC. OUT has only its 20 pF load at that time scale, VCM its 1 nF, so unguarded
* the kick is about 5 mV on INP against 0.1 mV on INM: a systematic offset of several mV (first
* cut, see doc/design_notes.rst). Each gate therefore sits on its own 2 pF MIM behind about
* 20 kOhm of rppd: within the few ns of a decision both gates see the same kick (the same
* charge into the same local capacitance, about 50 mV common mode), whatever drives the pins.
* tau 20 kOhm x 2 pF = 40 ns: settled long before each strobe (10 us a code); no DC current.
XRIP INP GP VSS rppd w=0.5u l=38u b=0
XRIM INM GM VSS rppd w=0.5u l=38u b=0
XCIP GP VSS cap_cmim w=36u l=36u
XCIM GM VSS cap_cmim w=36u l=36u

* ---- StrongARM core ----
* tail: W 2 u / L 1 u, on at CLKH = VDD: weak on purpose, so the pair runs at lower overdrive
* than with a hard switch (gm/ID about 2.6 /V at VGS 1.4 V, L 2, gmid/sg13_hv_nmos.csv, with a
* hard tail) and the latch pairs' mismatch is divided by more gain; decision with 1 mV about 4 ns
* (bench/cmp.sp); the SAR waits for RDYL, so the decision time sets no margin (D16), only how
* soon each code moves. 8 u / 0.45 u gave 1.7 ns but more spread.
XMT TAIL CLKH VSS VSS sg13_hv_nmos w=2u l=1u
* input pair: 96 um^2 a device for offset (see the header)
XM1 NP GP TAIL VSS sg13_hv_nmos w=48u l=2u
XM2 NQ GM TAIL VSS sg13_hv_nmos w=48u l=2u
* cross-coupled NMOS: 6 u / 1.5 u for matching (9 um^2, 3.3 mV sigma a pair, divided by the
* pair's gain before the latch regenerates)
XM3 OM OP NP VSS sg13_hv_nmos w=6u l=1.5u
XM4 OP OM NQ VSS sg13_hv_nmos w=6u l=1.5u
* cross-coupled PMOS: A_VT 4.5 mV*um per device, 6 u / 1.5 u (9 um^2): 2.1 mV sigma a pair,
* enters only late in the regeneration, when the outputs have already split
XM5 OM OP VDD VDD sg13_hv_pmos w=6u l=1.5u
XM6 OP OM VDD VDD sg13_hv_pmos w=6u l=1.5u
* reset (precharge) switches, CLKH low: outputs and the inner nodes NP, NQ to VDD, so no charge
* from the last decision remains (memory-free) and both SR inputs sit high (hold)
XR1 OM CLKH VDD VDD sg13_hv_pmos w=2u l=0.4u
XR2 OP CLKH VDD VDD sg13_hv_pmos w=2u l=0.4u
XR3 NP CLKH VDD VDD sg13_hv_pmos w=2u l=0.4u
XR4 NQ CLKH VDD VDD sg13_hv_pmos w=2u l=0.4u

* ---- buffers: OM, OP -> SM, SP (high = that side decided) ----
* The SR latch must not load OM and OP differently by its own state: a NAND latch on OM/OP
* directly gave each side a different gate capacitance (one NMOS in inversion, one not) and a
* hysteresis beyond 10 mV (doc/design_notes.rst). These inverters see the same load on both
* sides whatever the latch holds; their input is small (1 um N + 1 um P gate) against OM/OP.
XIMN SM OM VSS VSS sg13_hv_nmos w=1u l=0.45u
XIMP SM OM VDD VDD sg13_hv_pmos w=1u l=0.4u
XIPN SP OP VSS VSS sg13_hv_nmos w=1u l=0.45u
XIPP SP OP VDD VDD sg13_hv_pmos w=1u l=0.4u

* ---- SR latch (two hv NOR2), set by SM, reset by SP; holds through the reset phase ----
* LQ = NOR(SP, LQB), LQB = NOR(SM, LQ): SM = 1 (INP > INM) gives LQB = 0, LQ = 1. Both SM and SP
* are 0 while CLKH is low, so the latch holds. Stacked PMOS 2 um, NMOS 1 um: it only has to follow.
XQP1 LQ  SP  LQY VDD sg13_hv_pmos w=2u l=0.4u
XQP2 LQY LQB VDD VDD sg13_hv_pmos w=2u l=0.4u
XQN1 LQ  SP  VSS VSS sg13_hv_nmos w=1u l=0.45u
XQN2 LQ  LQB VSS VSS sg13_hv_nmos w=1u l=0.45u
XBP1 LQB SM  LBY VDD sg13_hv_pmos w=2u l=0.4u
XBP2 LBY LQ  VDD VDD sg13_hv_pmos w=2u l=0.4u
XBN1 LQB SM  VSS VSS sg13_hv_nmos w=1u l=0.45u
XBN2 LQB LQ  VSS VSS sg13_hv_nmos w=1u l=0.45u
* power-up state: LQB leans to VDD and LQ to VSS as VDD ramps, so the latch starts at OUTL = 0
* (the SAR ignores it while RST_N is low and the comparator strobes, D3). 3 um x 3 um MIM,
* about 14 fF each: several times the NOR gate load, small against the gates' drive.
XCQ LQ VSS cap_cmim w=3u l=3u
XCQB LQB VDD cap_cmim w=3u l=3u

* ---- down-shift to VDDL: hv inverter on VDDL, input LQB at VDD level ----
* NMOS gate at up to VDD: strong pull-down. PMOS: VSG only VDDL (1.08 V at ss_cold, a few
* hundred mV over |VT|), so it is 4x the NMOS to drive one stdcell input (a few fF) and the
* wire in a few ns. With LQB at VDD its VGS is +2 V or more: firmly off.
XDN OUTL LQB VSS VSS sg13_hv_nmos w=1u l=0.45u
XDP OUTL LQB VDDL VDDL sg13_hv_pmos w=4u l=0.4u

* ---- decided signal (D16): RDY = (SM AND LQ) OR (SP AND LQB), as RDYB = NOT RDY (hv AOI22) ----
* RDY is high only when a side has decided in this strobe (SM or SP high, CLKH high) and the SR
* latch already holds that side (LQ = 1 for SM, LQB = 1 for SP). On a flip the latch's second
* NOR output (LQ after SM, LQB after SP) is the last to move, and OUTL follows LQB's change through
* one inverter, as RDYL follows RDYB's: RDYL therefore rises a NOR-and-AOI delay after OUTL has
* taken the decision whichever way it goes, whatever the decision time. With the same decision
* as the last strobe the latch does not move and OUTL is already right. CLKH low: SM = SP = 0,
* RDY = 0. SM and SP see one more gate each, the same on both sides (no hysteresis from state),
* as do LQ and LQB. Stacked NMOS 2 um, PMOS 4 um at minimum L: a few hundred ps at VDD.
XYN1 RDYB SM  RYA VSS sg13_hv_nmos w=2u l=0.45u
XYN2 RYA  LQ  VSS VSS sg13_hv_nmos w=2u l=0.45u
XYN3 RDYB SP  RYB VSS sg13_hv_nmos w=2u l=0.45u
XYN4 RYB  LQB VSS VSS sg13_hv_nmos w=2u l=0.45u
XYP1 RDYB SM  RYC VDD sg13_hv_pmos w=4u l=0.4u
XYP2 RDYB LQ  RYC VDD sg13_hv_pmos w=4u l=0.4u
XYP3 RYC  SP  VDD VDD sg13_hv_pmos w=4u l=0.4u
XYP4 RYC  LQB VDD VDD sg13_hv_pmos w=4u l=0.4u
* down-shift to VDDL as for OUTL (same sizes, same load: the SAR's clock input and about 100 um)
XRDN RDYL RDYB VSS VSS sg13_hv_nmos w=1u l=0.45u
XRDP RDYL RDYB VDDL VDDL sg13_hv_pmos w=4u l=0.4u
.ends wz_comparator
