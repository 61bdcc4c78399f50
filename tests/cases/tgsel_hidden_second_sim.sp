* evt_tgsel_1 second simulation, S toggled with A0 and A1 equal, slew 40 ps, 1 fF
.lib @MODELS@/cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25

* one supply per instance, so each edge's charge is read apart
vdd_rise_low VDD1 0 1.2
vdd_fall_low VDD2 0 1.2
vdd_rise_high VDD3 0 1.2
vdd_fall_high VDD4 0 1.2
vss VSS 0 0
vlow LOW 0 0
vhigh HIGH 0 1.2

* a 40 ps 20-80% transition is a 66.667 ps full ramp, from 100 ps
vs_up UP 0 pwl(0 0 100p 0 166.667p 1.2)
vs_down DOWN 0 pwl(0 1.2 100p 1.2 166.667p 0)

* data inputs both low, then both high
xrise_low LOW LOW UP Y1 VDD1 VSS evt_tgsel_1
xfall_low LOW LOW DOWN Y2 VDD2 VSS evt_tgsel_1
xrise_high HIGH HIGH UP Y3 VDD3 VSS evt_tgsel_1
xfall_high HIGH HIGH DOWN Y4 VDD4 VSS evt_tgsel_1
c1 Y1 0 1f
c2 Y2 0 1f
c3 Y3 0 1f
c4 Y4 0 1f

.control
set noaskquit
tran 0.5p 3.1n

* energy over 2 ns from the start of the ramp, less the static current
* of the final state, which is read from the last nanosecond
let prise_low = -1.2 * i(vdd_rise_low)
let pfall_low = -1.2 * i(vdd_fall_low)
let prise_high = -1.2 * i(vdd_rise_high)
let pfall_high = -1.2 * i(vdd_fall_high)
meas tran wrise_low integ prise_low from=100p to=2.1n
meas tran wfall_low integ pfall_low from=100p to=2.1n
meas tran wrise_high integ prise_high from=100p to=2.1n
meas tran wfall_high integ pfall_high from=100p to=2.1n
meas tran srise_low avg prise_low from=2.1n to=3.1n
meas tran sfall_low avg pfall_low from=2.1n to=3.1n
meas tran srise_high avg prise_high from=2.1n to=3.1n
meas tran sfall_high avg pfall_high from=2.1n to=3.1n
let rise_low = wrise_low - srise_low * 2n
let fall_low = wfall_low - sfall_low * 2n
let rise_high = wrise_high - srise_high * 2n
let fall_high = wfall_high - sfall_high * 2n

* how far the output strays from its level
meas tran ymin_low min v(Y1) from=0 to=3.1n
meas tran ymax_high max v(Y3) from=0 to=3.1n
echo evtchar 1 rise_low=$&rise_low fall_low=$&fall_low rise_high=$&rise_high fall_high=$&fall_high ymin_low=$&ymin_low ymax_high=$&ymax_high
quit
.endc
.end
