# ============================================================================
# netcompare.tcl                 Compares two SPICE netlists of one cell
# ============================================================================
# Usage: tclsh tools/netcompare.tcl ?-map FILE? BEFORE.spice AFTER.spice
#
# Exit status 0 when the netlists are the same, 1 when they differ, 2 when a
# file cannot be read or a line cannot be parsed.

namespace eval netcompare {
    # nodes ahead of the model or value, by device letter
    variable node_count {r 2 c 2 l 2 d 2 v 2 i 2 f 2 h 2 b 2 e 4 g 4 m 4 q 3 j 3}
}

proc netcompare::fail {message} {
    puts stderr "netcompare: $message"
    exit 2
}

proc netcompare::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Whitespace-separated words. A quoted or braced part stays in its word, with
# its inner whitespace reduced to single blanks.
proc netcompare::words {line} {
    set words {}
    set word ""
    set close ""
    foreach char [split $line ""] {
        if {$close ne ""} {
            if {[string is space $char]} {
                if {[string index $word end] ne " "} {append word " "}
                continue
            }
            append word $char
            if {$char eq $close} {set close ""}
        } elseif {[string is space $char]} {
            if {$word ne ""} {lappend words $word}
            set word ""
        } else {
            append word $char
            switch -- $char {
                ' {set close '}
                \" {set close \"}
                \{ {set close \}}
            }
        }
    }
    if {$close ne ""} {
        return -code error "unclosed $close"
    }
    if {$word ne ""} {lappend words $word}
    return $words
}

# Logical lines with their first physical line numbers
proc netcompare::logical_lines {path} {
    set lines {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# A netlist as a dict: scope -> {ports PORTS devices DICT other LIST}. The
# scope is the subcircuit name, or "" outside every subcircuit.
proc netcompare::read_netlist {path} {
    variable node_count
    set netlist [dict create "" {ports {} devices {} other {}}]
    set scope ""
    foreach entry [logical_lines $path] {
        lassign $entry number line
        set where "$path:$number"
        set text [string trim $line]
        if {$text eq "" || [string match {\*\* sch_path:*} $text]} continue
        if {[catch {words $text} tokens]} {
            fail "$where: garbled line ($tokens): $text"
        }

        # subcircuit bounds, also in xschem's commented top level
        set head [string tolower [lindex $tokens 0]]
        if {$head in {.subckt **.subckt}} {
            if {$scope ne ""} {fail "$where: .subckt inside $scope"}
            set scope [lindex $tokens 1]
            if {$scope eq ""} {fail "$where: garbled line: $text"}
            if {[dict exists $netlist $scope]} {fail "$where: second .subckt $scope"}
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string first = $token] >= 0} {
                    fail "$where: parameters on a .subckt line are not read: $text"
                }
                lappend ports $token
            }
            dict set netlist $scope [dict create ports $ports devices {} other {}]
            continue
        }
        if {$head in {.ends **.ends}} {
            if {$scope eq ""} {fail "$where: .ends outside a subcircuit"}
            set scope ""
            continue
        }

        # comments and control lines are compared as text
        if {[string index $text 0] in {* .}} {
            dict with netlist $scope {lappend other [join $tokens " "]}
            continue
        }

        if {![regexp {^[A-Za-z]} $text]} {
            fail "$where: garbled line: $text"
        }
        set name [lindex $tokens 0]
        set letter [string tolower [string index $name 0]]
        set positional {}
        set parameters {}
        foreach token [lrange $tokens 1 end] {
            set equals [string first = $token]
            if {$equals < 0} {
                if {[llength $parameters]} {
                    fail "$where: garbled line (node after a parameter): $text"
                }
                lappend positional $token
                continue
            }
            set key [string range $token 0 [expr {$equals - 1}]]
            set value [string range $token [expr {$equals + 1}] end]
            if {$key eq "" || $value eq ""} {
                fail "$where: garbled line (parameter $token): $text"
            }
            lappend parameters [list $key $value]
        }
        if {$letter eq "x"} {
            set count [expr {[llength $positional] - 1}]
        } elseif {[dict exists $node_count $letter]} {
            set count [dict get $node_count $letter]
        } else {
            fail "$where: garbled line (unknown device $name): $text"
        }
        if {$count < 1 || [llength $positional] <= $count} {
            fail "$where: garbled line (too few nodes or no model): $text"
        }
        set device [dict create \
            nets [lrange $positional 0 [expr {$count - 1}]] \
            model [lrange $positional $count end] \
            parameters [lsort -index 0 $parameters] line $number]
        set devices [dict get $netlist $scope devices]
        if {[dict exists $devices $name]} {
            fail "$where: device $name appears twice"
        }
        dict set netlist $scope devices $name $device
    }
    if {$scope ne ""} {fail "$path: .subckt $scope has no .ends"}
    return $netlist
}

# Map file lines "old new", # comments and blank lines allowed
proc netcompare::read_map {path} {
    set map [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != 2} {
            fail "$path:$number: a map line is \"old new\": $text"
        }
        lassign $fields old new
        if {[dict exists $map $old]} {fail "$path:$number: $old is mapped twice"}
        dict set map $old $new
    }
    return $map
}

# ----------------------------------------------------------------------------
# Renaming
# ----------------------------------------------------------------------------
# Only internal nets are renamed. Renaming onto a net that already exists
# would merge two nets, so it is refused, as is an entry that renames nothing.
proc netcompare::apply_map {netlist map} {
    set used [dict create]
    dict for {scope body} $netlist {
        set ports [dict get $body ports]
        set existing [dict create]
        dict for {name device} [dict get $body devices] {
            foreach net [dict get $device nets] {dict set existing $net 1}
        }
        dict for {old new} $map {
            if {![dict exists $existing $old]} continue
            if {$old in $ports} {fail "map renames port $old of $scope"}
            if {[dict exists $existing $new] && $new ne $old} {
                fail "map renames $old onto $new, a net that $scope already has"
            }
            dict set used $old 1
        }
        set devices [dict get $body devices]
        dict for {name device} $devices {
            set nets {}
            foreach net [dict get $device nets] {
                lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
            }
            dict set devices $name nets $nets
        }
        dict set netlist $scope devices $devices
    }
    dict for {old new} $map {
        if {![dict exists $used $old]} {fail "map entry \"$old $new\" renames no net"}
    }
    return $netlist
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# The keys of two dicts in dictionary order: those in one of them only are
# differences, named after LABEL, and the rest are returned as common
proc netcompare::pair_keys {label before after} {
    set differences {}
    set common {}
    foreach key [lsort -dictionary -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $after $key]} {
            lappend differences "$label $key is missing"
        } elseif {![dict exists $before $key]} {
            lappend differences "$label $key is extra"
        } else {
            lappend common $key
        }
    }
    return [list $differences $common]
}

proc netcompare::compare_devices {scope before after} {
    lassign [pair_keys "$scope: device" $before $after] differences names
    foreach name $names {
        set old [dict get $before $name]
        set new [dict get $after $name]
        set old_nets [dict get $old nets]
        set new_nets [dict get $new nets]
        if {[llength $old_nets] != [llength $new_nets]} {
            lappend differences "$scope: $name has nodes ($old_nets), now ($new_nets)"
        } else {
            set pin 0
            foreach old_net $old_nets new_net $new_nets {
                incr pin
                if {$old_net ne $new_net} {
                    lappend differences "$scope: $name node $pin is $old_net, now $new_net"
                }
            }
        }
        if {[dict get $old model] ne [dict get $new model]} {
            lappend differences "$scope: $name model [dict get $old model], now [dict get $new model]"
        }
        set old_parameters [dict get $old parameters]
        set new_parameters [dict get $new parameters]
        if {$old_parameters ne $new_parameters} {
            foreach parameter $old_parameters {
                if {$parameter ni $new_parameters} {
                    lappend differences "$scope: $name parameter [join $parameter =] is gone"
                }
            }
            foreach parameter $new_parameters {
                if {$parameter ni $old_parameters} {
                    lappend differences "$scope: $name parameter [join $parameter =] is new"
                }
            }
        }
    }
    return $differences
}

# Lines kept as text, compared as sorted lists
proc netcompare::compare_other {scope before after} {
    set differences {}
    set old [lsort $before]
    set new [lsort $after]
    foreach line [lsort -unique [concat $old $new]] {
        set old_count [llength [lsearch -all -exact $old $line]]
        set new_count [llength [lsearch -all -exact $new $line]]
        if {$old_count > $new_count} {
            lappend differences "$scope: line \"$line\" is missing"
        } elseif {$new_count > $old_count} {
            lappend differences "$scope: line \"$line\" is extra"
        }
    }
    return $differences
}

proc netcompare::compare {before after} {
    lassign [pair_keys subcircuit $before $after] differences scopes
    foreach scope $scopes {
        set label [expr {$scope eq "" ? "top level" : $scope}]
        set old [dict get $before $scope]
        set new [dict get $after $scope]
        if {[dict get $old ports] ne [dict get $new ports]} {
            lappend differences "$label: ports ([dict get $old ports]), now ([dict get $new ports])"
        }
        lappend differences {*}[compare_devices $label \
            [dict get $old devices] [dict get $new devices]]
        lappend differences {*}[compare_other $label [dict get $old other] [dict get $new other]]
    }
    return $differences
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc netcompare::main {arguments} {
    set map [dict create]
    if {[lindex $arguments 0] eq "-map"} {
        if {[llength $arguments] < 2} {fail "-map needs a file"}
        set map [read_map [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh netcompare.tcl ?-map FILE? BEFORE.spice AFTER.spice"
        exit 2
    }
    lassign $arguments before_path after_path
    set before [apply_map [read_netlist $before_path] $map]
    set after [read_netlist $after_path]

    set differences [compare $before $after]
    if {[llength $differences]} {
        foreach line $differences {puts $line}
        set count [llength $differences]
        set noun [expr {$count == 1 ? "difference" : "differences"}]
        puts "$count $noun between $before_path and $after_path"
        exit 1
    }
    set count 0
    dict for {scope body} $after {incr count [dict size [dict get $body devices]]}
    set scopes [lsearch -all -inline -not -exact [dict keys $after] ""]
    puts "same: $count devices in [join $scopes {, }], [dict size $map] nets renamed"
    exit 0
}

netcompare::main $argv
