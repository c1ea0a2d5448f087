* Writes the raw files of the reader tests; tests/rawfile.test runs it in build/tests/raw before its tests
v1 in 0 pwl(0 0 1n 0 1.1n 1) ac 1
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
ac dec 2 1e6 1e9
set filetype=ascii
write rc_ac_ascii.raw v(out)
tran 0.5n 4n
write rc_tran_ascii.raw v(in) v(out) i(v1)
set filetype=binary
write rc_tran_binary.raw v(in) v(out) i(v1)
write rc_two_plots.raw v(out) ac1.v(out)
.endc
.end
