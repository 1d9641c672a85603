namespace eval ::nicktrim {}

# A plain finite decimal number. Tcl also takes nan, inf, 0x10 and 1e999
# for doubles, and reads 017 as octal.
proc ::nicktrim::finite {text} {
    if {![regexp {^[-+]?(0|[1-9][0-9]*|[0-9]*\.[0-9]+|[0-9]+\.)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) <= 1.7976931348623157e308}]
}

# The "name = number" lines of a bench's file as a dict, each of the
# expected names exactly once. fail is the reader's own error command.
proc ::nicktrim::measured {path lines expected fail} {
    set measured {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            {*}$fail "'$path' line $number cannot be read: '$line'"
        }
        if {$name ni $expected} {
            {*}$fail "'$path' line $number names '$name', which the bench does not measure"
        }
        if {![::nicktrim::finite $value]} {
            {*}$fail "'$path' line $number holds '$value' for $name"
        }
        if {[dict exists $measured $name]} {
            {*}$fail "'$path' gives $name twice"
        }
        dict set measured $name $value
    }
    foreach name $expected {
        if {![dict exists $measured $name]} {
            {*}$fail "'$path' gives no $name"
        }
    }
    return $measured
}
