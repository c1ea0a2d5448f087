.subckt eslicer inp inn refp refn clk eout eoutb vdd vss

* CLOCK BUFFER
xmbn1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 $ wider than the data slicer's for the larger second stage
xmbp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16 $ starts the precharge early enough at ss_hot
xmbn2 clki clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ at w = 2 the precharge left 100 mV on latp at ss_hot
xmbp2 clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=11.16 ps=16.74 $ drives the doubled tail, so dout timing stays that of the data slicer

* STRONGARM LATCH
* Both pairs share the tail. xn carries the inp and refn devices, so eout = 1 when
* v(inp)-v(inn) exceeds v(refp)-v(refn).
* The pairs are narrower than the data slicer's because their gates kick pap and pan harder
* than the stiffer DAC outputs, and the difference grows with the level, so the trip curve
* bends. At w = 6 code 32 sat 0.50 LSB under the line through codes 0 and 63 at tt.
xmtail tail clki vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ twice the data slicer's tail for two pairs
xmin1 xn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two thirds of the data slicer's pair, to cut the kick on pap and pan
xmin2 xp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matched to xmin1
xmrn xn refn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ equal to the signal pair, so the trip is the level at any swing
xmrp xp refp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matched to xmrn
xmcn1 latn latp xn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as the data slicer
xmcn2 latp latn xp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matched to xmcn1
xmcp1 latn latp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ restores the high side to vdd
xmcp2 latp latn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matched to xmcp1

* PRECHARGE
xmpn latn clki vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores latn within the 400 ps low phase at ss_hot
xmpp latp clki vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmpn
xmpxn xn clki vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xn carries two drains
xmpxp xp clki vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xmpxn

* SR LATCH
* latp and latn drive the lower nfet of each NAND, so their load does not depend on the stored state.
xmsn1 srp srn sra vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holding side of the NAND
xmsn2 sra latn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ narrow to keep latn light
xmsp1 srp latn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets srp high as latn falls
xmsp2 srp srn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holding side of the NAND
xmsn3 srn srp srb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holding side of the NAND
xmsn4 srb latp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ narrow to keep latp light
xmsp3 srn latp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets srn high as latp falls
xmsp4 srn srp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holding side of the NAND

* OUTPUT INVERTERS
xmon1 eout srn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ drives about 10 fF
xmop1 eout srn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16 $ weak pfet_01v8 at ss_cold needs the width
xmon2 eoutb srp vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ drives about 10 fF
xmop2 eoutb srp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16 $ weak pfet_01v8 at ss_cold needs the width

.ends eslicer
