Capture cell at 1.25 GHz: full-rate flops, divide-by-8 and sub-rate flops

.options klu

* SUPPLY AND CLOCK
vvdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 200p 83.3p 83.3p 316.7p 800p)

* LANE
* One capture cell with its own 50 ohm clock feed. Its data bits change a fixed delay after the
* 50 % point of each clk pin rise (the first at 241.7 ps), one delay for dout and one for eout.
* dout carries PRBS7 and eout the same sequence inverted and rotated by 64 bits.
.subckt lane clks clk dout eout dk dkm1 ek clk8 vdd ddelay=472p edelay=247p
rclk clks clk 50
vdata dbit 0 pwl(
+ 0 0 4.8n 0 4.85n 1 5.6n 1 5.65n 0 9.6n 0 9.65n 1 11.2n 1
+ 11.25n 0 14.4n 0 14.45n 1 15.2n 1 15.25n 0 16.0n 0 16.05n 1 16.8n 1
+ 16.85n 0 19.2n 0 19.25n 1 22.4n 1 22.45n 0 24.0n 0 24.05n 1 24.8n 1
+ 24.85n 0 27.2n 0 27.25n 1 28.0n 1 28.05n 0 28.8n 0 28.85n 1 30.4n 1
+ 30.45n 0 32.0n 0 32.05n 1 34.4n 1 34.45n 0 35.2n 0 35.25n 1 36.0n 1
+ 36.05n 0 36.8n 0 36.85n 1 37.6n 1 37.65n 0 39.2n 0 39.25n 1 43.2n 1
+ 43.25n 0 44.0n 0 44.05n 1 44.8n 1 44.85n 0 48.0n 0 48.05n 1 50.4n 1
+ 50.45n 0 52.8n 0 52.85n 1 53.6n 1 53.65n 0 55.2n 0 55.25n 1 56.0n 1
+ 56.05n 0 57.6n 0 57.65n 1 59.2n 1 59.25n 0 60.0n 0 60.05n 1 61.6n 1
+ 61.65n 0 62.4n 0 62.45n 1 63.2n 1 63.25n 0 64.0n 0 64.05n 1 65.6n 1
+ 65.65n 0 66.4n 0 66.45n 1 69.6n 1 69.65n 0 70.4n 0 70.45n 1 72.0n 1
+ 72.05n 0 74.4n 0 74.45n 1 76.0n 1 76.05n 0 76.8n 0 76.85n 1 77.6n 1
+ 77.65n 0 79.2n 0 79.25n 1 80.0n 1 80.05n 0 80.8n 0 80.85n 1 83.2n 1
+ 83.25n 0 84.0n 0 84.05n 1 86.4n 1 86.45n 0 88.0n 0 88.05n 1 89.6n 1
+ 89.65n 0 91.2n 0 91.25n 1 92.0n 1 92.05n 0 92.8n 0 92.85n 1 93.6n 1
+ 93.65n 0 94.4n 0 94.45n 1 95.2n 1 95.25n 0 96.0n 0 96.05n 1
+ ) td={216.7p+ddelay}
verror ebit 0 pwl(
+ 0 1 1.6n 1 1.65n 0 2.4n 0 2.45n 1 4.0n 1 4.05n 0 4.8n 0
+ 4.85n 1 6.4n 1 6.45n 0 8.0n 0 8.05n 1 8.8n 1 8.85n 0 10.4n 0
+ 10.45n 1 11.2n 1 11.25n 0 12.0n 0 12.05n 1 12.8n 1 12.85n 0 14.4n 0
+ 14.45n 1 15.2n 1 15.25n 0 18.4n 0 18.45n 1 19.2n 1 19.25n 0 20.8n 0
+ 20.85n 1 23.2n 1 23.25n 0 24.8n 0 24.85n 1 25.6n 1 25.65n 0 26.4n 0
+ 26.45n 1 28.0n 1 28.05n 0 28.8n 0 28.85n 1 29.6n 1 29.65n 0 32.0n 0
+ 32.05n 1 32.8n 1 32.85n 0 35.2n 0 35.25n 1 36.8n 1 36.85n 0 38.4n 0
+ 38.45n 1 40.0n 1 40.05n 0 40.8n 0 40.85n 1 41.6n 1 41.65n 0 42.4n 0
+ 42.45n 1 43.2n 1 43.25n 0 44.0n 0 44.05n 1 44.8n 1 44.85n 0 50.4n 0
+ 50.45n 1 55.2n 1 55.25n 0 56.0n 0 56.05n 1 60.0n 1 60.05n 0 61.6n 0
+ 61.65n 1 64.8n 1 64.85n 0 65.6n 0 65.65n 1 66.4n 1 66.45n 0 67.2n 0
+ 67.25n 1 69.6n 1 69.65n 0 72.8n 0 72.85n 1 74.4n 1 74.45n 0 75.2n 0
+ 75.25n 1 77.6n 1 77.65n 0 78.4n 0 78.45n 1 79.2n 1 79.25n 0 80.8n 0
+ 80.85n 1 82.4n 1 82.45n 0 84.8n 0 84.85n 1 85.6n 1 85.65n 0 86.4n 0
+ 86.45n 1 87.2n 1 87.25n 0 88.0n 0 88.05n 1 89.6n 1 89.65n 0 93.6n 0
+ 93.65n 1 94.4n 1 94.45n 0 95.2n 0 95.25n 1 98.4n 1 98.45n 0 100.8n 0
+ 100.85n 1
+ ) td={216.7p+edelay}
edata dout 0 dbit 0 {vdd}
eerror eout 0 ebit 0 {vdd}
xcapture dout eout clk 0 0 0 0 0 0 dk dkm1 ek clk8 lq1 lq2 lq3 lq4 lq5 lq6 vdd 0 capture
cdk dk 0 20f
cdkm1 dkm1 0 20f
cek ek 0 20f
cclk8 clk8 0 20f

* Every lane starts its divider at 0000, so the counted triples need no settling time.
.ic v(xcapture.xclock.xj0.m)=0 v(xcapture.xclock.xj0.mb)={vdd} v(xcapture.xclock.j0)=0 v(xcapture.xclock.j0n)={vdd} v(xcapture.xclock.j0q)=0
.ic v(xcapture.xclock.xj1.m)=0 v(xcapture.xclock.xj1.mb)={vdd} v(xcapture.xclock.j1)=0 v(xcapture.xclock.j1n)={vdd} v(xcapture.xclock.j1q)=0
.ic v(xcapture.xclock.xj2.m)=0 v(xcapture.xclock.xj2.mb)={vdd} v(xcapture.xclock.j2)=0 v(xcapture.xclock.j2n)={vdd} v(xcapture.xclock.j2q)=0
.ic v(xcapture.xclock.xj3.m)=0 v(xcapture.xclock.xj3.mb)={vdd} v(xcapture.xclock.j3)=0 v(xcapture.xclock.j3n)={vdd} v(xcapture.xclock.j3q)=0
.ends lane

* LANES
* Lanes p0 and q0 hold the data at 472 ps and at 247 ps, with dout and eout swapped between them.
* Lane pN moves one input N ps past 472 ps and the other N ps ahead of 247 ps. Where N/60 is odd,
* eout is the late one. The run time grows about as the square of the number of lanes, so the
* scan takes 60 ps steps and stops at 120 ps. A margin is the last step with no error, and a
* margin printed as 120 is at least that.
vmeter vdd vcell 0
xp0 clks clk_p0 dout_p0 eout_p0 dk_p0 dkm1_p0 ek_p0 clk8_p0 vcell lane ddelay=472p edelay=247p
xq0 clks clk_q0 dout_q0 eout_q0 dk_q0 dkm1_q0 ek_q0 clk8_q0 vdd lane ddelay=247p edelay=472p
xp60 clks clk_p60 dout_p60 eout_p60 dk_p60 dkm1_p60 ek_p60 clk8_p60 vdd lane ddelay=187p edelay=532p
xp120 clks clk_p120 dout_p120 eout_p120 dk_p120 dkm1_p120 ek_p120 clk8_p120 vdd lane ddelay=592p edelay=127p

.control
set num_threads=1
foreach lane p0 q0 p60 p120
  save v(clk8_$lane) v(dout_$lane) v(eout_$lane) v(dk_$lane) v(dkm1_$lane) v(ek_$lane)
end
save v(vdd) v(clk_p0) i(vmeter)
tran 5p 56n 0 25p

let vsupply = v(vdd)[0]
let clkn = v(clk_p0)/vsupply
let missing = 0
let tclk = -1
meas tran tclk when clkn=0.5 rise=1 > /dev/null
if tclk < 0
  let missing = missing+1
  let tclk = 0
end

* COUNTED TRIPLES
* The clk8 fall that follows clk fall n (400 ps after clk rise n) makes the sub-rate flops take
* d(n-1), d(n-2) and e(n-1), which are read 50 ps before the next clk8 rise. Eight triples span
* 64 UI. dk and dkm1 judge the dout delay, and ek judges the eout delay.
compose ddelays values 472 247 187 592
compose edelays values 247 472 532 127
compose extras values 0 0 60 120
let capture_errors = 0
let setup_margin = -60
let hold_margin = -60
let setup_open = 1
let hold_open = 1
let q_max = 0
let q_min = 1
let q_count = 0
let c8_max = 0
let power = 0
let index = 0
foreach lane p0 q0 p60 p120
  let ddelay = ddelays[index]*1e-12
  let edelay = edelays[index]*1e-12
  let extra = extras[index]
  let c8 = v(clk8_$lane)/vsupply
  let dn = v(dout_$lane)/vsupply
  let en = v(eout_$lane)/vsupply
  let qd = v(dk_$lane)/vsupply
  let qp = v(dkm1_$lane)/vsupply
  let qe = v(ek_$lane)/vsupply
  let nominal = extra eq 0
  let errors_d = 0
  let errors_e = 0
  let k = 1
  while k < 9
    let tfall = -1
    let trise = -1
    meas tran tfall when c8=0.5 fall=$&k > /dev/null
    if tfall > 0
      meas tran trise when c8=0.5 rise=1 from=$&tfall > /dev/null
    end
    if tfall < 0 | trise < 0
      let missing = missing+1
    else
      let n = floor((tfall-tclk-400p)/800p)
      let tread = trise-50p
      let tbit_d = tclk+(n-1)*800p+ddelay+400p
      let tprev_d = tbit_d-800p
      let tbit_e = tclk+(n-1)*800p+edelay+400p
      meas tran want_d find dn at=$&tbit_d > /dev/null
      meas tran want_p find dn at=$&tprev_d > /dev/null
      meas tran want_e find en at=$&tbit_e > /dev/null
      meas tran got_d find qd at=$&tread > /dev/null
      meas tran got_p find qp at=$&tread > /dev/null
      meas tran got_e find qe at=$&tread > /dev/null
      if got_d > 0.1 & got_d < 0.9
        let errors_d = errors_d+1
      else
        if (got_d > 0.5) ne (want_d > 0.5)
          let errors_d = errors_d+1
        end
      end
      if got_p > 0.1 & got_p < 0.9
        let errors_d = errors_d+1
      else
        if (got_p > 0.5) ne (want_p > 0.5)
          let errors_d = errors_d+1
        end
      end
      if got_e > 0.1 & got_e < 0.9
        let errors_e = errors_e+1
      else
        if (got_e > 0.5) ne (want_e > 0.5)
          let errors_e = errors_e+1
        end
      end

      * clk pin to clk8 and clk8 to outputs, on the two nominal lanes
      if nominal
        let trigger = tclk+400p+n*800p
        let c8_max = max(c8_max, tfall-trigger)
        let n_rise = floor((trise-tclk-400p)/800p)
        let c8_max = max(c8_max, trise-tclk-400p-n_rise*800p)
        let tbefore = tfall-200p
        meas tran was_d find qd at=$&tbefore > /dev/null
        meas tran was_p find qp at=$&tbefore > /dev/null
        meas tran was_e find qe at=$&tbefore > /dev/null
        if (was_d > 0.5) ne (got_d > 0.5)
          meas tran tq when qd=0.5 cross=1 from=$&tbefore > /dev/null
          let q_max = max(q_max, tq-tfall)
          let q_min = min(q_min, tq-tfall)
          let q_count = q_count+1
        end
        if (was_p > 0.5) ne (got_p > 0.5)
          meas tran tq when qp=0.5 cross=1 from=$&tbefore > /dev/null
          let q_max = max(q_max, tq-tfall)
          let q_min = min(q_min, tq-tfall)
          let q_count = q_count+1
        end
        if (was_e > 0.5) ne (got_e > 0.5)
          meas tran tq when qe=0.5 cross=1 from=$&tbefore > /dev/null
          let q_max = max(q_max, tq-tfall)
          let q_min = min(q_min, tq-tfall)
          let q_count = q_count+1
        end
      end
    end
    let k = k+1
  end
  let dd_ps = ddelays[index]
  let ed_ps = edelays[index]
  echo "lane $lane: dout at $&dd_ps ps $&errors_d errors, eout at $&ed_ps ps $&errors_e errors"

  * MARGINS
  if nominal
    let capture_errors = capture_errors+errors_d+errors_e
  end
  if ddelay > 400p
    let late_errors = errors_d
    let early_errors = errors_e
  else
    let late_errors = errors_e
    let early_errors = errors_d
  end
  if setup_open
    if late_errors eq 0
      let setup_margin = extra
    else
      let setup_open = 0
    end
  end
  if hold_open
    if early_errors eq 0
      let hold_margin = extra
    else
      let hold_open = 0
    end
  end
  let index = index+1
end

* SUPPLY POWER OVER SEVEN CLK8 PERIODS
let tstart = -1
let tstop = -1
let icurrent = -1
let c8 = v(clk8_p0)/vsupply
meas tran tstart when c8=0.5 fall=1 > /dev/null
meas tran tstop when c8=0.5 fall=8 > /dev/null
if tstart < 0 | tstop < 0
  let missing = missing+1
else
  meas tran icurrent avg i(vmeter) from=$&tstart to=$&tstop > /dev/null
  if icurrent < 0
    let missing = missing+1
  end
end
if q_count eq 0
  let missing = missing+1
end

if missing > 0
  echo "capture bench: $&missing measurements failed"
  let capture_errors = capture_errors+missing
  echo "capture_errors = $&capture_errors"
else
  let q_max_ps = q_max*1e12
  let q_min_ps = q_min*1e12
  let c8_ps = c8_max*1e12
  let power_uw = icurrent*vsupply*1e6
  echo "capture_errors = $&capture_errors"
  echo "setup_margin_ps = $&setup_margin"
  echo "hold_margin_ps = $&hold_margin"
  echo "clk8_to_q_max_ps = $&q_max_ps"
  echo "clk8_to_q_min_ps = $&q_min_ps"
  echo "clk_to_clk8_ps = $&c8_ps"
  echo "capture_power_uw = $&power_uw"
end
.endc

.end
