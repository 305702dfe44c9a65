# Lone MIMs drawn by the kit's generator and extracted as signoff extracts the core, one
# netlist a cell. Run from the output folder (make mim-probe).

# HELPERS
# A single MIM is drawn twice: as the generator draws it, and with the bottom-plate contact's
# metal4 and via3 taken away, which leaves only the plates. The difference is the metal4
# sidewall between the top plate and that contact, which is real wiring. An array is drawn
# only whole, since its bottom plates meet through those contacts.
proc probe {name w l units bare} {
    load $name
    box values 0 0 0 0
    set params [list w $w l $l ny $units]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $params]
    if {$bare} {
        box values [expr {$w / 2.0 + 0.2}]um [expr {-$units * $l}]um [expr {$w + 10.0}]um [expr {$units * $l}]um
        erase via3
        erase m4
    }

    box values -0.1um -0.1um 0.1um 0.1um
    label top c m4
    port make
    set x [expr {-$w / 2.0 - 0.15}]
    box values ${x}um -0.05um [expr {$x + 0.1}]um 0.05um
    label bottom c m3
    port make

    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $name.spice
}

# SIZES
set names {}
foreach {w l units} {5 5 1 10 10 1 20 20 1 30 30 1 10 30 1 30 10 1 30 30 3} {
    set size ${w}_${l}
    if {$units > 1} {
        append size x$units
    }
    probe drawn_$size $w $l $units 0
    lappend names drawn_$size
    if {$units == 1} {
        probe plates_$size $w $l $units 1
        lappend names plates_$size
    }
}

# the list of finished probes, written last so that an unfinished run leaves none
set list [open probes.list w]
puts $list [join $names \n]
close $list
quit -noprompt
