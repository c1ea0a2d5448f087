Equalizer and post-amplifier AC response over the boost codes

.option num_threads=1
.include cells/eq_core.spice
.include cells/slicer.spice
.include cells/wire_loads.spice

* SUPPLY AND COMMON MODE
vd vdd 0 {vdd}
vcm vcm 0 {0.6*vdd}
vhi hi 0 {vdd}

* CODE 0
vsp0 srcp0 vcm dc 0 ac 0.5
vsn0 srcn0 vcm dc 0 ac -0.5
rsp0 srcp0 inp0 50
rsn0 srcn0 inn0 50
ieq0 vdd beq0 50u
ipa0 vdd bpa0 50u
imon0 vdd bmon0 50u
xcore0 inp0 inn0 0 0 0 0 0 0 0 beq0 bpa0 bmon0 outp0 outn0 monp0 monn0 vdd 0 eq_core
xslice0 outp0 outn0 0 dout0 doutb0 vdd 0 slicer
xwires0 inp0 inn0 outp0 outn0 monp0 monn0 0 wire_loads
cmonp0 monp0 0 0.5p
cmonn0 monn0 0 0.5p

* CODE 1
vsp1 srcp1 vcm dc 0 ac 0.5
vsn1 srcn1 vcm dc 0 ac -0.5
rsp1 srcp1 inp1 50
rsn1 srcn1 inn1 50
ieq1 vdd beq1 50u
ipa1 vdd bpa1 50u
imon1 vdd bmon1 50u
xcore1 inp1 inn1 hi 0 0 0 0 0 0 beq1 bpa1 bmon1 outp1 outn1 monp1 monn1 vdd 0 eq_core
xslice1 outp1 outn1 0 dout1 doutb1 vdd 0 slicer
xwires1 inp1 inn1 outp1 outn1 monp1 monn1 0 wire_loads
cmonp1 monp1 0 0.5p
cmonn1 monn1 0 0.5p

* CODE 2
vsp2 srcp2 vcm dc 0 ac 0.5
vsn2 srcn2 vcm dc 0 ac -0.5
rsp2 srcp2 inp2 50
rsn2 srcn2 inn2 50
ieq2 vdd beq2 50u
ipa2 vdd bpa2 50u
imon2 vdd bmon2 50u
xcore2 inp2 inn2 hi hi 0 0 0 0 0 beq2 bpa2 bmon2 outp2 outn2 monp2 monn2 vdd 0 eq_core
xslice2 outp2 outn2 0 dout2 doutb2 vdd 0 slicer
xwires2 inp2 inn2 outp2 outn2 monp2 monn2 0 wire_loads
cmonp2 monp2 0 0.5p
cmonn2 monn2 0 0.5p

* CODE 3
vsp3 srcp3 vcm dc 0 ac 0.5
vsn3 srcn3 vcm dc 0 ac -0.5
rsp3 srcp3 inp3 50
rsn3 srcn3 inn3 50
ieq3 vdd beq3 50u
ipa3 vdd bpa3 50u
imon3 vdd bmon3 50u
xcore3 inp3 inn3 hi hi hi 0 0 0 0 beq3 bpa3 bmon3 outp3 outn3 monp3 monn3 vdd 0 eq_core
xslice3 outp3 outn3 0 dout3 doutb3 vdd 0 slicer
xwires3 inp3 inn3 outp3 outn3 monp3 monn3 0 wire_loads
cmonp3 monp3 0 0.5p
cmonn3 monn3 0 0.5p

* CODE 4
vsp4 srcp4 vcm dc 0 ac 0.5
vsn4 srcn4 vcm dc 0 ac -0.5
rsp4 srcp4 inp4 50
rsn4 srcn4 inn4 50
ieq4 vdd beq4 50u
ipa4 vdd bpa4 50u
imon4 vdd bmon4 50u
xcore4 inp4 inn4 hi hi hi hi 0 0 0 beq4 bpa4 bmon4 outp4 outn4 monp4 monn4 vdd 0 eq_core
xslice4 outp4 outn4 0 dout4 doutb4 vdd 0 slicer
xwires4 inp4 inn4 outp4 outn4 monp4 monn4 0 wire_loads
cmonp4 monp4 0 0.5p
cmonn4 monn4 0 0.5p

* CODE 5
vsp5 srcp5 vcm dc 0 ac 0.5
vsn5 srcn5 vcm dc 0 ac -0.5
rsp5 srcp5 inp5 50
rsn5 srcn5 inn5 50
ieq5 vdd beq5 50u
ipa5 vdd bpa5 50u
imon5 vdd bmon5 50u
xcore5 inp5 inn5 hi hi hi hi hi 0 0 beq5 bpa5 bmon5 outp5 outn5 monp5 monn5 vdd 0 eq_core
xslice5 outp5 outn5 0 dout5 doutb5 vdd 0 slicer
xwires5 inp5 inn5 outp5 outn5 monp5 monn5 0 wire_loads
cmonp5 monp5 0 0.5p
cmonn5 monn5 0 0.5p

* CODE 6
vsp6 srcp6 vcm dc 0 ac 0.5
vsn6 srcn6 vcm dc 0 ac -0.5
rsp6 srcp6 inp6 50
rsn6 srcn6 inn6 50
ieq6 vdd beq6 50u
ipa6 vdd bpa6 50u
imon6 vdd bmon6 50u
xcore6 inp6 inn6 hi hi hi hi hi hi 0 beq6 bpa6 bmon6 outp6 outn6 monp6 monn6 vdd 0 eq_core
xslice6 outp6 outn6 0 dout6 doutb6 vdd 0 slicer
xwires6 inp6 inn6 outp6 outn6 monp6 monn6 0 wire_loads
cmonp6 monp6 0 0.5p
cmonn6 monn6 0 0.5p

* CODE 7
vsp7 srcp7 vcm dc 0 ac 0.5
vsn7 srcn7 vcm dc 0 ac -0.5
rsp7 srcp7 inp7 50
rsn7 srcn7 inn7 50
ieq7 vdd beq7 50u
ipa7 vdd bpa7 50u
imon7 vdd bmon7 50u
xcore7 inp7 inn7 hi hi hi hi hi hi hi beq7 bpa7 bmon7 outp7 outn7 monp7 monn7 vdd 0 eq_core
xslice7 outp7 outn7 0 dout7 doutb7 vdd 0 slicer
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
let g0 = abs(v(outp0) - v(outn0))
let g1 = abs(v(outp1) - v(outn1))
let g2 = abs(v(outp2) - v(outn2))
let g3 = abs(v(outp3) - v(outn3))
let g4 = abs(v(outp4) - v(outn4))
let g5 = abs(v(outp5) - v(outn5))
let g6 = abs(v(outp6) - v(outn6))
let g7 = abs(v(outp7) - v(outn7))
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
