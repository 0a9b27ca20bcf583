wz_comparator bench: input offset (slow ramp up and down, repeated strobes) and decision time
* Prints
*   cmp.offset_mv  input offset: V(INP) - V(INM) at which OUTL flips, mean of the up-ramp and
*                  down-ramp trip points (0.1 mV a strobe); with --samples, mismatch included
*   cmp.hyst_mv    up-ramp trip minus down-ramp trip (memory or kick-back shows here)
*   cmp.tdec_ns    worse of OUTL rising and falling, from CLKH rising (VDD/2) to OUTL crossing
*                  VDDL/2, with +1 mV / -1 mV about the measured offset on alternate strobes
*   cmp.tup_ns     CMPCLK (VDDL/2) to CLKH (VDD/2) through one wz_upshift
*   cmp.kick_mv    peak-to-peak of V(INM) (VCM pin, 1 kOhm / 1 nF) over one strobe at 2 MHz
*   cmp.rdy_lag_ns RDYL rising (VDDL/2) after OUTL has crossed VDDL/2 with the new decision, the
*                  smaller of a rising and a falling OUTL (D16: the SAR clocks on RDYL through
*                  its delay cells, so this must be above zero: positive means CMP is already
*                  there when RDY starts the clock; the SAR's cells then cover CMP's gates)
*   cmp.tdec_rdy_ns  worse of the two: CLKH rising to RDYL rising (the decision as the SAR sees it)
* Strobes run at 2 MHz here (250 ns reset, 250 ns evaluation) to keep the ramp short; in the
* product they run at 100 kHz. INP stands for the op-amp OUT: 1 kOhm source with the 20 pF load
* (the 10 kOhm load is left out: the op-amp's closed-loop output holds the level, not the
* 1 kOhm that stands in for it here). INM is VCM: 1.4 V through 1 kOhm with 1 nF (D4).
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

* OUT stand-in: 1.4 V plus VRAMP, through 1 kOhm, 20 pF load.
* VRAMP: -10 mV to +10 mV over 100 us, back down over the next 100 us (0.1 mV a strobe).
VINP  INPB 0 1.4
VRAMP INPS INPB pulse(-10m 10m 0 100u 100u 1n 1)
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

* ---- offset: ramp up then down ----
* maximum step 10 ns: the trips do not move from 5 ns (the model bench's comparator decks, same
* strobes, doc/design_notes.rst), in about three quarters of the time (D20)
tran 1n 201u 0 10n
* thresholds from the supplies of this corner
let half   = v(vdd)[0]/2
let halfl  = v(vddl)[0]/2
* as variables, which outlive this plot (vectors do not)
set halfv  = $&half
set halflv = $&halfl
let tr_up = -1
let tr_dn = -1
meas tran tr_up when v(outl)=$&halfl rise=1
meas tran tr_dn when v(outl)=$&halfl fall=1 td=100u
if (tr_up < 0) or (tr_dn < 0)
  echo "error: OUTL did not flip on both ramps (offset beyond +/-10 mV or no decision)"
else
  * the strobe that flipped OUTL: the last CMPCLK rising edge before the crossing
  let ts_up = 250e-9 + floor((tr_up - 250e-9)/per)*per - 2e-9
  let ts_dn = 250e-9 + floor((tr_dn - 250e-9)/per)*per - 2e-9
  let vp_up = -1
  let vm_up = -1
  let vp_dn = -1
  let vm_dn = -1
  meas tran vp_up find v(inp) at=$&ts_up
  meas tran vm_up find v(inm) at=$&ts_up
  meas tran vp_dn find v(inp) at=$&ts_dn
  meas tran vm_dn find v(inm) at=$&ts_dn
  let v_up = vp_up - vm_up
  let v_dn = vp_dn - vm_dn
  let offset_mv = 500*(v_up + v_dn)
  let hyst_mv = 1000*(v_up - v_dn)
  if (vm_up < 0) or (vm_dn < 0) or (abs(v_up) > 0.02) or (abs(v_dn) > 0.02)
    echo "error: trip point outside the ramp"
  else
    echo "offset_mv = $&offset_mv"
    echo "hyst_mv = $&hyst_mv"
  end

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
