.subckt eq_unit out code codeb vdd vss

* LOAD DEVICE
* 125 uA at gm/Id near 8, so Vsg stays near 0.7 V at ss_cold and 0.35 V at ff_hot
xload out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9

* PEAKING RESISTOR
* 21 kohm against 38 fF of Cgs (about 55 fF on the whole gate node) puts the zero near 140 MHz at tt
xr1 gate out vss sky130_fd_pr__res_high_po w=0.35 l=20

* DIODE SWITCH
* The pfet sits in its own well tied to the gate node. With its body on vdd it has no
* overdrive left at ss_cold, where the output is near 0.87 V.
xsn gate codeb out vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp gate code out gate sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9
.ends
