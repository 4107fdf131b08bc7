sg13_lv gm/Id sweeps
* Run from the project root with sizing/.spiceinit beside the deck.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param lch=0.52u vds=0.6

* devices under test
VDN dn 0 {vds}
VGN gn 0 0.5
XMN dn gn 0 0 sg13_lv_nmos w=10u l={lch} as=3.4p ad=3.4p ps=20.68u pd=20.68u
VDP dp 0 {-vds}
VGP gp 0 -0.5
XMP dp gp 0 0 sg13_lv_pmos w=10u l={lch} as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach length 0.13u 0.26u 0.52u 1.04u 2.08u 4u 6.24u 8u
  alterparam lch=$length

  * sweep gate at the nominal drain voltage
  alterparam vds=0.6
  reset
  dc VGN 0 1.2 0.005
  let vgs = v(gn)
  let id = -i(VDN)
  wrdata build/sweeps/nmos_vds600_L$length vgs id
  alterparam vds=0.65
  reset
  dc VGN 0 1.2 0.005
  let vgs = v(gn)
  let id = -i(VDN)
  wrdata build/sweeps/nmos_vds650_L$length vgs id

  * same for the PMOS, with magnitudes
  alterparam vds=0.6
  reset
  dc VGP 0 -1.2 -0.005
  let vgs = -v(gp)
  let id = i(VDP)
  wrdata build/sweeps/pmos_vds600_L$length vgs id
  alterparam vds=0.65
  reset
  dc VGP 0 -1.2 -0.005
  let vgs = -v(gp)
  let id = i(VDP)
  wrdata build/sweeps/pmos_vds650_L$length vgs id
  echo "swept L = $length"
end
quit
.endc
.end
