# Internal nodes of a subcircuit, read from its SPICE file, and their names seen from an instance

namespace eval nodes {}

# the words of every line of subcircuit NAME in FILE, continuation lines joined and comments cut
proc nodes::lines {file name} {
    set handle [open $file]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    set inside 0
    set found 0
    set answer {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [regsub {;.*$} $line ""]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $name}]
            if {$inside} {
                set found 1
                lappend answer $words
            }
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first ne "" && [string index $first 0] ni {* .}} {
            lappend answer $words
        }
    }
    if {!$found} {
        error "no subcircuit $name in $file"
    }
    return $answer
}

# internal nodes in the order they first appear; ports, parameters and ground left out
proc nodes::internal {file name} {
    set lines [nodes::lines $file $name]
    set ports [lrange [lindex $lines 0] 2 end]
    set answer {}
    foreach words [lrange $lines 1 end] {
        set connections {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} { break }
            lappend connections $word
        }
        # an instance's last word before its parameters is the subcircuit or model
        if {[string match -nocase x* [lindex $words 0]]} {
            set connections [lrange $connections 0 end-1]
        } else {
            set connections [lrange $connections 0 1]
        }
        foreach node $connections {
            if {$node ni $ports && $node ne "0" && $node ni $answer} {
                lappend answer $node
            }
        }
    }
    if {![llength $answer]} {
        error "subcircuit $name in $file has no internal node"
    }
    return $answer
}

# every node that a settled preset covers, as rect.NODE or bias.NODE, with its share of storage
proc nodes::preset_nodes {root} {
    set answer [list vstor 1.0]
    foreach node [nodes::internal $root/spice/rectifier.sp rectifier] {
        lappend answer rect.$node [expr {[string range $node 1 end] / 12.0}]
    }
    # a(k) and the shunt side's nodes sit mid-step, the series side's (names ending in r) at d(k)
    for {set k 1} {$k <= 12} {incr k} {
        foreach node [nodes::internal $root/spice/rectifier.sp rectifier_stage] {
            set place [expr {[string index $node end] eq "r" ? $k : $k - 0.5}]
            lappend answer rect.x$k.$node [expr {$place / 12.0}]
        }
    }
    foreach node [nodes::internal $root/spice/cbias.sp cbias] {
        lappend answer bias.$node 0.0
    }
    return $answer
}

# hierarchical name of a preset node for the rectifier at RECT and cbias at BIAS
proc nodes::path {name rect bias} {
    if {$name eq "vstor"} { return vstor }
    if {![regexp {^(rect|bias)\.(.*)$} $name -> block node]} { error "'$name' is no preset node" }
    return [expr {$block eq "rect" ? "$rect.$node" : "$bias.$node"}]
}
