* restore_static: DC level of the restored node of evt_nsel_1 with the selected data input high

xdut a0 a1 s y VDD VSS evt_nsel_1
vdd VDD 0 {vdd}
vss VSS 0 0
va0 a0 0 {vdd}
va1 a1 0 0
vs s 0 0

* tight tolerances, because a clean drop is well below a microvolt
.options vntol=1e-12 abstol=1e-15 reltol=1e-7

.control
set wr_singlescale
set wr_vecnames

* A0 selected and high, A1 low
op
let drop = v(VDD) - v(xdut.node)
wrdata restore_static_a0.dat drop

* A1 selected and high, A0 low
alter va0 dc=0
alter va1 dc=$&vdd
alter vs dc=$&vdd
op
let drop = v(VDD) - v(xdut.node)
wrdata restore_static_a1.dat drop
.endc
.end
