* weld-zero range bench: input common-mode range, output range and output short-circuit current
* wz_opamp with wz_cal_sw in normal mode (its series switches in both input paths), bias from
* wz_bias, OUT loaded 10 kOhm || 20 pF (the 20 pF has no part in these DC figures), at codes 0, 32
* and 63 (alterparam and reset in one deck, the code through kit stdcells and one wz_upshift a line
* into wz_fars_dac as in the ac bench: code = 32 b5v + 31 blov).
* One circuit, three set-ups (the bench's own resistors by alterparam and alter; DC sweeps and
* operating points). A sweep away from 1.4 V towards VDD runs in one sweep to well inside the
* range, then in segments of 0.2 V, each from a reset whose nodesets follow the segment's start,
* and stops at the first segment that leaves the band: a single sweep on into the saturated loop fell back to ngspice's transient operating
* point (doc/design_notes.rst).
*   follower      RIN open (1 TOhm), RF 1 Ohm: the INM pin on OUT; INP swept 1.4 V -> 0 V and
*                 1.4 V -> VDD. Input offset vos(Vin) = V(OUT) - V(INP).
*                 Input common-mode range: the INP values, contiguous about 1.4 V, over which
*                 vos stays within 0.1 mV of vos(1.4 V) (the trim's resolution is 0.22 mV, so a
*                 trim taken at 1.4 V holds to half a step over this range).
*   gain -1       RIN = RF = 100 kOhm from VSRC, INP at 1.4 V, so OUT = 2.8 V - VSRC with the
*                 inputs held at 1.4 V; VSRC swept 1.4 V -> 3.0 V and 1.4 V -> -1.0 V (OUT down to
*                 below VSS and up to above VDD, as far as the amplifier follows). Output range: the OUT values, contiguous about 1.4 V, over which the
*                 amplifier's own input error V(AINP) - V(AINM) stays within 0.1 mV of its value at
*                 OUT = 1.4 V; into 10 kOhm this is where the open-loop gain still holds OUT within
*                 0.1 mV (input-referred) of its linear value, at least 80 dB incrementally
*                 averaged over each volt of swing.
*   short         gain -1 driven to the far rail (VSRC = 0 V for OUT high, 2.8 V for OUT low) with
*                 OUT shorted to the other rail by RSH (1 Ohm) to VSH: isc_src_ma is the current
*                 that OUT sources into a short to VSS, isc_snk_ma the current that it sinks from
*                 a short to VDD (both positive, in mA).
* Prints (range.NAME), volts and mA:
*   icmr_lo_v_cN, icmr_hi_v_cN, out_lo_v_cN, out_hi_v_cN  (N = 0, 32, 63)
*   icmr_lo_v, icmr_hi_v, out_lo_v, out_hi_v   the worst code (highest low end, lowest high end)
*   isc_src_ma, isc_snk_ma                     at code 32 (the short below says why)
*   *_c32 beside them: code 32
.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_opamp_out.sp
.include cells/wz_bias.sp
.include cells/wz_cal_sw.sp
.include cells/wz_fars_dac.sp
.include cells/wz_upshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the code (alterparam in the control section): b5 = b5v, b4..b0 = blov
.param b5v=1 blov=0
* the set-up (alterparam): gneg = 0 follower, 1 gain -1; vin0 and vs0 the start of a sweep's
* segment (VINP's and VSRC's values), which the nodeset of OUT follows
.param gneg=0 vin0=1.4 vs0=1.4
* K_i = b_i XNOR b5 as a number, for the up-shifters' nodesets
.param kv={1 - abs(b5v - blov)}

VDD vdd 0 {vdd}
* bias
XB vdd 0 vbp vbpc vbnc vbn wz_bias
* VCM: 1.4 V through 1 kOhm with 1 nF (D4)
VCMS vcms 0 1.4
RVCM vcms vcm 1k
CVCM vcm 0 1n
* INP from VINP through 1 kOhm (swept for the input range, 1.4 V otherwise)
VINP vins 0 dc {vin0}
RINS vins inp 1k
* ---- trim and half-step gates from the shipped interface, as in wz_top: wz_fars_dac at code 32
*      (b5 = 1, b4..b0 = 0) with CAL = 0. Sources at VDDL through 1 kOhm into kit stdcells on
*      VDDL make the lines as the SAR would (D10, D14): S = b5 through sg13g2_buf_1, K_i = b_i
*      XNOR b5 (sg13g2_xnor2_1, here 0) then sg13g2_buf_1, CAL = 0 through sg13g2_buf_1; one
*      wz_upshift a line into wz_fars_dac (OUTP = TRP, OUTM = TRM, HP, HM; with CAL = 0,
*      HP = HM = T33) ----
VDDL VDDL 0 dc {vddl}
VB5  B5_D 0 dc {b5v*vddl}
VBLO BLO_D 0 dc {blov*vddl}
RB5  B5_D B5 1k
RB0  BLO_D B0 1k
RB1  BLO_D B1 1k
RB2  BLO_D B2 1k
RB3  BLO_D B3 1k
RB4  BLO_D B4 1k
* CAL = 0 from its own source, apart from the code's
VCAL CAL_D 0 dc 0
RBC  CAL_D CAL_A 1k
XxK0 K0_A B0 B5 VDDL 0 sg13g2_xnor2_1
XxK1 K1_A B1 B5 VDDL 0 sg13g2_xnor2_1
XxK2 K2_A B2 B5 VDDL 0 sg13g2_xnor2_1
XxK3 K3_A B3 B5 VDDL 0 sg13g2_xnor2_1
XxK4 K4_A B4 B5 VDDL 0 sg13g2_xnor2_1
XbS   S   B5    VDDL 0 sg13g2_buf_1
XbK0  K0  K0_A  VDDL 0 sg13g2_buf_1
XbK1  K1  K1_A  VDDL 0 sg13g2_buf_1
XbK2  K2  K2_A  VDDL 0 sg13g2_buf_1
XbK3  K3  K3_A  VDDL 0 sg13g2_buf_1
XbK4  K4  K4_A  VDDL 0 sg13g2_buf_1
XbCAL CAL CAL_A VDDL 0 sg13g2_buf_1
XusS   vdd 0 VDDL S   SH   SH_B   wz_upshift
XusK0  vdd 0 VDDL K0  K0H  K0H_B  wz_upshift
XusK1  vdd 0 VDDL K1  K1H  K1H_B  wz_upshift
XusK2  vdd 0 VDDL K2  K2H  K2H_B  wz_upshift
XusK3  vdd 0 VDDL K3  K3H  K3H_B  wz_upshift
XusK4  vdd 0 VDDL K4  K4H  K4H_B  wz_upshift
XusCAL vdd 0 VDDL CAL CALH CALH_B wz_upshift
Xdac vdd 0 vcm SH SH_B K0H K1H K2H K3H K4H K0H_B K1H_B K2H_B K3H_B K4H_B CALH CALH_B
+ TRP TRM HP HM wz_fars_dac
* estimated wire loads, as in wz_top
XcTRP TRP 0 cparasitic c=20f
XcTRM TRM 0 cparasitic c=20f
XcHP  HP  0 cparasitic c=20f
XcHM  HM  0 cparasitic c=20f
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
* calibration switches and network
XSW vdd 0 CALH CALH_B inp inm vcm out ainp ainm wz_cal_sw
* estimated wire loads on the op-amp inputs
XCWP ainp 0 cparasitic c=100f
XCWM ainm 0 cparasitic c=100f
* the op-amp
XOA vdd 0 ainp ainm out TRP TRM HP HM vbp vbpc vbnc vbn wz_opamp
* load
RL out 0 10k
CL out 0 20p
* ---- the bench's set-ups: feedback RF from OUT to the INM pin (1 Ohm in the follower), RIN from
*      VSRC (open in the follower), the short RSH from OUT to VSH (open unless measuring the short) ----
RF   out inm {gneg > 0.5 ? 1e5 : 1}
RIN  vsrc inm {gneg > 0.5 ? 1e5 : 1e12}
VSRC vsrc 0 dc {vs0}
RSH  out vsh 1e12
VSH  vsh 0 dc 0

* rshunt: as in the ac bench (the calibration network's island needs a DC path in normal mode).
* Not KLU: on 19ed300's circuits it gave the same figures in 28 % less CPU, but with the core's
* tail loop and no nodesets on it, two corners' operating points came from ngspice's transient
* fallback (CI's run of 3a49000; the default solver, one), and it was not tried again after the
* loop's nodesets below (doc/design_notes.rst "CI cost after step 5a")
.options rshunt=1e10
* operating point (D25): as in the cmrr bench; the up-shifters' latches at the code, the started
* bias, and the amplifier's own nodes (the loop holds them at 110 dB)
.nodeset v(xuss.a)={vdd*(1-b5v)} v(xuss.ab)={vdd*b5v} v(sh)={vdd*b5v} v(sh_b)={vdd*(1-b5v)}
.nodeset v(xusk0.a)={vdd*(1-kv)} v(xusk0.ab)={vdd*kv} v(k0h)={vdd*kv} v(k0h_b)={vdd*(1-kv)}
.nodeset v(xusk1.a)={vdd*(1-kv)} v(xusk1.ab)={vdd*kv} v(k1h)={vdd*kv} v(k1h_b)={vdd*(1-kv)}
.nodeset v(xusk2.a)={vdd*(1-kv)} v(xusk2.ab)={vdd*kv} v(k2h)={vdd*kv} v(k2h_b)={vdd*(1-kv)}
.nodeset v(xusk3.a)={vdd*(1-kv)} v(xusk3.ab)={vdd*kv} v(k3h)={vdd*kv} v(k3h_b)={vdd*(1-kv)}
.nodeset v(xusk4.a)={vdd*(1-kv)} v(xusk4.ab)={vdd*kv} v(k4h)={vdd*kv} v(k4h_b)={vdd*(1-kv)}
.nodeset v(xuscal.a)={vdd} v(xuscal.ab)=0 v(calh)=0 v(calh_b)={vdd}
.nodeset v(s)={vddl*b5v} v(k0)={vddl*kv} v(k1)={vddl*kv} v(k2)={vddl*kv} v(k3)={vddl*kv} v(k4)={vddl*kv} v(cal)=0
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.1} v(xb.pg)={vdd-0.9} v(xb.sx)=0
* (X and D1 sit inside the op-amp's output-side leaf once it is split: their names follow it)
.nodeset v(out)={gneg > 0.5 ? 2.8 - vs0 : vin0} v(xoa.xout.x)=0.9 v(xoa.xout.d1)={vdd-1.1} v(xoa.fp)=0.38 v(xoa.fm)=0.38
* the core's tail loop (its nets keep their names through extraction): VT and PD about 1.08 V under
* VDD, R at the tail (the input plus a VSG), NR and DR at their NMOS diodes (a converged operating
* point at tt, 3.0 V, 1.4 V in); without them ss_cold's operating point came from ngspice's
* transient fallback (CI's run of 3a49000)
.nodeset v(xoa.xcore.vt)={vdd-1.08} v(xoa.xcore.pd)={vdd-1.09} v(xoa.xcore.r)={vin0+0.8} v(xoa.xcore.tail)={vin0+0.8} v(xoa.xcore.nr)=0.9 v(xoa.xcore.dr)=0.68
* the XNOR stage ahead of each K buffer (K_i = b_i XNOR b5): with every node of the stdcell
* starting at 0 V, the operating point at code 63 (all inputs high) missed Newton's 100 iterations
* and went to gmin stepping, about 1,900 iterations against 40 (tt; doc/design_notes.rst, 'Operating
* points by Newton, not gmin stepping')
.nodeset v(k0_a)={vddl*kv} v(k1_a)={vddl*kv} v(k2_a)={vddl*kv} v(k3_a)={vddl*kv} v(k4_a)={vddl*kv}

.csparam vddc={vdd}

.control
set num_threads=1
* the worst code's figures as shell variables (each analysis makes a plot of its own, so every
* figure is compared in the plot where it is made)
set wilo = -1e9
set wihi = 1e9
set wolo = -1e9
set wohi = 1e9
let vmax = vddc
set vtop = "$&vmax"
* VSRC's low end: OUT = 2.8 V - VSRC reaches VDD + 0.1 V
let vsl = 2.7 - vmax
set vsrclo = "$&vsl"
* the first sweep of OUT up ends at OUT = VDD - 0.4 V, that of the input at VDD - 1.2 V
let vsm = 3.2 - vmax
set vsrcmid = "$&vsm"
let vim = vmax - 1.2
set vinmid = "$&vim"
foreach code 0 32 63
  if $code = 0
    alterparam b5v=0
    alterparam blov=0
  end
  if $code = 32
    alterparam b5v=1
    alterparam blov=0
  end
  if $code = 63
    alterparam b5v=1
    alterparam blov=1
  end

  * ---- gain -1 (RIN = RF = 100 kOhm): the operating point at OUT = 1.4 V, then the output
  *      range, OUT down (VSRC up from 1.4 V) and OUT up (VSRC down). Each sweep is
  *      continued from the point before; a range is contiguous about 1.4 V: below (above) the
  *      nearest point that leaves the band, nothing counts ----
  alterparam gneg=1
  alterparam vs0=1.4
  reset
  dc vsrc 1.4 2.9 0.02
  * every node that a .nodeset names must exist (D43): ngspice only warns on one that names
  * none, so each is read here from the operating point; a missing one fails its let, ns_ok
  * then stays 0 and the bench stops
  let ns_ok = 0
  let ns_c0 = v(xuss.a) + v(xuss.ab) + v(sh) + v(sh_b) + v(xusk0.a) + v(xusk0.ab)
  let ns_c1 = v(k0h) + v(k0h_b) + v(xusk1.a) + v(xusk1.ab) + v(k1h) + v(k1h_b)
  let ns_c2 = v(xusk2.a) + v(xusk2.ab) + v(k2h) + v(k2h_b) + v(xusk3.a) + v(xusk3.ab)
  let ns_c3 = v(k3h) + v(k3h_b) + v(xusk4.a) + v(xusk4.ab) + v(k4h) + v(k4h_b)
  let ns_c4 = v(xuscal.a) + v(xuscal.ab) + v(calh) + v(calh_b) + v(s) + v(k0)
  let ns_c5 = v(k1) + v(k2) + v(k3) + v(k4) + v(cal) + v(vbn)
  let ns_c6 = v(vbp) + v(xb.pg) + v(xb.sx) + v(out) + v(xoa.xout.x) + v(xoa.xout.d1)
  let ns_c7 = v(xoa.fp) + v(xoa.fm) + v(xoa.xcore.vt) + v(xoa.xcore.pd) + v(xoa.xcore.r) + v(xoa.xcore.tail)
  let ns_c8 = v(xoa.xcore.nr) + v(xoa.xcore.dr) + v(k0_a) + v(k1_a) + v(k2_a) + v(k3_a)
  let ns_c9 = v(k4_a)
  let ns_ok = 1 + 0*(ns_c0 + ns_c1 + ns_c2 + ns_c3 + ns_c4 + ns_c5 + ns_c6 + ns_c7 + ns_c8 + ns_c9)
  if ns_ok = 0
    echo "ERROR: a .nodeset names a node that does not exist"
    quit 1
  end
  let ov = v(out)
  let ee = v(ainp) - v(ainm)
  let e0 = ee[0]
  set e0s = "$&e0"
  let vcheck = ov[0]
  echo "info: code $code: gain -1 at VSRC = 1.4 V, V(OUT) = $&vcheck V, V(AINP) - V(AINM) = $&e0 V"
  let bad = abs(ee - ($e0s)) gt 1e-4
  let edge = vecmax(bad*ov - (1 - bad)*1e9)
  let vlo = vecmin((ov gt edge)*ov + (ov le edge)*1e9)
  echo "out_lo_v_c$code = $&vlo"
  let prev = $wolo
  if vlo gt prev
    set wolo = "$&vlo"
  end
  * OUT up: VSRC down from 1.4 V in one sweep to OUT = VDD - 0.4 V (inside every corner's range),
  * then on in segments of 0.2 V
  alterparam vs0=1.4
  reset
  dc vsrc 1.4 $vsrcmid -0.02
  let ov = v(out)
  let bad = abs((v(ainp) - v(ainm)) - ($e0s)) gt 1e-4
  let edge = vecmin(bad*ov + (1 - bad)*1e9)
  let vh = vecmax((ov lt edge)*ov - (ov ge edge)*1e9)
  set vhis = "$&vh"
  set seg = $vsrcmid
  let more = vecmax(bad) eq 0
  while more
    alterparam vs0=$seg
    reset
    let a = $seg
    let b = a - 0.2
    set segend = "$&b"
    dc vsrc $seg $segend -0.02
    let b = $segend
    let ov = v(out)
    let bad = abs((v(ainp) - v(ainm)) - ($e0s)) gt 1e-4
    let edge = vecmin(bad*ov + (1 - bad)*1e9)
    let vh = vecmax((ov lt edge)*ov - (ov ge edge)*1e9)
    if vh gt -1e8
      set vhis = "$&vh"
    end
    let more = (vecmax(bad) eq 0) * (b gt $vsrclo)
    set seg = "$&b"
  end
  let vhi = $vhis
  echo "out_hi_v_c$code = $&vhi"
  let prev = $wohi
  if vhi lt prev
    set wohi = "$&vhi"
  end
  alterparam vs0=1.4

  * ---- short: OUT driven high into a short to VSS, then low against a short to VDD; at code 32
  *      only: the input pair is driven fully to one side, so the trim's +/-15 mV cannot reach the
  *      output stage's limit (codes 0, 32 and 63 gave the same currents to five digits at the
  *      three corners in CI's run of 051997c), and each of these saturated operating points
  *      needs gmin stepping, 600 to 1,300 iterations ----
  if $code = 32
    reset
    alter rsh 1
    alter vsrc dc = 0
    alter vsh dc = 0
    op
    let isrc = i(vsh)*1000
    echo "isc_src_ma = $&isrc"
    alter vsrc dc = 2.8
    alter vsh dc = $vtop
    op
    let isnk = -i(vsh)*1000
    echo "isc_snk_ma = $&isnk"
  end

  * ---- follower (the netlist's RIN and RF): input common-mode range, down from 1.4 V, then up ----
  alterparam gneg=0
  alterparam vin0=1.4
  reset
  dc vinp 1.4 0 -0.02
  let sw = v(vins)
  let vos = v(out) - v(inp)
  let vos0 = vos[0]
  set vos0s = "$&vos0"
  let vos0_mv = vos0*1000
  let ovm = v(out) - v(inm)
  let vinm_uv = ovm[0]*1e6
  echo "info: code $code: follower at 1.4 V, V(OUT) - V(INP) = $&vos0_mv mV, V(OUT) - V(INM) = $&vinm_uv uV"
  let bad = abs(vos - ($vos0s)) gt 1e-4
  let edge = vecmax(bad*sw - (1 - bad)*1e9)
  let vlo = vecmin((sw gt edge)*sw + (sw le edge)*1e9)
  echo "icmr_lo_v_c$code = $&vlo"
  let prev = $wilo
  if vlo gt prev
    set wilo = "$&vlo"
  end
  * up from 1.4 V in one sweep to VDD - 1.2 V, then on in segments of 0.2 V
  alterparam vin0=1.4
  reset
  dc vinp 1.4 $vinmid 0.02
  let sw = v(vins)
  let bad = abs((v(out) - v(inp)) - ($vos0s)) gt 1e-4
  let edge = vecmin(bad*sw + (1 - bad)*1e9)
  let vh = vecmax((sw lt edge)*sw - (sw ge edge)*1e9)
  set vhis = "$&vh"
  set seg = $vinmid
  let more = vecmax(bad) eq 0
  while more
    alterparam vin0=$seg
    reset
    let a = $seg
    let b = a + 0.2
    set segend = "$&b"
    dc vinp $seg $segend 0.02
    let b = $segend
    let sw = v(vins)
    let bad = abs((v(out) - v(inp)) - ($vos0s)) gt 1e-4
    let edge = vecmin(bad*sw + (1 - bad)*1e9)
    let vh = vecmax((sw lt edge)*sw - (sw ge edge)*1e9)
    if vh gt -1e8
      set vhis = "$&vh"
    end
    let more = (vecmax(bad) eq 0) * (b lt $vtop - 0.1)
    set seg = "$&b"
  end
  let vhi = $vhis
  echo "icmr_hi_v_c$code = $&vhi"
  let prev = $wihi
  if vhi lt prev
    set wihi = "$&vhi"
  end
  alterparam vin0=1.4
end
echo "icmr_lo_v = $wilo"
echo "icmr_hi_v = $wihi"
echo "out_lo_v = $wolo"
echo "out_hi_v = $wohi"
.endc
.end
