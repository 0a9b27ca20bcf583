weld-zero dac bench: wz_fars_dac with its seven up-shifters, all 64 codes, and settling
* The code lines S, K0..K4 and CAL come from sources at the corner's VDDL through 1 kOhm
* (1 ns edges in the transient) into one wz_upshift each, as in wz_top. The bench's code table
* makes S = b5 and K_i = b_i XNOR b5 for code n = b[5:0].
* Parts 1 and 2, one DC sweep of a control voltage SW through 67 states, one point at each integer
*   of SW (continuation, as bench/trim.sp walks its codes: each point's Newton starts from the
*   state before it, so each up-shifter's latch is carried through its flip by the sweep itself):
*     SW = 0       code 32, CAL = 0 (the first point, an operating point by Newton from the
*                  nodesets of this state; also the transient's first state)
*     SW = 1       code 32, CAL = 1       SW = 2  code 32, CAL = 0 again (after CAL)
*     SW = 3..33   codes 33..63
*     SW = 34      code 0 (from code 63 S flips alone, a full-scale swap of OUTP and OUTM)
*     SW = 35..66  codes 0..31 (code 0 again: at ss_cold the point at SW = 34 stopped 5.2 uV,
*                  0.001 u, from the solution, inside Newton's tolerance; a second point at the
*                  same state starts there and lands within 0.01 uV of it)
* Part 1, the 64 codes with CAL = 0:
*   Vd(n) = V(OUTP) - V(OUTM); u = (V(REFT) - V(REFB)) / 63 from the string's end taps
*   (T63, fed from the VCM pin through RT and from VDD through RX).
* Part 2, code 32 with CAL = 1 and then CAL = 0: V(HP) - V(HM).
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

* ---- the stimulus: every code line is a function of one swept control voltage SW (a DC sweep
*      0..66 in steps of 1, 67 points, one a state); in the transient SW stays at 0 (code 32,
*      CAL = 0) and two pwl sources add the code edges. Between two integers each line is the
*      straight line from one state's level to the next, but the sweep puts no point there: with
*      4 points a state the lines' mid levels sit at the lv inverters' threshold, and at tt the
*      S line's flip (code 63 -> 0) fell to gmin stepping (7,504 iterations against 998 with one
*      point a state; doc/design_notes.rst "dac and trim benches by one DC sweep") ----
VSW SW 0 dc 0
* the state at an integer s of SW: code cd(s), and the line levels (1 = high) S = b5,
* K_i = b_i XNOR b5, CAL = 1 at s = 1 alone
.func st(x) {min(max(x, 0), 66)}
.func cd(s) {s < 2.5 ? 32 : (s < 33.5 ? s + 30 : (s < 34.5 ? 0 : s - 35))}
.func bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func sl(s) {bit(cd(s), 32)}
.func kl(s, w) {1 - abs(bit(cd(s), w) - bit(cd(s), 32))}
.func cl(s) {abs(s - 1) < 0.5 ? 1 : 0}
* between two states, the straight line from the level at floor(SW) to the level at floor(SW) + 1
.func lins(x) {sl(floor(st(x))) + (st(x) - floor(st(x)))*(sl(floor(st(x)) + 1) - sl(floor(st(x))))}
.func link(x, w) {kl(floor(st(x)), w) + (st(x) - floor(st(x)))*(kl(floor(st(x)) + 1, w) - kl(floor(st(x)), w))}
.func linc(x) {cl(floor(st(x))) + (st(x) - floor(st(x)))*(cl(floor(st(x)) + 1) - cl(floor(st(x))))}
* the transient's edges, added to the lines at SW = 0 (code 32: S high, K low, CAL low): S low
* from 1 to 2 us (codes 0), every K high from 1 to 3 us (codes 0 and 63), 1 ns edges; 0 V in the
* DC sweep and in the transient's operating point
VSE SE 0 dc 0 pwl(0 0 1u 0 1.001u {-vddl} 2u {-vddl} 2.001u 0)
VKE KE 0 dc 0 pwl(0 0 1u 0 1.001u {vddl} 3u {vddl} 3.001u 0)
* the code-line sources at VDDL, each through 1 kOhm
BS   S_D   0 V = v(VDDL)*lins(v(SW)) + v(SE)
BK0  K0_D  0 V = v(VDDL)*link(v(SW), 1) + v(KE)
BK1  K1_D  0 V = v(VDDL)*link(v(SW), 2) + v(KE)
BK2  K2_D  0 V = v(VDDL)*link(v(SW), 4) + v(KE)
BK3  K3_D  0 V = v(VDDL)*link(v(SW), 8) + v(KE)
BK4  K4_D  0 V = v(VDDL)*link(v(SW), 16) + v(KE)
BCAL CAL_D 0 V = v(VDDL)*linc(v(SW))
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

* ---- the first point and the transient's operating point: the up-shifters' latches are
*      bistable, so both start from nodesets of the state that they apply, code 32 with CAL = 0
*      (S high, K low, CAL low), latch and inner nodes alike (the lv input inverters' INB and
*      INR, the latch's A and AB, the outputs); with the states of one code for all 64 ops of
*      the earlier deck (one op a code) every op needed gmin stepping (2 minutes at ss_cold), and
*      with none the ops at ss_cold took 8 minutes (D27). Every node named is a net of the
*      schematic that keeps its name through extraction (x1/n becomes x1_n), never a node inside
*      a kit subcircuit such as the power-up MIMs' inner terminal (D43); ngspice 45 only warns
*      on a nodeset that names no node, so the control section reads every one of them after
*      the sweep, which is an error (and a void run) when one is missing
.param ps=1 pk0=0 pk1=0 pk2=0 pk3=0 pk4=0 pc=0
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
let vd = vector(64)
let refb = 0
let reft = 0
let logic_bad = 0
* every scalar is made here, in the constants plot, so that it survives the analyses below
let i_dac = 0
let i_vdd = 0
let lines = vector(14)
let sn = 0
let vds = 0
let hds = 0
let l_sh = 0
let l_shb = 0
let l_k0 = 0
let l_k0b = 0
let l_k1 = 0
let l_k1b = 0
let l_k2 = 0
let l_k2b = 0
let l_k3 = 0
let l_k3b = 0
let l_k4 = 0
let l_k4b = 0
let l_cal = 0
let l_calb = 0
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

* ---- parts 1 and 2: one DC sweep through the 67 states, one point a state ----
dc vsw 0 66.5 1
if length(v(sw)) <> 67
  echo "ERROR: the DC sweep stopped early"
  quit 1
end
* the sweep's control at the last state must be that integer (a check of the indexing)
let swchk = v(sw)[66] - 66
if abs(swchk) > 1e-9
  echo "ERROR: the sweep's points do not fall on the states"
  quit 1
end
* every node that a .nodeset names must exist (ngspice only warns): reading a missing one is an
* error, which voids the run (D43)
let ns_nodes = v(xuss.a) + v(xuss.ab) + v(xuss.inr) + v(xuss.inb)
let ns_nodes = ns_nodes + v(xusk0.a) + v(xusk0.ab) + v(xusk0.inr) + v(xusk0.inb)
let ns_nodes = ns_nodes + v(xusk1.a) + v(xusk1.ab) + v(xusk1.inr) + v(xusk1.inb)
let ns_nodes = ns_nodes + v(xusk2.a) + v(xusk2.ab) + v(xusk2.inr) + v(xusk2.inb)
let ns_nodes = ns_nodes + v(xusk3.a) + v(xusk3.ab) + v(xusk3.inr) + v(xusk3.inb)
let ns_nodes = ns_nodes + v(xusk4.a) + v(xusk4.ab) + v(xusk4.inr) + v(xusk4.inb)
let ns_nodes = ns_nodes + v(xuscal.a) + v(xuscal.ab) + v(xuscal.inr) + v(xuscal.inb)
let ns_nodes = ns_nodes + v(sh) + v(sh_b) + v(k0h) + v(k0h_b) + v(k1h) + v(k1h_b) + v(k2h)
let ns_nodes = ns_nodes + v(k2h_b) + v(k3h) + v(k3h_b) + v(k4h) + v(k4h_b) + v(calh) + v(calh_b)
* the string's ends and the supply currents at code 0's second point (SW = 35)
let refb = v(xdac.t0)[35]
let reft = v(xdac.t63)[35]
let i_dac = -i(vcms)[35]
let i_vdd = -i(vdda)[35]
* the sweep's vectors that the figures use, copied into the constants plot (made there below
* .control), where the loop below looks them up: in the sweep's plot, which holds a vector for
* every node of the extracted circuits, each look-up is slow (in bench/trim.sp such a loop took
* 8.7 s of CPU, as long as its sweep)
let vds = v(outp) - v(outm)
let hds = v(hp) - v(hm)
let l_sh = v(sh)
let l_shb = v(sh_b)
let l_k0 = v(k0h)
let l_k0b = v(k0h_b)
let l_k1 = v(k1h)
let l_k1b = v(k1h_b)
let l_k2 = v(k2h)
let l_k2b = v(k2h_b)
let l_k3 = v(k3h)
let l_k3b = v(k3h_b)
let l_k4 = v(k4h)
let l_k4b = v(k4h_b)
let l_cal = v(calh)
let l_calb = v(calh_b)
setplot const
* per code n: its point (n = 32 at SW = 0, 33..63 at 3..33, 0..31 at 35..66), Vd(n), and every
* VDD-level line at a rail (5 % of VDD)
let n = 0
while n < 64
  let sn = n + 35
  if n > 31
    let sn = n - 30
  end
  if n = 32
    let sn = 0
  end
  let vd[n] = vds[sn]
  let lines[0] = l_sh[sn]
  let lines[1] = l_shb[sn]
  let lines[2] = l_k0[sn]
  let lines[3] = l_k0b[sn]
  let lines[4] = l_k1[sn]
  let lines[5] = l_k1b[sn]
  let lines[6] = l_k2[sn]
  let lines[7] = l_k2b[sn]
  let lines[8] = l_k3[sn]
  let lines[9] = l_k3b[sn]
  let lines[10] = l_k4[sn]
  let lines[11] = l_k4b[sn]
  let lines[12] = l_cal[sn]
  let lines[13] = l_calb[sn]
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

* ---- part 2: the half-step taps at code 32, in CAL (SW = 1) and after it (SW = 2) ----
let half_cal = hds[1]/u
let half_idle = hds[2]/u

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
