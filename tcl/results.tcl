namespace eval results {
    # what each bench simulates, for the datasheet's column; a bench missing here is an error
    variable kinds {
        ramp        "transistors, comparator extracted"
        held        "transistors, comparator extracted"
        ramp_slopes "transistors, comparator extracted"
        trim        "extracted comparator"
        decide      "extracted comparator"
        metastable  "extracted comparator"
        energy      "extracted comparator in the ADC's loop"
        noise       "extracted comparator"
        cin         "extracted comparator"
        power       "transistors and the routed logic"
        model       "model, parameters simulated at the corner"
        logic       "RTL in Icarus"
        flow        "routed netlist"
        vcm         "schematic"
        dac_levels  "schematic"
        dac_bridge  "schematic"
        dac_settle  "schematic"
        track_res   "schematic"
        boot_stress "schematic"
        edge_order  "schematic"
        boot_on     "schematic, 24 mismatch samples"
        settle      "schematic"
    }
}

# signoff's spec/table.md: a list of rows {about limit worst unit where least greatest status};
# a table with no rows, or a row of another shape, is an error
proc results::read_table {text} {
    set lines [split [string trim $text] "\n"]
    set rows {}
    foreach line [lrange $lines 2 end] {
        # signoff escapes a pipe inside a cell as \|: keep it whole while splitting
        set line [string map [list "\\|" "\x01"] $line]
        set cells [lmap c [split [string trim $line "|"] "|"] {string map [list "\x01" "\\|"] [string trim $c]}]
        if {[llength $cells] != 8} {
            error "table row does not parse: [string map [list "\x01" "\\|"] $line]"
        }
        lappend rows $cells
    }
    if {![llength $rows]} {
        error "the table holds no rows"
    }
    return $rows
}

# signoff's spec/values.csv: a list of {row where value unit}
proc results::read_values {text} {
    set lines [split [string trim $text] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv: unexpected header '[lindex $lines 0]'"
    }
    set out {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ","]
        if {[llength $fields] != 5} {
            error "values.csv: not 5 fields: '$line'"
        }
        lappend out [lrange $fields 0 3]
    }
    return $out
}

# the bench of each [[spec]] row of signoff configuration texts, keyed by the row's about text
proc results::spec_benches {texts} {
    set out {}
    foreach text $texts {
        set in_spec 0
        set about ""
        set figure ""
        foreach line [concat [split $text "\n"] {{[[end]]}}] {
            set line [string trim $line]
            if {[string match {\[*\]} $line]} {
                if {$in_spec} {
                    if {$about eq "" || $figure eq ""} {
                        error "a \[\[spec\]\] row without about or figure (about '$about')"
                    }
                    dict set out $about [lindex [split $figure "."] 0]
                }
                set in_spec [expr {$line eq {[[spec]]}}]
                set about ""
                set figure ""
                continue
            }
            if {$in_spec && [regexp {^(about|figure)\s*=\s*"(.*)"$} $line -> key value]} {
                set $key [string map {{\"} {"}} $value]
            }
        }
    }
    return $out
}

proc results::kind {bench} {
    variable kinds
    if {![dict exists $kinds $bench]} {
        error "no datasheet kind for bench '$bench'"
    }
    return [dict get $kinds $bench]
}

# one table row: a row with no limit shows its greatest value and the place VALUES holds it at
proc results::row {cells values run benches with_kind} {
    lassign $cells about limit worst unit where least greatest status
    if {$limit eq "no limit"} {
        set found ""
        foreach entry $values {
            lassign $entry name place value vunit
            if {$vunit eq $unit && [string is double -strict $value] && [string is double -strict $greatest] &&
                abs($value - $greatest) <= 1e-4 * abs($greatest)} {
                set found $place
                break
            }
        }
        if {$found eq ""} {
            error "no value $greatest in values.csv for '$about'"
        }
        set worst $greatest
        set where "$found (greatest)"
    }
    set out "| $about | $limit $unit | $worst $unit | $where | $status |"
    if {$with_kind} {
        set plain [string map [list "\\|" "|"] $about]
        if {![dict exists $benches $plain]} {
            error "no \[\[spec\]\] row of the configuration reads '$plain'"
        }
        append out " [kind [dict get $benches $plain]] |"
    }
    return "$out $run |"
}

# the whole table between its markers
proc results::table {rows values run benches with_kind} {
    if {$with_kind} {
        set head [list "| Row | Limit | Worst | Where | Status | Simulated | Run |" "|---|---|---|---|---|---|---|"]
    } else {
        set head [list "| Row | Limit | Worst | Where | Status | Run |" "|---|---|---|---|---|---|"]
    }
    set body [lmap cells $rows {row $cells $values $run $benches $with_kind}]
    return [list "<!-- results: generated by tcl/results_table.tcl from $run; do not edit by hand -->" \
                {*}$head {*}$body "<!-- end of results -->"]
}

# text with the part between the markers replaced
proc results::splice {text lines} {
    set a [string first "<!-- results: generated" $text]
    set b [string first "<!-- end of results -->" $text]
    if {$a < 0 || $b < 0} {
        error "no results markers"
    }
    set b [expr {$b + [string length "<!-- end of results -->"]}]
    return "[string range $text 0 [expr {$a - 1}]][join $lines "\n"][string range $text $b end]"
}
