source [file join [file dirname [file normalize [info script]]] common.tcl]

set design [::nicktrim::sizes::read [file join $root design sizes.tcl]]
set base [file join $root build tests netlist_table]
file delete -force $base
file mkdir $base

# A topology folder of one small cell whose driver input x is joined by a
# table written beside it
proc table_case {name table {entries "m1 {y x vss vss}\n m2 {z w vss vss}"}} {
    set folder [file join $::base $name topology]
    file mkdir $folder
    set channel [open [file join $folder cell.tcl] w]
    puts $channel "ports {vss a b y z}\ntable ../legs.tcl\nentries {\n $entries\n}"
    close $channel
    if {$table ne "none"} {
        set channel [open [file join $::base $name legs.tcl] w]
        puts -nonewline $channel $table
        close $channel
    }
    return $folder
}

proc nodes {folder} {
    dict get [::nicktrim::netlist::topology cell $folder] entries
}

test netlist-table-1 {a table joins inner nodes to ports, and leaves the rest} -body {
    nodes [table_case plain "# bits\na x\nb w\n"]
} -result {m1 {y a vss vss} m2 {z b vss vss}}

test netlist-table-2 {swapping two entries swaps the joins} -body {
    nodes [table_case swapped "a w\nb x\n"]
} -result {m1 {y b vss vss} m2 {z a vss vss}}

test netlist-table-3 {a key that is no port fails} -body {
    error_of {nodes [table_case no_port "c x\nb w\n"]}
} -match glob -result {netlist: table '*legs.tcl': 'c' is no port of '*cell.tcl'}

test netlist-table-4 {a node that is a port, is not used, or is two words fails} -body {
    list [error_of {nodes [table_case to_port "a y\nb w\n"]}] [error_of {nodes [table_case unused "a x\nb q\n"]}] \
        [error_of {nodes [table_case two_words "a {x w}\n"]}]
} -match glob -result {{netlist: table '*legs.tcl': 'a' goes to 'y', which is no inner node of '*cell.tcl'} {netlist: table '*legs.tcl': 'b' goes to 'q', which is no inner node of '*cell.tcl'} {netlist: table '*legs.tcl': 'a' goes to 'x w', which is no inner node of '*cell.tcl'}}

test netlist-table-5 {two ports on one node fail, in either order} -body {
    list [error_of {nodes [table_case shared "a x\nb x\n"]}] [error_of {nodes [table_case shared_other "b x\na x\n"]}]
} -match glob -result {{netlist: table '*legs.tcl': 'x' takes both a and b} {netlist: table '*legs.tcl': 'x' takes both b and a}}

test netlist-table-6 {a port given twice fails} -body {
    error_of {nodes [table_case twice "a x\na w\n"]}
} -match glob -result {netlist: '*legs.tcl' names 'a' twice}

test netlist-table-7 {a missing, garbled or empty table fails} -body {
    list [error_of {nodes [table_case missing none]}] [error_of {nodes [table_case garbled "a \{x\nb w\n"]}] \
        [error_of {nodes [table_case empty "# nothing\n"]}]
} -match glob -result {{netlist: '*cell.tcl': cannot read its table '*legs.tcl'} {netlist: '*legs.tcl' is not a Tcl dict} {netlist: '*cell.tcl': its table '*legs.tcl' joins nothing}}

# the DAC's own table
test netlist-table-8 {each bit of the DAC drives its own leg, leg 6 the MSB's and leg 0 the half-LSB's} -body {
    set text [::nicktrim::netlist::cell $design dac]
    list [regexp -line -inline {^XDP6 .*} $text] [regexp -line -inline {^XDN5 .*} $text] [regexp -line -inline {^XDP0 .*} $text] \
        [regexp -all {leg[0-6]} $text]
} -result {{{XDP6 g6 b5 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1}} {{XDN5 g5 b4 vss vss sg13_hv_nmos w=2u l=0.45u ng=1}} {{XDP0 g0 half vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1}} 0}

test netlist-table-9 {the swapped_msb_weights patch makes b5 drive leg 5 and b4 leg 6, in the topology that the layout reads too} -body {
    set copy [file join $base fault]
    file mkdir $copy
    file copy -force [file join $root design] $copy
    exec patch -s -p1 -d $copy < [file join $root tests faults swapped_msb_weights.patch]
    set entries [dict get [::nicktrim::netlist::topology dac [file join $copy design topology]] entries]
    list [dict get $entries dp6] [dict get $entries dp5] [dict get $entries dp4]
} -result {{g6 b4 vdd vdd} {g5 b5 vdd vdd} {g4 b3 vdd vdd}}

cleanupTests
