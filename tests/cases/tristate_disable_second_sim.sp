* evt_ebufn_1 second simulation of the disable edge, slew 40 ps, Z held at VDD/2
.lib @MODELS@/cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25

vdd VDD 0 1.2
vss VSS 0 0
vlow LOW 0 0
vhigh HIGH 0 1.2

* a 40 ps 20-80% transition is a 66.667 ps full ramp, from 100 ps
vte TE 0 pwl(0 0 100p 0 166.667p 1.2)

* A low drives Z to 0 before the edge, A high drives it to 1
xlow LOW TE Z0 VDD VSS evt_ebufn_1
xhigh HIGH TE Z1 VDD VSS evt_ebufn_1
vhold_low Z0 0 0.6
vhold_high Z1 0 0.6

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.2p 1.1n
wrdata disable.dat v(te) i(vhold_low) i(vhold_high)
quit
.endc
.end
