.subckt pa inp inn outp outn monp monn ibias ibias_mon vdd vss

* TAIL MIRROR
* 50 uA reference, 1:20 to a 1 mA tail
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=439.9 ps=461.9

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
