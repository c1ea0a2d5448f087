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

* RAMP
* The differential input ramps from -30 mV to +30 mV and back at 1.2 mV a clock cycle. Taking the
* mean of the two switching points cancels both the slicer's hysteresis and the chain's delay. Half
* this rate moved no sample's offset by more than 0.33 mV, at twice the run time.
vrp rampp vcm pwl(0 -15m 2n -15m 42n 15m 82n -15m)
vrn rampn vcm pwl(0 15m 2n 15m 42n -15m 82n 15m)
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

tran 5p 82n 0 10p
let vin = v(inp) - v(inn)
let half = v(vdd) / 2
meas tran t_up when v(dout)=half rise=1 from=3n to=42n
meas tran t_down when v(dout)=half fall=1 from=43n to=82n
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
