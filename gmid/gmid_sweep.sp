gm/ID sweep of sg13_hv_nmos and sg13_hv_pmos, W = 10 um, |VDS| = 1 V, tt, 27 C
* Run by gmid/make_tables.py (ngspice -b, kit models through the kit's .spiceinit).
* Each point is an operating point, so ids, gm, gds and cgg are the model's own small-signal
* values (a DC sweep does not update the OSDI device's saved operating-point values).
.lib cornerMOShv.lib mos_tt
.temp 27
.param lnch=1u lpch=1u
* NMOS: source and bulk at 0, drain at +1 V, gate swept 0.2..1.8 V
vdn dn 0 1.0
vgn gn 0 0.6
XMN dn gn 0 0 sg13_hv_nmos w=10u l={lnch}
* PMOS: source and bulk at 0, drain at -1 V, gate swept -0.2..-1.8 V
vdp dp 0 -1.0
vgp gp 0 -0.6
XMP dp gp 0 0 sg13_hv_pmos w=10u l={lpch}
.control
set num_threads=1
* one line per point: ROW type L |VGS| ID gm gds cgg; the shortest L is 0.45 um NMOS, 0.4 um PMOS
foreach l 0.45u 1u 2u 4u
  alterparam lnch = $l
  set lp = $l
  if $l eq 0.45u
    set lp = 0.4u
  end
  alterparam lpch = $lp
  reset
  let k = 0
  while k < 65
    let v = 0.2 + 0.025*k
    alter vgn dc = v
    let vm = -v
    alter vgp dc = vm
    op
    let a1 = @n.xmn.nsg13_hv_nmos[ids]
    let a2 = @n.xmn.nsg13_hv_nmos[gm]
    let a3 = @n.xmn.nsg13_hv_nmos[gds]
    let a4 = @n.xmn.nsg13_hv_nmos[cgg]
    let b1 = @n.xmp.nsg13_hv_pmos[ids]
    let b2 = @n.xmp.nsg13_hv_pmos[gm]
    let b3 = @n.xmp.nsg13_hv_pmos[gds]
    let b4 = @n.xmp.nsg13_hv_pmos[cgg]
    echo "ROW nmos $l $&v $&a1 $&a2 $&a3 $&a4"
    echo "ROW pmos $lp $&v $&b1 $&b2 $&b3 $&b4"
    destroy all
    let k = k + 1
  end
end
.endc
.end
