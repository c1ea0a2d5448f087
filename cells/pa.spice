.subckt pa inp inn outp outn monp monn ibias ibias_mon vdd vss

* TAIL MIRROR
* The reference sits under a 1:20 replica of the input pair, so its drain follows the tail's own
* drain. As a plain diode it held 0.75 V against the tail's 0.19 V at ss_cold, and the tail ran
* 14 % low. Where the replica runs out of headroom (ff) it falls into triode and the reference
* becomes the old diode, whose error is small there.
xref refx ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 50 uA, 1:20 to the tail
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=439.9 ps=461.9
xrepp ibias inp refx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 25 uA, one finger of the pair; at w = 3 the narrower device sat 40 mV higher in Vgs
xrepn ibias inn refx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ matched to xrepp

* INPUT PAIR
* Moderate inversion keeps Vgs low at ss_cold. The width stops at 60 um because its Miller load
* on the equalizer outputs, on top of their extracted wiring, droops code 0 at ff_hot.
xinp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=9.57 pd=67.74 ps=73.74
xinn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=9.57 pd=67.74 ps=73.74

* LOADS
* About 580 ohm, 0.29 V drop at tt. w = 5.73 keeps the head mismatch out of the offset.
xrlp outp vdd vss sky130_fd_pr__res_high_po w=5.73 l=9
xrln outn vdd vss sky130_fd_pr__res_high_po w=5.73 l=9

* MONITOR FOLLOWERS
* 1.5 mA each slews 0.5 pF at 3 V/ns
xmref ibias_mon ibias_mon vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfolp vdd outp monp vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=113.9 ps=125.3
xfoln vdd outn monn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=113.9 ps=125.3
xsinkp monp ibias_mon vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=329.9 ps=351.9
xsinkn monn ibias_mon vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=30 ad=43.5 as=46.4 pd=329.9 ps=351.9
.ends
