# Magic: the LEF of one block from its built GDS, metal5 kept out over the whole block.
# LEF_GDS, LEF_CELL, LEF_PORTS (the schematic's port order) and LEF_OUT come from the environment.
# The obstruction is painted in this session only; the GDS is not written back.

proc fail {text} {
    puts stderr "lef.tcl: $text"
    exit 1
}

gds read $env(LEF_GDS)
load $env(LEF_CELL)
select top cell

# the ports, read back from the pins' purpose, in the schematic's order
set found {}
set p [port first]
while {$p != -1} {
    lappend found [port $p name]
    set p [port $p next]
}
if {$found ne $env(LEF_PORTS)} {
    fail "ports [join $found] where the schematic has [join $env(LEF_PORTS)]"
}

foreach name $env(LEF_PORTS) {
    switch -glob $name {
        vdd {set use power; set class inout}
        vss {set use ground; set class inout}
        out {set use signal; set class output}
        default {set use signal; set class input}
    }
    select clear
    findlabel $name
    select area label
    port class $class
    port use $use
}

# a minimum metal5 wire over a MIM top plate adds about 3 fF a unit
select top cell
tech unlock *
paint obsm5
lef write $env(LEF_OUT) -hide
quit -noprompt
