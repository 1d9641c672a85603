# File and netlist helpers that the study scripts share

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A netlist's text with mm_ok=0 on every MOS whose name, in lower case,
# matches none of patterns, so that only the matched devices draw mismatch
proc mismatch_only {text patterns} {
    set lines {}
    foreach line [split [string trimright $text] \n] {
        if {[regexp -nocase {^x(\S+)\s.*\ssg13_hv_[np]mos\s} $line -> name]} {
            set kept 0
            foreach pattern $patterns {
                if {[string match $pattern [string tolower $name]]} { set kept 1 }
            }
            if {!$kept} { append line " mm_ok=0" }
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}
