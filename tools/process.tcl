namespace eval process {
    namespace export cpu
}

# User and system seconds of this process and of every child it has waited for
proc process::cpu {} {
    set handle [open /proc/self/stat]
    set text [read $handle]
    close $handle
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    lassign [lrange $fields 11 14] user system childUser childSystem
    set ticks [exec getconf CLK_TCK]
    format %.1f [expr {double($user + $system + $childUser + $childSystem) / $ticks}]
}
