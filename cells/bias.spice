.subckt bias iref ibias_eq ibias_pa ibias_mon ibias_dac vdd vss

* REFERENCE
* L of 4 um holds the sink's current within 3 % while its drain sits 0.36 V below the diode's at ss_cold.
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16  $ 20 uA at 0.1 V overdrive
xmsink pgate iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16  $ copy of the diode, 20 uA

* PMOS MIRROR
* Outputs are five fingers against the diode's two, so each branch carries 50 uA.
* The fourth branch feeds the level DAC's reference diode.
xmpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16  $ wide so Vsg stays near 1.3 V at ss_cold
xmpeq ibias_eq pgate vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=2 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74  $ Vdsat 0.12 V against 0.58 V at ss_cold
xmppa ibias_pa pgate vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=2 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74  $ as ibias_eq
xmpmon ibias_mon pgate vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=2 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74  $ as ibias_eq
xmpdac ibias_dac pgate vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=2 nf=5 ad=26.1 as=26.1 pd=181.74 ps=181.74  $ as ibias_eq, into the level DAC

.ends bias
