package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools rawfile.tcl]
source [file join $root tools ngspice.tcl]

set work [file join $root build tests ngspice]
file delete -force $work
file mkdir $work

proc rcDeck {name {extra ""}} {
    return "* rc step
v1 in 0 pulse(0 1 1n 10p 10p 10n 20n)
r1 in out 1k
c1 out 0 1p
$extra
.control
set num_threads=1
tran 10p 5n
write [file join $::work $name.raw] v(out)
.endc
.end"
}

# RUNS
test run-rc {a good deck returns its raw file, and the RC settles to 1 - exp(-3)} -body {
    set raw [ngspice::result $work good [rcDeck good]]
    set time [rawfile::vector $raw time]
    set out [rawfile::vector $raw v(out)]
    set index [lsearch -real -sorted -bisect $time 4e-9]
    expr {abs([lindex $out $index] - (1 - exp(-3))) < 0.01}
} -result 1

test run-log {a run returns its log, written beside the deck} -body {
    file tail [ngspice::run $work logged [rcDeck logged]]
} -result logged.log

# The sum is printed to 0.1 s, so this run steps 150,000 points to take several tenths of a second.
test run-cpu {each run adds its CPU time} -body {
    set before [ngspice::cpu]
    ngspice::run $work again "* rc step, fine steps
v1 in 0 pulse(0 1 1n 10p 10p 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 1p 150n 0 1p
.endc
.end"
    expr {[ngspice::cpu] > $before}
} -result 1

# FAILURES
test run-bad-element {an element ngspice cannot read fails the run} -body {
    ngspice::run $work broken [rcDeck broken "q1 a b nomodel"]
} -returnCodes error -match regexp -result {^(ngspice failed for broken|broken failed in ngspice)}

test run-control-error {an error inside the control section fails the run, though ngspice exits 0} -body {
    ngspice::run $work control [string map [list "write " "let lost = v(nowhere)\nwrite "] [rcDeck control]]
} -returnCodes error -match glob -result {control failed in ngspice (Error*}

test run-no-raw {a deck that writes no raw file fails} -body {
    ngspice::result $work silent "* no output\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end"
} -returnCodes error -match glob -result {silent wrote no raw file*}

# ENVIRONMENT
test require-set {every named variable set passes} -body {
    set ::env(SIGNOFF_TEST_A) 1
    ngspice::require {SIGNOFF_TEST_A}
} -result {}

test require-empty {an empty variable fails with its name} -body {
    set ::env(SIGNOFF_TEST_B) ""
    ngspice::require {SIGNOFF_TEST_A SIGNOFF_TEST_B}
} -returnCodes error -result {SIGNOFF_TEST_B is not set, so there is nothing to simulate}

test require-missing {a missing variable fails with its name} -body {
    unset -nocomplain ::env(SIGNOFF_TEST_C)
    ngspice::require {SIGNOFF_TEST_C SIGNOFF_TEST_A}
} -returnCodes error -result {SIGNOFF_TEST_C is not set, so there is nothing to simulate}

cleanupTests
