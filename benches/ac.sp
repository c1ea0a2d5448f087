Equalizer and post-amplifier AC response over the boost codes

.option num_threads=1
.options klu
.include cells/rx_term.spice
.include cells/bias.spice
.include cells/eq_core.spice
.include cells/slicer.spice
.include cells/eslicer.spice
.include cells/level_dac.spice
.include cells/wire_loads.spice

* SUPPLY
vd vdd 0 {vdd}
vsrc src 0 {vdd/2}
vhi hi 0 {vdd}

* Each copy has its own termination and bias tree, and both slicers load the post-amplifier.
* The gain is taken from the equalizer input, so the termination's coupling corner stays out of it.
* The error slicer's level sits at 32.

* CODE 0
vsp0 srcp0 src dc 0 ac 0.5
vsn0 srcn0 src dc 0 ac -0.5
rsp0 srcp0 padp0 50
rsn0 srcn0 padn0 50
iref0 vdd iref0 20u
xbias0 iref0 beq0 bpa0 bmon0 bdac0 vdd 0 bias
xterm0 padp0 padn0 inp0 inn0 vdd 0 rx_term
xcore0 inp0 inn0 0 0 0 0 0 0 0 beq0 bpa0 bmon0 outp0 outn0 monp0 monn0 vdd 0 eq_core
xslice0 outp0 outn0 0 dout0 doutb0 vdd 0 slicer
xeslice0 outp0 outn0 refp0 refn0 0 eout0 eoutb0 vdd 0 eslicer
xdac0 0 0 0 0 0 hi bdac0 refp0 refn0 vdd 0 level_dac
xwires0 inp0 inn0 outp0 outn0 monp0 monn0 0 wire_loads
cmonp0 monp0 0 0.5p
cmonn0 monn0 0 0.5p

* CODE 1
vsp1 srcp1 src dc 0 ac 0.5
vsn1 srcn1 src dc 0 ac -0.5
rsp1 srcp1 padp1 50
rsn1 srcn1 padn1 50
iref1 vdd iref1 20u
xbias1 iref1 beq1 bpa1 bmon1 bdac1 vdd 0 bias
xterm1 padp1 padn1 inp1 inn1 vdd 0 rx_term
xcore1 inp1 inn1 hi 0 0 0 0 0 0 beq1 bpa1 bmon1 outp1 outn1 monp1 monn1 vdd 0 eq_core
xslice1 outp1 outn1 0 dout1 doutb1 vdd 0 slicer
xeslice1 outp1 outn1 refp1 refn1 0 eout1 eoutb1 vdd 0 eslicer
xdac1 0 0 0 0 0 hi bdac1 refp1 refn1 vdd 0 level_dac
xwires1 inp1 inn1 outp1 outn1 monp1 monn1 0 wire_loads
cmonp1 monp1 0 0.5p
cmonn1 monn1 0 0.5p

* CODE 2
vsp2 srcp2 src dc 0 ac 0.5
vsn2 srcn2 src dc 0 ac -0.5
rsp2 srcp2 padp2 50
rsn2 srcn2 padn2 50
iref2 vdd iref2 20u
xbias2 iref2 beq2 bpa2 bmon2 bdac2 vdd 0 bias
xterm2 padp2 padn2 inp2 inn2 vdd 0 rx_term
xcore2 inp2 inn2 hi hi 0 0 0 0 0 beq2 bpa2 bmon2 outp2 outn2 monp2 monn2 vdd 0 eq_core
xslice2 outp2 outn2 0 dout2 doutb2 vdd 0 slicer
xeslice2 outp2 outn2 refp2 refn2 0 eout2 eoutb2 vdd 0 eslicer
xdac2 0 0 0 0 0 hi bdac2 refp2 refn2 vdd 0 level_dac
xwires2 inp2 inn2 outp2 outn2 monp2 monn2 0 wire_loads
cmonp2 monp2 0 0.5p
cmonn2 monn2 0 0.5p

* CODE 3
vsp3 srcp3 src dc 0 ac 0.5
vsn3 srcn3 src dc 0 ac -0.5
rsp3 srcp3 padp3 50
rsn3 srcn3 padn3 50
iref3 vdd iref3 20u
xbias3 iref3 beq3 bpa3 bmon3 bdac3 vdd 0 bias
xterm3 padp3 padn3 inp3 inn3 vdd 0 rx_term
xcore3 inp3 inn3 hi hi hi 0 0 0 0 beq3 bpa3 bmon3 outp3 outn3 monp3 monn3 vdd 0 eq_core
xslice3 outp3 outn3 0 dout3 doutb3 vdd 0 slicer
xeslice3 outp3 outn3 refp3 refn3 0 eout3 eoutb3 vdd 0 eslicer
xdac3 0 0 0 0 0 hi bdac3 refp3 refn3 vdd 0 level_dac
xwires3 inp3 inn3 outp3 outn3 monp3 monn3 0 wire_loads
cmonp3 monp3 0 0.5p
cmonn3 monn3 0 0.5p

* CODE 4
vsp4 srcp4 src dc 0 ac 0.5
vsn4 srcn4 src dc 0 ac -0.5
rsp4 srcp4 padp4 50
rsn4 srcn4 padn4 50
iref4 vdd iref4 20u
xbias4 iref4 beq4 bpa4 bmon4 bdac4 vdd 0 bias
xterm4 padp4 padn4 inp4 inn4 vdd 0 rx_term
xcore4 inp4 inn4 hi hi hi hi 0 0 0 beq4 bpa4 bmon4 outp4 outn4 monp4 monn4 vdd 0 eq_core
xslice4 outp4 outn4 0 dout4 doutb4 vdd 0 slicer
xeslice4 outp4 outn4 refp4 refn4 0 eout4 eoutb4 vdd 0 eslicer
xdac4 0 0 0 0 0 hi bdac4 refp4 refn4 vdd 0 level_dac
xwires4 inp4 inn4 outp4 outn4 monp4 monn4 0 wire_loads
cmonp4 monp4 0 0.5p
cmonn4 monn4 0 0.5p

* CODE 5
vsp5 srcp5 src dc 0 ac 0.5
vsn5 srcn5 src dc 0 ac -0.5
rsp5 srcp5 padp5 50
rsn5 srcn5 padn5 50
iref5 vdd iref5 20u
xbias5 iref5 beq5 bpa5 bmon5 bdac5 vdd 0 bias
xterm5 padp5 padn5 inp5 inn5 vdd 0 rx_term
xcore5 inp5 inn5 hi hi hi hi hi 0 0 beq5 bpa5 bmon5 outp5 outn5 monp5 monn5 vdd 0 eq_core
xslice5 outp5 outn5 0 dout5 doutb5 vdd 0 slicer
xeslice5 outp5 outn5 refp5 refn5 0 eout5 eoutb5 vdd 0 eslicer
xdac5 0 0 0 0 0 hi bdac5 refp5 refn5 vdd 0 level_dac
xwires5 inp5 inn5 outp5 outn5 monp5 monn5 0 wire_loads
cmonp5 monp5 0 0.5p
cmonn5 monn5 0 0.5p

* CODE 6
vsp6 srcp6 src dc 0 ac 0.5
vsn6 srcn6 src dc 0 ac -0.5
rsp6 srcp6 padp6 50
rsn6 srcn6 padn6 50
iref6 vdd iref6 20u
xbias6 iref6 beq6 bpa6 bmon6 bdac6 vdd 0 bias
xterm6 padp6 padn6 inp6 inn6 vdd 0 rx_term
xcore6 inp6 inn6 hi hi hi hi hi hi 0 beq6 bpa6 bmon6 outp6 outn6 monp6 monn6 vdd 0 eq_core
xslice6 outp6 outn6 0 dout6 doutb6 vdd 0 slicer
xeslice6 outp6 outn6 refp6 refn6 0 eout6 eoutb6 vdd 0 eslicer
xdac6 0 0 0 0 0 hi bdac6 refp6 refn6 vdd 0 level_dac
xwires6 inp6 inn6 outp6 outn6 monp6 monn6 0 wire_loads
cmonp6 monp6 0 0.5p
cmonn6 monn6 0 0.5p

* CODE 7
vsp7 srcp7 src dc 0 ac 0.5
vsn7 srcn7 src dc 0 ac -0.5
rsp7 srcp7 padp7 50
rsn7 srcn7 padn7 50
iref7 vdd iref7 20u
xbias7 iref7 beq7 bpa7 bmon7 bdac7 vdd 0 bias
xterm7 padp7 padn7 inp7 inn7 vdd 0 rx_term
xcore7 inp7 inn7 hi hi hi hi hi hi hi beq7 bpa7 bmon7 outp7 outn7 monp7 monn7 vdd 0 eq_core
xslice7 outp7 outn7 0 dout7 doutb7 vdd 0 slicer
xeslice7 outp7 outn7 refp7 refn7 0 eout7 eoutb7 vdd 0 eslicer
xdac7 0 0 0 0 0 hi bdac7 refp7 refn7 vdd 0 level_dac
xwires7 inp7 inn7 outp7 outn7 monp7 monn7 0 wire_loads
cmonp7 monp7 0 0.5p
cmonn7 monn7 0 0.5p

.control
set num_threads=1
op
let pa_out_cm_v = (v(outp0) + v(outn0)) / 2
let mon_cm_v = (v(monp0) + v(monn0)) / 2
print pa_out_cm_v mon_cm_v
ac dec 40 1e5 1e10
let g0 = abs((v(outp0) - v(outn0)) / (v(inp0) - v(inn0)))
let g1 = abs((v(outp1) - v(outn1)) / (v(inp1) - v(inn1)))
let g2 = abs((v(outp2) - v(outn2)) / (v(inp2) - v(inn2)))
let g3 = abs((v(outp3) - v(outn3)) / (v(inp3) - v(inn3)))
let g4 = abs((v(outp4) - v(outn4)) / (v(inp4) - v(inn4)))
let g5 = abs((v(outp5) - v(outn5)) / (v(inp5) - v(inn5)))
let g6 = abs((v(outp6) - v(outn6)) / (v(inp6) - v(inn6)))
let g7 = abs((v(outp7) - v(outn7)) / (v(inp7) - v(inn7)))
write ac_codes.raw g0 g1 g2 g3 g4 g5 g6 g7
meas ac dc0 find g0 at=1e6
meas ac ny0 find g0 at=625e6
meas ac dc1 find g1 at=1e6
meas ac ny1 find g1 at=625e6
meas ac dc2 find g2 at=1e6
meas ac ny2 find g2 at=625e6
meas ac dc3 find g3 at=1e6
meas ac ny3 find g3 at=625e6
meas ac dc4 find g4 at=1e6
meas ac ny4 find g4 at=625e6
meas ac dc5 find g5 at=1e6
meas ac ny5 find g5 at=625e6
meas ac dc6 find g6 at=1e6
meas ac ny6 find g6 at=625e6
meas ac dc7 find g7 at=1e6
meas ac ny7 find g7 at=625e6
let gain_db = 20*log10(dc0)
let boost0 = 20*log10(ny0/dc0)
let boost1 = 20*log10(ny1/dc1)
let boost2 = 20*log10(ny2/dc2)
let boost3 = 20*log10(ny3/dc3)
let boost4 = 20*log10(ny4/dc4)
let boost5 = 20*log10(ny5/dc5)
let boost6 = 20*log10(ny6/dc6)
let boost7 = 20*log10(ny7/dc7)
let boost_db = boost7
let code0_boost_db = boost0
let spread = vector(7)
let spread[0] = abs(20*log10(dc1/dc0))
let spread[1] = abs(20*log10(dc2/dc0))
let spread[2] = abs(20*log10(dc3/dc0))
let spread[3] = abs(20*log10(dc4/dc0))
let spread[4] = abs(20*log10(dc5/dc0))
let spread[5] = abs(20*log10(dc6/dc0))
let spread[6] = abs(20*log10(dc7/dc0))
let gain_spread_db = vecmax(spread)
let steps = vector(7)
let steps[0] = boost1 - boost0
let steps[1] = boost2 - boost1
let steps[2] = boost3 - boost2
let steps[3] = boost4 - boost3
let steps[4] = boost5 - boost4
let steps[5] = boost6 - boost5
let steps[6] = boost7 - boost6
let boost_step_db = vecmin(steps)
print gain_db boost_db gain_spread_db code0_boost_db boost_step_db
print boost0 boost1 boost2 boost3 boost4 boost5 boost6 boost7
.endc
.end
