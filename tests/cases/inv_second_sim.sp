* evt_inv_1 second simulation, one edge per instance, slew 40 ps, 10 fF
.lib @MODELS@/cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25

* one supply per instance, so each edge's energy is read apart
vdd_fall VDD1 0 1.2
vdd_rise VDD2 0 1.2
vss VSS 0 0

* a 40 ps 20-80% transition is a 66.667 ps full ramp, from 100 ps
va_up A1 0 pwl(0 0 100p 0 166.667p 1.2)
va_down A2 0 pwl(0 1.2 100p 1.2 166.667p 0)
xfall A1 Y1 VDD1 VSS evt_inv_1
xrise A2 Y2 VDD2 VSS evt_inv_1
cfall Y1 0 10f
crise Y2 0 10f

.control
set noaskquit
tran 0.5p 2.1n
meas tran tfall trig v(A1) val=0.6 rise=1 targ v(Y1) val=0.6 fall=1
meas tran trise trig v(A2) val=0.6 fall=1 targ v(Y2) val=0.6 rise=1

* supply energy from the start of the ramp, less C V2 of the load where the supply charges it
let pfall = -1.2 * i(vdd_fall)
let prise = -1.2 * i(vdd_rise)
meas tran wfall integ pfall from=100p to=2.1n
meas tran wrise integ prise from=100p to=2.1n
let efall = wfall
let erise = wrise - 10f * 1.2 * 1.2
echo evtchar 1 delay_rise=$&trise delay_fall=$&tfall energy_rise=$&erise energy_fall=$&efall
quit
.endc
.end
