# Finished child cells read into a Magic session

namespace eval ::layout {}

# Structure names of a GDS file. Magic's own `gds read` reports a bad file
# on the console only and returns no error, so we look at the records first.
proc ::layout::gds_cells {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set size [string length $data]
    set names {}
    set at 0
    while {$at + 4 <= $size} {
        binary scan $data @${at}Sucu length type
        if {$at == 0 && ($length != 6 || $type != 0)} {
            error "child: $path is not a GDS file"
        }
        if {$length < 4 || $length % 2 != 0} break

        # STRNAME and ENDLIB
        if {$type == 6} {
            set name [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]]
            lappend names [string trimright $name \0]
        } elseif {$type == 4} {
            return $names
        }
        incr at $length
    }
    error "child: $path is not a GDS file or is cut short"
}

# Reads CELL from a finished GDS read-only and returns its name. The parent
# places it with `getcell CELL child 0 0`. Magic keeps the GDS file and
# offsets of every cell read, and `gds write` copies those records instead
# of writing Magic's view, so layers that Magic cannot draw (EXTBlock)
# survive. The file must therefore stay in place until the parent is written.
proc ::layout::child {cell path} {
    set path [file normalize $path]
    if {![file isfile $path]} {
        error "child: no GDS file $path for cell $cell"
    }
    if {$cell ni [gds_cells $path]} {
        error "child: $path holds no cell $cell"
    }

    # already read
    if {[cellname list exists $cell] ne "0"} {
        if {[catch {cellname list property $cell GDS_FILE} source] || $source ne $path} {
            error "child: a cell $cell is in memory already and was not read from $path"
        }
        return $cell
    }

    # `gds read` makes the file's top cell the edit cell, so the parent's
    # edit cell and box are put back afterwards.
    set editing [cellname list self]
    set box [box values]
    set readonly [gds readonly]
    gds readonly true
    set failed [catch {gds read $path} message]
    gds readonly $readonly
    load $editing
    if {[llength $box] == 4} {
        box values {*}$box
    }
    if {$failed} {
        error "child: reading $path failed: $message"
    }

    if {[cellname list exists $cell] eq "0"
            || [catch {cellname list property $cell GDS_FILE} source] || $source ne $path} {
        error "child: Magic did not read cell $cell from $path"
    }
    return $cell
}
