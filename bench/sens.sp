weld-zero sens bench: the terms of the trimmed follower's supply and common-mode rejection (D34)
* A record outside CI (make sens; doc/design_notes.rst "D34: the terms of the rejection"): the
* circuit of bench/psrr.sp (the follower behind wz_cal_sw in normal mode, the real DAC, its
* up-shifters and the stdcell code lines), every block as its schematic, so that each branch's
* current can be read from its device (@...[ids]); the extractions are capacitance only, so the
* DC points are the same. Run by tests/sens_run.sh with the corner's model sections.
* At codes 32, 63 and 0, from operating points found from scratch with nodesets that follow
* the code, the supply and the input level (each checked: a point off the follower fails):
*   vos at VDD 3.0 and 3.6 V (INP 1.4 V) and dvos/dVDD (uV/V), with every branch's current;
*   vos at INP 0.4, 1.0, 1.4, 1.5 and 1.8 V (VDD 3.0 V) and the slopes (uV/V);
*   the main tail's margin VSD - VDSAT at INP 1.8 V, VDD 3.0 V (the top of the stated range);
*   at every point the input devices' margins VSD - VDSAT (XMA1, XMB1), the input pair's gm
*   (all four devices) and the trim pair's gm (XMT1 + XMT2), for the trim ratio's CM term.
.include cells/wz_opamp.sp
.include cells/wz_opamp_core.sp
.include cells/wz_opamp_out.sp
.include cells/wz_bias.sp
.include cells/wz_cal_sw.sp
.include cells/wz_fars_dac.sp
.include cells/wz_upshift.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* the corner's own supplies, kept before any alterparam
* the code (alterparam): pb5 = b5, plo = b4..b0; vin the input's level
.param pb5=1 plo=0 vin=1.4
* up-shifter line levels (1 = high) for the nodesets: S = b5, K = b XNOR b5
.param xs={pb5} xk={1 - abs(plo - pb5)}

* bias
XB vdd 0 vbp vbpc vbnc vbn wz_bias
* VCM: 1.4 V through 1 kOhm with 1 nF (D4); it also feeds the DAC's string
RVCM vcms vcm 1k
CVCM vcm 0 1n
* INP from 1.4 V through 1 kOhm
VINS vins 0 dc {vin}
RINS vins inp 1k
* ---- plain sources: the corner's supplies, VCM and INP at 1.4 V through 1 kOhm; the code
*      lines at VDDL from the parameters pb5 (b5) and plo (b4..b0) ----
VVDD vdd 0 dc {vdd}
VVDDL VDDL 0 dc {vddl}
VVCM vcms 0 dc 1.4
VB5 B5_D 0 dc {pb5*vddl}
VBLO BLO_D 0 dc {plo*vddl}
* ---- the code lines: b5 from VB5, b4..b0 from VBLO, CAL = 0 ----
VCAL CAL_D 0 dc 0
RB5  B5_D B5 1k
RB0  BLO_D B0 1k
RB1  BLO_D B1 1k
RB2  BLO_D B2 1k
RB3  BLO_D B3 1k
RB4  BLO_D B4 1k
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
* calibration switches and network, normal mode; the follower's feedback at the INM pin
XSW vdd 0 CALH CALH_B inp out vcm out ainp ainm wz_cal_sw
XCWP ainp 0 cparasitic c=100f
XCWM ainm 0 cparasitic c=100f
XOA vdd 0 ainp ainm out TRP TRM HP HM vbp vbpc vbnc vbn wz_opamp
RL out 0 10k
CL out 0 20p

* rshunt (10 GOhm on every node) gives the calibration network, an island cut at both ends in
* normal mode, a DC path (as in bench/ac.sp)
.options rshunt=1e10
* bias core is told its started state (as bench/ac.sp and bench/startup.sp)
.nodeset v(xuss.a)={vdd*(1-xs)} v(xuss.ab)={vdd*xs} v(sh)={vdd*xs} v(sh_b)={vdd*(1-xs)}
.nodeset v(xusk0.a)={vdd*(1-xk)} v(xusk0.ab)={vdd*xk} v(k0h)={vdd*xk} v(k0h_b)={vdd*(1-xk)}
.nodeset v(xusk1.a)={vdd*(1-xk)} v(xusk1.ab)={vdd*xk} v(k1h)={vdd*xk} v(k1h_b)={vdd*(1-xk)}
.nodeset v(xusk2.a)={vdd*(1-xk)} v(xusk2.ab)={vdd*xk} v(k2h)={vdd*xk} v(k2h_b)={vdd*(1-xk)}
.nodeset v(xusk3.a)={vdd*(1-xk)} v(xusk3.ab)={vdd*xk} v(k3h)={vdd*xk} v(k3h_b)={vdd*(1-xk)}
.nodeset v(xusk4.a)={vdd*(1-xk)} v(xusk4.ab)={vdd*xk} v(k4h)={vdd*xk} v(k4h_b)={vdd*(1-xk)}
.nodeset v(xuscal.a)={vdd} v(xuscal.ab)=0 v(calh)=0 v(calh_b)={vdd}
* and their inner nodes: the lv input inverters and the power-up MIMs' inner terminals. Without
* these the op of the follower with the DAC failed every gmin and source stepping at tt, code 0,
* and fell back to the transient op (D25; doc/design_notes.rst)
.nodeset v(xuss.inr)={vddl*xs} v(xuss.inb)={vddl*(1-xs)} v(xuss.xca.1)={vdd*(1-xs)} v(xuss.xcab.1)={vdd*xs}
.nodeset v(xusk0.inr)={vddl*xk} v(xusk0.inb)={vddl*(1-xk)} v(xusk0.xca.1)={vdd*(1-xk)} v(xusk0.xcab.1)={vdd*xk}
.nodeset v(xusk1.inr)={vddl*xk} v(xusk1.inb)={vddl*(1-xk)} v(xusk1.xca.1)={vdd*(1-xk)} v(xusk1.xcab.1)={vdd*xk}
.nodeset v(xusk2.inr)={vddl*xk} v(xusk2.inb)={vddl*(1-xk)} v(xusk2.xca.1)={vdd*(1-xk)} v(xusk2.xcab.1)={vdd*xk}
.nodeset v(xusk3.inr)={vddl*xk} v(xusk3.inb)={vddl*(1-xk)} v(xusk3.xca.1)={vdd*(1-xk)} v(xusk3.xcab.1)={vdd*xk}
.nodeset v(xusk4.inr)={vddl*xk} v(xusk4.inb)={vddl*(1-xk)} v(xusk4.xca.1)={vdd*(1-xk)} v(xusk4.xcab.1)={vdd*xk}
.nodeset v(xuscal.inr)=0 v(xuscal.inb)={vddl} v(xuscal.xca.1)={vdd} v(xuscal.xcab.1)=0
* the follower at 1.4 V (values of a converged op at tt, code 32)
.nodeset v(out)={vin} v(ainp)={vin} v(ainm)={vin} v(inp)={vin} v(xoa.xout.x)=0.91 v(xoa.xout.cz)=0.91
.nodeset v(xoa.fp)=0.40 v(xoa.fm)=0.41 v(xoa.xout.d1)={vdd-1.05} v(xoa.xout.pc1)={vdd-0.54} v(xoa.xout.pc2)={vdd-0.54}
.nodeset v(xoa.xcore.tail)={min(vdd-0.05, vin+0.87)} v(vbpc)={vdd-1.52} v(vbnc)=1.21 v(xb.sb)={vdd-0.11} v(xb.rb1)={vdd-0.05}
.nodeset v(vbn)=0.93 v(vbp)={vdd-1.1} v(xb.pg)={vdd-0.9} v(xb.sx)=0

.control
set num_threads=1
let v0 = 0
let va = 0
let vb = 0
let c1 = 0
let c2 = 0
let c3 = 0
let c4 = 0
let c0 = 0
let m3 = 0
let cc = 0
let b5 = 0
let lo = 0
let bad = 0
let vq = 0
let mg = 0
let codes = vector(3)
let codes[0] = 32
let codes[1] = 63
let codes[2] = 0
let k = 0
while k < 3
  let cc = codes[k]
  let b5 = floor(cc/32)
  let lo = (cc eq 63)
  alterparam pb5=$&b5
  alterparam plo=$&lo
  foreach vd 3.0 3.6
    foreach vi 1.4 1.0 1.5 1.8 0.4
      * at VDD 3.6 V only INP 1.4 V (ngspice's 'continue' here would restart the outer loop)
      if ($vd = 3.0) or ($vi = 1.4)
        alterparam vdd=$vd
        alterparam vin=$vi
        reset
        op
        let vq = (v(out) - v(inp))*1e6
        * the point must be the follower's: OUT within 30 mV of INP, the folding nodes in 0.2..0.8 V
        if (abs(vq) gt 30000) or (v(xoa.fp) lt 0.2) or (v(xoa.fp) gt 0.8)
          echo "ERROR: code $&cc, VDD $vd, INP $vi: the operating point is not the follower's"
          quit 1
        end
        let it = @n.xoa.xcore.xmtail.nsg13_hv_pmos[ids]*1e6
        let ia = (@n.xoa.xcore.xma1.nsg13_hv_pmos[ids] + @n.xoa.xcore.xma2.nsg13_hv_pmos[ids])*1e6
        let ib = (@n.xoa.xcore.xmb1.nsg13_hv_pmos[ids] + @n.xoa.xcore.xmb2.nsg13_hv_pmos[ids])*1e6
        let itr = (@n.xoa.xcore.xmtt1.nsg13_hv_pmos[ids] + @n.xoa.xcore.xmtt2.nsg13_hv_pmos[ids])*1e6
        let ihs = (@n.xoa.xcore.xmht1.nsg13_hv_pmos[ids] + @n.xoa.xcore.xmht2.nsg13_hv_pmos[ids])*1e6
        let is1 = @n.xoa.xout.xms1.nsg13_hv_nmos[ids]*1e6
        let is2 = @n.xoa.xout.xms2.nsg13_hv_nmos[ids]*1e6
        let ic1 = @n.xoa.xout.xmnc1.nsg13_hv_nmos[ids]*1e6
        let ic2 = @n.xoa.xout.xmnc2.nsg13_hv_nmos[ids]*1e6
        let ip1 = @n.xoa.xout.xmps1.nsg13_hv_pmos[ids]*1e6
        let ip2 = @n.xoa.xout.xmps2.nsg13_hv_pmos[ids]*1e6
        let io = @n.xoa.xout.xmo.nsg13_hv_nmos[ids]*1e6
        let ibias = @n.xb.xmpa.nsg13_hv_pmos[ids]*1e6
        let mg = @n.xoa.xcore.xmtail.nsg13_hv_pmos[vds] - @n.xoa.xcore.xmtail.nsg13_hv_pmos[vdss]
        let fpm = (v(xoa.fm) - v(xoa.fp))*1e3
        let mga = @n.xoa.xcore.xma1.nsg13_hv_pmos[vds] - @n.xoa.xcore.xma1.nsg13_hv_pmos[vdss]
        let mgb = @n.xoa.xcore.xmb1.nsg13_hv_pmos[vds] - @n.xoa.xcore.xmb1.nsg13_hv_pmos[vdss]
        let gmi = (@n.xoa.xcore.xma1.nsg13_hv_pmos[gm] + @n.xoa.xcore.xma2.nsg13_hv_pmos[gm] + @n.xoa.xcore.xmb1.nsg13_hv_pmos[gm] + @n.xoa.xcore.xmb2.nsg13_hv_pmos[gm])*1e6
        let gmt = (@n.xoa.xcore.xmt1.nsg13_hv_pmos[gm] + @n.xoa.xcore.xmt2.nsg13_hv_pmos[gm])*1e6
        let vtl = v(xoa.xcore.tail)
        echo "point code $&cc vdd $vd inp $vi vos_uv $&vq tail_margin_v $&mg fm_fp_mv $&fpm"
        echo "  input_margin_v $&mga $&mgb gm_in_us $&gmi gm_trim_us $&gmt tail_v $&vtl fp_v $&v(xoa.fp)"
        echo "  currents_ua tail $&it inA $&ia inB $&ib trim_tails $&itr half_tails $&ihs sink1 $&is1 sink2 $&is2 casc1 $&ic1 casc2 $&ic2 mirror1 $&ip1 mirror2 $&ip2 out $&io bias $&ibias"
        set vqs = "$&vq"
        set mgs = "$&mg"
        * back to the constants plot, where the results live (each op makes a plot of its own)
        setplot const
        let vq = $vqs
        let mg = $mgs
        if ($vd = 3.0) and ($vi = 1.4)
          let va = vq
        end
        if ($vd = 3.6)
          let vb = vq
        end
        if ($vd = 3.0) and ($vi = 1.0)
          let c1 = vq
        end
        if ($vd = 3.0) and ($vi = 1.5)
          let c4 = vq
        end
        if ($vd = 3.0) and ($vi = 0.4)
          let c0 = vq
        end
        if ($vd = 3.0) and ($vi = 1.8)
          let c3 = vq
          let m3 = mg
        end
      end
    end
  end
  setplot const
  let sv = (vb - va)/0.6
  let s_lo = (va - c1)/0.4
  let s_14 = (c4 - va)/0.1
  let s_hi = (c3 - va)/0.4
  let s_04 = (c1 - c0)/0.6
  echo "code $&cc: dvos_dvdd_uv_v $&sv cm_slope_uv_v 0.4-1.0 $&s_04 1.0-1.4 $&s_lo 1.4-1.5 $&s_14 1.4-1.8 $&s_hi tail_margin_1v8_v $&m3"
  let k = k + 1
end
.endc
.end
