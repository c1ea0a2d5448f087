* Estimated wire loads of the top level around the core. The wiring inside the core comes from
* its extraction, so this file is never part of a drawn cell.
.subckt wire_loads eqinp eqinn pap pan monp monn vss
cwi1 eqinp vss 20f   $ termination to core, about 150 um of met3
cwi2 eqinn vss 20f
cwp1 pap vss 20f     $ core to both slicers, about 130 um of met2
cwp2 pan vss 20f
cwm1 monp vss 30f    $ core to monitor pad, about 250 um of met3
cwm2 monn vss 30f
.ends
