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
.subckt wz_opamp_out VDD VSS FP FM OUT VBP VBPC VBNC VBN
* -- folding sinks: 9 VBN units, about 222 uA each = input 102 + trim 32 + half-step 32 + cascode
*    branch 58 uA. L = 6 um: the hv NMOS flicker noise dominated at 10 kHz with L = 2 um (20 nV/rtHz
*    a sink, input-referred); referred flicker scales as sqrt(I)/L. VDS 0.38 V, margin over
*    VDSAT >= 0.07 V at every corner. Offset share: 7 mV*um/sqrt(1620 um^2) x gm_s/gm_in ~ 0.2 mV.
XMS1 FP VBN VSS VSS sg13_hv_nmos w=270u l=6u ng=8
XMS2 FM VBN VSS VSS sg13_hv_nmos w=270u l=6u ng=8
* -- NMOS cascodes, about 58 uA at gm/ID ~ 12 (L = 1 um): wide so that X (about 0.91 V, set by
*    the output device) keeps >= 0.2 V over VDSAT at ff_hot
XMNC1 X VBNC FP VSS sg13_hv_nmos w=100u l=1u ng=4
XMNC2 D1 VBNC FM VSS sg13_hv_nmos w=100u l=1u ng=4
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
* -- Miller compensation: Cc = 100 x 100 um cap_cmim (about 15 pF) for UGB = gm_in/(2 pi Cc)
*    ~ 11 MHz; nulling resistor Rz = rppd 2 x 8 um (about 1.0 kOhm > 1/gm_o ~ 0.2 kOhm) puts the
*    zero in the left half plane near 13 MHz, where it offsets the fold-node and output poles
*    (Rz of 0.4 kOhm gave PM 54 deg; 1.0 kOhm gives 72-80 deg over the corners).
XCC1 CZ OUT cap_cmim w=66u l=66u
XCC2 CZ OUT cap_cmim w=66u l=66u
XRZ CZ X VSS rppd w=2u l=8u b=0
.ends wz_opamp_out
