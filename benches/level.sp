Error slicer trip points over the level codes, level DAC settling and common mode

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

* Two more bias cells give each DAC of the trip search its own 50 uA branch.
iref1 vdd iref1 20u
xbias1 iref1 bdac0 bdac1 bdac2 bdac4 vdd 0 bias
iref2 vdd iref2 20u
xbias2 iref2 bdac8 bdac16 bdac32 bdac63 vdd 0 bias

* CHAIN, CODE 0000000
rsp vcm inp 50
rsn vcm inn 50
xcore inp inn 0 0 0 0 0 0 0 beq bpa bmon pap pan monp monn vdd 0 eq_core
xwires inp inn pap pan monp monn 0 wire_loads
cmonp monp 0 0.5p
cmonn monn 0 0.5p
xslicer pap pan clk dout doutb vdd 0 slicer
cdout dout 0 10f
cdoutb doutb 0 10f

* SETTLING DAC
* The error slicer beside the data slicer loads this DAC. Its pins step from 31 to 32 at 4 ns in
* the first pass and from 32 back to 31 in the second, on a falling clock edge.
vstep step 0 pwl(0 0 4n 0 4.05n 1)
vreverse reverse 0 0
bset1 set1 0 v=v(vdd)*(1-abs(v(step)-v(reverse)))
bset6 set6 0 v=v(vdd)*abs(v(step)-v(reverse))
xdacset set1 set1 set1 set1 set1 set6 bdac refps refns vdd 0 level_dac
xeslicer pap pan refps refns clk eouts eoutbs vdd 0 eslicer
ceouts eouts 0 10f
ceoutbs eoutbs 0 10f

* COMMON MODE AND RAMPS
* Every trip search rides on the post-amplifier's output common mode. Three passes ramp up and
* back around the centre left by the pass before: +-100 mV at 16 mV a clock cycle, +-24 mV at
* 2 mV and +-10 mV at 0.6 mV. The kickback left on the 300 fF outputs gives the slicer up to
* 10 mV of hysteresis, so the mid window holds it and the fine pass centres its up ramp on the
* up trip and its down ramp on the down trip. The centre moves by the hysteresis at the turn,
* where the input is a whole window away from either trip. Each pass also opens below the down
* trip, because the first decision has no memory and would settle high near the up trip.
* The fine ramps stop 4 mV past the trip that they centre, because the mid pass leaves each trip
* within 2.5 mV of its estimate. The fine ramp jumps from +4 mV to +10 mV at the turn, and both
* of its ramps meet the clock edges at the same levels as whole +-10 mV ones.
ecm cm 0 vol='(v(pap)+v(pan))/2'
vcoarse coarse 0 pwl(0 -100m 2n -100m 12n 100m 22n -100m)
vmid mid 0 pwl(0 -24m 2n -24m 21.2n 24m 40.4n -24m)
vfine fine 0 pwl(0 -10m 2n -10m 20.6667n 4m 20.7167n 9.9625m 39.3333n -4m)
vcoarseon coarseon 0 1
vmidon midon 0 0
vfineon fineon 0 0
bramp ramp 0 v=v(coarseon)*v(coarse)+v(midon)*v(mid)+v(fineon)*v(fine)
vmidside midside 0 pwl(0 -1 1.6n -1 1.65n 1 21.2n 1 21.25n -1)
vfineside fineside 0 pwl(0 -1 1.6n -1 1.65n 1 20.6667n 1 20.7167n -1)
bside side 0 v=v(midon)*v(midside)+v(fineon)*v(fineside)

* Each source has the post-amplifier's output resistance and capacitance (extraction, wire
* load and both slicers, 150 fF at tt, less the error slicer's own input). Without the
* capacitance the kickback on the inputs is far larger than on the real output.

* LEVEL 0
vcentre0 centre0 0 0
vhalf0 half0 0 0
bsrcp0 srcp0 0 v=v(cm)+(v(centre0)+v(side)*v(half0)+v(ramp))/2
bsrcn0 srcn0 0 v=v(cm)-(v(centre0)+v(side)*v(half0)+v(ramp))/2
rsp0 srcp0 inp0 580
rsn0 srcn0 inn0 580
cinp0 inp0 0 140f
cinn0 inn0 0 140f
vpower0 vdd vdd0 0
xdac0 0 0 0 0 0 0 bdac0 refp0 refn0 vdd0 0 level_dac
xes0 inp0 inn0 refp0 refn0 clk eout0 eoutb0 vdd 0 eslicer
ceout0 eout0 0 10f
ceoutb0 eoutb0 0 10f

* LEVEL 1
vcentre1 centre1 0 0
vhalf1 half1 0 0
bsrcp1 srcp1 0 v=v(cm)+(v(centre1)+v(side)*v(half1)+v(ramp))/2
bsrcn1 srcn1 0 v=v(cm)-(v(centre1)+v(side)*v(half1)+v(ramp))/2
rsp1 srcp1 inp1 580
rsn1 srcn1 inn1 580
cinp1 inp1 0 140f
cinn1 inn1 0 140f
xdac1 vdd 0 0 0 0 0 bdac1 refp1 refn1 vdd 0 level_dac
xes1 inp1 inn1 refp1 refn1 clk eout1 eoutb1 vdd 0 eslicer
ceout1 eout1 0 10f
ceoutb1 eoutb1 0 10f

* LEVEL 2
vcentre2 centre2 0 0
vhalf2 half2 0 0
bsrcp2 srcp2 0 v=v(cm)+(v(centre2)+v(side)*v(half2)+v(ramp))/2
bsrcn2 srcn2 0 v=v(cm)-(v(centre2)+v(side)*v(half2)+v(ramp))/2
rsp2 srcp2 inp2 580
rsn2 srcn2 inn2 580
cinp2 inp2 0 140f
cinn2 inn2 0 140f
xdac2 0 vdd 0 0 0 0 bdac2 refp2 refn2 vdd 0 level_dac
xes2 inp2 inn2 refp2 refn2 clk eout2 eoutb2 vdd 0 eslicer
ceout2 eout2 0 10f
ceoutb2 eoutb2 0 10f

* LEVEL 4
vcentre4 centre4 0 0
vhalf4 half4 0 0
bsrcp4 srcp4 0 v=v(cm)+(v(centre4)+v(side)*v(half4)+v(ramp))/2
bsrcn4 srcn4 0 v=v(cm)-(v(centre4)+v(side)*v(half4)+v(ramp))/2
rsp4 srcp4 inp4 580
rsn4 srcn4 inn4 580
cinp4 inp4 0 140f
cinn4 inn4 0 140f
xdac4 0 0 vdd 0 0 0 bdac4 refp4 refn4 vdd 0 level_dac
xes4 inp4 inn4 refp4 refn4 clk eout4 eoutb4 vdd 0 eslicer
ceout4 eout4 0 10f
ceoutb4 eoutb4 0 10f

* LEVEL 8
vcentre8 centre8 0 0
vhalf8 half8 0 0
bsrcp8 srcp8 0 v=v(cm)+(v(centre8)+v(side)*v(half8)+v(ramp))/2
bsrcn8 srcn8 0 v=v(cm)-(v(centre8)+v(side)*v(half8)+v(ramp))/2
rsp8 srcp8 inp8 580
rsn8 srcn8 inn8 580
cinp8 inp8 0 140f
cinn8 inn8 0 140f
xdac8 0 0 0 vdd 0 0 bdac8 refp8 refn8 vdd 0 level_dac
xes8 inp8 inn8 refp8 refn8 clk eout8 eoutb8 vdd 0 eslicer
ceout8 eout8 0 10f
ceoutb8 eoutb8 0 10f

* LEVEL 16
vcentre16 centre16 0 0
vhalf16 half16 0 0
bsrcp16 srcp16 0 v=v(cm)+(v(centre16)+v(side)*v(half16)+v(ramp))/2
bsrcn16 srcn16 0 v=v(cm)-(v(centre16)+v(side)*v(half16)+v(ramp))/2
rsp16 srcp16 inp16 580
rsn16 srcn16 inn16 580
cinp16 inp16 0 140f
cinn16 inn16 0 140f
xdac16 0 0 0 0 vdd 0 bdac16 refp16 refn16 vdd 0 level_dac
xes16 inp16 inn16 refp16 refn16 clk eout16 eoutb16 vdd 0 eslicer
ceout16 eout16 0 10f
ceoutb16 eoutb16 0 10f

* LEVEL 32
vcentre32 centre32 0 0
vhalf32 half32 0 0
bsrcp32 srcp32 0 v=v(cm)+(v(centre32)+v(side)*v(half32)+v(ramp))/2
bsrcn32 srcn32 0 v=v(cm)-(v(centre32)+v(side)*v(half32)+v(ramp))/2
rsp32 srcp32 inp32 580
rsn32 srcn32 inn32 580
cinp32 inp32 0 140f
cinn32 inn32 0 140f
xdac32 0 0 0 0 0 vdd bdac32 refp32 refn32 vdd 0 level_dac
xes32 inp32 inn32 refp32 refn32 clk eout32 eoutb32 vdd 0 eslicer
ceout32 eout32 0 10f
ceoutb32 eoutb32 0 10f

* LEVEL 63
vcentre63 centre63 0 0
vhalf63 half63 0 0
bsrcp63 srcp63 0 v=v(cm)+(v(centre63)+v(side)*v(half63)+v(ramp))/2
bsrcn63 srcn63 0 v=v(cm)-(v(centre63)+v(side)*v(half63)+v(ramp))/2
rsp63 srcp63 inp63 580
rsn63 srcn63 inn63 580
cinp63 inp63 0 140f
cinn63 inn63 0 140f
xdac63 vdd vdd vdd vdd vdd vdd bdac63 refp63 refn63 vdd 0 level_dac
xes63 inp63 inn63 refp63 refn63 clk eout63 eoutb63 vdd 0 eslicer
ceout63 eout63 0 10f
ceoutb63 eoutb63 0 10f

.control
set num_threads=1

* RAMP CENTRES
* The clock is low at the operating point, so every error slicer sits in precharge.
op
let lsb_dac = (v(refp63) - v(refn63) - v(refp0) + v(refn0)) / 63
set s_lsb_dac = "$&lsb_dac"
foreach code 0 1 2 4 8 16 32 63
  let centre = v(refp$code) - v(refn$code)
  alter vcentre$code dc = $&centre
end
set s_missing = "0"
set s_settle = "0"
set s_cm_error = "-1"
set s_power = "-1"
set s_pa_cm = "-1"

save v(vdd) v(ramp) v(pap) v(pan) v(refps) v(refns) i(vpower0) v(refp0) v(refn0) v(refp63) v(refn63)
save v(centre0) v(centre1) v(centre2) v(centre4) v(centre8) v(centre16) v(centre32) v(centre63)
save v(half0) v(half1) v(half2) v(half4) v(half8) v(half16) v(half32) v(half63)
save v(eout0) v(eout1) v(eout2) v(eout4) v(eout8) v(eout16) v(eout32) v(eout63)

foreach pass 1 2 3
  if $pass = 1
    set turn = 12n
    set stop = 22.4n
  end
  if $pass = 2
    alter vcoarseon dc = 0
    alter vmidon dc = 1
    alter vreverse dc = 1
    set turn = 21.2n
    set stop = 40.4n
  end
  if $pass = 3
    alter vmidon dc = 0
    alter vfineon dc = 1
    set turn = 20.6667n
    set stop = 39.3333n
  end
  tran 5p $stop 0 10p
  let missing = $s_missing
  let half = v(vdd) / 2

  * TRIP POINTS
  * The trip is read at the sources, because the pins carry the slicer's own kickback at the
  * switching instant. The mean of the up and down switching points cancels hysteresis and delay.
  let codes = vector(8)
  let trips = vector(8)
  let hysteresis = vector(8)
  let index = 0
  foreach code 0 1 2 4 8 16 32 63
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(eout$code)=half rise=1 from=3n to=$turn > /dev/null
    meas tran t_down when v(eout$code)=half fall=1 from=$turn to=$stop > /dev/null
    if t_up < 0 | t_down < 0
      echo "level bench: no trip at level $code in pass $pass"
      let missing = missing + 1
    else
      meas tran ramp_up find v(ramp) at=$&t_up > /dev/null
      meas tran ramp_down find v(ramp) at=$&t_down > /dev/null
      meas tran centre find v(centre$code) at=$&t_up > /dev/null
      meas tran half_old find v(half$code) at=$&t_up > /dev/null
      let trip = centre + (ramp_up + ramp_down) / 2
      let codes[index] = $code
      let trips[index] = trip
      let hysteresis[index] = half_old + (ramp_up - ramp_down) / 2
      alter vcentre$code dc = $&trip
      if $pass > 1
        let half_new = hysteresis[index]
        alter vhalf$code dc = $&half_new
      end
    end
    let index = index + 1
  end
  let trip_mv = 1000 * trips
  let hysteresis_mv = 1000 * hysteresis
  echo "pass $pass"
  print codes trip_mv hysteresis_mv

  * SETTLING
  * The clocked error slicer kicks the outputs at every edge, so the final value is the same
  * waveform 15 clock periods later. The band is half the DAC's own mean step at the operating
  * point, and the settling time is the last 10 ps point outside it within 6 ns of the change.
  if $pass < 3
    let settle_band = $s_lsb_dac / 2
    let vset = v(refps) - v(refns)
    let t_change = 4.025n
    let t_last = t_change
    let t_point = t_change
    while t_point < t_change + 6n
      let v_now = 0
      let v_final = 0
      meas tran v_now find vset at=$&t_point > /dev/null
      let t_final = t_point + 12n
      meas tran v_final find vset at=$&t_final > /dev/null
      if abs(v_now - v_final) > settle_band
        let t_last = t_point + 10p
      end
      let t_point = t_point + 10p
    end
    let settle_worst = max($s_settle, t_last - t_change)
    set s_settle = "$&settle_worst"
    let v_before = 0
    let v_after = 0
    meas tran v_before find vset at=3.2n > /dev/null
    meas tran v_after find vset at=20n > /dev/null
    let v_moved = (v_after - v_before) * (3 - 2 * $pass)
    if v_moved < settle_band
      echo "level bench: the settling DAC did not step in pass $pass"
      let missing = missing + 1
    end
  end

  * COMMON MODE AND POWER
  if $pass = 2
    let pa_cm = (v(pap) + v(pan)) / 2
    let dac_cm0 = (v(refp0) + v(refn0)) / 2
    let dac_cm63 = (v(refp63) + v(refn63)) / 2
    let pa_cm_avg = -1
    let cm0_avg = -1
    let cm63_avg = -1
    let idac = -1
    meas tran pa_cm_avg avg pa_cm from=8n to=40.4n > /dev/null
    meas tran cm0_avg avg dac_cm0 from=8n to=40.4n > /dev/null
    meas tran cm63_avg avg dac_cm63 from=8n to=40.4n > /dev/null
    meas tran idac avg i(vpower0) from=8n to=40.4n > /dev/null
    if pa_cm_avg < 0 | cm0_avg < 0 | cm63_avg < 0 | idac < 0
      echo "level bench: common mode or power not measured"
      let missing = missing + 1
    else
      let cm_error = max(abs(cm0_avg - pa_cm_avg), abs(cm63_avg - pa_cm_avg))
      let power = idac * v(vdd)[0]
      set s_cm_error = "$&cm_error"
      set s_power = "$&power"
      set s_pa_cm = "$&pa_cm_avg"
    end
  end
  set s_missing = "$&missing"
end

* LINE THROUGH CODES 0 AND 63
if missing = 0
  let step = (trips[7] - trips[0]) / 63
  let monotonic_errors = 0
  let error_worst = 0
  let k = 1
  while k < 8
    if trips[k] <= trips[k-1]
      let monotonic_errors = monotonic_errors + 1
    end
    let error_worst = max(error_worst, abs(trips[k] - trips[0] - codes[k] * step) / step)
    let k = k + 1
  end
end

if missing > 0
  echo "level bench: $&missing measurements failed"
  let monotonic_errors = missing
  echo "level_monotonic_errors = $&monotonic_errors"
else
  let level_step_mv = 1000 * step
  let cm_error_mv = 1000 * $s_cm_error
  let settle_ns = 1e9 * $s_settle
  let power_uw = 1e6 * $s_power
  let pa_cm_v = $s_pa_cm
  echo "level_step_mv = $&level_step_mv"
  echo "level_error_lsb = $&error_worst"
  echo "level_monotonic_errors = $&monotonic_errors"
  echo "level_cm_error_mv = $&cm_error_mv"
  echo "level_settle_ns = $&settle_ns"
  echo "level_dac_power_uw = $&power_uw"
  echo "pa_cm_v = $&pa_cm_v"
end
.endc
.end
