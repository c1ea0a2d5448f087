Divide-by-8 of the capture cell started from each of its sixteen states

.options klu
.include cells/capture.spice

* SUPPLY AND CLOCK
vvdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 200p 83.3p 83.3p 316.7p 800p)
rclk clks clk 50

* START
* The capture cell's clock section with its Johnson counter set to one state, eight of which are
* outside the count. clk8 carries the logic and the flops it clocks in the cell.
* The clk pin is low at the start, so every divider master holds its bit and every slave shows it.
.subckt start clk clk8 vdd j0=0 j1=0 j2=0 j3=0
xclock clk ck ckb c8n clk8 vdd 0 capture_clock
cclk8 clk8 0 30f
.ic v(xclock.xj0.m)={vdd*j0} v(xclock.xj0.mb)={vdd*(1-j0)} v(xclock.j0)={vdd*j0} v(xclock.j0n)={vdd*(1-j0)} v(xclock.j0q)={vdd*j0}
.ic v(xclock.xj1.m)={vdd*j1} v(xclock.xj1.mb)={vdd*(1-j1)} v(xclock.j1)={vdd*j1} v(xclock.j1n)={vdd*(1-j1)} v(xclock.j1q)={vdd*j1}
.ic v(xclock.xj2.m)={vdd*j2} v(xclock.xj2.mb)={vdd*(1-j2)} v(xclock.j2)={vdd*j2} v(xclock.j2n)={vdd*(1-j2)} v(xclock.j2q)={vdd*j2}
.ic v(xclock.xj3.m)={vdd*j3} v(xclock.xj3.mb)={vdd*(1-j3)} v(xclock.j3)={vdd*j3} v(xclock.j3n)={vdd*(1-j3)} v(xclock.j3q)={vdd*j3}
.ends start

* STATES
* Named by the counter value, j0 the low bit.
xstate0 clk clk8_0 vdd start j0=0 j1=0 j2=0 j3=0
xstate1 clk clk8_1 vdd start j0=1 j1=0 j2=0 j3=0
xstate2 clk clk8_2 vdd start j0=0 j1=1 j2=0 j3=0
xstate3 clk clk8_3 vdd start j0=1 j1=1 j2=0 j3=0
xstate4 clk clk8_4 vdd start j0=0 j1=0 j2=1 j3=0
xstate5 clk clk8_5 vdd start j0=1 j1=0 j2=1 j3=0
xstate6 clk clk8_6 vdd start j0=0 j1=1 j2=1 j3=0
xstate7 clk clk8_7 vdd start j0=1 j1=1 j2=1 j3=0
xstate8 clk clk8_8 vdd start j0=0 j1=0 j2=0 j3=1
xstate9 clk clk8_9 vdd start j0=1 j1=0 j2=0 j3=1
xstate10 clk clk8_10 vdd start j0=0 j1=1 j2=0 j3=1
xstate11 clk clk8_11 vdd start j0=1 j1=1 j2=0 j3=1
xstate12 clk clk8_12 vdd start j0=0 j1=0 j2=1 j3=1
xstate13 clk clk8_13 vdd start j0=1 j1=0 j2=1 j3=1
xstate14 clk clk8_14 vdd start j0=0 j1=1 j2=1 j3=1
xstate15 clk clk8_15 vdd start j0=1 j1=1 j2=1 j3=1

.control
set num_threads=1
save v(vdd) v(clk) v(clk8_0) v(clk8_1) v(clk8_2) v(clk8_3) v(clk8_4) v(clk8_5) v(clk8_6) v(clk8_7) v(clk8_8) v(clk8_9) v(clk8_10) v(clk8_11) v(clk8_12) v(clk8_13) v(clk8_14) v(clk8_15)
tran 5p 20n 0 25p

let vsupply = v(vdd)[0]
let clkn = v(clk)/vsupply
let missing = 0
let tfall = -1
meas tran tfall when clkn=0.5 fall=1 > /dev/null
if tfall < 0
  let missing = missing+1
  let tfall = 0
end

* LEVELS AFTER EACH CLK FALL
* clk8 can move only after a clk fall, so its level 700 ps after each of 24 falls tells every
* edge. From the first edge on which a start counts as correct, every later edge must follow four
* clk cycles after the one before, and the duty is then taken from the crossing times. A start
* with fewer than three such spacings, or with an undecided level after clk fall 12, counts as bad.
let bad_starts = 0
let startup_worst = 0
let duty_worst = 0
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c8 = v(clk8_$state)/vsupply
  let level_was = -1
  let last = -1
  let first_good = -1
  let spacings = 0
  let undecided = 0
  let tlast = -1
  let half_worst = 0
  let cycle = 0
  while cycle < 24
    let tsample = tfall+cycle*800p+700p
    meas tran level find c8 at=$&tsample > /dev/null
    if (cycle >= 12) & (level > 0.1) & (level < 0.9)
      let undecided = undecided+1
    end
    let high = level gt 0.5
    if (cycle > 0) & (high ne level_was)
      let tfrom = tsample-800p
      meas tran tedge when c8=0.5 cross=1 from=$&tfrom > /dev/null
      if (last >= 0) & (cycle-last eq 4)
        if first_good < 0
          let first_good = last
          let half_worst = 0
        end
        let spacings = spacings+1
        let half_worst = max(half_worst, abs(tedge-tlast-3.2n))
      else
        let first_good = -1
        let spacings = 0
      end
      let last = cycle
      let tlast = tedge
    end
    let level_was = high
    let cycle = cycle+1
  end
  if (24-last) > 4
    let spacings = 0
  end
  if (spacings < 3) | (undecided > 0)
    let bad_starts = bad_starts+1
    echo "state $state: no steady clk8"
  else
    let duty_error = half_worst/6.4n*100
    let startup_worst = max(startup_worst, first_good+1)
    let duty_worst = max(duty_worst, duty_error)
    if duty_error > 2
      let bad_starts = bad_starts+1
    end
    let first_cycle = first_good+1
    echo "state $state: first correct edge after clk fall $&first_cycle, duty error $&duty_error %"
  end
end

if missing > 0
  echo "divider bench: $&missing measurements failed"
  let bad_starts = bad_starts+missing
  echo "divider_bad_starts = $&bad_starts"
else
  echo "divider_bad_starts = $&bad_starts"
  echo "divider_startup_cycles = $&startup_worst"
  echo "divider_duty_error_pct = $&duty_worst"
end
.endc

.end
