namespace eval rawfile {
    namespace export read vector
}

proc rawfile::read {path args} {
    set want 0
    foreach {option value} $args {
        if {$option ne "-plot" || ![string is integer -strict $value] || $value < 0} {
            error "rawfile: bad option '$option $value', expected -plot index"
        }
        set want $value
    }
    if {[catch {open $path rb} channel]} {
        error "rawfile: cannot open '$path': $channel"
    }
    set content [::read $channel]
    close $channel

    if {[string length $content] == 0} {
        error "rawfile: '$path' is empty"
    }
    set position 0
    for {set plot 0} {1} {incr plot} {
        if {$position >= [string length $content]} {
            error "rawfile: '$path' has no plot $want, only $plot"
        }
        set raw [ParsePlot $path $content position [expr {$plot == $want}]]
        if {$plot == $want} {
            return $raw
        }
    }
}

proc rawfile::ParsePlot {path content positionName keep} {
    upvar 1 $positionName position

    # HEADER
    set header {}
    set names {}
    set format ""
    while {$format eq ""} {
        set end [string first "\n" $content $position]
        if {$end < 0} {
            error "rawfile: '$path' header ends before Values: or Binary:"
        }
        set line [string trimright [string range $content $position $end-1] "\r"]
        set position [expr {$end + 1}]
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s+\d+\s+\S+} $line]} {
            error "rawfile: '$path' variable line '[string trim $line]' outside Variables:"
        }
        if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            error "rawfile: '$path' garbled header line '$line'"
        }
        set key [string tolower [string trim $key]]
        switch -- $key {
            values - binary {
                set format $key
            }
            variables {
                if {![dict exists $header "no. variables"]} {
                    error "rawfile: '$path' lists Variables: before No. Variables:"
                }
                set count [dict get $header "no. variables"]
                for {set index 0} {$index < $count} {incr index} {
                    set end [string first "\n" $content $position]
                    if {$end < 0} {
                        error "rawfile: '$path' header ends inside Variables:"
                    }
                    set line [string range $content $position $end-1]
                    set position [expr {$end + 1}]
                    if {![regexp {^\s*(\d+)\s+(\S+)} $line -> number name] || $number != $index} {
                        error "rawfile: '$path' garbled variable line '[string trim $line]'"
                    }
                    lappend names $name
                }
                dict set header variables $count
            }
            "no. variables" - "no. points" {
                if {![string is integer -strict $value] || $value < 0} {
                    error "rawfile: '$path' bad count in '$line'"
                }
                dict set header $key $value
            }
            default {
                dict set header $key $value
            }
        }
    }
    foreach key {title plotname flags "no. variables" "no. points" variables} {
        if {![dict exists $header $key]} {
            error "rawfile: '$path' header has no '$key' line"
        }
    }
    if {[dict get $header variables] == 0} {
        error "rawfile: '$path' has no variables"
    }
    set flags [expr {"complex" in [string tolower [dict get $header flags]] ? "complex" : "real"}]
    set count [llength $names]
    set points [dict get $header "no. points"]
    set width [expr {$flags eq "complex" ? 2 : 1}]

    # DATA
    if {$format eq "binary"} {
        set size [expr {$points * $count * $width * 8}]
        if {[string length $content] - $position < $size} {
            error "rawfile: '$path' binary data truncated, expected $points points"
        }
        set bytes [string range $content $position [expr {$position + $size - 1}]]
        incr position $size
        if {!$keep} {
            return
        }
        binary scan $bytes q* numbers
        if {$width == 2} {
            set numbers [lmap {re im} $numbers {list $re $im}]
        }
    } else {
        set end [string first "\nTitle:" $content $position]
        if {$end < 0} {
            set end [string length $content]
        }
        set text [string range $content $position $end]
        set position [expr {$end + 1}]
        if {!$keep} {
            return
        }
        set tokens [regexp -all -inline {\S+} $text]
        if {[llength $tokens] != $points * ($count + 1)} {
            set found [expr {[llength $tokens] / ($count + 1)}]
            if {[llength $tokens] % ($count + 1)} {
                append found " and a partial point"
            }
            error "rawfile: '$path' point count mismatch, header says $points, data holds $found"
        }
        set numbers {}
        set index 0
        foreach token $tokens {
            if {$index % ($count + 1) == 0} {
                if {$token != $index / ($count + 1)} {
                    error "rawfile: '$path' expected point [expr {$index / ($count + 1)}], found '$token'"
                }
            } else {
                set parts [split $token ,]
                if {[llength $parts] != $width} {
                    error "rawfile: '$path' value '$token' does not match flags $flags"
                }
                foreach part $parts {
                    if {![string is double -strict $part]} {
                        error "rawfile: '$path' non-numeric value '$token' at point [expr {$index / ($count + 1)}]"
                    }
                }
                lappend numbers [expr {$width == 2 ? $parts : $part}]
            }
            incr index
        }
    }

    # COLUMNS
    set vars [lmap name $names {string cat v[incr column]}]
    set body ""
    foreach var $vars {
        append body "set c$var {};"
    }
    append body "foreach {$vars} \$numbers {"
    foreach var $vars {
        append body "lappend c$var \$$var;"
    }
    append body "}; list"
    foreach var $vars {
        append body " \$c$var"
    }
    set columns [apply [list numbers $body] $numbers]
    set data {}
    foreach name $names column $columns {
        dict set data $name $column
    }
    dict create title [dict get $header title] plotname [dict get $header plotname] \
        flags $flags names $names points $points data $data
}

proc rawfile::Bare {name} {
    set name [string tolower $name]
    regexp {^v\((.*)\)$} $name -> name
    return $name
}

proc rawfile::vector {raw name} {
    if {[catch {dict get $raw data} data]} {
        error "rawfile: first argument is not a raw dict from rawfile::read"
    }
    foreach key [dict keys $data] {
        if {[string equal -nocase $key $name]} {
            return [dict get $data $key]
        }
    }
    foreach key [dict keys $data] {
        if {[Bare $key] eq [Bare $name]} {
            return [dict get $data $key]
        }
    }
    error "rawfile: no vector '$name', available: [dict keys $data]"
}
