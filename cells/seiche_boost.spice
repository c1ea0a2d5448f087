.subckt seiche_boost inp inn code1 code2 code3 code4 code5 code6 code7 clk iref dout doutb
+ monp monn vdd vss
xterm inp inn eqinp eqinn vdd vss rx_term
xbias iref ibias_eq ibias_pa ibias_mon ibias_dac vdd vss bias
xcore eqinp eqinn code1 code2 code3 code4 code5 code6 code7 ibias_eq ibias_pa ibias_mon
+ pap pan monp monn vdd vss eq_core
xslicer pap pan clk dout doutb vdd vss slicer

* WIRE LOADS
xwires eqinp eqinn pap pan monp monn vss wire_loads
.ends
