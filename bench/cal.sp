weld-zero cal bench: power-up calibration of the whole circuit on transistors
* wz_top whole, every analog block as sg13_hv transistors and the SAR as kit stdcell SPICE at
* {vddl}. Supplies come up from 0 (VDDL in 1 ns, then VDD and VCM over 2 us) with RST_N low;
* RST_N is released at exactly t_rst after VDD, VDDL and VCM are
* within range (D11); the search runs; after DONE the op-amp works as a follower (INM tied to
* OUT, INP at 1.4 V) and its residual offset is read.
* Prints (figures cal.NAME):
*   vos_before_mv     the op-amp's own input difference V(AINM) - V(AINP) in CAL at the reset
*                     code, 50 ns before the first decision's strobe (D5: no Rf/Ri ratio enters,
*                     and the half-step pair cancels the reset code's +u)
*   vos_after_abs_mv  |V(OUT) - V(INP)| in the follower, averaged 1.5..4.8 us after DONE
*   vos_after_mv      the same, signed
*   done_us           DONE rising, from the RST_N release
*   power_mw          VDD and VDDL power averaged 1.5..4.8 us after DONE (calibration idle)
*   code_final        the trim code n (0..63) after DONE
*   vcm_first_strobe_v  VCM at the first decision's strobe (D4)
*   settle_bound_uv_1..6  input-referred drift of OUT over the last 2 us before each decision
*                     strobe: an upper bound on the settling residue at that strobe for any
*                     single-pole settling with tau below 2.9 us (D7)
.include cells/wz_top.sp
.include cells/wz_opamp.sp
.include cells/wz_opamp_out.sp
.include build/sar/wz_sar.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- timing of the bench ----
* VDDL is up at 1 ns; VDD and the VCM source ramp 0.5..2.5 us; VCM's pin (1 kOhm, 1 nF) has settled 5 us
* later, so everything is within range at t_ok = 7.5 us (the pin then sits about 12 mV under the
* source's 1.4 V: the DAC's string draws about 12 uA from it through the bench's 1 kOhm)
.param t_ok=7.5u
* t_rst: the minimum RST_N hold after t_ok that the design states (README, pin table)
.param t_rst=10u
.param t_rel={t_ok + t_rst}
* vdd_late: 0 in CI. The D11 run outside CI (make cal-late-vdd) sets it to delay VDD's ramp,
* so that RST_N is released before the amplifier has power; the follower is then read 30 us
* after VDD is up.
.param vdd_late=0
.param t_vdd_ok={2.5u + vdd_late}
* the run ends 80.9 us after the release: DONE comes 76.0 us after it (the synchroniser's two
* strobes and six decisions, the first CLK edge 6 us after the release), on a rising CLK edge, and
* the follower is read 1.5..4.8 us after DONE, before the next falling edge (98.5 us), where the
* comparator resets from its last decision: that edge cost about 150 time points of 4,086 at tt
* and moved OUT by 0.6 uV a microsecond after it, so the run stops 0.1 us before it. At tt,
* ss_cold and ff_hot OUT has settled to within 0.2 uV of its 6..10 us mean by 1.5 us after DONE
* (the model's cal runs of CI's run of 3b3d12b, run K; doc/design_notes.rst "CI cost after run
* K"). With VDD late the SAR waits for the comparator's first decision (no RDY without VDD, D16),
* so the search starts from VDD's arrival instead: at vdd_late = 150u DONE came 206 us after the
* release (make cal-late-vdd), 223.5 us, so the window ends at 228.3 us, before this run's end.
.param t_stop={max(t_rel, t_vdd_ok + 10u) + 80.9u}
* the control section reads these as vectors
.csparam t_rel={t_rel}
.csparam t_stop={t_stop}
.csparam t_vdd_ok={t_vdd_ok}
.csparam vddl_nom={vddl}
* maximum time step: 1 us once the power-up is over (D27). Through the VDD and VCM ramp the steps
* are held short by a bench-only pacer tied to nothing else: a 1 V sine of 300 ns period across
* its own 1 nF from 0.4 to 3.0 us (then 0 V), whose charge the solver's truncation-error bound
* must follow, so that it takes steps of about 15 ns there (about 13 time points in each 200 ns
* at tt) and grows them freely after 3.0 us. At a 100 ns maximum step ngspice stopped in the ramp
* at the cold fast-NMOS corners (D26: 'timestep too small' on vcm at 0.73..0.85 us, VDD about
* 0.5 V, from the kit resistor model's contact nodes at the comparator's OUT-side input taken over
* 35-64 ns steps while every node sits within millivolts of zero; 20 ns held there,
* doc/design_notes.rst). The pacer before this one was a PWL with a corner every 10 ns (0.4 to
* 3.0 us) and every 100 ns (to 8 us): each corner is a breakpoint after which ngspice restarts
* at a tenth of the step, so it cost about 1,700 time points, a third of the run, in the first
* 8 us; this one gives 4,086 time points at tt against 5,206 with the same figures to the printed
* digit at every corner and sample of CI's run of 051997c (27 runs; doc/design_notes.rst,
* "Operating points by Newton, not gmin stepping"), tt sample 4, which stopped at 20 ns corners,
* included. It follows VDD's ramp when vdd_late moves it.
.param tmax=1u
.csparam tmax={tmax}
Bpace pace 0 V = (time > {0.4u + vdd_late} && time < {3u + vdd_late}) ? sin(6.283185307*(time - {0.4u + vdd_late})/300n) : 0
Cpace pace 0 1n

* ---- supplies, straight from the sources, from 0: VDDL rises in 1 ns from time 0, then VDD
*      ramps over 0.5..2.5 us, RST_N low all along. Slower VDDL edges (5 ns to 2 us) made ngspice
*      stop with 'timestep too small' at ss_cold while the SAR's stdcells crossed their
*      sub-threshold region, and a 1 ns edge at 0.1 us at ff_hot (doc/design_notes.rst); the
*      bench checks that the logic starts known ----
Vvdd  vdd  0 pwl(0 0 {0.5u + vdd_late} 0 {2.5u + vdd_late} {vdd})
* VDDL's 1 ns edge as ten 0.1 ns pieces, so that the steps through it stay short: at trtol 20 a
* single 1 ns piece let the steps grow past what the up-shifters' and the DAC's extracted nodes
* allow, and ngspice stopped at 0.59 ns at ss_cold (CI's run of b819800)
Vvddl vddl 0 pwl(0 0 0.1n {0.1*vddl} 0.2n {0.2*vddl} 0.3n {0.3*vddl} 0.4n {0.4*vddl} 0.5n {0.5*vddl}
+ 0.6n {0.6*vddl} 0.7n {0.7*vddl} 0.8n {0.8*vddl} 0.9n {0.9*vddl} 1n {vddl})
Vvcm  vcm_s  0 pwl(0 0 0.5u 0 2.5u 1.4)
Rvcm  vcm_s  vcm 1k
* the 1 nF is the product's decoupling beside the IP, outside it
Cvcm_ext vcm 0 1n

* ---- clock and reset at the corner's {vddl}, through 1 kOhm, 1 ns edges (D10) ----
Vclk  clk_s 0 pulse(0 {vddl} 3.5u 1n 1n 4.999u 10u)
Rclk  clk_s clk 1k
Vrst  rst_s 0 pwl(0 0 {t_rel} 0 {t_rel + 1n} {vddl})
Rrst  rst_s rst_n 1k
* the RST_N pin's pad and board wire, about 1 pF (1 ns with the source's 1 kOhm): with the pin's
* few fF alone, the ss_cold nominal run stopped with 'timestep too small' on rst_n at the release
* (doc/design_notes.rst)
Crst  rst_n 0 1p

* ---- the op-amp's pins: a follower once DONE; INP from 1.4 V through 1 kOhm ----
Vinp  inp_s 0 pwl(0 0 0.5u 0 2.5u 1.4)
Rinp  inp_s inp 1k
Rfb   out inm 1
* load of every bench: 10 kOhm || 20 pF
Rload out 0 10k
Cload out 0 20p

Xtop vdd 0 vddl vcm inp inm out clk rst_n done wz_top

* KLU, ngspice's other sparse solver: the same 6,201 time points and figures at tt in about 16 %
* less time than the default solver (D27; not used in .noise, where it fails)
.options klu
* trtol 20 (ngspice's default 7; D38): the steps through each CLK edge, where the comparator, the
* up-shifters and the SAR's stdcells switch, grow faster. With all seven leaves extracted it
* first stopped ngspice with 'timestep too small' in the supply ramp at ss_cold (0.59 ns) and at
* tt sample 4 (1.0 us) in CI's run of b819800; with VDDL's edge in pieces and the pacer then in
* use (PWL corners every 10 ns) both ran through, with 5,264 and 5,157 time points against 6,733
* and 6,480 at the default and the same figures (offset after trim 0.192254 against 0.192329 mV
* and 0.073496 against 0.073538 mV, code 32, DONE 76.0106 and 76.0085 us; doc/design_notes.rst,
* "CI cost after step 5a"). trtol 40 took 24 % fewer time points at tt with the same figures,
* but trtol 60 gave DONE at 61.0 us and code 33 at ff_hot, and 80 DONE at 66.0 us at tt (the
* SAR's edges integrated too coarsely to keep its timing), and stopped ngspice at ss_cold: 20
* keeps a margin of three to that, 40 only of 1.5, so it stays at 20
.options trtol=20
* The run starts from the all-zero state (tran ... uic, no operating point): every source is 0 V at
* t = 0 and the blocks hold none of their own, so that state is the circuit's exact DC point. With
* KLU the operating point at zero supplies found 'singular matrix' on an up-shifter's floating
* latch node at ss_cold with mismatch samples and came from ngspice's transient fallback (CI's
* clean-clone run of 5678f05, doc/design_notes.rst).

.control
set num_threads=1
save v(out) v(inp) v(vcm) v(done) v(clk) v(rst_n) v(vdd) v(vddl) i(vvdd) i(vvddl)
save v(xtop.ainp) v(xtop.ainm) v(xtop.cmp) v(xtop.cal) v(xtop.s)
save v(xtop.k0) v(xtop.k1) v(xtop.k2) v(xtop.k3) v(xtop.k4) v(xtop.rdy) v(xtop.xsar.clkd)
tran 5n $&t_stop 0 $&tmax uic
let npts = length(time)
echo "timepoints = $&npts"
* the waveforms that doc/gen/calwave.py reads (in the run's own folder, never committed): one
* time column, then the vectors in its COLUMNS order
set wr_singlescale
wrdata cal_wave.txt v(out) v(vcm) v(done) v(rst_n) v(xtop.cmp) v(xtop.cal) v(xtop.s) v(xtop.k4) v(xtop.k3) v(xtop.k2) v(xtop.k1) v(xtop.k0)
let vh = vddl_nom/2
let trel = t_rel

* the logic started known (uic): at t_ok, CAL high, DONE low, code 100000 (S = 1, K = 00000)
meas tran cal_ok find v(xtop.cal) at=7.5u
meas tran done_ok find v(done) at=7.5u
meas tran s_ok find v(xtop.s) at=7.5u
meas tran k_ok find v(xtop.k0) at=7.5u
if (cal_ok lt vh) or (done_ok gt vh) or (s_ok lt vh) or (k_ok gt vh)
  echo "cal bench: the logic did not start in its reset state"
  quit 1
end

* DONE: must rise after the release (a measure that finds nothing leaves tdone before it)
meas tran tdone when v(done)=vh rise=1 td=$&trel
if (tdone lt trel)
  echo "cal bench: DONE did not rise after the release"
  quit 1
end
let done_us = (tdone - trel)*1e6
echo "done_us = $&done_us"

* the first decision: K3 or K4 leaves the reset code's 0 one delay after its strobe (searched
* from the release on)
let k34 = v(xtop.k3) + v(xtop.k4)
meas tran tfirst when k34=vh rise=1 td=$&trel
if (tfirst lt trel)
  echo "cal bench: the code did not leave the reset code after the release"
  quit 1
end
* CLK rising edges at 3.5 us + k 10 us: the strobe is the last edge before tfirst
let kfirst = floor((tfirst - 3.5u)/10u)
let tstrobe = 3.5u + kfirst*10u
let tb = tstrobe - 50n
meas tran vainp find v(xtop.ainp) at=$&tb
meas tran vainm find v(xtop.ainm) at=$&tb
let vos_before_mv = (vainm - vainp)*1000
echo "vos_before_mv = $&vos_before_mv"
meas tran vcm_first_strobe_v find v(vcm) at=$&tb

* settling before each of the six decision strobes (D7)
let k = 0
while k < 6
  let t2 = tstrobe + k*10u - 50n
  let t1 = t2 - 2u
  meas tran o2 find v(out) at=$&t2
  meas tran o1 find v(out) at=$&t1
  let sb = abs(o2 - o1)/51*1e6
  let kk = k + 1
  echo "settle_bound_uv_$&kk = $&sb"
  let k = k + 1
end

* each decision's timing (D7, D16): the code lines and DONE must have moved within 100 ns of the
* strobe's CLK edge; CLKD must rise after CMP has settled. Per decision, the last time in the
* strobe's first microsecond at which a line differs from its value at the end of it.
let apply_ns_max = 0
let cmp_to_clkd_ns = 1e6
let k = 0
while k < 6
  let ts = tstrobe + k*10u
  let te = ts + 1u
  let w = (time ge ts) * (time le te)
  let dk = 0
  meas tran fs find v(xtop.s) at=$&te
  let dk = dk + ((v(xtop.s) gt vh) ne (fs gt vh))
  meas tran f4 find v(xtop.k4) at=$&te
  let dk = dk + ((v(xtop.k4) gt vh) ne (f4 gt vh))
  meas tran f3 find v(xtop.k3) at=$&te
  let dk = dk + ((v(xtop.k3) gt vh) ne (f3 gt vh))
  meas tran f2 find v(xtop.k2) at=$&te
  let dk = dk + ((v(xtop.k2) gt vh) ne (f2 gt vh))
  meas tran f1 find v(xtop.k1) at=$&te
  let dk = dk + ((v(xtop.k1) gt vh) ne (f1 gt vh))
  meas tran f0 find v(xtop.k0) at=$&te
  let dk = dk + ((v(xtop.k0) gt vh) ne (f0 gt vh))
  meas tran fd find v(done) at=$&te
  let dk = dk + ((v(done) gt vh) ne (fd gt vh))
  let tl = vecmax(w*(dk gt 0)*time)
  if (tl gt ts)
    let ap = (tl - ts)*1e9
    if (ap gt apply_ns_max)
      let apply_ns_max = ap
    end
  end
  * CMP's last crossing in this strobe, and CLKD's rise
  meas tran fc find v(xtop.cmp) at=$&te
  let tcl = vecmax(w*((v(xtop.cmp) gt vh) ne (fc gt vh))*time)
  let tck = vecmax(w*(v(xtop.xsar.clkd) lt vh)*(time lt ts + 500n)*time)
  if (tcl gt ts) and (tck gt ts)
    let mg = (tck - tcl)*1e9
    echo "info: decision $&k: CMP settled, CLKD rose $&mg ns later"
    if (mg lt cmp_to_clkd_ns)
      let cmp_to_clkd_ns = mg
    end
  end
  let k = k + 1
end
echo "apply_ns_max = $&apply_ns_max"
if (cmp_to_clkd_ns lt 1e6)
  echo "cmp_to_clkd_ns = $&cmp_to_clkd_ns"
else
  echo "info: no decision flipped CMP, so no cmp_to_clkd_ns"
end

* after DONE: follower, calibration idle
let ta = tdone + 1.5u
if (ta lt t_vdd_ok + 30u)
  let ta = t_vdd_ok + 30u
end
let tz = ta + 3.3u
if (tz gt t_stop)
  echo "cal bench: DONE too late to read the follower"
  quit 1
end
let vdiff = v(out) - v(inp)
meas tran vos_after avg vdiff from=$&ta to=$&tz
let vos_after_mv = vos_after*1000
let vos_after_abs_mv = abs(vos_after)*1000
echo "vos_after_mv = $&vos_after_mv"
echo "vos_after_abs_mv = $&vos_after_abs_mv"
let pw = -(v(vdd)*i(vvdd) + v(vddl)*i(vvddl))
meas tran pavg avg pw from=$&ta to=$&tz
let power_mw = pavg*1000
echo "power_mw = $&power_mw"

* the final code: S = b5, K_i = b_i XNOR b5
let tc = tdone + 1u
meas tran vs find v(xtop.s) at=$&tc
meas tran vk0 find v(xtop.k0) at=$&tc
meas tran vk1 find v(xtop.k1) at=$&tc
meas tran vk2 find v(xtop.k2) at=$&tc
meas tran vk3 find v(xtop.k3) at=$&tc
meas tran vk4 find v(xtop.k4) at=$&tc
* (gt, not '>', which the control language reads as a redirect)
let b5 = vs gt vh
let code = 32*b5
let code = code + 16*((vk4 gt vh) eq b5) + 8*((vk3 gt vh) eq b5) + 4*((vk2 gt vh) eq b5)
let code = code + 2*((vk1 gt vh) eq b5) + ((vk0 gt vh) eq b5)
echo "code_final = $&code"
.endc
.end
