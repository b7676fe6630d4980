# ----------------------------------------------------------------------------
# units.tcl    unit devices of clover_core from the kit generator
# ----------------------------------------------------------------------------

set out build/gds/units
file mkdir $out

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# name       device                          w     l     nf
set units {
    unit_gm   sky130_fd_pr__nfet_01v8         4     0.25  2
    unit_quad sky130_fd_pr__nfet_01v8         4     0.15  2
    unit_pair sky130_fd_pr__pfet_01v8_lvt     4     0.35  6
}

# ----------------------------------------------------------------------------
# Generate and write
# ----------------------------------------------------------------------------

foreach {name device w l nf} $units {
    load $name
    # The generator needs a box in the edit cell, else the first call draws nothing.
    box 0 0 0 0
    magic::gencell sky130::$device device w $w l $l nf $nf guard 0 topc 1 botc 0
    select clear
    gds write $out/$name.gds
}

quit -noprompt
