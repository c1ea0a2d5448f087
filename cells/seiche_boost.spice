.subckt seiche_boost inp inn code1 code2 code3 code4 code5 code6 code7 clk iref dout doutb
+ monp monn level1 level2 level3 level4 level5 level6 dk dkm1 ek clk8 vdd vss
xterm inp inn eqinp eqinn vdd vss rx_term
xbias iref ibias_eq ibias_pa ibias_mon ibias_dac vdd vss bias
xcore eqinp eqinn code1 code2 code3 code4 code5 code6 code7 ibias_eq ibias_pa ibias_mon
+ pap pan monp monn vdd vss eq_core
xslicer pap pan clk dout doutb vdd vss slicer

* ADAPTATION FRONT END
xeslicer pap pan refp refn clk eout eoutb vdd vss eslicer
xcapture dout eout clk level1 level2 level3 level4 level5 level6 dk dkm1 ek clk8
+ levelq1 levelq2 levelq3 levelq4 levelq5 levelq6 vdd vss capture
xdac levelq1 levelq2 levelq3 levelq4 levelq5 levelq6 ibias_dac refp refn vdd vss level_dac

* WIRE LOADS
xwires eqinp eqinn pap pan monp monn vss wire_loads
.ends
