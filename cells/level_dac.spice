.subckt level_dac level1 level2 level3 level4 level5 level6 ibias refp refn vdd vss

* REFERENCE
* Every current cell is made of fingers of this 1/4 unit, so the bits scale by finger count alone.
xmdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 nf=25 ad=3.77 as=3.77 pd=33.54 ps=33.54 $ 25 units share the 50 uA, so a unit carries 2 uA

* CURRENT CELLS
xmcell1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit; L = 4 um for matching between the bits
xmcell2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ two units
xmcell3 tail3 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ four units
xmcell4 tail4 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ eight units
xmcell5 tail5 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ sixteen units
xmcell6 tail6 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ thirty-two units
xmfixed tail7 ibias vss vss sky130_fd_pr__nfet_01v8 w=63 l=4 nf=63 ad=9.28 as=9.28 pd=82.56 ps=82.56 $ 63 units on refn, so level 0 is zero

* GATE DRIVE
* The refp switch sees one inverter and the refn switch two, so both gates of a cell move about
* together. With the refn switch on the pin itself, the skew of one inverter left the outputs
* 50 mV off for 100 ps at the 31 to 32 carry.
xmna1 levelb1 level1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, the load is one switch gate
xmpa1 levelb1 level1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about twice the nfet for equal edges
xmnb1 levelx1 level1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ first stage of the refn path
xmpb1 levelx1 level1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to xmpa1
xmnc1 leveld1 levelx1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the refn switch
xmpc1 leveld1 levelx1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to xmpa1
xmna2 levelb2 level2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpa2 levelb2 level2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmnb2 levelx2 level2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpb2 levelx2 level2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmnc2 leveld2 levelx2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpc2 leveld2 levelx2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmna3 levelb3 level3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpa3 levelb3 level3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmnb3 levelx3 level3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpb3 levelx3 level3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmnc3 leveld3 levelx3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpc3 leveld3 levelx3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmna4 levelb4 level4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpa4 levelb4 level4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmnb4 levelx4 level4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpb4 levelx4 level4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmnc4 leveld4 levelx4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpc4 leveld4 levelx4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmna5 levelb5 level5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpa5 levelb5 level5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmnb5 levelx5 level5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpb5 levelx5 level5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmnc5 leveld5 levelx5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpc5 leveld5 levelx5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmna6 levelb6 level6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpa6 levelb6 level6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmnb6 levelx6 level6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpb6 levelx6 level6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1
xmnc6 leveld6 levelx6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as bit 1
xmpc6 leveld6 levelx6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as bit 1

* SWITCHES
* Level bit low steers the cell to refp, high to refn. Both outputs see one switch of each
* cell, so their capacitances match and a common-mode kick stays common mode.
xmsp1 refp levelb1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, 2 uA
xmsn1 refn leveld1 tail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xmsp1
xmsp2 refp levelb2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, 4 uA
xmsn2 refn leveld2 tail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xmsp2
xmsp3 refp levelb3 tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, 8 uA
xmsn3 refn leveld3 tail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xmsp3
xmsp4 refp levelb4 tail4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest, 16 uA
xmsn4 refn leveld4 tail4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xmsp4
xmsp5 refp levelb5 tail5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 32 uA with the source above 0.5 V at ss
xmsn5 refn leveld5 tail5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to xmsp5
xmsp6 refp levelb6 tail6 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.24 as=0.49 pd=2.26 ps=4.52 $ 64 uA, shared drain keeps the output light
xmsn6 refn leveld6 tail6 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.24 as=0.49 pd=2.26 ps=4.52 $ matched to xmsp6
xmsp7 refp vss tail7 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.24 as=0.49 pd=2.26 ps=4.52 $ never on, only balances the capacitance
xmsn7 refn vdd tail7 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.24 as=0.49 pd=2.26 ps=4.52 $ always on, 126 uA

* LOADS
* A quarter-width copy of the post-amplifier's loads at about a quarter of its current, so the
* common mode follows the post-amplifier's output over process and temperature.
xrlp refp vdd vss sky130_fd_pr__res_high_po w=1.41 l=9
xrln refn vdd vss sky130_fd_pr__res_high_po w=1.41 l=9

* KICKBACK CAPACITORS
* The error slicer's threshold pair kicks refp and refn at every clock edge, and on the 2.35 kohm
* outputs that kick bent the trip curve by more than half an LSB. About 300 fF a side holds the
* outputs still through a decision. The time constant of about 0.75 ns is allowed because the level
* bits are re-registered on the clk8 fall. The caps go to vdd, as the loads do, so a supply step
* moves both outputs with no transient between them and the post-amplifier's outputs.
xcp refp vdd sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcn refn vdd sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

.ends level_dac
