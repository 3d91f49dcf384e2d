# spef_opens PATH: the nets of a SPEF file whose pins its resistors do not join, as a list of
# {net parts}; an error if the file holds no net
proc spef_opens {path} {
    set f [open $path r]
    set opens {}
    set nets 0
    set section {}
    while {[gets $f line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            *D_NET {
                set net [lindex $words 1]
                set pins {}
                array unset parent
                set section {}
                incr nets
            }
            *CONN - *CAP - *RES { set section [lindex $words 0] }
            *END {
                set groups {}
                foreach pin $pins { dict set groups [spef_root parent $pin] 1 }
                if {[dict size $groups] > 1} { lappend opens [list $net [dict size $groups]] }
                set section {}
            }
            default {
                if {$section eq "*CONN" && [lindex $words 0] in {*P *I}} {
                    set pin [lindex $words 1]
                    lappend pins $pin
                    if {![info exists parent($pin)]} { set parent($pin) $pin }
                } elseif {$section eq "*RES" && [llength $words] >= 4} {
                    lassign $words id a b
                    foreach node [list $a $b] {
                        if {![info exists parent($node)]} { set parent($node) $node }
                    }
                    set parent([spef_root parent $a]) [spef_root parent $b]
                }
            }
        }
    }
    close $f
    if {$nets == 0} { error "no net in $path" }
    return $opens
}

proc spef_root {array name} {
    upvar 1 $array parent
    while {$parent($name) ne $name} { set name $parent($name) }
    return $name
}
