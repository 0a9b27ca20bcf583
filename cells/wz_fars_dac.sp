* wz_fars_dac: 6-bit folded-alternated resistor-string DAC (FARS) for the trim pair, plus the
* half-step taps.
* Ports: VDD VSS VCM S S_B K0 K1 K2 K3 K4 K0_B K1_B K2_B K3_B K4_B CAL CAL_B OUTP OUTM HP HM
* All control inputs are at VDD level (from wz_upshift); OUTP/OUTM go to the trim pair's gates
* (TRP/TRM), HP/HM to the half-step pair's gates: MOS gates only, no DC current.
* VCM is the product's 1.4 V reference pin: the string hangs from it (about 12 uA DC out of the
* pin at tt, README pin table); VDD feeds the TGs' bulks and the small RX term below.
*
* Decode (doc/interfaces.rst): code b[5:0], S = b5, K_i = b_i XNOR b5 (made in the logic).
*   U = T(33 + 2 floor(k/2))             odd taps 33..63, 16:1 tree on K4..K1
*   L = T(32 - 2 (floor(k/2) + k0))      even taps 32..0, 17 positions, K0 first
*   S = 1: U -> OUTP, L -> OUTM; S = 0: U -> OUTM, L -> OUTP (the fold, 4 TGs)
*   code n gives V(OUTP) - V(OUTM) = (2n - 63) u, u = (REFT - REFB)/63.
*   CAL = 1: HP = T32, HM = T33 (V(HP) - V(HM) = -u); CAL = 0: HP = HM = T33.
*
* The span (D30): the input-referred trim is Vd x Gm_trim/gm_in. Before, REFT and REFB divided
* VDD, so the trim moved 4.3 mV per volt of VDD at codes 0 and 63. Now the string hangs from the
* VCM pin: RT from VCM to REFT = T63, the string T63..T0, RB to VSS, all rppd.
*   T63 = (VCM/RT + VDD/RX) / (1/RT + 1/RX + 1/(S + RB)),   span = T63 x S/(S + RB)
* S = 31.5 string units (22.6 kOhm), RB 57.4 kOhm, RT 21.5 kOhm, RX 880 kOhm: T63 = 1.145 V at
* tt, 3.3 V, VCM 1.4 V; span 323 mV, u = 5.13 mV; REFB 0.82 V.
* Three things move the trim besides VCM, and each is cancelled here (doc/design_notes.rst):
* - VDD, through the op-amp: Gm_trim/gm_in falls 1.44..1.86 %/V (ff_hot..ss_cold), because the
*   main tail's current (XMTAIL, VSD = VDD - 2.19 V) rises with VDD by channel-length modulation
*   and gm_in with it, while the degenerated trim pair's Gm barely moves. RX adds the span
*   +1.65 %/V of VDD. With Vd from VCM alone the trim moved 232 uV/V at tt; with RX, -18/+17
*   uV/V at codes 0/63 (bench/psrr.sp; ss_cold and ff_hot in the datasheet). RT and RX are both
*   long pieces, so their ratio, and the compensation, holds over temperature.
* - Temperature, through the op-amp: Gm_trim/gm_in rises about 80 ppm/K (the full trim grew
*   194 uV from -40 to 125 C at tt with a span of equal units). The span takes the opposite TC
*   from the rppd heads (tc1rc -950 ppm/K against the sheet's +170 ppm/K): the string's units
*   (w 1 um, l 2.5 um, about 720 Ohm) are 10 % heads, so about +61 ppm/K, while RB, RT and RX
*   are long pieces (heads under 0.3 %, +170 ppm/K), so S/(S + RB) falls about 79 ppm/K. The
*   full trim then moved 8 uV over -40..125 C at tt when this was set (bench/drift.sp
*   trim_move_mv_0/63, the datasheet's runs S); with all seven leaves extracted and the core's
*   tail loop (the circuits of 19ed300) it moves 54 to 109 uV over the three corners, inside
*   D30's 170 uV budget (the datasheet's drift table).
* - The sheet corner: S and RB share the sheet, and the heads' share shifts the ratio by under
*   1 % between the bcs and wcs sheets (the trim bench's range at each corner).
* Currents: about 12 uA out of VCM at tt (the string's 14 uA less RX's 2.4 uA from VDD), changing
* -1.1 uA per volt of VDD (the benches' 1 kOhm turns that into 1.1 mV/V at the pin, inside the
* residual above). The span follows VCM: about 10 uV of input-referred trim per mV of VCM at the
* end codes (bench/psrr.sp dvos_vcm_uv_mv_0/63).
*
* String: only the taps that a tree reads exist (T0, T2 .. T32, T33, T35 .. T63); the merged
* 2u steps are one unit each (w 1 um, l 2.5 um), and the single u step T32-T33 is two units in
* parallel, so u is exactly half of 2u (heads included) and tracks it over temperature. Mismatch of a step never
* reverses the output: each code step moves one tap by one positive resistor.
* Taps' common mode 0.98 V (0.82..1.15 V): the trim and half-step pairs' gates sit 0.42 V lower
* than with the old 1.40 V centre, which only widens their tails' headroom (VSD of the tail
* grows by the same 0.42 V; the pairs' drains at the folding nodes, 0.30..0.53 V, stay below the
* gates, so the pairs stay saturated with VSD over 0.9 V).
*
* Switches: hv transmission gates, NMOS w 1 um l 0.45 um (bulk VSS) with PMOS w 1 um l 0.4 um
* (bulk VDD), both minimum L. With the taps at 0.82..1.15 V and the gates at VDD 3.0 V (the
* lowest), the NMOS has VGS 1.85..2.2 V (gm/ID under 1.5, gmid/sg13_hv_nmos.csv, L 0.45: strong
* inversion) and carries the TG; the PMOS at |VGS| 0.82..1.15 V adds in parallel where it is on.
* One TG measures 2.1 kOhm at 1.08 V (2.2 tt, 2.6 ff_hot) and less below it, where the NMOS
* gains more than the PMOS loses (a scratch op of one TG with 1 mV across it, ss, -40 C, 3.0 V).
* A path is at most 6 TGs (even tree 5, fold 1); the string's Thevenin resistance is at most
* 20 kOhm (T0: S and RT above, RB below), half the old divider's 43 kOhm, so the outputs settle
* into 0.6 pF to 0.1 u within a few hundred ns after a full-scale code step (bench/dac.sp,
* settle_ns; 93..109 ns with the old divider; a distributed RB of many short units was the slow
* part in one attempt: doc/design_notes.rst), far inside a decision's 10 us. Thermal noise
* of the path,
* under 22 nV/rtHz per output, reaches the input multiplied by the trim ratio 0.0444: about
* 1.5 nV/rtHz input-referred for the two at code 0, less at code 32. W 1 um keeps the injected
* charge and the junction load of the 62 tree TGs and 4 fold TGs small (a K line sees at most
* 32 TGs' gates).

.subckt wz_fars_dac VDD VSS VCM S S_B K0 K1 K2 K3 K4 K0_B K1_B K2_B K3_B K4_B CAL CAL_B
+ OUTP OUTM HP HM

* ---- divider: RB = two long pieces (w 1 um, l 110.4 um, about 28.7 kOhm each) from VSS to T0 ----
XRB1 VSS RB1 VSS rppd w=1u l=110.4u b=0
XRB2 RB1 T0 VSS rppd w=1u l=110.4u b=0
* ---- top: RT one long piece (w 1 um, l 82.7 um, about 21.5 kOhm) from the VCM pin to T63 (REFT);
*      RX from VDD to T63, four long pieces (w 1 um, about 220 kOhm each, 880 kOhm): +1.65 % of the
*      span per volt of VDD, the trim pair's Gm/gm_in moving -1.44 .. -1.86 %/V the other way ----
XRT1 VCM T63 VSS rppd w=1u l=82.7u b=0
XRX1 VDD RX1 VSS rppd w=1u l=848.4u b=0
XRX2 RX1 RX2 VSS rppd w=1u l=848.4u b=0
XRX3 RX2 RX3 VSS rppd w=1u l=848.4u b=0
XRX4 RX3 T63 VSS rppd w=1u l=848.4u b=0

* ---- string: 2u steps T0..T32 (even taps), the u step T32-T33, 2u steps T33..T63 ----
XS0 T0 T2 VSS rppd w=1u l=2.5u b=0
XS2 T2 T4 VSS rppd w=1u l=2.5u b=0
XS4 T4 T6 VSS rppd w=1u l=2.5u b=0
XS6 T6 T8 VSS rppd w=1u l=2.5u b=0
XS8 T8 T10 VSS rppd w=1u l=2.5u b=0
XS10 T10 T12 VSS rppd w=1u l=2.5u b=0
XS12 T12 T14 VSS rppd w=1u l=2.5u b=0
XS14 T14 T16 VSS rppd w=1u l=2.5u b=0
XS16 T16 T18 VSS rppd w=1u l=2.5u b=0
XS18 T18 T20 VSS rppd w=1u l=2.5u b=0
XS20 T20 T22 VSS rppd w=1u l=2.5u b=0
XS22 T22 T24 VSS rppd w=1u l=2.5u b=0
XS24 T24 T26 VSS rppd w=1u l=2.5u b=0
XS26 T26 T28 VSS rppd w=1u l=2.5u b=0
XS28 T28 T30 VSS rppd w=1u l=2.5u b=0
XS30 T30 T32 VSS rppd w=1u l=2.5u b=0
* the u step: two 2u resistors in parallel
XS32a T32 T33 VSS rppd w=1u l=2.5u b=0
XS32b T32 T33 VSS rppd w=1u l=2.5u b=0
XS33 T33 T35 VSS rppd w=1u l=2.5u b=0
XS35 T35 T37 VSS rppd w=1u l=2.5u b=0
XS37 T37 T39 VSS rppd w=1u l=2.5u b=0
XS39 T39 T41 VSS rppd w=1u l=2.5u b=0
XS41 T41 T43 VSS rppd w=1u l=2.5u b=0
XS43 T43 T45 VSS rppd w=1u l=2.5u b=0
XS45 T45 T47 VSS rppd w=1u l=2.5u b=0
XS47 T47 T49 VSS rppd w=1u l=2.5u b=0
XS49 T49 T51 VSS rppd w=1u l=2.5u b=0
XS51 T51 T53 VSS rppd w=1u l=2.5u b=0
XS53 T53 T55 VSS rppd w=1u l=2.5u b=0
XS55 T55 T57 VSS rppd w=1u l=2.5u b=0
XS57 T57 T59 VSS rppd w=1u l=2.5u b=0
XS59 T59 T61 VSS rppd w=1u l=2.5u b=0
XS61 T61 T63 VSS rppd w=1u l=2.5u b=0

* ---- odd tree, 16:1 on K4..K1: U = T(33 + 2j), j = k[4:1] ----
* level K1: O1_m = K1 ? T(35+4m) : T(33+4m)
XNo1_0a T33 K1_B O1_0 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_0a T33 K1 O1_0 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_0b T35 K1 O1_0 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_0b T35 K1_B O1_0 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_1a T37 K1_B O1_1 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_1a T37 K1 O1_1 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_1b T39 K1 O1_1 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_1b T39 K1_B O1_1 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_2a T41 K1_B O1_2 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_2a T41 K1 O1_2 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_2b T43 K1 O1_2 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_2b T43 K1_B O1_2 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_3a T45 K1_B O1_3 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_3a T45 K1 O1_3 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_3b T47 K1 O1_3 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_3b T47 K1_B O1_3 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_4a T49 K1_B O1_4 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_4a T49 K1 O1_4 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_4b T51 K1 O1_4 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_4b T51 K1_B O1_4 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_5a T53 K1_B O1_5 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_5a T53 K1 O1_5 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_5b T55 K1 O1_5 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_5b T55 K1_B O1_5 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_6a T57 K1_B O1_6 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_6a T57 K1 O1_6 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_6b T59 K1 O1_6 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_6b T59 K1_B O1_6 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_7a T61 K1_B O1_7 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_7a T61 K1 O1_7 VDD sg13_hv_pmos w=1u l=0.4u
XNo1_7b T63 K1 O1_7 VSS sg13_hv_nmos w=1u l=0.45u
XPo1_7b T63 K1_B O1_7 VDD sg13_hv_pmos w=1u l=0.4u
* level K2: O2_p = K2 ? O1_(2p+1) : O1_(2p)
XNo2_0a O1_0 K2_B O2_0 VSS sg13_hv_nmos w=1u l=0.45u
XPo2_0a O1_0 K2 O2_0 VDD sg13_hv_pmos w=1u l=0.4u
XNo2_0b O1_1 K2 O2_0 VSS sg13_hv_nmos w=1u l=0.45u
XPo2_0b O1_1 K2_B O2_0 VDD sg13_hv_pmos w=1u l=0.4u
XNo2_1a O1_2 K2_B O2_1 VSS sg13_hv_nmos w=1u l=0.45u
XPo2_1a O1_2 K2 O2_1 VDD sg13_hv_pmos w=1u l=0.4u
XNo2_1b O1_3 K2 O2_1 VSS sg13_hv_nmos w=1u l=0.45u
XPo2_1b O1_3 K2_B O2_1 VDD sg13_hv_pmos w=1u l=0.4u
XNo2_2a O1_4 K2_B O2_2 VSS sg13_hv_nmos w=1u l=0.45u
XPo2_2a O1_4 K2 O2_2 VDD sg13_hv_pmos w=1u l=0.4u
XNo2_2b O1_5 K2 O2_2 VSS sg13_hv_nmos w=1u l=0.45u
XPo2_2b O1_5 K2_B O2_2 VDD sg13_hv_pmos w=1u l=0.4u
XNo2_3a O1_6 K2_B O2_3 VSS sg13_hv_nmos w=1u l=0.45u
XPo2_3a O1_6 K2 O2_3 VDD sg13_hv_pmos w=1u l=0.4u
XNo2_3b O1_7 K2 O2_3 VSS sg13_hv_nmos w=1u l=0.45u
XPo2_3b O1_7 K2_B O2_3 VDD sg13_hv_pmos w=1u l=0.4u
* level K3: O3_p = K3 ? O2_(2p+1) : O2_(2p)
XNo3_0a O2_0 K3_B O3_0 VSS sg13_hv_nmos w=1u l=0.45u
XPo3_0a O2_0 K3 O3_0 VDD sg13_hv_pmos w=1u l=0.4u
XNo3_0b O2_1 K3 O3_0 VSS sg13_hv_nmos w=1u l=0.45u
XPo3_0b O2_1 K3_B O3_0 VDD sg13_hv_pmos w=1u l=0.4u
XNo3_1a O2_2 K3_B O3_1 VSS sg13_hv_nmos w=1u l=0.45u
XPo3_1a O2_2 K3 O3_1 VDD sg13_hv_pmos w=1u l=0.4u
XNo3_1b O2_3 K3 O3_1 VSS sg13_hv_nmos w=1u l=0.45u
XPo3_1b O2_3 K3_B O3_1 VDD sg13_hv_pmos w=1u l=0.4u
* level K4: U = K4 ? O3_1 : O3_0
XNu_0a O3_0 K4_B U VSS sg13_hv_nmos w=1u l=0.45u
XPu_0a O3_0 K4 U VDD sg13_hv_pmos w=1u l=0.4u
XNu_0b O3_1 K4 U VSS sg13_hv_nmos w=1u l=0.45u
XPu_0b O3_1 K4_B U VDD sg13_hv_pmos w=1u l=0.4u
* ---- even tree, 17 positions: L = T(32 - 2(j + k0)); K0 first, then 16:1 on K4..K1 ----
* level K0: E0_j = K0 ? T(30-2j) : T(32-2j)
XNe0_0a T32 K0_B E0_0 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_0a T32 K0 E0_0 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_0b T30 K0 E0_0 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_0b T30 K0_B E0_0 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_1a T30 K0_B E0_1 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_1a T30 K0 E0_1 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_1b T28 K0 E0_1 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_1b T28 K0_B E0_1 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_2a T28 K0_B E0_2 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_2a T28 K0 E0_2 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_2b T26 K0 E0_2 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_2b T26 K0_B E0_2 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_3a T26 K0_B E0_3 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_3a T26 K0 E0_3 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_3b T24 K0 E0_3 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_3b T24 K0_B E0_3 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_4a T24 K0_B E0_4 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_4a T24 K0 E0_4 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_4b T22 K0 E0_4 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_4b T22 K0_B E0_4 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_5a T22 K0_B E0_5 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_5a T22 K0 E0_5 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_5b T20 K0 E0_5 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_5b T20 K0_B E0_5 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_6a T20 K0_B E0_6 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_6a T20 K0 E0_6 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_6b T18 K0 E0_6 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_6b T18 K0_B E0_6 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_7a T18 K0_B E0_7 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_7a T18 K0 E0_7 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_7b T16 K0 E0_7 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_7b T16 K0_B E0_7 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_8a T16 K0_B E0_8 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_8a T16 K0 E0_8 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_8b T14 K0 E0_8 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_8b T14 K0_B E0_8 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_9a T14 K0_B E0_9 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_9a T14 K0 E0_9 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_9b T12 K0 E0_9 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_9b T12 K0_B E0_9 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_10a T12 K0_B E0_10 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_10a T12 K0 E0_10 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_10b T10 K0 E0_10 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_10b T10 K0_B E0_10 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_11a T10 K0_B E0_11 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_11a T10 K0 E0_11 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_11b T8 K0 E0_11 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_11b T8 K0_B E0_11 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_12a T8 K0_B E0_12 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_12a T8 K0 E0_12 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_12b T6 K0 E0_12 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_12b T6 K0_B E0_12 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_13a T6 K0_B E0_13 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_13a T6 K0 E0_13 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_13b T4 K0 E0_13 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_13b T4 K0_B E0_13 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_14a T4 K0_B E0_14 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_14a T4 K0 E0_14 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_14b T2 K0 E0_14 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_14b T2 K0_B E0_14 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_15a T2 K0_B E0_15 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_15a T2 K0 E0_15 VDD sg13_hv_pmos w=1u l=0.4u
XNe0_15b T0 K0 E0_15 VSS sg13_hv_nmos w=1u l=0.45u
XPe0_15b T0 K0_B E0_15 VDD sg13_hv_pmos w=1u l=0.4u
* level K1: E1_p = K1 ? E0_(2p+1) : E0_(2p)
XNe1_0a E0_0 K1_B E1_0 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_0a E0_0 K1 E1_0 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_0b E0_1 K1 E1_0 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_0b E0_1 K1_B E1_0 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_1a E0_2 K1_B E1_1 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_1a E0_2 K1 E1_1 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_1b E0_3 K1 E1_1 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_1b E0_3 K1_B E1_1 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_2a E0_4 K1_B E1_2 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_2a E0_4 K1 E1_2 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_2b E0_5 K1 E1_2 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_2b E0_5 K1_B E1_2 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_3a E0_6 K1_B E1_3 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_3a E0_6 K1 E1_3 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_3b E0_7 K1 E1_3 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_3b E0_7 K1_B E1_3 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_4a E0_8 K1_B E1_4 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_4a E0_8 K1 E1_4 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_4b E0_9 K1 E1_4 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_4b E0_9 K1_B E1_4 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_5a E0_10 K1_B E1_5 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_5a E0_10 K1 E1_5 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_5b E0_11 K1 E1_5 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_5b E0_11 K1_B E1_5 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_6a E0_12 K1_B E1_6 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_6a E0_12 K1 E1_6 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_6b E0_13 K1 E1_6 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_6b E0_13 K1_B E1_6 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_7a E0_14 K1_B E1_7 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_7a E0_14 K1 E1_7 VDD sg13_hv_pmos w=1u l=0.4u
XNe1_7b E0_15 K1 E1_7 VSS sg13_hv_nmos w=1u l=0.45u
XPe1_7b E0_15 K1_B E1_7 VDD sg13_hv_pmos w=1u l=0.4u
* level K2: E2_p = K2 ? E1_(2p+1) : E1_(2p)
XNe2_0a E1_0 K2_B E2_0 VSS sg13_hv_nmos w=1u l=0.45u
XPe2_0a E1_0 K2 E2_0 VDD sg13_hv_pmos w=1u l=0.4u
XNe2_0b E1_1 K2 E2_0 VSS sg13_hv_nmos w=1u l=0.45u
XPe2_0b E1_1 K2_B E2_0 VDD sg13_hv_pmos w=1u l=0.4u
XNe2_1a E1_2 K2_B E2_1 VSS sg13_hv_nmos w=1u l=0.45u
XPe2_1a E1_2 K2 E2_1 VDD sg13_hv_pmos w=1u l=0.4u
XNe2_1b E1_3 K2 E2_1 VSS sg13_hv_nmos w=1u l=0.45u
XPe2_1b E1_3 K2_B E2_1 VDD sg13_hv_pmos w=1u l=0.4u
XNe2_2a E1_4 K2_B E2_2 VSS sg13_hv_nmos w=1u l=0.45u
XPe2_2a E1_4 K2 E2_2 VDD sg13_hv_pmos w=1u l=0.4u
XNe2_2b E1_5 K2 E2_2 VSS sg13_hv_nmos w=1u l=0.45u
XPe2_2b E1_5 K2_B E2_2 VDD sg13_hv_pmos w=1u l=0.4u
XNe2_3a E1_6 K2_B E2_3 VSS sg13_hv_nmos w=1u l=0.45u
XPe2_3a E1_6 K2 E2_3 VDD sg13_hv_pmos w=1u l=0.4u
XNe2_3b E1_7 K2 E2_3 VSS sg13_hv_nmos w=1u l=0.45u
XPe2_3b E1_7 K2_B E2_3 VDD sg13_hv_pmos w=1u l=0.4u
* level K3: E3_p = K3 ? E2_(2p+1) : E2_(2p)
XNe3_0a E2_0 K3_B E3_0 VSS sg13_hv_nmos w=1u l=0.45u
XPe3_0a E2_0 K3 E3_0 VDD sg13_hv_pmos w=1u l=0.4u
XNe3_0b E2_1 K3 E3_0 VSS sg13_hv_nmos w=1u l=0.45u
XPe3_0b E2_1 K3_B E3_0 VDD sg13_hv_pmos w=1u l=0.4u
XNe3_1a E2_2 K3_B E3_1 VSS sg13_hv_nmos w=1u l=0.45u
XPe3_1a E2_2 K3 E3_1 VDD sg13_hv_pmos w=1u l=0.4u
XNe3_1b E2_3 K3 E3_1 VSS sg13_hv_nmos w=1u l=0.45u
XPe3_1b E2_3 K3_B E3_1 VDD sg13_hv_pmos w=1u l=0.4u
* level K4: L = K4 ? E3_1 : E3_0
XNl_0a E3_0 K4_B L VSS sg13_hv_nmos w=1u l=0.45u
XPl_0a E3_0 K4 L VDD sg13_hv_pmos w=1u l=0.4u
XNl_0b E3_1 K4 L VSS sg13_hv_nmos w=1u l=0.45u
XPl_0b E3_1 K4_B L VDD sg13_hv_pmos w=1u l=0.4u

* ---- fold on S: S = 1 puts U on OUTP and L on OUTM; S = 0 swaps them ----
XNfup U S OUTP VSS sg13_hv_nmos w=1u l=0.45u
XPfup U S_B OUTP VDD sg13_hv_pmos w=1u l=0.4u
XNflm L S OUTM VSS sg13_hv_nmos w=1u l=0.45u
XPflm L S_B OUTM VDD sg13_hv_pmos w=1u l=0.4u
XNfum U S_B OUTM VSS sg13_hv_nmos w=1u l=0.45u
XPfum U S OUTM VDD sg13_hv_pmos w=1u l=0.4u
XNflp L S_B OUTP VSS sg13_hv_nmos w=1u l=0.45u
XPflp L S OUTP VDD sg13_hv_pmos w=1u l=0.4u

* ---- half-step taps: HP = T32 in CAL, T33 after; HM = T33 through an always-on TG, so both
*      outputs see the same switch resistance and junctions ----
XNhp32 T32 CAL HP VSS sg13_hv_nmos w=1u l=0.45u
XPhp32 T32 CAL_B HP VDD sg13_hv_pmos w=1u l=0.4u
XNhp33 T33 CAL_B HP VSS sg13_hv_nmos w=1u l=0.45u
XPhp33 T33 CAL HP VDD sg13_hv_pmos w=1u l=0.4u
XNhm33 T33 VDD HM VSS sg13_hv_nmos w=1u l=0.45u
XPhm33 T33 VSS HM VDD sg13_hv_pmos w=1u l=0.4u

* (the estimated wire loads of U and L, 5 fF each, went with the drawing: layout/wz_fars_dac.py,
*  whose extraction carries the wiring's own capacitance)
.ends wz_fars_dac
