Bench channel loss at 625 MHz, source to terminated pad

.include $ROOT/benches/channel.spice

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
vtail tail 0 0.45
xmlp vdd outp tail 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xmln vdd outn tail 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9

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
