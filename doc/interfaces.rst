weld-zero: blocks, ports and fixed numbers
==========================================

This page fixes what the blocks agree on: subcircuit names, port orders, signal levels, the one
sign chain and the numbers that tie the DAC, the trim pair and the logic together. Each block's
own file gives its sizes and the reasons for them.

Supplies and levels
-------------------
- VDD 3.0 to 3.6 V, VSS 0 V: every analog block, sg13_hv MOS only.
- VDDL 1.08 to 1.32 V: the SAR (sg13g2_stdcell), the up-shifters' inputs and the comparator's
  down-shifted output. In benches every VDDL-domain source takes the corner's ``{vddl}`` (D10).
- VCM 1.4 V: common-mode reference pin, fed in benches from 1.4 V through 1 kOhm with 1 nF (D4).

Subcircuits (one leaf a file in ``cells/``; parents ``.include`` nothing, benches include them)
-----------------------------------------------------------------------------------------------
=================  ============================================================================
wz_bias            ``VDD VSS VBP VBPC VBNC VBN``
wz_opamp_core      leaf, drawn later; ports chosen in its file (input quad, tail, trim pair,
                   half-step pair)
wz_opamp           ``VDD VSS INP INM OUT TRP TRM HP HM VBP VBPC VBNC VBN`` (parent, not a listed
                   cell; instantiates wz_opamp_core)
wz_cal_sw          ``VDD VSS CAL CAL_B INP INM VCM OUT AINP AINM``
wz_fars_dac        ``VDD VSS S S_B K0 K1 K2 K3 K4 K0_B K1_B K2_B K3_B K4_B CAL CAL_B OUTP OUTM HP HM``
wz_upshift         ``VDD VSS VDDL IN OUT OUT_B`` (OUT follows IN, at VDD level)
wz_comparator      ``VDD VSS VDDL INP INM CLKH OUTL RDYL`` (RDYL: decided, at VDDL)
wz_sar             ``CLK RST_N CMP RDY S K0 K1 K2 K3 K4 CAL CMPCLK DONE VDDL VSS`` (generated from
                   ``rtl/wz_sar.sv`` by yosys onto sg13g2_stdcell; parent of kit cells)
wz_top             ``VDD VSS VDDL VCM INP INM OUT CLK RST_N DONE`` (parent, ``cells/wz_top.sp``)
=================  ============================================================================

The sign chain (D2), fixed once
-------------------------------
code up -> Vd = V(TRP) - V(TRM) up -> input-referred trim up -> in CAL, OUT - VCM up.

- The trim pair's TRP device and the half-step pair's HP device join the folding node of the
  main pair's AINP device, so a rise of V(TRP) - V(TRM) acts as a rise of V(AINP) - V(AINM).
- The op-amp's offset is Vos = V(AINM) - V(AINP) with its loop closed; in CAL
  OUT - VCM = 51 (Vos + trim); in a follower V(OUT) - V(INP) = Vos + trim.
- The comparator's INP is OUT and its INM is VCM; OUTL = 1 exactly when INP > INM, and the SAR's
  CMP is OUTL with no inversion between.
- The SAR sets each trial bit, clears it when CMP = 1 and keeps it when CMP = 0.

FARS-DAC decode and numbers
---------------------------
- Taps T0..T63 of an rppd string, T0 = REFB, T63 = REFT, u = (REFT - REFB)/63. REFT and REFB come
  from an rppd divider off VDD, so the span scales with VDD: 315 mV (u = 5.0 mV) centred on
  1.40 V at 3.3 V. Divider and string together draw at most 50 uA at 3.6 V.
- Code b[5:0], S = b5, K_i = b_i XNOR b5 (done in the logic). U = T(33 + 2 floor(k/2)),
  L = T(32 - 2 (floor(k/2) + k0)), Vd = (2k + 1) u; S = 1 puts U on OUTP and L on OUTM, S = 0 swaps
  them. Code n gives Vd = (2n - 63) u: -63u at code 0, +u at code 32, +63u at code 63.
- Half-step outputs: during CAL, HP = T32 and HM = T33 (V(HP) - V(HM) = -u); after CAL,
  HP = HM = T33. The half-step pair is a copy of the trim pair, so in CAL the loop sees
  (2n - 64) u and after CAL (2n - 63) u: the search decides halfway between the levels it then
  applies (D1), and at the reset code 100000 the two cancel, so the offset read there is the
  untrimmed one (D5).
- Trim transconductance: gm_trim / gm_in = 0.0444 nominal, set by a degenerated pair
  (gm * Rs >= 10) against the constant-gm bias (D8): input-referred trim = 0.0444 Vd, so one
  LSB (2u) is 0.44 mV and the range is +/-14 mV at 3.3 V typical.

Calibration timing
------------------
- CLK 100 kHz, 50 % duty, at VDDL. RST_N low: CAL = 1, code 100000, DONE = 0, and CMPCLK keeps
  strobing (D3).
- The comparator evaluates while CLKH (the up-shifted CMPCLK) is high and holds its decision in
  an SR latch through reset. Once the latch holds this strobe's decision it raises RDYL (the
  SAR's RDY); RDYL falls when CLKH falls. RDYL follows OUTL by construction (its AOI reads the
  latch's last-moving output), ``cmp.rdy_lag_ns`` prints by how much.
- Every flop of the SAR runs on CLKD, RDY through 4 kit delay cells (D16): the SAR takes CMP and
  applies the next trial code a few ns after the comparator has decided, however long the
  decision took, so each code settles for nearly a whole period (D7; the logic bench checks
  within 100 ns of the strobe and 9.9 us standing, the cal bench prints ``apply_ns_max``). The
  cells cover CMP's own gates to the flops' D: ``cal.cmp_to_clkd_ns`` prints CLKD's rise after
  CMP's last crossing at each decision that flipped CMP. A strobe without a decision gives no
  RDY: the search waits a period and never takes a stale decision. Without VDD there is no RDY,
  so the search does not run ahead of the amplifier's supply.
- RST_N goes through a two-flop synchroniser on CLKD: of the strobes whose RDY comes after RST_N
  rises, the first and second step the synchroniser and the third is the first decision taken;
  the reset code stands for two periods (less at most one decision time) before that strobe.
- Six decisions, then CAL = 0, CMPCLK held low, DONE = 1, within 9 periods of RST_N rising when
  every strobe decides (the cal bench: 76 us after the release, the first CLK edge 6 us after it).
- t_rst: RST_N stays low until VDD, VDDL and VCM are within range, and for t_rst after that
  (D11); the value comes from the start-up bench at its slowest corner and is stated in the
  README.

Assembly grid (step 5b)
-----------------------
Every drawn leaf (layout/wz_*.py) keeps the same rules at its boundary, so that layout/wz_top.py
can strap the leaves together with straight metal on fixed tracks and no router:

- Origin and outline: each leaf's cell has the lower-left corner of its outline at (0, 0). The
  outline is the bounding box of everything drawn, rounded up to whole multiples of 2.0 um in x
  and y; the script prints it, and the leaf's table below states it.
- Port tracks: every port is a horizontal Metal4 track, 0.6 um wide (supplies VDD, VSS and
  VDDL 2.0 um wide), centred on y = 1.0 + 2.0 k um (k a whole number; pitch 2.0 um), that runs
  to the outline's left edge x = 0. Its pin shape (Metal4 pin, 50/2) covers the track's first
  2.0 um from that edge and its label (50/25) sits on it, in the leaf's top cell. A port may also
  reach the right edge; nothing else of the leaf's on Metal4 comes within 1.0 um of the left
  edge.
- Straps: the assembly runs vertical Metal5 straps (2.0 um wide for supplies, 0.6 um for
  signals) in the channel left of each leaf and lands each on its track's pin with Via4; no leaf
  draws Metal5 or above within 2.0 um of its left edge (the op-amp's Cc plates stand well
  inside).
- Supplies: VDD and VSS (and VDDL where the leaf has it) are port tracks like any other; the
  leaf ties its wells and substrate to them inside.

Leaves on the grid (outline from (0, 0); port tracks by y in um):

- wz_comparator (layout/wz_comparator.py): outline 200.0 x 78.0 um. VSS 5 (2 um), CLKH 7,
  OUTL 63, VDDL 65 (2 um), RDYL 67, VDD 71 (2 um), INP 75, INM 77; each track runs from x = 0
  to its last landing (INP and INM both to x = 86.7). Metal5 and TopMetal1 (the input MIMs) start
  at x = 4.0.

- wz_fars_dac (layout/wz_fars_dac.py): outline 214 x 154 um. Tracks k (y = 1.0 + 2.0 k um):
  0 VSS (2.0 um), 1 VCM, 2 VDD (2.0 um), 3 S, 4 S_B, 5 K0, 6 K0_B, 7 K1, 8 K1_B, 9 K2, 10 K2_B,
  11 K3, 12 K3_B, 13 K4, 14 K4_B, 15 CAL, 16 CAL_B, 17 OUTP, 18 OUTM, 19 HP, 20 HM; each runs
  from x = 0 to its last stub (none reaches the right edge); no Metal5 or above.
- wz_opamp_core (layout/wz_opamp_core.py): outline 316.0 x 210.0 um (with the tail's loop, two
  rows above the tails). Tracks k (y = 1.0 + 2.0 k um): 13 VSS (2.0 um), 33 FP, 34 FM, 35 TRP,
  36 TRM, 37 HP, 38 HM, 51 AINP, 52 AINM, 70 VDD (2.0 um), 71 VBP; each runs from x = 0 across
  the whole leaf to x = 315.7 (inner tracks, none within 5 um of x = 0: TS1 14, TS2 15, HS1 16,
  HS2 17, TAIL 50, and the loop's VT 88, PD 89, R 90, NR 91, DR 92); no Metal5 or above.
- wz_opamp_out (layout/wz_opamp_out.py): outline 204.0 x 200.0 um. Tracks k: 20 VSS (2.0 um),
  21 VBN, 22 FP, 23 FM, 38 VBNC, 41 OUT, 60 VBPC, 98 VDD (2.0 um), 99 VBP; each runs from x = 0
  to x = 129.8, past the left column (VSS to 137.8, Rz's substrate tie; OUT to 134.0, under the
  Cc tab's Via4s); none reaches the right edge (inner tracks X 39, D1 40, PC1 58, PC2 59). Metal5
  and TopMetal1 (Cc's plates and OUT's tab) start at x = 129.8.
- The two op-amp scripts draw their rows about x = 0 as before and move the whole drawing at the
  end (to_grid): the outline's bottom is the bottom substrate tie, and each track band of the
  former 1.2 um pitch now sits on consecutive grid tracks from the one nearest where it began, so
  a band's upper tracks may run over the next row's tie in Metal4 (core HS2, HM; out FM, VBPC).

Drawn leaves on the grid: wz_upshift, wz_bias, wz_cal_sw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Outlines as the scripts print them (``make layout``); k is the track number (y = 1 + 2 k um).
Each port track runs from x = 0 across the whole leaf; supplies 2.0 um wide.

============  ===============  ==================================================================
leaf          outline (um)     port tracks (k)
============  ===============  ==================================================================
wz_upshift    58.0 x 44.0      VSS 0, IN 6, OUT 11, OUT_B 12, VDDL 19, VDD 21 (inner tracks INB
                               7, INR 8, A 9, AB 10); Metal5 only in the two MIM columns from
                               x = 44 um
wz_bias       154.0 x 86.0     VSS 0, VBN 12, VBP 13, VBPC 14, VBNC 15, VDD 42 (inner tracks pg
                               16, sb 17, sx 18); no Metal5
wz_cal_sw     162.0 x 86.0     VSS 0, CAL 15, CAL_B 16, INP 17, INM 18, AINP 19, AINM 20, VCM 21,
                               OUT 22, VDD 42 (inner tracks T 23, RI0 24, RF50 25, RF25 26); no
                               Metal5
============  ===============  ==================================================================
