AC-coupled termination, corner, common mode and input resistance

.options klu
.include cells/eq_core.spice
.include cells/slicer.spice
.include cells/wire_loads.spice

* SOURCE AND PAD
vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac -0.5
rsp sp padp 50
rsn sn padn 50
cpadp padp 0 0.4p
cpadn padn 0 0.4p
vprobep padp inp 0
vproben padn inn 0

* TERMINATION
vdd vdd 0 {vdd}
xdut inp inn outp outn vdd 0 rx_term

* EQUALIZER CORE AT CODE 0000000, ITS BIAS AND LOADS
iref vdd iref 20u
xbias iref beq bpa bmon bdac vdd 0 bias
xcore outp outn 0 0 0 0 0 0 0 beq bpa bmon pap pan monp monn vdd 0 eq_core
xwires outp outn pap pan monp monn 0 wire_loads
xslice pap pan 0 dout doutb vdd 0 slicer
cmonp monp 0 0.5p
cmonn monn 0 0.5p

.control
set num_threads=1

op
let vcm_v = (v(outp) + v(outn)) / 2
print vcm_v

ac dec 50 1k 10g
let gain_db = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
let band_db = 1e3
let corner_hz = -1
meas ac band_db find gain_db at=100e6 > /dev/null
if abs(band_db) > 3
  echo "error: pad-to-output gain at 100 MHz is off"
end
let drop_db = gain_db - band_db
meas ac corner_hz when drop_db=-3 cross=1 > /dev/null
if corner_hz > 0
  let corner_mhz = corner_hz / 1e6
  print corner_mhz
else
  echo "error: no -3 dB corner found"
end

ac lin 1 100e6 100e6
let term_ohm = real(v(padp) / i(vprobep))
print term_ohm
.endc

.end
