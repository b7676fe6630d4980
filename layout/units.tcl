# ----------------------------------------------------------------------------
# units.tcl    unit devices of the drawn blocks from the kit generator
# ----------------------------------------------------------------------------

set out build/gds/units
file mkdir $out

# ----------------------------------------------------------------------------
# Transistor units
# ----------------------------------------------------------------------------

# name              device                          w     l     nf
set units {
    unit_gm           sky130_fd_pr__nfet_01v8         4     0.25  2
    unit_quad         sky130_fd_pr__nfet_01v8         4     0.15  2
    unit_pair         sky130_fd_pr__pfet_01v8_lvt     4     0.35  6

    load_load         sky130_fd_pr__pfet_01v8_lvt     8     1     2
    load_mirror       sky130_fd_pr__pfet_01v8_lvt     4     1     1
    load_enable       sky130_fd_pr__pfet_01v8         5     0.15  4
    load_clamp        sky130_fd_pr__pfet_01v8         0.42  0.15  1
    load_sense        sky130_fd_pr__nfet_01v8         2.5   0.5   1
    load_tail         sky130_fd_pr__nfet_01v8         3     1     2
    load_ref          sky130_fd_pr__nfet_01v8         4     1     1
    load_bleed        sky130_fd_pr__nfet_01v8         0.42  1     1
    load_hold         sky130_fd_pr__nfet_01v8         2     0.15  1
    load_drain        sky130_fd_pr__nfet_01v8         4     0.15  1

    buffer_follower   sky130_fd_pr__nfet_01v8_lvt     5     0.15  2
    buffer_sink       sky130_fd_pr__nfet_01v8         2     0.5   2
    buffer_switch     sky130_fd_pr__pfet_01v8         10    0.25  2
    buffer_drain      sky130_fd_pr__nfet_01v8         2     0.15  1
    buffer_clamp      sky130_fd_pr__nfet_01v8         4     0.15  1
}

foreach {name device w l nf} $units {
    load $name
    # The generator needs a box in the edit cell, else the first call draws nothing.
    box 0 0 0 0
    magic::gencell sky130::$device device w $w l $l nf $nf guard 0 topc 1 botc 0
    select clear
    gds write $out/$name.gds
}

# ----------------------------------------------------------------------------
# Resistor and capacitor units
# ----------------------------------------------------------------------------

# The kit draws res_high_po only at its listed widths, so the 1p41 generator is
# given a lower limit of 1 um. Magic extracts the body as the plain res_high_po.
# The generator stops at 30 um a side, so the buffer's 31.6 um hold capacitor
# is four 15.8 um units in parallel, the same area.

# name              device                            parameters
set passives {
    load_rl           sky130_fd_pr__res_high_po_1p41  {w 1    l 5    wmin 1 guard 0}
    load_cc           sky130_fd_pr__cap_mim_m3_1      {w 15   l 15}

    buffer_enable     sky130_fd_pr__cap_mim_m3_1      {w 10   l 10}
    buffer_hold       sky130_fd_pr__cap_mim_m3_1      {w 15.8 l 15.8}
}

foreach {name device parameters} $passives {
    load $name
    box 0 0 0 0
    magic::gencell sky130::$device device {*}$parameters
    select clear
    gds write $out/$name.gds
}

quit -noprompt
