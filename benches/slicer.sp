StrongARM slicer, 10 mV alternating input at 1.25 GHz

.options klu

* SUPPLY AND CLOCK
* Edges of 83.3 ps are 50 ps from 20 to 80 %. The delay puts the first 50 % crossing at 225 ps.
vvdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 183.333p 83.333p 83.333p 316.667p 800p)
rclk clks clk 50

* POST-AMPLIFIER OPERATING POINT
* The core idles at code 0000000 on its own supply, so the slicer's power is read alone.
* Only its output common mode is used, which sets the slicer's input common mode through ecm.
.include cells/eq_core.spice
vcoredd coredd 0 {vdd}
vcorecm corecm 0 {0.6*vdd}
rcorep corecm coreinp 50
rcoren corecm coreinn 50
ieq coredd beq 50u
ipa coredd bpa 50u
imon coredd bmon 50u
xcore coreinp coreinn 0 0 0 0 0 0 0 beq bpa bmon pap pan monp monn coredd 0 eq_core
cmonp monp 0 0.5p
cmonn monn 0 0.5p
ecm cm 0 poly(2) pap 0 pan 0 0 0.5 0.5

* INPUTS
* Data changes 425 ps after each sampling edge. The first three samples carry 100 mV to set the
* latch state, and every later sample alternates between +10 mV and -10 mV.
vstepp stepp cm pulse(5m -5m 625p 50p 50p 750p 1600p)
vstepn stepn cm pulse(-5m 5m 625p 50p 50p 750p 1600p)
vstartp inps stepp pwl(0 45m 625p 45m 675p -45m 1425p -45m 1475p 45m 2225p 45m 2275p 0)
vstartn inns stepn pwl(0 -45m 625p -45m 675p 45m 1425p 45m 1475p -45m 2225p -45m 2275p 0)
rinp inps inp 580
rinn inns inn 580

* SLICER AND LOADS
xslicer inp inn clk dout doutb vdd 0 slicer
cdout dout 0 10f
cdoutb doutb 0 10f

* The first sample is positive, so the output latch starts in that state.
.ic v(xslicer.srn)=0 v(xslicer.srp)={vdd}

.control
set num_threads=1
save v(clk) v(dout) v(vdd) v(cm) v(xslicer.latp) v(xslicer.latn) i(vvdd)
tran 1p 10.7n 0 2p

let vsupply = v(vdd)[0]
let clkn = v(clk)/vsupply
let doutn = v(dout)/vsupply
let split = abs(v(xslicer.latp)-v(xslicer.latn))/vsupply

* COUNTED CYCLES
let errors = 0
let missing = 0
let delay_worst = 0
let dout_worst = 0
let k = 3
while k < 13
  let edge = k+1
  let tclk = -1
  meas tran tclk when clkn=0.5 rise=$&edge > /dev/null
  if tclk < 0
    let missing = missing+1
  else
    let tread = tclk+750p
    let tsplit = -1
    let tdout = -1
    let level = -10
    meas tran tsplit when split=0.5 rise=1 from=$&tclk > /dev/null
    meas tran tdout when doutn=0.5 cross=1 from=$&tclk > /dev/null
    meas tran level find doutn at=$&tread > /dev/null
    if tsplit < 0
      let missing = missing+1
    else
      let delay_worst = max(delay_worst, tsplit-tclk)
    end
    if tdout < 0
      let missing = missing+1
    else
      let dout_worst = max(dout_worst, tdout-tclk)
    end
    let expected = (k % 2) eq 0
    if level < -5
      let missing = missing+1
    else
      if level > 0.1 & level < 0.9
        let errors = errors+1
      else
        if (level > 0.5) ne expected
          let errors = errors+1
        end
      end
    end
  end
  let k = k+1
end

* SUPPLY POWER OVER TEN PERIODS
let tstart = -1
let tstop = -1
let icurrent = 1
meas tran tstart when clkn=0.5 rise=4 > /dev/null
meas tran tstop when clkn=0.5 rise=14 > /dev/null
if tstart < 0 | tstop < 0
  let missing = missing+1
else
  meas tran icurrent avg i(vvdd) from=$&tstart to=$&tstop > /dev/null
  if icurrent > 0
    let missing = missing+1
  end
end

if missing > 0
  echo "slicer bench: $&missing measurements failed"
  let errors = errors+missing
  echo "slicer_errors = $&errors"
else
  let delay_ps = delay_worst*1e12
  let dout_ps = dout_worst*1e12
  let power_uw = -icurrent*vsupply*1e6
  echo "slicer_errors = $&errors"
  echo "slicer_delay_ps = $&delay_ps"
  echo "dout_delay_ps = $&dout_ps"
  echo "slicer_power_uw = $&power_uw"
  let cm_v = v(cm)[0]
  echo "slicer_cm_v = $&cm_v"
end
.endc

.end
