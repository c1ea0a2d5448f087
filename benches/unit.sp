Equalizer unit switch resistance

.option num_threads=1
.include cells/eq_unit.spice
vd vdd 0 {vdd}

* UNITS IN THE FOUR SWITCH STATES
xoff outoff vdd 0 vdd 0 eq_unit
xnmos outn vdd vdd vdd 0 eq_unit
xpmos outp 0 0 vdd 0 eq_unit
xboth outb 0 vdd vdd 0 eq_unit

* UNIT CURRENT AT ITS EQUALIZER OPERATING POINT
ioff outoff 0 125u
in outn 0 125u
ip outp 0 125u
ib outb 0 125u

* TEST CURRENT INTO EACH GATE NODE
itestoff 0 xoff.gate 1u
itestn 0 xnmos.gate 1u
itestp 0 xpmos.gate 1u
itestb 0 xboth.gate 1u

.control
set num_threads=1
op
let up_off = v(xoff.gate) - v(outoff)
let up_n = v(xnmos.gate) - v(outn)
let up_p = v(xpmos.gate) - v(outp)
let up_b = v(xboth.gate) - v(outb)
let vsg = v(vdd) - v(outb)
set s_off = "$&up_off"
set s_n = "$&up_n"
set s_p = "$&up_p"
set s_b = "$&up_b"
set s_vsg = "$&vsg"
alter itestoff dc=-1u
alter itestn dc=-1u
alter itestp dc=-1u
alter itestb dc=-1u
op
let r1 = ($s_off - (v(xoff.gate) - v(outoff))) / 2e-6
let rn = ($s_n - (v(xnmos.gate) - v(outn))) / 2e-6
let rp = ($s_p - (v(xpmos.gate) - v(outp))) / 2e-6
let rb = ($s_b - (v(xboth.gate) - v(outb))) / 2e-6

* switch resistance with R1 taken out of the parallel
let r1_kohm = r1 / 1000
let ron_n_ohm = 1 / (1/rn - 1/r1)
let ron_p_ohm = 1 / (1/rp - 1/r1)
let ron_ohm = 1 / (1/rb - 1/r1)
let ron_ratio = ron_ohm / r1
let unit_vsg_v = $s_vsg
let r1_cgs_ns = 1e9 * r1 * abs(@m.xoff.xload.msky130_fd_pr__pfet_01v8_lvt[cgs])
print r1_kohm ron_n_ohm ron_p_ohm ron_ohm ron_ratio unit_vsg_v r1_cgs_ns
.endc
.end
