namespace eval coremeas {
    variable suffix {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# a SPICE value in SI units; a value that is not a number is an error
proc coremeas::spice_value {text} {
    variable suffix
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
             $text -> mantissa unit]} {
        if {$unit eq ""} { return [expr {double($mantissa)}] }
        return [expr {$mantissa * [dict get $suffix [string tolower $unit]]}]
    }
    error "not a SPICE value: '$text'"
}

# wiring capacitance of each named net in an extracted netlist, in fF: every capacitor with the
# net on either side counts; a garbled capacitor line, or a net with none, is an error
proc coremeas::net_caps {text nets} {
    set total {}
    foreach net $nets { dict set total [string tolower $net] 0.0 }
    set found {}
    set n 0
    foreach line [split $text "\n"] {
        incr n
        if {![regexp -nocase {^\s*c\S*\s} $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "line $n: capacitor with no value: '$line'"
        }
        lassign $fields name a b value
        set farad [spice_value $value]
        foreach node [list [string tolower $a] [string tolower $b]] {
            if {[dict exists $total $node]} {
                dict set total $node [expr {[dict get $total $node] + $farad * 1e15}]
                dict set found $node 1
            }
        }
    }
    set out {}
    foreach net $nets {
        set key [string tolower $net]
        if {![dict exists $found $key]} {
            error "no capacitor on net $net"
        }
        dict set out $net [dict get $total $key]
    }
    return $out
}

# what signoff sim prints: a dict with key {BENCH CORNER nominal|mismatch} and as value a dict of
# figure -> {low high} as printed (or, for runs that failed, failed -> the reason), plus key
# schematic -> the cells simulated from their schematics. A long line may end in "and N more":
# those figures are not read. Every line must be a bench line, a row line or the closing line.
proc coremeas::read_sim {text} {
    set out [dict create schematic {}]
    set closing 0
    set n 0
    foreach line [split $text "\n"] {
        incr n
        set line [string trimright $line]
        if {$line eq "" || [string match "row *" $line] || [string match "note: *" $line]} {
            continue
        }
        if {[string match "Not a sign-off.*" $line]} {
            set closing 1
            if {[regexp {Schematics? of ([^;]+);} $line -> cells]} {
                dict set out schematic [regexp -all -inline {[A-Za-z_0-9]+} $cells]
            }
            continue
        }
        if {![regexp {^([a-z_0-9]+) ([a-z_0-9]+)( mismatch)?: (.+)$} $line -> bench corner mm body]} {
            error "line $n: not a line of signoff sim: '$line'"
        }
        set key [list $bench $corner [expr {$mm eq "" ? "nominal" : "mismatch"}]]
        if {[regexp {^[0-9]+ of [0-9]+ runs? failed: (.+)$} $body -> reason]} {
            dict set out $key [dict create failed $reason]
            continue
        }
        regsub { and [0-9]+ more$} $body {} body
        set figures {}
        foreach item [split $body ","] {
            set item [string trim $item]
            if {![regexp {^([A-Za-z_0-9]+)=(\S+?)(\(sigma [^)]*\))?$} $item -> name value]} {
                error "line $n: unreadable figure '$item'"
            }
            if {[regexp {^(.+?)\.\.(.+)$} $value -> low high]} {
                dict set figures $name [list $low $high]
            } else {
                dict set figures $name [list $value $value]
            }
        }
        dict set out $key $figures
    }
    if {!$closing} {
        error "no closing line: signoff sim stopped early"
    }
    return $out
}

proc coremeas::is_number {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

# one figure's {low high} from read_sim's result; a missing one is an error
proc coremeas::figure {sim bench corner kind name} {
    set key [list $bench $corner $kind]
    if {![dict exists $sim $key]} {
        error "no $kind run of $bench at $corner"
    }
    set figures [dict get $sim $key]
    if {[dict exists $figures failed]} {
        error "$bench at $corner ($kind) failed: [dict get $figures failed]"
    }
    if {![dict exists $figures $name]} {
        error "$bench at $corner ($kind) printed no $name"
    }
    foreach v [dict get $figures $name] {
        if {![is_number $v]} {
            error "$bench at $corner ($kind): $name is not a number: '$v'"
        }
    }
    return [dict get $figures $name]
}

# the rows of signoff's spec/values.csv: a list of {row where value unit netlist}; a file with
# another header or a line of another shape is an error
proc coremeas::read_values {text} {
    set lines [split [string trimright $text "\n"] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv: unexpected header '[lindex $lines 0]'"
    }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [split $line ","]
        if {[llength $fields] != 5} {
            error "values.csv line $n: not 5 fields: '$line'"
        }
        lappend out $fields
    }
    return $out
}

# the values of one row whose place matches a glob ("tt", "tt sample *"); a value that is not a
# number, or a row with none, is an error
proc coremeas::row_values {values row where} {
    set out {}
    foreach entry $values {
        lassign $entry name place value
        if {$name ne $row || ![string match $where $place]} { continue }
        if {![is_number $value]} {
            error "row $row at $place: '$value' is not a number"
        }
        lappend out $value
    }
    if {![llength $out]} {
        error "no value of row $row at $where"
    }
    return $out
}
