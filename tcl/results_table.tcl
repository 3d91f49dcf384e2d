# results_table.tcl: writes the table of results of README.md or doc/datasheet.md from a signoff
# run's spec/table.md and spec/values.csv, between the file's markers "<!-- results: generated
# ... -->" and "<!-- end of results -->". Each row keeps signoff's limit, worst value, unit,
# corner and status, and names the run; a printed row with no limit shows its greatest value
# and its place. --kind adds what each row's bench simulates, found through the [[spec]] rows of
# the configurations. Any error exits 1 and leaves FILE as it was.
# Usage: tclsh tcl/results_table.tcl [--kind] TABLE.md VALUES.csv "RUN NAME" FILE [CONFIG ...]
source [file join [file dirname [file normalize [info script]]] results.tcl]

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

set with_kind 0
if {[lindex $argv 0] eq "--kind"} {
    set with_kind 1
    set argv [lrange $argv 1 end]
}
lassign $argv table values run file
set configs [lrange $argv 4 end]
if {$file eq "" || ($with_kind && ![llength $configs])} {
    puts stderr "usage: tclsh tcl/results_table.tcl \[--kind\] TABLE.md VALUES.csv \"RUN NAME\" FILE \[CONFIG ...\]"
    puts stderr "(--kind needs the configurations that hold the \[\[spec\]\] rows)"
    exit 1
}
if {[catch {
    set rows [results::read_table [read_text $table]]
    set vals [results::read_values [read_text $values]]
    set benches [results::spec_benches [lmap c $configs {read_text $c}]]
    set text [results::splice [read_text $file] [results::table $rows $vals $run $benches $with_kind]]
} msg]} {
    puts stderr "results_table: $msg"
    exit 1
}
set f [open $file w]
puts -nonewline $f $text
close $f
puts "$file: [llength $rows] rows from $table"
