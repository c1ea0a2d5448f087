Bench channel loss at 625 MHz, source to terminated pad

.options klu
.include $ROOT/benches/channel.spice
.include cells/eq_core.spice
.include cells/slicer.spice
.include cells/wire_loads.spice

* SOURCE AND CHANNEL
vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac -0.5
rsp sp chp 50
rsn sn chn 50
xchannel chp chn padp padn channel

* PAD AND RECEIVER
cpadp padp 0 0.4p
cpadn padn 0 0.4p
vdd vdd 0 {vdd}
xterm padp padn outp outn vdd 0 rx_term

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

ac lin 1 1k 1k
let dc_db = db((v(padp) - v(padn)) / (v(sp) - v(sn)))
ac lin 1 625meg 625meg
let nyquist_db = db((v(padp) - v(padn)) / (v(sp) - v(sn)))
let channel_loss_db = ac1.dc_db - nyquist_db
print channel_loss_db
.endc

.end
