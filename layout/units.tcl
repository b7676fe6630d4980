# ----------------------------------------------------------------------------
# units.tcl    unit devices of the drawn blocks from the kit generator
# ----------------------------------------------------------------------------

set out build/gds/units
file mkdir $out

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# name         device                        w     l     nf
set units {
    unit_gm      sky130_fd_pr__nfet_01v8       4     0.25  2
    unit_quad    sky130_fd_pr__nfet_01v8       4     0.15  2
    unit_pair    sky130_fd_pr__pfet_01v8_lvt   4     0.35  6

    unit_mirror  sky130_fd_pr__pfet_01v8       12    1     2
    unit_mirror1 sky130_fd_pr__pfet_01v8       12    1     1
    unit_core    sky130_fd_pr__pfet_01v8_lvt   10    2     2
    unit_pinv    sky130_fd_pr__pfet_01v8       2     0.15  1
    unit_pstart  sky130_fd_pr__pfet_01v8       2     0.25  1
    unit_pweak   sky130_fd_pr__pfet_01v8       0.42  2     1
    unit_phold   sky130_fd_pr__pfet_01v8       4     1     1
    unit_phinv   sky130_fd_pr__pfet_01v8       4     0.25  1
    unit_pmin    sky130_fd_pr__pfet_01v8       0.42  0.15  1
    unit_pone    sky130_fd_pr__pfet_01v8       1     0.15  1
    unit_pclamp  sky130_fd_pr__pfet_01v8       8     0.15  1

    unit_ref     sky130_fd_pr__nfet_01v8       8     1     1
    unit_none    sky130_fd_pr__nfet_01v8       1     0.15  1
    unit_nmin    sky130_fd_pr__nfet_01v8       0.42  0.15  1
    unit_nthree  sky130_fd_pr__nfet_01v8       3     0.15  1
    unit_nfour   sky130_fd_pr__nfet_01v8       4     0.15  1
    unit_lo      sky130_fd_pr__nfet_01v8       2     0.15  1
    unit_start   sky130_fd_pr__nfet_01v8       4     0.5   1
    unit_sink    sky130_fd_pr__nfet_01v8       2     1     1
    unit_nlong   sky130_fd_pr__nfet_01v8       0.42  8     1
    unit_buffer  sky130_fd_pr__nfet_01v8       2     0.5   1
}

# The kit draws high-resistance poly only at its fixed widths, so the 0.69 um
# generator is given its width limits with the width to draw w 1 and w 0.5.
# name         generator                       w     l
set resistors {
    res_10       sky130_fd_pr__res_high_po_0p69  1     10
    res_13       sky130_fd_pr__res_high_po_0p69  1     13
    res_15       sky130_fd_pr__res_high_po_0p69  1     15
    res_19       sky130_fd_pr__res_high_po_0p69  1     19
    res_20       sky130_fd_pr__res_high_po_0p69  1     20
    res_thin_15  sky130_fd_pr__res_high_po_0p69  0.5   15
    res_thin_20  sky130_fd_pr__res_high_po_0p69  0.5   20
}

# name         w     l
set capacitors {
    cap_enb      12    12
    cap_en       7     7
    cap_ep       14    14
    cap_len      4.06  4.06
    cap_hold     10    10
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

foreach {name generator w l} $resistors {
    load $name
    box 0 0 0 0
    magic::gencell sky130::$generator device w $w l $l wmin $w wmax $w guard 0
    select clear
    gds write $out/$name.gds
}

foreach {name w l} $capacitors {
    load $name
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 device w $w l $l
    select clear
    gds write $out/$name.gds
}

quit -noprompt
