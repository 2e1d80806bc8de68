gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos
* tables.py sets the corner section and the temperature in a run copy
.lib cornerMOSlv.lib mos_tt
.temp 27

.param lg=0.13u

* PMOS gate and drain mirror the NMOS ones
vgn gn 0 0
vdn dn 0 0.3
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1

* one 5 um finger each, with its junctions
xn dn gn 0 0 sg13_lv_nmos w=5u l={lg} ad=1.7p as=1.7p pd=10.68u ps=10.68u
xp dp gp 0 0 sg13_lv_pmos w=5u l={lg} ad=1.7p as=1.7p pd=10.68u ps=10.68u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set appendwrite

* operating points one by one, because OSDI devices give gm and fT only at an op
foreach l 0.13u 0.25u 0.5u 1u 2u
  alterparam lg=$l
  reset
  foreach vds 0.15 0.3 0.6
    alter vdn dc=$vds
    let vg = 0.1
    while vg < 1.201
      alter vgn dc=$&vg
      op
      let l = $l
      let vds = $vds
      let vgs = $&vg
      let nid = @n.xn.nsg13_lv_nmos[ids]
      let ngm = @n.xn.nsg13_lv_nmos[gm]
      let ngds = @n.xn.nsg13_lv_nmos[gds]
      let nft = @n.xn.nsg13_lv_nmos[fug]
      let pid = abs(@n.xp.nsg13_lv_pmos[ids])
      let pgm = @n.xp.nsg13_lv_pmos[gm]
      let pgds = @n.xp.nsg13_lv_pmos[gds]
      let pft = @n.xp.nsg13_lv_pmos[fug]
      wrdata sweep.dat l vds vgs nid ngm ngds nft pid pgm pgds pft
      unset wr_vecnames
      let vg = vg + 0.02
    end
  end
end
.endc
.end
