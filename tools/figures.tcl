# ============================================================================
# figures.tcl                    Row bounds and run figures for the reports
# ============================================================================

package require csv

namespace eval figures {}

proc figures::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Row name -> {min max about unit} from configuration or limits files, in
# the order the files give them
proc figures::bounds {files} {
    set bounds [dict create]
    foreach file $files {
        set text [string map {"\[\[spec\]\]" \x01 "\[\[bench\]\]" \x02 "\[\[rebuilt\]\]" \x02 "\[\[corner\]\]" \x02} [slurp $file]]
        foreach block [lrange [split $text \x01] 1 end] {
            set block [lindex [split $block \x02] 0]
            if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
                error "a row of $file has no name"
            }
            set fields {}
            foreach key {min max about unit} {
                set value ""
                if {![regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $block -> value]} {
                    regexp -line "^$key\\s*=\\s*(\\S+)" $block -> value
                }
                lappend fields $value
            }
            set stretch [regexp -line {^stretch\s*=\s*true} $block]
            dict set bounds $name [list {*}$fields $stretch]
        }
    }
    return $bounds
}

proc figures::misses {bounds row value} {
    lassign [dict get $bounds $row] low high
    expr {($low ne "" && $value < $low) || ($high ne "" && $value > $high)}
}

# The worse of two values against a row's bounds
proc figures::worse {bounds row left right} {
    lassign [dict get $bounds $row] low high
    if {$left eq ""} { return $right }
    if {$low ne "" && $high eq ""} { return [expr {min($left, $right)}] }
    if {$high ne "" && $low eq ""} { return [expr {max($left, $right)}] }
    set middle [expr {($low + $high) / 2.0}]
    expr {abs($right - $middle) > abs($left - $middle) ? $right : $left}
}

# Row -> corner -> worst value, and the corners in order of appearance, from
# a run's values.csv. Sample and statistic lines are kept under their where.
proc figures::values {path bounds} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path has an unexpected heading: [lindex $lines 0]"
    }
    set values [dict create]
    set corners {}
    foreach line [lrange $lines 1 end] {
        lassign [::csv::split $line] row where value unit netlist
        if {![string is double -strict $value]} {
            error "$path holds a value that is not a number: $line"
        }
        if {![dict exists $bounds $row]} {
            error "$path holds row $row, which no configuration names"
        }
        if {$where ni $corners} { lappend corners $where }
        set old [expr {[dict exists $values $row $where] ? [lindex [dict get $values $row $where] 0] : ""}]
        dict set values $row $where [list [worse $bounds $row $old $value] $unit $netlist]
    }
    if {![dict size $values]} {
        error "$path holds no values"
    }
    return [list $values $corners]
}

# Limit of a row in words
proc figures::limit {low high unit} {
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    if {$low ne "" && $high ne ""} { return "$low to $high$unit" }
    if {$low ne ""} { return "at least $low$unit" }
    return "at most $high$unit"
}

# Table rows (name, limit, worst value at each corner, netlists) of every
# row with values, in the order of the bounds, and the statistical rows in
# words. A value that misses its row is in bold.
proc figures::corner_rows {bounds values corners} {
    set rows {}
    set statistics {}
    dict for {row fields} $bounds {
        if {![dict exists $values $row]} continue
        lassign $fields low high about unit stretch
        set cells [list [expr {$stretch ? "$row (stretch)" : $row}] [limit $low $high $unit]]
        set netlists {}
        foreach corner $corners {
            set cell "-"
            dict for {where entry} [dict get $values $row] {
                if {$where eq $corner || [string match "$corner, *" $where]} {
                    lassign $entry value unit netlist
                    if {$netlist ni $netlists} { lappend netlists $netlist }
                    set cell [format %.4g $value]
                    if {[misses $bounds $row $value]} {
                        set cell "**$cell**"
                    }
                    if {$where ne $corner} {
                        lappend statistics "$row at [string map [list "$corner, " "$corner is the "] $where]"
                    }
                }
            }
            lappend cells $cell
        }
        lappend cells [join $netlists ", "]
        lappend rows $cells
    }
    return [list $rows $statistics]
}

# Column widths of a table
proc figures::widths {heading rows} {
    set widths [lmap cell $heading {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    return $widths
}

proc figures::line {cells widths separator} {
    string trimright [join [lmap cell $cells width $widths {format %-*s $width $cell}] $separator]
}

# reStructuredText simple table
proc figures::rst_table {heading rows} {
    set widths [widths $heading $rows]
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text "$rule\n[line $heading $widths "  "]\n$rule\n"
    foreach row $rows {
        append text [line $row $widths "  "]\n
    }
    return "$text$rule\n"
}

# Markdown table
proc figures::markdown_table {heading rows} {
    set widths [widths $heading $rows]
    set text "| [join [lmap cell $heading width $widths {format %-*s $width $cell}] { | }] |\n"
    append text "|[join [lmap width $widths {string repeat - [expr {$width + 2}]}] |]|\n"
    foreach row $rows {
        append text "| [join [lmap cell $row width $widths {format %-*s $width $cell}] { | }] |\n"
    }
    return $text
}
