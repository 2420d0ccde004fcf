case1 cell_probe.cdl
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.temp 25
.include cell_probe.cdl
vsupply vdd 0 1.2
vin a 0 pwl(0 1.2 1e-10 1.2 1.33333e-10 0 1.1e-09 0 1.13333e-09 1.2)
xdut y a vdd 0 sw_bnd_inv_x8
cy y 0 10f
.tran 1p 2.1e-09 0 2p
.meas tran ic_rise_peak max i(v.xdut.vqc) from=1e-10 to=1.1e-09
.meas tran ic_fall_peak max i(v.xdut.vqc) from=1.1e-09 to=2.1e-09
.meas tran vbe_fall_peak max par('v(xdut.qb)-v(y)') from=1.1e-09 to=2.1e-09
.meas tran veb_reverse_peak max par('v(y)-v(xdut.qb)') from=1.1e-09 to=2.1e-09
.meas tran y_before_fall find v(y) at=1.1e-09
.meas tran qb_before_fall find v(xdut.qb) at=1.1e-09
.meas tran vce_peak max par('v(vdd)-v(y)')
.end
