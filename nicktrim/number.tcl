namespace eval ::nicktrim {}

# A plain finite decimal number. Tcl also takes nan, inf, 0x10 and 1e999
# for doubles, and reads 017 as octal.
proc ::nicktrim::finite {text} {
    if {![regexp {^[-+]?(0|[1-9][0-9]*|[0-9]*\.[0-9]+|[0-9]+\.)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) <= 1.7976931348623157e308}]
}
