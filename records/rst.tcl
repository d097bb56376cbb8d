# Simple reStructuredText tables for the generated pages

namespace eval rst {}

proc rst::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        set cells {}
        foreach cell $row width $widths {lappend cells [format %-*s $width $cell]}
        lappend lines [string trimright [join $cells "  "]]
        if {[llength $lines] == 2} {lappend lines $rule}
    }
    lappend lines $rule
    return [join $lines \n]
}
