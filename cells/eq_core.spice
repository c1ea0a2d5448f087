.subckt eq_core inp inn code1 code2 code3 code4 code5 code6 code7 ibias_eq ibias_pa ibias_mon
+ outp outn monp monn vdd vss
xeq inp inn eqp eqn code1 code2 code3 code4 code5 code6 code7 ibias_eq vdd vss eq
xpa eqp eqn outp outn monp monn ibias_pa ibias_mon vdd vss pa
.ends
