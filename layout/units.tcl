# ----------------------------------------------------------------------------
# units.tcl    unit devices of the drawn blocks from the kit generator
# ----------------------------------------------------------------------------

set out build/gds/units
file mkdir $out

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# name        device                          w     l     nf
set units {
    unit_gm     sky130_fd_pr__nfet_01v8         4     0.25  2
    unit_quad   sky130_fd_pr__nfet_01v8         4     0.15  2
    unit_pair   sky130_fd_pr__pfet_01v8_lvt     4     0.35  6
    unit_load   sky130_fd_pr__pfet_01v8_lvt     8     1     2
    unit_mirror sky130_fd_pr__pfet_01v8_lvt     4     1     1
    unit_enable sky130_fd_pr__pfet_01v8         5     0.15  4
    unit_clamp  sky130_fd_pr__pfet_01v8         0.42  0.15  1
    unit_sense  sky130_fd_pr__nfet_01v8         2.5   0.5   1
    unit_tail   sky130_fd_pr__nfet_01v8         3     1     2
    unit_ref    sky130_fd_pr__nfet_01v8         4     1     1
    unit_bleed  sky130_fd_pr__nfet_01v8         0.42  1     1
    unit_hold   sky130_fd_pr__nfet_01v8         2     0.15  1
    unit_drain  sky130_fd_pr__nfet_01v8         4     0.15  1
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

# ----------------------------------------------------------------------------
# Resistor and capacitor units
# ----------------------------------------------------------------------------

# The kit draws res_high_po only at its listed widths, so the 1p41 generator is
# given a lower limit of 1 um. Magic extracts the body as the plain res_high_po.

# name    device                            parameters
set passives {
    unit_rl sky130_fd_pr__res_high_po_1p41  {w 1  l 5  wmin 1 guard 0}
    unit_cc sky130_fd_pr__cap_mim_m3_1      {w 15 l 15}
}

foreach {name device parameters} $passives {
    load $name
    box 0 0 0 0
    magic::gencell sky130::$device device {*}$parameters
    select clear
    gds write $out/$name.gds
}

quit -noprompt
