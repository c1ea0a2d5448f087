* Estimated wire loads of the top level, for schematic simulation only. The drawn core and its
* extraction replace the core's own entries, so this file is never part of a drawn cell.
.subckt wire_loads eqinp eqinn eqoutp eqoutn pap pan monp monn vss
cwi1 eqinp vss 20f   $ termination to core, about 150 um of met3
cwi2 eqinn vss 20f
cwe1 eqoutp vss 10f  $ eq to pa inside the core, about 60 um of met2
cwe2 eqoutn vss 10f
cwp1 pap vss 15f     $ core to slicer, about 100 um of met2
cwp2 pan vss 15f
cwm1 monp vss 30f    $ core to monitor pad, about 250 um of met3
cwm2 monn vss 30f
.ends
