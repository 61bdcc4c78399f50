* evt_tgsel_1 second simulation, A0 to Y with S low, slew 40 ps, 10 fF
.lib @MODELS@/cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25

vdd VDD 0 1.2
vss VSS 0 0
vs S 0 0
vlow LOW 0 0
vhigh HIGH 0 1.2

* a 40 ps 20-80% transition is a 66.667 ps full ramp, from 100 ps
va_up UP 0 pwl(0 0 100p 0 166.667p 1.2)
va_down DOWN 0 pwl(0 1.2 100p 1.2 166.667p 0)

* each edge with A1 low and with A1 high
xfall_low UP LOW S Y1 VDD VSS evt_tgsel_1
xfall_high UP HIGH S Y2 VDD VSS evt_tgsel_1
xrise_low DOWN LOW S Y3 VDD VSS evt_tgsel_1
xrise_high DOWN HIGH S Y4 VDD VSS evt_tgsel_1
c1 Y1 0 10f
c2 Y2 0 10f
c3 Y3 0 10f
c4 Y4 0 10f

.control
set noaskquit
tran 0.5p 2.1n
meas tran fall_low trig v(UP) val=0.6 rise=1 targ v(Y1) val=0.6 fall=1
meas tran fall_high trig v(UP) val=0.6 rise=1 targ v(Y2) val=0.6 fall=1
meas tran rise_low trig v(DOWN) val=0.6 fall=1 targ v(Y3) val=0.6 rise=1
meas tran rise_high trig v(DOWN) val=0.6 fall=1 targ v(Y4) val=0.6 rise=1
echo evtchar 1 fall_low=$&fall_low fall_high=$&fall_high rise_low=$&rise_low rise_high=$&rise_high
quit
.endc
.end
