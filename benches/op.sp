Equalizer and post-amplifier operating point, tail margins and unit current under full input

.option num_threads=1
.include cells/eq_unit.spice
.include cells/eq.spice
.include cells/pa.spice
.include cells/rx_term.spice
.include cells/bias.spice
.include cells/slicer.spice
.include cells/eslicer.spice
.include cells/level_dac.spice
.include cells/wire_loads.spice

* The drawn core's extraction renames its inner nets and devices, so this deck builds the core
* from the schematics of eq and pa to read their tail and unit operating points.

* SUPPLY, SOURCE AND BIAS
vd vdd 0 {vdd}
vsrc src 0 {vdd/2}
rsp src padp 50
rsn src padn 50
iref vdd iref 20u
xbias iref beq bpa bmon bdac vdd 0 bias
xterm padp padn termp termn vdd 0 rx_term

* HELD INPUT
* The termination blocks DC, so a long run's held swing is put in series between it and the
* equalizer, which keeps the termination's common mode and source resistance.
vdp termp inp dc 0
vdn termn inn dc 0

* CORE AT CODE 0000000
xeq inp inn eqp eqn 0 0 0 0 0 0 0 beq vdd 0 eq
xpa eqp eqn outp outn monp monn bpa bmon vdd 0 pa
xslice outp outn 0 dout doutb vdd 0 slicer
xeslice outp outn refp refn 0 eout eoutb vdd 0 eslicer
xdac 0 0 0 0 0 vdd bdac refp refn vdd 0 level_dac
xwires inp inn outp outn monp monn 0 wire_loads
cmonp monp 0 0.5p
cmonn monn 0 0.5p

.control
set num_threads=1
op
let eq_out_cm_v = (v(eqp) + v(eqn)) / 2
let pa_out_cm_v = (v(outp) + v(outn)) / 2
let mon_cm_v = (v(monp) + v(monn)) / 2
let eq_tail_margin_v = v(xeq.sp) - @m.xeq.xtailp.msky130_fd_pr__nfet_01v8[vdsat]
let pa_tail_margin_v = v(xpa.tail) - @m.xpa.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let mon_sink_margin_v = v(monp) - @m.xpa.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]
let eq_tail_vdsat_v = @m.xeq.xtailp.msky130_fd_pr__nfet_01v8[vdsat]
let pa_tail_vdsat_v = @m.xpa.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let pa_tail_ma = 1000 * @m.xpa.xtail.msky130_fd_pr__nfet_01v8[id]
print eq_out_cm_v pa_out_cm_v mon_cm_v eq_tail_margin_v pa_tail_margin_v mon_sink_margin_v eq_tail_vdsat_v pa_tail_vdsat_v pa_tail_ma

* LARGE SIGNAL
* A long run puts the full 300 mVppd on the input. The side that loses current must keep
* every unit conducting, so the smallest unit current is taken at both polarities.
alter vdp dc=-0.075
alter vdn dc=0.075
op
let low_a = @m.xeq.xinn.msky130_fd_pr__nfet_01v8_lvt[id] / 8
let high_a = @m.xeq.xinp.msky130_fd_pr__nfet_01v8_lvt[id] / 8
let swing_a = abs(v(eqp) - v(eqn))
set s_low_a = "$&low_a"
set s_high_a = "$&high_a"
set s_swing_a = "$&swing_a"
alter vdp dc=0.075
alter vdn dc=-0.075
op
let low_b = @m.xeq.xinp.msky130_fd_pr__nfet_01v8_lvt[id] / 8
let high_b = @m.xeq.xinn.msky130_fd_pr__nfet_01v8_lvt[id] / 8
let unit_min_ua = 1e6 * min($s_low_a, low_b)
let unit_max_ua = 1e6 * max($s_high_a, high_b)
let eq_swing_mv = 1000 * max($s_swing_a, abs(v(eqp) - v(eqn)))
print unit_min_ua unit_max_ua eq_swing_mv
.endc
.end
