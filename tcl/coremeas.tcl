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
# net on either side counts; a garbled capacitor line, a net the netlist does not hold, or a net
# with no capacitor is an error
proc coremeas::net_caps {text nets} {
    set total {}
    foreach net $nets { dict set total [string tolower $net] 0.0 }
    set found {}
    set held {}
    set n 0
    foreach line [split $text "\n"] {
        incr n
        if {[regexp {^\s*\*} $line]} { continue }
        foreach word [regexp -all -inline {\S+} $line] { dict set held [string tolower $word] 1 }
        if {![regexp -nocase {^\s*c\S*\s} $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "line $n: capacitor with no value: '$line'"
        }
        lassign $fields name a b value
        if {[catch {spice_value $value} farad]} {
            error "line $n: $farad"
        }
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
        if {![dict exists $held $key]} {
            error "node $net is not in the netlist"
        }
        if {![dict exists $found $key]} {
            error "no capacitor on net $net"
        }
        dict set out $net [dict get $total $key]
    }
    return $out
}

# layout/swinging_nodes.txt: for each drawn cell, the most wiring allowed (fF) and the nodes
# that swing in a race, as a dict cell -> {target fF nodes {...}}; a line of another shape, or a
# cell listed twice, is an error
proc coremeas::read_swinging {text} {
    set out {}
    set n 0
    foreach line [split $text "\n"] {
        incr n
        if {[regexp {^\s*(#|$)} $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields cell target
        set nodes [lrange $fields 2 end]
        if {![llength $nodes] || ![is_number $target]} {
            error "swinging nodes line $n: not a cell, a target in fF and its nodes: '$line'"
        }
        if {[dict exists $out $cell]} {
            error "swinging nodes line $n: $cell is listed twice"
        }
        dict set out $cell [dict create target $target nodes $nodes]
    }
    return $out
}

# a figure a bench printed as "name = value" in its log (the last, where it printed more than
# one); a figure missing, or one that is not a number, is an error
proc coremeas::printed {text name} {
    set pattern [format {^\s*%s\s*=\s*(\S+)\s*$} [string map {. \\.} $name]]
    set lines [regexp -all -inline -line $pattern $text]
    if {![llength $lines]} {
        error "no $name in the log"
    }
    set value [lindex $lines end]
    if {![is_number $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

proc coremeas::is_number {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

# a drawn cell's netlist in a signoff run's netlists/ folder must be its extraction: the file
# CELL.spice opens with "* CELL, extracted by ..." and no CELL.schematic.spice stands beside it
proc coremeas::check_extracted {dir cell} {
    if {[file exists [file join $dir $cell.schematic.spice]]} {
        error "the run simulated the schematic of $cell, not its layout"
    }
    set path [file join $dir $cell.spice]
    if {![file exists $path]} {
        error "the run has no netlist of $cell ($path)"
    }
    set f [open $path r]
    set first [gets $f]
    close $f
    if {![string match "\* $cell, extracted by *" $first]} {
        error "$path is not an extraction: its first line is '$first'"
    }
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
