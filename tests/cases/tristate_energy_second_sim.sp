* evt_ebufn_1 second simulation of the enable and disable energy, slew 40 ps
.lib @MODELS@/cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25

* one supply per instance, so each edge's charge is read apart
vdd_enable_rise VDD1 0 1.2
vdd_enable_fall VDD2 0 1.2
vdd_disable_low VDD3 0 1.2
vdd_disable_high VDD4 0 1.2
vdd_static_rise VDD5 0 1.2
vdd_static_fall VDD6 0 1.2
vdd_static_low VDD7 0 1.2
vdd_static_high VDD8 0 1.2
vss VSS 0 0
vlow LOW 0 0
vhigh HIGH 0 1.2

* a 40 ps 20-80% transition is a 66.667 ps full ramp, from 100 ps
vte_down DOWN 0 pwl(0 1.2 100p 1.2 166.667p 0)
vte_up UP 0 pwl(0 0 100p 0 166.667p 1.2)

* enabled into 10 fF from the other rail
xenable_rise HIGH DOWN Z1 VDD1 VSS evt_ebufn_1
xenable_fall LOW DOWN Z2 VDD2 VSS evt_ebufn_1
c1 Z1 0 10f
c2 Z2 0 10f

* disabled with 1 fF, from driving 0 and from driving 1
xdisable_low LOW UP Z3 VDD3 VSS evt_ebufn_1
xdisable_high HIGH UP Z4 VDD4 VSS evt_ebufn_1
c3 Z3 0 1f
c4 Z4 0 1f

* the state after each edge, held, for its static current
xstatic_rise HIGH LOW S1 VDD5 VSS evt_ebufn_1
xstatic_fall LOW LOW S2 VDD6 VSS evt_ebufn_1
xstatic_low LOW HIGH S3 VDD7 VSS evt_ebufn_1
xstatic_high HIGH HIGH S4 VDD8 VSS evt_ebufn_1
c5 S1 0 10f
c6 S2 0 10f
c7 S3 0 1f
c8 S4 0 1f
.ic v(Z1)=0 v(Z2)=1.2 v(S3)=0 v(S4)=1.2

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.5p 2.2n
wrdata energy.dat i(vdd_enable_rise) i(vdd_enable_fall) i(vdd_disable_low) i(vdd_disable_high) i(vdd_static_rise) i(vdd_static_fall) i(vdd_static_low) i(vdd_static_high)
quit
.endc
.end
