* ebufn_off: current into Z of evt_ebufn_1 with its driver off, Z held at each rail and A at each level

xdut a te_b z VDD VSS evt_ebufn_1
vdd VDD 0 {vdd}
vss VSS 0 0
vte te_b 0 {vdd}
va a 0 0
vz z 0 0

* tight tolerances, because the off current is a tenth of a picoampere at the cold slow corner
.options abstol=1e-16 reltol=1e-7 vntol=1e-12

.control
set wr_singlescale
set wr_vecnames

* Z low, A low
op
let iz = i(vz)
wrdata ebufn_off_z0_a0.dat iz
set supply = "$&vdd"

* Z low, A high
alter va dc=$supply
op
let iz = i(vz)
wrdata ebufn_off_z0_a1.dat iz

* Z high, A high
alter vz dc=$supply
op
let iz = i(vz)
wrdata ebufn_off_z1_a1.dat iz

* Z high, A low
alter va dc=0
op
let iz = i(vz)
wrdata ebufn_off_z1_a0.dat iz
.endc
.end
