# ----------------------------------------------------------------------------
# units.tcl    unit devices of the drawn blocks from the kit generator
# ----------------------------------------------------------------------------

set out build/gds/units
file mkdir $out

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# name          device                          w     l     nf
set units {
    unit_gm       sky130_fd_pr__nfet_01v8         4     0.25  2
    unit_quad     sky130_fd_pr__nfet_01v8         4     0.15  2
    unit_pair     sky130_fd_pr__pfet_01v8_lvt     4     0.35  6

    unit_follower sky130_fd_pr__nfet_01v8_lvt     5     0.15  2
    unit_sink     sky130_fd_pr__nfet_01v8         2     0.5   2
    unit_switch   sky130_fd_pr__pfet_01v8         10    0.25  2
    unit_drain    sky130_fd_pr__nfet_01v8         2     0.15  1
    unit_clamp    sky130_fd_pr__nfet_01v8         4     0.15  1
}

# The generator stops at 30 um a side, so the 31.6 um hold capacitor is four
# 15.8 um units in parallel, the same area.
# name          device                          w     l
set capacitors {
    unit_enable   sky130_fd_pr__cap_mim_m3_1      10    10
    unit_hold     sky130_fd_pr__cap_mim_m3_1      15.8  15.8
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

foreach {name device w l} $capacitors {
    load $name
    box 0 0 0 0
    magic::gencell sky130::$device device w $w l $l
    select clear
    gds write $out/$name.gds
}

quit -noprompt
