.subckt eq inp inn outp outn code1 code2 code3 code4 code5 code6 code7 ibias vdd vss

* TAIL MIRROR
* 50 uA reference, 1:20 to each tail, Vdsat near 0.1 V for room at ss_cold
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xtailp sp ibias vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=439.9 ps=461.9
xtailn sn ibias vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=439.9 ps=461.9

* INPUT PAIR
* 1 mA a side in moderate inversion, so the pair sets the gain and not its own Vov
xinp outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=12.76 pd=90.32 ps=98.32
xinn outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=12.76 pd=90.32 ps=98.32

* DEGENERATION
* 130 ohm holds A0 near 0.9, which keeps the later stages' offset small at the input, while a
* full 300 mVppd input still leaves every unit of the losing side above 40 uA.
xrdeg sp sn vss sky130_fd_pr__res_high_po w=5.73 l=1

* SWITCHED UNITS
xup1 outp code1 codeb1 vdd vss eq_unit
xup2 outp code2 codeb2 vdd vss eq_unit
xup3 outp code3 codeb3 vdd vss eq_unit
xup4 outp code4 codeb4 vdd vss eq_unit
xup5 outp code5 codeb5 vdd vss eq_unit
xup6 outp code6 codeb6 vdd vss eq_unit
xup7 outp code7 codeb7 vdd vss eq_unit
xun1 outn code1 codeb1 vdd vss eq_unit
xun2 outn code2 codeb2 vdd vss eq_unit
xun3 outn code3 codeb3 vdd vss eq_unit
xun4 outn code4 codeb4 vdd vss eq_unit
xun5 outn code5 codeb5 vdd vss eq_unit
xun6 outn code6 codeb6 vdd vss eq_unit
xun7 outn code7 codeb7 vdd vss eq_unit

* FIXED UNITS
* Unit 8 of each side keeps a 7 kohm gate resistor. Its zero near 420 MHz cancels the droop of
* the output pole, so code 0000000 stays flat at 625 MHz. Its switch is held open as a dummy.
xfixp outp gatep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xfixrp gatep outp vss sky130_fd_pr__res_high_po w=0.35 l=6
xfixsnp gatep vss outp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfixspp gatep vdd outp gatep sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9
xfixn outn gaten vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
xfixrn gaten outn vss sky130_fd_pr__res_high_po w=0.35 l=6
xfixsnn gaten vss outn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfixspn gaten vdd outn gaten sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9

* CODE INVERTERS
xinvn1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn5 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp5 codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn6 codeb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp6 codeb6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn7 codeb7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp7 codeb7 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
