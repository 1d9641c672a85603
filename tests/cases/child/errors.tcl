# ::layout::child on bad files, one result a line: case, code, message
source layout/child.tcl
cd build/tests/child/errors
units microns
snap internal

set results [open results.txt w]
proc attempt {name cell path} {
    set code [catch {::layout::child $cell $path} message]
    puts $::results [list $name $code $message]
}

cellname create parent
load parent
box 1 2 3 4

attempt missing bar missing.gds
attempt garbled bar garbled.gds
attempt cut bar cut.gds
attempt other other ../gds/bar.gds
attempt first bar ../gds/bar.gds
attempt again bar ../gds/bar.gds
puts $results [list state [cellname list self] [box values] [gds readonly]]
attempt copy bar copy.gds
attempt scale bar5 scale.gds

close $results
quit -noprompt
