weld-zero dac bench: wz_fars_dac with its seven up-shifters, all 64 codes, and settling
* The code lines S, K0..K4 and CAL come from sources at the corner's VDDL through 1 kOhm
* (1 ns edges in the transient) into one wz_upshift each, as in wz_top. The bench's code table
* makes S = b5 and K_i = b_i XNOR b5 for code n = b[5:0].
* Part 1, operating points over codes 0..63 with CAL = 0:
*   Vd(n) = V(OUTP) - V(OUTM); u = (V(REFT) - V(REFB)) / 63 from the string's end taps
*   (T63, fed from the VCM pin through RT and from VDD through RX).
* Part 2, operating points at code 32 with CAL = 1 and CAL = 0: V(HP) - V(HM).
* Part 3, a transient: code 32 -> 0 -> 63 -> 32, 1 us each (every line flips at the first and
*   last edge; S alone at the second, a full-scale swap of OUTP and OUTM).
* Figures (dac.NAME):
*   span_mv    REFT - REFB            center_v  (REFT + REFB) / 2      u_mv  span / 63
*   step_min_mv, step_max_mv          smallest and largest Vd(n+1) - Vd(n)
*   monotonic  1 when every step is positive, else 0
*   inl_max_u  largest |Vd(n) - (2n - 63) u| in units of u (decode check; a wrong tap is >= 2)
*   half_cal_u (V(HP) - V(HM)) / u in CAL (expect -1); half_idle_u the same after CAL (expect 0)
*   i_ua       current of the divider and string from the VCM pin (README pin table)
*   ivdd_ua    current of the DAC from its VDD pin (the TGs' bulks: leakage only)
*   settle_ns  longest time after a code edge until Vd stays within 0.1 u of its final value
*   logic_ok   1 when every up-shifter output sits within 5 % of a rail at every code, else 0

.include cells/wz_upshift.sp
.include cells/wz_fars_dac.sp

* a DC path from every node, 10 GOhm (as in bench/ac.sp and bench/psrr.sp): the trees' nodes
* behind off TGs have none, and with the DAC extracted every one of the 66 operating points at
* ss_cold went through gmin stepping, 427 s a run (with the schematic 3 minutes); with the path
* none does, 80 s. It moves the levels by under 0.001 u and i_ua by about 0.015 uA (branch
* i16-dac, extracted, ss_cold: inl_max_u 0.00067, u_mv 5.0689 against 5.0684)
.options rshunt=1e10
.csparam vddc = {vdd}
.csparam vddlc = {vddl}

Vdd  VDD  0 dc {vdd}
* the DAC's own supply pin (the TGs' bulks), to show that it carries no DC current
Vdda VDDA 0 dc {vdd}
* VCM, the string's reference: 1.4 V through 1 kOhm with 1 nF (D4), as in every bench
VCMS VCMS 0 dc 1.4
RVCM VCMS VCM 1k
CVCM VCM 0 1n
Vddl VDDL 0 dc {vddl}

* the lines' levels for the operating points (1 = high), set by alterparam and reset
.param ps=0 pk0=1 pk1=1 pk2=1 pk3=1 pk4=1 pc=0
* ---- code-line sources at VDDL through 1 kOhm; dc for the operating points, pwl for the
*      transient (code 32 = S 1, K 00000; code 0 = S 0, K 11111; code 63 = S 1, K 11111) ----
VS   S_D   0 dc {vddl*ps} pwl(0 {vddl} 1u {vddl} 1.001u 0 2u 0 2.001u {vddl})
VK0  K0_D  0 dc {vddl*pk0} pwl(0 0 1u 0 1.001u {vddl} 3u {vddl} 3.001u 0)
VK1  K1_D  0 dc {vddl*pk1} pwl(0 0 1u 0 1.001u {vddl} 3u {vddl} 3.001u 0)
VK2  K2_D  0 dc {vddl*pk2} pwl(0 0 1u 0 1.001u {vddl} 3u {vddl} 3.001u 0)
VK3  K3_D  0 dc {vddl*pk3} pwl(0 0 1u 0 1.001u {vddl} 3u {vddl} 3.001u 0)
VK4  K4_D  0 dc {vddl*pk4} pwl(0 0 1u 0 1.001u {vddl} 3u {vddl} 3.001u 0)
VCAL CAL_D 0 dc {vddl*pc} pwl(0 0 4u 0)
RS   S_D   S_L   1k
RK0  K0_D  K0_L  1k
RK1  K1_D  K1_L  1k
RK2  K2_D  K2_L  1k
RK3  K3_D  K3_L  1k
RK4  K4_D  K4_L  1k
RCAL CAL_D CAL_L 1k

* ---- up-shifters, one a line ----
XusS   VDD 0 VDDL S_L   SH   SH_B   wz_upshift
XusK0  VDD 0 VDDL K0_L  K0H  K0H_B  wz_upshift
XusK1  VDD 0 VDDL K1_L  K1H  K1H_B  wz_upshift
XusK2  VDD 0 VDDL K2_L  K2H  K2H_B  wz_upshift
XusK3  VDD 0 VDDL K3_L  K3H  K3H_B  wz_upshift
XusK4  VDD 0 VDDL K4_L  K4H  K4H_B  wz_upshift
XusCAL VDD 0 VDDL CAL_L CALH CALH_B wz_upshift

* ---- the DAC ----
Xdac VDDA 0 VCM SH SH_B K0H K1H K2H K3H K4H K0H_B K1H_B K2H_B K3H_B K4H_B CALH CALH_B
+ OUTP OUTM HP HM wz_fars_dac

* ---- loads: code-line wires as in wz_top (300 um, 30 fF); outputs: trim and half-step pair
*      gates with their wires, 0.5 pF each (more than the op-amp's pairs present) ----
XcSH   SH    0 cparasitic c=30f
XcSHB  SH_B  0 cparasitic c=30f
XcK0   K0H   0 cparasitic c=30f
XcK0B  K0H_B 0 cparasitic c=30f
XcK1   K1H   0 cparasitic c=30f
XcK1B  K1H_B 0 cparasitic c=30f
XcK2   K2H   0 cparasitic c=30f
XcK2B  K2H_B 0 cparasitic c=30f
XcK3   K3H   0 cparasitic c=30f
XcK3B  K3H_B 0 cparasitic c=30f
XcK4   K4H   0 cparasitic c=30f
XcK4B  K4H_B 0 cparasitic c=30f
XcCAL  CALH  0 cparasitic c=30f
XcCALB CALH_B 0 cparasitic c=30f
XcOP OUTP 0 cap_cmim w=20u l=20u
XcOM OUTM 0 cap_cmim w=20u l=20u
XcHP HP   0 cap_cmim w=20u l=20u
XcHM HM   0 cap_cmim w=20u l=20u

* ---- operating points: the up-shifters' latches are bistable, so each op is told the states
*      of the code that it applies (.nodeset from the same parameters, re-read at each reset),
*      latch and inner nodes alike (the lv input inverters' INB and INR, the latch's A and AB,
*      the outputs); with the states of one code for all 64 ops every op needed gmin stepping
*      (2 minutes at ss_cold), and with none the ops at ss_cold took 8 minutes (D27). Every
*      node named is a net of the schematic that keeps its name through extraction (x1/n
*      becomes x1_n), never a node inside a kit subcircuit such as the power-up MIMs' inner
*      terminal (D43); ngspice 45 only warns on a nodeset that names no node, so the control
*      section reads every one of them after the first op, which is an error (and a void run)
*      when one is missing
.nodeset v(xuss.a)={vdd*(1-ps)} v(xuss.ab)={vdd*ps} v(sh)={vdd*ps} v(sh_b)={vdd*(1-ps)}
+ v(xuss.inr)={vddl*ps} v(xuss.inb)={vddl*(1-ps)}
.nodeset v(xusk0.a)={vdd*(1-pk0)} v(xusk0.ab)={vdd*pk0} v(k0h)={vdd*pk0} v(k0h_b)={vdd*(1-pk0)}
+ v(xusk0.inr)={vddl*pk0} v(xusk0.inb)={vddl*(1-pk0)}
.nodeset v(xusk1.a)={vdd*(1-pk1)} v(xusk1.ab)={vdd*pk1} v(k1h)={vdd*pk1} v(k1h_b)={vdd*(1-pk1)}
+ v(xusk1.inr)={vddl*pk1} v(xusk1.inb)={vddl*(1-pk1)}
.nodeset v(xusk2.a)={vdd*(1-pk2)} v(xusk2.ab)={vdd*pk2} v(k2h)={vdd*pk2} v(k2h_b)={vdd*(1-pk2)}
+ v(xusk2.inr)={vddl*pk2} v(xusk2.inb)={vddl*(1-pk2)}
.nodeset v(xusk3.a)={vdd*(1-pk3)} v(xusk3.ab)={vdd*pk3} v(k3h)={vdd*pk3} v(k3h_b)={vdd*(1-pk3)}
+ v(xusk3.inr)={vddl*pk3} v(xusk3.inb)={vddl*(1-pk3)}
.nodeset v(xusk4.a)={vdd*(1-pk4)} v(xusk4.ab)={vdd*pk4} v(k4h)={vdd*pk4} v(k4h_b)={vdd*(1-pk4)}
+ v(xusk4.inr)={vddl*pk4} v(xusk4.inb)={vddl*(1-pk4)}
.nodeset v(xuscal.a)={vdd*(1-pc)} v(xuscal.ab)={vdd*pc} v(calh)={vdd*pc} v(calh_b)={vdd*(1-pc)}
+ v(xuscal.inr)={vddl*pc} v(xuscal.inb)={vddl*(1-pc)}

.control
set num_threads=1
let vl = vddlc
let vd = vector(64)
let refb = 0
let reft = 0
let logic_bad = 0
* every scalar is made here, in the constants plot, so that it survives the analyses below
let i_dac = 0
let i_vdd = 0
let lines = vector(14)
let b5 = 0
let i = 0
let p = 1
let bi = 0
let ki = 0
let kv = 0
let j = 0
let dlo = 0
let dhi = 0
let span = 0
let u = 0
let steps = vector(63)
let mono = 1
let ideal = vector(64)
let inl = 0
let half_cal = 0
let half_idle = 0
let thr = 0
let settle = 0
let tsv = vector(3)

* ---- part 1: every code, CAL = 0 ----
alterparam pc=0
let n = 0
while n < 64
  let b5 = floor(n/32)
  alterparam ps=$&b5
  let i = 0
  let p = 1
  while i < 5
    let bi = floor(n/p) - 2*floor(n/(2*p))
    let ki = 1 - abs(bi - b5)
    let kv = vl*ki
    if i = 0
      alterparam pk0=$&ki
    end
    if i = 1
      alterparam pk1=$&ki
    end
    if i = 2
      alterparam pk2=$&ki
    end
    if i = 3
      alterparam pk3=$&ki
    end
    if i = 4
      alterparam pk4=$&ki
    end
    let i = i + 1
    let p = 2*p
  end
  reset
  op
  let vd[n] = v(outp) - v(outm)
  if n = 0
    * every node that a .nodeset names must exist (ngspice only warns): reading a missing one
    * is an error, which voids the run (D43)
    let ns_nodes = v(xuss.a) + v(xuss.ab) + v(xuss.inr) + v(xuss.inb)
    let ns_nodes = ns_nodes + v(xusk0.a) + v(xusk0.ab) + v(xusk0.inr) + v(xusk0.inb)
    let ns_nodes = ns_nodes + v(xusk1.a) + v(xusk1.ab) + v(xusk1.inr) + v(xusk1.inb)
    let ns_nodes = ns_nodes + v(xusk2.a) + v(xusk2.ab) + v(xusk2.inr) + v(xusk2.inb)
    let ns_nodes = ns_nodes + v(xusk3.a) + v(xusk3.ab) + v(xusk3.inr) + v(xusk3.inb)
    let ns_nodes = ns_nodes + v(xusk4.a) + v(xusk4.ab) + v(xusk4.inr) + v(xusk4.inb)
    let ns_nodes = ns_nodes + v(xuscal.a) + v(xuscal.ab) + v(xuscal.inr) + v(xuscal.inb)
    let ns_nodes = ns_nodes + v(sh) + v(sh_b) + v(k0h) + v(k0h_b) + v(k1h) + v(k1h_b) + v(k2h)
    let ns_nodes = ns_nodes + v(k2h_b) + v(k3h) + v(k3h_b) + v(k4h) + v(k4h_b) + v(calh) + v(calh_b)
    let refb = v(xdac.t0)
    let reft = v(xdac.t63)
    let i_dac = -i(vcms)
    let i_vdd = -i(vdda)
  end
  * every VDD-level line at a rail (5 % of VDD)
  let lines[0] = v(sh)
  let lines[1] = v(sh_b)
  let lines[2] = v(k0h)
  let lines[3] = v(k0h_b)
  let lines[4] = v(k1h)
  let lines[5] = v(k1h_b)
  let lines[6] = v(k2h)
  let lines[7] = v(k2h_b)
  let lines[8] = v(k3h)
  let lines[9] = v(k3h_b)
  let lines[10] = v(k4h)
  let lines[11] = v(k4h_b)
  let lines[12] = v(calh)
  let lines[13] = v(calh_b)
  let j = 0
  while j < 14
    let dlo = abs(lines[j])
    let dhi = abs(vddc - lines[j])
    if dlo > 0.05*vddc & dhi > 0.05*vddc
      let logic_bad = logic_bad + 1
    end
    let j = j + 1
  end
  let n = n + 1
end

let span = reft - refb
let u = span/63
let n = 0
while n < 63
  let steps[n] = vd[n+1] - vd[n]
  if steps[n] <= 0
    let mono = 0
  end
  let n = n + 1
end
let ideal = (2*vector(64) - 63)*u
let inl = vecmax(abs(vd - ideal))/u

* ---- part 2: half-step taps at code 32 (S 1, K 00000) ----
alterparam ps=1
alterparam pk0=0
alterparam pk1=0
alterparam pk2=0
alterparam pk3=0
alterparam pk4=0
alterparam pc=1
reset
op
let half_cal = (v(hp) - v(hm))/u
alterparam pc=0
reset
op
let half_idle = (v(hp) - v(hm))/u

* ---- part 3: settling after code edges ----
tran 1n 4u
let vdt = v(outp) - v(outm)
meas tran f1 find vdt at=0.99u
meas tran f2 find vdt at=1.99u
meas tran f3 find vdt at=2.99u
meas tran f4 find vdt at=3.99u
let thr = 0.1*u
let e2 = abs(vdt - f2)
let e3 = abs(vdt - f3)
let e4 = abs(vdt - f4)
meas tran s2 when e2=thr cross=last from=1u to=1.99u
meas tran s3 when e3=thr cross=last from=2u to=2.99u
meas tran s4 when e4=thr cross=last from=3u to=3.99u
let tsv = vector(3)
let tsv[0] = s2 - 1u
let tsv[1] = s3 - 2u
let tsv[2] = s4 - 3u
let settle = vecmax(tsv)

let span_mv = span*1e3
let center_v = (reft + refb)/2
let u_mv = u*1e3
let step_min_mv = vecmin(steps)*1e3
let step_max_mv = vecmax(steps)*1e3
let i_ua = i_dac*1e6
let ivdd_ua = i_vdd*1e6
let settle_ns = settle*1e9
let logic_ok = 1
if logic_bad > 0
  let logic_ok = 0
end
echo "span_mv = $&span_mv"
echo "center_v = $&center_v"
echo "u_mv = $&u_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "monotonic = $&mono"
echo "inl_max_u = $&inl"
echo "half_cal_u = $&half_cal"
echo "half_idle_u = $&half_idle"
echo "i_ua = $&i_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "settle_ns = $&settle_ns"
echo "logic_ok = $&logic_ok"
* ---- the levels for `make dac-linearity` (doc/gen/dac_linearity.py), written into the run
*      folder after every figure is printed: code n and Vd(n) = V(OUTP) - V(OUTM) in V, with the
*      string's end taps REFB and REFT ----
setplot new
let code = vector(64)
let vd_v = const.vd
let refb_v = const.refb + 0*code
let reft_v = const.reft + 0*code
setscale code
set wr_singlescale
set wr_vecnames
wrdata dac_levels.txt vd_v refb_v reft_v
.endc
.end
