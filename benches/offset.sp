Input-referred offset of the chain from the equalizer input

.option num_threads=1
.options klu
.include cells/eq_core.spice
.include cells/slicer.spice
.include cells/eslicer.spice
.include cells/level_dac.spice
.include cells/bias.spice
.include cells/wire_loads.spice

* SUPPLY, BIAS AND CLOCK
vd vdd 0 {vdd}
vcm vcm 0 {0.6*vdd}
iref vdd iref 20u
xbias iref beq bpa bmon bdac vdd 0 bias
vclk clksrc 0 pulse(0 {vdd} 0.4n 83p 83p 317p 0.8n)
rclk clksrc clk 50

* RAMPS
* A coarse pass ramps the differential input from -30 mV to +30 mV and back at 4.8 mV a clock
* cycle. The fine pass ramps 12 mV either side of the coarse centre at 1.2 mV a clock cycle, with
* the centre rounded to 1.2 mV, so it meets the clock edges at the same levels as one ramp from
* -30 mV would. Taking the mean of the two switching points cancels both the slicer's hysteresis
* and the chain's delay. Half this rate moved no sample's offset by more than 0.33 mV, at twice
* the run time.
vcoarse coarse 0 pwl(0 -30m 2n -30m 12n 30m 22n -30m)
vfine fine 0 pwl(0 -12m 2n -12m 18n 12m 34n -12m)
vcoarseon coarseon 0 1
vfineon fineon 0 0
bramp ramp 0 v=v(coarseon)*v(coarse)+v(fineon)*v(fine)
brp rampp vcm v=v(ramp)/2
brn rampn vcm v=-v(ramp)/2
vshiftp rampp shiftp 0
vshiftn rampn shiftn 0
rsp shiftp inp 50
rsn shiftn inn 50

* CHAIN, CODE 0000000
xcore inp inn 0 0 0 0 0 0 0 beq bpa bmon pap pan monp monn vdd 0 eq_core
xslicer pap pan clk dout doutb vdd 0 slicer
xeslicer pap pan refp refn clk eout eoutb vdd 0 eslicer
xdac 0 0 0 0 0 vdd bdac refp refn vdd 0 level_dac
xwires inp inn pap pan monp monn 0 wire_loads
cmonp monp 0 0.5p
cmonn monn 0 0.5p
cdout dout 0 10f
cdoutb doutb 0 10f
ceout eout 0 10f
ceoutb eoutb 0 10f

.control
set num_threads=1

* CORE SHARE
* The ramp starts at -30 mV, so two DC shifts put 0 and +10 mV on the input. The core's own
* offset is the input that zeroes its output, from the same mismatch draw as the ramp below.
alter vshiftp dc=-15m
alter vshiftn dc=15m
op
let out_zero = v(pap) - v(pan)
set s_out_zero = "$&out_zero"
alter vshiftp dc=-20m
alter vshiftn dc=20m
op
let core_gain = (v(pap) - v(pan) - $s_out_zero) / 10m
let core_offset_mv = -1000 * $s_out_zero / core_gain
set s_core_offset = "$&core_offset_mv"
set s_core_gain = "$&core_gain"
alter vshiftp dc=0
alter vshiftn dc=0

* COARSE PASS
tran 5p 22.4n 0 10p
let vin = v(inp) - v(inn)
let half = v(vdd) / 2
meas tran t_up_coarse when v(dout)=half rise=1 from=3n to=12n
meas tran t_down_coarse when v(dout)=half fall=1 from=13n to=22n
meas tran v_up_coarse find vin at=t_up_coarse
meas tran v_down_coarse find vin at=t_down_coarse
let centre = 1.2m * floor((v_up_coarse + v_down_coarse) / 2.4m + 0.5)
let shift = -centre / 2
alter vshiftp dc=$&shift
let shift = centre / 2
alter vshiftn dc=$&shift

* FINE PASS
alter vcoarseon dc=0
alter vfineon dc=1
tran 5p 34n 0 10p
let vin = v(inp) - v(inn)
let half = v(vdd) / 2
meas tran t_up when v(dout)=half rise=1 from=3n to=18n
meas tran t_down when v(dout)=half fall=1 from=19n to=34n
meas tran v_up find vin at=t_up
meas tran v_down find vin at=t_down
let offset_mv = 1000 * (v_up + v_down) / 2
let hysteresis_mv = 1000 * (v_up - v_down)
let core_offset_mv = $s_core_offset
let slicer_share_mv = offset_mv - core_offset_mv
let core_gain = $s_core_gain
print offset_mv hysteresis_mv core_offset_mv slicer_share_mv core_gain
.endc
.end
