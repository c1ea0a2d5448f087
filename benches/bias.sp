Bias mirror tree, branch currents into the blocks' own reference devices

.option num_threads=1
.include cells/eq_unit.spice
.include cells/eq.spice
.include cells/pa.spice
.include cells/level_dac.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vddbias vddbias 0 {vdd}
vcm vcm 0 {0.6*vdd}
iref vddbias iref 20u

xdut iref eq pa mon dac vddbias 0 bias

* CONSUMERS
* Each branch ends in the reference device of the block it feeds, inside that block's schematic.
veq eq eqd 0
vpa pa pad 0
vmon mon mond 0
vdac dac dacd 0
xeq vcm vcm eqp eqn 0 0 0 0 0 0 0 eqd vdd 0 eq
xpa eqp eqn outp outn monp monn pad mond vdd 0 pa
xdac 0 0 0 0 0 vdd dacd refp refn vdd 0 level_dac

.control
set num_threads=1

op
let ibias_eq_ua = i(veq) * 1e6
let ibias_pa_ua = i(vpa) * 1e6
let ibias_mon_ua = i(vmon) * 1e6
let ibias_dac_ua = i(vdac) * 1e6
let bias_power_uw = -i(vddbias) * v(vddbias) * 1e6
print ibias_eq_ua ibias_pa_ua ibias_mon_ua ibias_dac_ua bias_power_uw
.endc

.end
