# tcltest of tcl/results.tcl: the tables of results from signoff's table.md and values.csv.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl results.tcl]

set table {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst ramp code | at most 1 | 0.562 | LSB | tt | 0.562 | 0.562 | met on the schematic |
| Offset before trim | no limit | 1.2 | mV | tt | 0.1 | 4.5469 | measured on the schematic (stretch) |
| Worst \|Vgs\| | at most 1.98 | 1.95 | V | ff_hot | 1.9 | 1.95 | met on the schematic |
}
set values {row,where,value,unit,netlist
ramp_typ,tt,0.562,LSB,schematic
cmp_offset_raw,tt sample 1,0.1,mV,schematic
cmp_offset_raw,ff_hot sample 29,4.5469,mV,schematic
boot_vgs,ff_hot,1.95,V,schematic
}
set config {[[bench]]
name = "ramp"

[[spec]]
name = "ramp_typ"
about = "Worst ramp code"
figure = "ramp.code_err_lsb"
max = 1

[[spec]]
name = "cmp_offset_raw"
about = "Offset before trim"
figure = "trim.offset_raw_mv"

[[spec]]
name = "boot_vgs"
about = "Worst |Vgs|"
figure = "boot_stress.vgs_max_v"
}

test table-read {rows of table.md, an escaped pipe kept in its cell} -body {
    set rows [results::read_table $table]
    list [llength $rows] [lindex $rows 2 0]
} -result {3 {Worst \|Vgs\|}}

test table-garbled {a row of another shape, or no rows, fails} -body {
    list [catch {results::read_table "| a | b |\n|---|---|\n| x | y |\n"} m1] $m1 \
        [catch {results::read_table "| a |\n|---|\n"} m2] $m2
} -result {1 {table row does not parse: | x | y |} 1 {the table holds no rows}}

test benches-read {each row's bench, by its about text} -body {
    results::spec_benches [list $config]
} -result {{Worst ramp code} ramp {Offset before trim} trim {Worst |Vgs|} boot_stress}

test benches-garbled {a row without its figure fails} -body {
    results::spec_benches [list "\[\[spec\]\]\nname = \"x\"\nabout = \"X\"\n"]
} -returnCodes error -result {a [[spec]] row without about or figure (about 'X')}

test table-kind {the datasheet's table: the greatest of a row with no limit, and each bench's kind} -body {
    set t [results::table [results::read_table $table] [results::read_values $values] "CI x" \
               [results::spec_benches [list $config]] 1]
    list [lindex $t 1] [lindex $t 3] [lindex $t 4]
} -result {{| Row | Limit | Worst | Where | Status | Simulated | Run |} {| Worst ramp code | at most 1 LSB | 0.562 LSB | tt | met on the schematic | transistors, comparator extracted | CI x |} {| Offset before trim | no limit mV | 4.5469 mV | ff_hot sample 29 (greatest) | measured on the schematic (stretch) | extracted comparator | CI x |}}

test table-readme {the README's table has no kind column} -body {
    lindex [results::table [results::read_table $table] [results::read_values $values] "CI x" {} 0] 3
} -result {| Worst ramp code | at most 1 LSB | 0.562 LSB | tt | met on the schematic | CI x |}

test table-unknown {a row the configurations do not hold, or a bench of no kind, fails} -body {
    set rows [results::read_table $table]
    set vals [results::read_values $values]
    list [catch {results::table $rows $vals "CI x" {} 1} m1] $m1 \
        [catch {results::table $rows $vals "CI x" [dict create "Worst ramp code" nokit] 1} m2] $m2
} -result {1 {no [[spec]] row of the configuration reads 'Worst ramp code'} 1 {no datasheet kind for bench 'nokit'}}

test table-greatest-missing {a greatest value that values.csv does not hold fails} -body {
    results::table [results::read_table $table] [lrange [results::read_values $values] 0 0] "CI x" {} 0
} -returnCodes error -result {no value 4.5469 in values.csv for 'Offset before trim'}

test splice {the part between the markers is replaced, the rest kept} -body {
    results::splice "a\n<!-- results: generated old -->\nold\n<!-- end of results -->\nb\n" {new1 new2}
} -result "a\nnew1\nnew2\nb\n"

test splice-no-markers {a file without the markers fails} -body {
    results::splice "a\nb\n" {x}
} -returnCodes error -result {no results markers}

cleanupTests
