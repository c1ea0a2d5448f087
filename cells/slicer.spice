.subckt slicer inp inn clk dout doutb vdd vss

* CLOCK BUFFER
xmbn1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16 $ fast fall of clkb, which starts the evaluation
xmbp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16 $ precharge must still finish within the low phase at ss_cold
xmbn2 clki clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ slow edge only starts the precharge
xmbp2 clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fast rise into the tail and precharge gates sets the sampling delay

* STRONGARM LATCH
* dout = 1 when v(inp) > v(inn) at the rising clk edge. The inp side pulls latn low and latp stays high.
xmtail tail clki vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ wide so the pair source falls quickly at the edge
xmin1 xn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.18 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ W*L sets the offset near 7.5 mV 1-sigma
xmin2 xp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.18 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matched to xmin1
xmcn1 latn latp xn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ wider adds more load than gm and was slower at ss_hot
xmcn2 latp latn xp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matched to xmcn1
xmcp1 latn latp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ restores the high side to vdd
xmcp2 latp latn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matched to xmcp1

* PRECHARGE
* pfet_01v8 is too weak at ss_cold to restore latp and latn within the low phase, and the residue
* showed up as memory of the last decision, so the precharge uses the low-threshold pfet.
xmpn latn clki vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ restores latn to a few mV of vdd in the 400 ps low phase
xmpp latp clki vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matched to xmpn
xmpxn xn clki vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the charge left on xn by the last decision
xmpxp xp clki vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xmpxn

* SR LATCH
* latp and latn drive the lower nfet of each NAND, whose source sits at vss, so their load does not
* depend on the stored state. A state-dependent load here showed up as tens of mV of hysteresis.
xmsn1 srp srn sra vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holding side of the NAND
xmsn2 sra latn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ narrow to keep latn light
xmsp1 srp latn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets srp high as latn falls
xmsp2 srp srn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holding side of the NAND
xmsn3 srn srp srb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holding side of the NAND
xmsn4 srb latp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ narrow to keep latp light
xmsp3 srn latp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets srn high as latp falls
xmsp4 srn srp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holding side of the NAND

* OUTPUT INVERTERS
xmon1 dout srn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ drives about 10 fF
xmop1 dout srn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16 $ weak pfet_01v8 at ss_cold needs the width
xmon2 doutb srp vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ drives about 10 fF
xmop2 doutb srp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16 $ weak pfet_01v8 at ss_cold needs the width

.ends slicer
