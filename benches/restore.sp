* restore: evt_nsel_1 driven by evt_inv_1, swept slowly both ways for its trip points and stepped for settling

* swept copy
xdrv_sweep in_sweep a0_sweep VDD VSS evt_inv_1
xdut_sweep a0_sweep a1 s y_sweep VDD VSS evt_nsel_1
cy_sweep y_sweep 0 10f
vin_sweep in_sweep 0 0

* stepped copy
xdrv in a0 VDD VSS evt_inv_1
xdut a0 a1 s y VDD VSS evt_nsel_1
cy y 0 10f
vin in 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 100n {vdd})

vdd VDD 0 {vdd}
vss VSS 0 0
va1 a1 0 0
vs s 0 0

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(VDD)
set supply = "$&supply"

* A0 up, then down, each sweep starting from the state that the last point left
dc vin_sweep $supply 0 -0.1m
wrdata restore_up.dat v(a0_sweep) v(y_sweep)
dc vin_sweep 0 $supply 0.1m
wrdata restore_down.dat v(a0_sweep) v(y_sweep)

* A0 steps up at 20 ns and down at 60 ns
tran 0.01n 100n 0 0.01n
wrdata restore_step.dat v(a0) v(y)
.endc
.end
