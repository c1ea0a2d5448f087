Bias mirror tree, branch currents into the consumers' diodes

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
iref vddref iref 20u

xdut iref eq pa mon dac vdd 0 bias

* CONSUMER DIODES
veq eq eqd 0
vpa pa pad 0
vmon mon mond 0
xmeq eqd eqd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa pad pad 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmon mond mond 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

op
let ibias_eq_ua = i(veq) * 1e6
let ibias_pa_ua = i(vpa) * 1e6
let ibias_mon_ua = i(vmon) * 1e6
let bias_power_uw = -i(vdd) * v(vdd) * 1e6
print ibias_eq_ua ibias_pa_ua ibias_mon_ua bias_power_uw
.endc

.end
