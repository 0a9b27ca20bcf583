wz_comparator bench: input offset and hysteresis (a search over strobes from both sides) and decision time
* Prints
*   cmp.offset_mv  input offset: V(INP) - V(INM) at which OUTL flips, mean of the trip point
*                  approached from below and from above; with --samples, mismatch included
*   cmp.hyst_mv    trip from below minus trip from above (memory or kick-back shows here, D6)
*   cmp.tdec_ns    worse of OUTL rising and falling, from CLKH rising (VDD/2) to OUTL crossing
*                  VDDL/2, with +1 mV / -1 mV about the measured offset on alternate strobes
*   cmp.tup_ns     CMPCLK (VDDL/2) to CLKH (VDD/2) through one wz_upshift
*   cmp.kick_mv    peak-to-peak of V(INM) (VCM pin, 1 kOhm / 1 nF) over one strobe at 2 MHz
*   cmp.rdy_lag_ns RDYL rising (VDDL/2) after OUTL has crossed VDDL/2 with the new decision, the
*                  smaller of a rising and a falling OUTL (D16: the SAR clocks on RDYL through
*                  its delay cells, so this must be above zero: positive means CMP is already
*                  there when RDY starts the clock; the SAR's cells then cover CMP's gates)
*   cmp.tdec_rdy_ns  worse of the two: CLKH rising to RDYL rising (the decision as the SAR sees it)
* The trip point is found by a binary search over strobes (D27: a 200 us ramp of 0.1 mV a strobe
* took about 3 minutes a run). Each trial is a short transient of two strobes: the first at
* -10 mV (from below) or +10 mV (from above), so that the latch, its SR stage and the VCM pin's
* kick-back come from the opposite decision, as on a slow ramp, and the second at the trial level;
* OUTL after the second strobe halves the bracket. Eleven trials a side from +/-10.24 mV leave a
* bracket of 0.01 mV; the trip is the mean of the bracket's two V(INP) - V(INM), read at the
* trial strobes. The up-trip minus the down-trip is the hysteresis, as the ramp's was.
* Strobes run at 2 MHz here (250 ns reset, 250 ns evaluation); in the product they run at
* 100 kHz. INP stands for the op-amp OUT: 1 kOhm source with the 20 pF load (the 10 kOhm load is
* left out: the op-amp's closed-loop output holds the level, not the 1 kOhm that stands in for it
* here). INM is VCM: 1.4 V through 1 kOhm with 1 nF (D4).
* CLKH comes from CMPCLK (a {vddl} source, 1 kOhm, 1 ns edges) through one wz_upshift.

.include cells/wz_upshift.sp
.include cells/wz_comparator.sp

.param tper = 500n

* supplies
VDD  VDD  0 {vdd}
VDDL VDDL 0 {vddl}
VSS  VSS  0 0

* VCM pin: 1.4 V through 1 kOhm with 1 nF
VCMS VCMS 0 1.4
RCM  VCMS INM 1k
CCM  INM  VSS 1n

* OUT stand-in: 1.4 V plus VRAMP, through 1 kOhm, 20 pF load (20 ns: settled to far below
* 0.01 mV 250 ns after a step). VRAMP: the first strobe's level, then a 1 ns step at 500 ns to
* the trial level (the search alters both).
VINP  INPB 0 1.4
VRAMP INPS INPB pulse(-10m 0 500n 1n 1n 1 2)
RINP  INPS INP 1k
CINP  INP  VSS 20p

* strobe: CMPCLK at VDDL through 1 kOhm, 1 ns edges; rising at 250 ns + k * 500 ns
VCK  CKS 0 pulse(0 {vddl} 250n 1n 1n 249n {tper})
RCK  CKS CMPCLK 1k
XUS  VDD VSS VDDL CMPCLK CLKH CLKH_B wz_upshift
XCWCK CLKH VSS cparasitic c=10f

XDUT VDD VSS VDDL INP INM CLKH OUTL RDYL wz_comparator
* the SAR's CMP input (one stdcell gate) and about 100 um of wire; the same for RDYL (one delay
* cell's input)
XCWO OUTL VSS cparasitic c=10f
XCWR RDYL VSS cparasitic c=10f

* known start: SR latch at OUTL = 0
.ic v(xdut.lq)=0 v(xdut.lqb)={vdd}

.control
set num_threads=1
let per    = 500e-9

* ---- offset and hysteresis: a search over strobes from each side ----
* trial strobes rise at 750 ns; V(INP) - V(INM) is read 2 ns before, OUTL 240 ns after
let trips = vector(2)
let ok = 1
let side = 0
while side < 2
  if side = 0
    let pre = -0.01
  else
    let pre = 0.01
  end
  let lo = -0.01024
  let hi = 0.01024
  let vd_lo = 1
  let vd_hi = 1
  let n = 0
  while n < 11
    let mid = (lo + hi)/2
    alter @vramp[pulse] = [ $&pre $&mid 500n 1n 1n 1 2 ]
    tran 1n 1u 0 10n
    let halfl = v(vddl)[0]/2
    let half = v(vdd)[0]/2
    let vo = -1
    let vp = -1
    let vm = -1
    meas tran vo find v(outl) at=990n
    meas tran vp find v(inp) at=748n
    meas tran vm find v(inm) at=748n
    * the readings leave the transient's plot as variables; the search's state stays in the
    * const plot, which outlives each transient's
    set halflv = $&halfl
    set halfv = $&half
    set vo_s = $&vo
    set vp_s = $&vp
    set vm_s = $&vm
    destroy all
    setplot const
    * -1 is the sentinel of a failed measure; a settled OUTL low reads a few tens of nV either
    * side of 0 V on the extracted comparator (tt, 26 nV below it), so the test sits at -0.5 V
    if ($vo_s < -0.5) or ($vp_s < -0.5) or ($vm_s < -0.5)
      echo "error: a trial strobe gave no reading"
      let ok = 0
    end
    if $vo_s > $halflv
      let hi = mid
      let vd_hi = $vp_s - $vm_s
    else
      let lo = mid
      let vd_lo = $vp_s - $vm_s
    end
    let n = n + 1
  end
  * both ends of the bracket must have been tried: a trip outside +/-10.24 mV leaves one untried
  if (vd_lo > 0.5) or (vd_hi > 0.5)
    echo "error: the trip point is outside the search's +/-10.24 mV"
    let ok = 0
  end
  let trips[side] = (vd_lo + vd_hi)/2
  let side = side + 1
end
if ok = 1
  let offset_mv = 500*(trips[0] + trips[1])
  let hyst_mv = 1000*(trips[0] - trips[1])
  echo "offset_mv = $&offset_mv"
  echo "hyst_mv = $&hyst_mv"
  let tr_up_mv = 1000*trips[0]
  let tr_dn_mv = 1000*trips[1]
  echo "info: trip from below $&tr_up_mv mV, from above $&tr_dn_mv mV"

  * ---- decision time: +1 mV / -1 mV about the offset on alternate strobes ----
  let vlo = (offset_mv - 1)/1000
  let vhi = (offset_mv + 1)/1000
  alter @vramp[pulse] = [ $&vlo $&vhi 100n 1n 1n 499n 1000n ]
  tran 0.1n 3.3u
  let td_r = -1
  let td_f = -1
  let tup = -1
  let kmax = -1
  let kmin = -1
  * strobes k = 0, 2, 4 see +1 mV (OUTL rises), k = 1, 3, 5 see -1 mV (OUTL falls)
  meas tran td_r trig v(clkh) val=$halfv rise=5 targ v(outl) val=$halflv rise=3
  meas tran td_f trig v(clkh) val=$halfv rise=6 targ v(outl) val=$halflv fall=3
  meas tran tup trig v(cmpclk) val=$halflv rise=5 targ v(clkh) val=$halfv rise=5
  let lag_r = -1
  let lag_f = -1
  let trd_r = -1
  let trd_f = -1
  meas tran lag_r trig v(outl) val=$halflv rise=3 targ v(rdyl) val=$halflv rise=5
  meas tran lag_f trig v(outl) val=$halflv fall=3 targ v(rdyl) val=$halflv rise=6
  meas tran trd_r trig v(clkh) val=$halfv rise=5 targ v(rdyl) val=$halflv rise=5
  meas tran trd_f trig v(clkh) val=$halfv rise=6 targ v(rdyl) val=$halflv rise=6
  meas tran kmax max v(inm) from=2.25u to=2.75u
  meas tran kmin min v(inm) from=2.25u to=2.75u
  if (td_r < 0) or (td_f < 0) or (td_r > 200e-9) or (td_f > 200e-9)
    echo "error: no decision within 200 ns of the strobe at 1 mV"
  else
    let tdec_ns = 1e9*max(td_r, td_f)
    echo "tdec_ns = $&tdec_ns"
    let tdr = 1e9*td_r
    let tdf = 1e9*td_f
    echo "info: tdec rise $&tdr ns, fall $&tdf ns"
  end
  if (trd_r < 0) or (trd_f < 0) or (trd_r > 200e-9) or (trd_f > 200e-9)
    echo "error: no RDYL within 200 ns of the strobe at 1 mV"
  else
    let rdy_lag_ns = 1e9*min(lag_r, lag_f)
    echo "rdy_lag_ns = $&rdy_lag_ns"
    let tdec_rdy_ns = 1e9*max(trd_r, trd_f)
    echo "tdec_rdy_ns = $&tdec_rdy_ns"
    let lr = 1e9*lag_r
    let lf = 1e9*lag_f
    echo "info: RDYL after OUTL: $&lr ns (OUTL rising), $&lf ns (OUTL falling)"
  end
  if (tup > 0)
    let tup_ns = 1e9*tup
    echo "tup_ns = $&tup_ns"
  end
  if (kmin > 0)
    let kick_mv = 1000*(kmax - kmin)
    echo "kick_mv = $&kick_mv"
  end
end
.endc
.end
