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
    load_enable       sky130_fd_pr__pfet_01v8         6     0.15  4
    load_clamp        sky130_fd_pr__pfet_01v8         0.42  0.15  1
    load_sense        sky130_fd_pr__nfet_01v8         2.5   0.5   1
    load_tail         sky130_fd_pr__nfet_01v8         4.5   1     2
    load_ref          sky130_fd_pr__nfet_01v8         4     1     1
    load_bleed        sky130_fd_pr__nfet_01v8         0.42  1     1
    load_hold         sky130_fd_pr__nfet_01v8         3     0.15  1
    load_drain        sky130_fd_pr__nfet_01v8         4     0.15  1
    load_switch       sky130_fd_pr__pfet_01v8         10    0.25  40
    load_release_p    sky130_fd_pr__pfet_01v8         1     0.15  1
    load_release_n    sky130_fd_pr__nfet_01v8         0.42  0.15  1

    buffer_follower   sky130_fd_pr__nfet_01v8_lvt     5     0.15  2
    buffer_sink       sky130_fd_pr__nfet_01v8         2     0.5   2
    buffer_switch     sky130_fd_pr__pfet_01v8         10    0.25  2
    buffer_drain      sky130_fd_pr__nfet_01v8         2     0.15  1
    buffer_clamp      sky130_fd_pr__nfet_01v8         4     0.5   1

    bias_mirror       sky130_fd_pr__pfet_01v8         12    1     2
    bias_mirror1      sky130_fd_pr__pfet_01v8         12    1     1
    bias_core         sky130_fd_pr__pfet_01v8_lvt     10    2     2
    bias_pinv         sky130_fd_pr__pfet_01v8         2     0.15  1
    bias_pstart       sky130_fd_pr__pfet_01v8         2     0.25  1
    bias_pweak        sky130_fd_pr__pfet_01v8         0.42  2     1
    bias_phold        sky130_fd_pr__pfet_01v8         4     1     1
    bias_phinv        sky130_fd_pr__pfet_01v8         4     0.25  1
    bias_pmin         sky130_fd_pr__pfet_01v8         0.42  0.15  1
    bias_pone         sky130_fd_pr__pfet_01v8         1     0.15  1
    bias_pclamp       sky130_fd_pr__pfet_01v8         8     0.15  1
    bias_ref          sky130_fd_pr__nfet_01v8         8     1     1
    bias_none         sky130_fd_pr__nfet_01v8         1     0.15  1
    bias_nmin         sky130_fd_pr__nfet_01v8         0.42  0.15  1
    bias_nthree       sky130_fd_pr__nfet_01v8         3     0.15  1
    bias_nfour        sky130_fd_pr__nfet_01v8         4     0.15  1
    bias_lo           sky130_fd_pr__nfet_01v8         2     0.15  1
    bias_start        sky130_fd_pr__nfet_01v8         4     0.5   1
    bias_sink         sky130_fd_pr__nfet_01v8         2     1     1
    bias_nlong        sky130_fd_pr__nfet_01v8         0.42  8     1
    bias_nslow        sky130_fd_pr__nfet_01v8         0.42  0.5   1
    bias_buffer       sky130_fd_pr__nfet_01v8         2     0.5   1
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

# The kit draws res_high_po only at its listed widths, so a generator is given
# limits that take the width to draw (1 um and 0.5 um). XRHT's 0.35 um is the
# 0p35 generator's own width. Magic extracts the body as the plain res_high_po.
# The generator stops at 30 um a side, so the buffer's 31.6 um hold capacitor
# is four 15.8 um units in parallel, the same area.

# name              device                            parameters
set passives {
    load_rl           sky130_fd_pr__res_high_po_1p41  {w 1    l 5    wmin 1 guard 0}
    load_cc           sky130_fd_pr__cap_mim_m3_1      {w 14.2 l 14.2}
    load_renl         sky130_fd_pr__res_high_po_1p41  {w 1    l 5.9  wmin 1 guard 0}
    load_rhl          sky130_fd_pr__res_high_po_0p35  {w 0.35 l 12.5 guard 0}
    load_cpwr         sky130_fd_pr__cap_mim_m3_1      {w 16   l 16}
    load_chl          sky130_fd_pr__cap_mim_m3_1      {w 10   l 10}

    buffer_enable     sky130_fd_pr__cap_mim_m3_1      {w 10   l 10}
    buffer_hold       sky130_fd_pr__cap_mim_m3_1      {w 15.8 l 15.8}

    bias_res_10       sky130_fd_pr__res_high_po_0p69  {w 1    l 10   wmin 1   wmax 1   guard 0}
    bias_res_13       sky130_fd_pr__res_high_po_0p69  {w 1    l 13   wmin 1   wmax 1   guard 0}
    bias_res_15       sky130_fd_pr__res_high_po_0p69  {w 1    l 15   wmin 1   wmax 1   guard 0}
    bias_res_19       sky130_fd_pr__res_high_po_0p69  {w 1    l 19   wmin 1   wmax 1   guard 0}
    bias_res_20       sky130_fd_pr__res_high_po_0p69  {w 1    l 20   wmin 1   wmax 1   guard 0}
    bias_res_thin_15  sky130_fd_pr__res_high_po_0p69  {w 0.5  l 15   wmin 0.5 wmax 0.5 guard 0}
    bias_res_thin_20  sky130_fd_pr__res_high_po_0p69  {w 0.5  l 20   wmin 0.5 wmax 0.5 guard 0}
    bias_res_slim_10  sky130_fd_pr__res_high_po_0p35  {w 0.35 l 10   guard 0}
    bias_cap_enb      sky130_fd_pr__cap_mim_m3_1      {w 22   l 22}
    bias_cap_en       sky130_fd_pr__cap_mim_m3_1      {w 7    l 7}
    bias_cap_ep       sky130_fd_pr__cap_mim_m3_1      {w 18   l 18}
    bias_cap_len      sky130_fd_pr__cap_mim_m3_1      {w 4.06 l 4.06}
    bias_cap_hold     sky130_fd_pr__cap_mim_m3_1      {w 10   l 10}
    bias_cap_ht_s     sky130_fd_pr__cap_mim_m3_1      {w 5    l 5}
}

foreach {name device parameters} $passives {
    load $name
    box 0 0 0 0
    magic::gencell sky130::$device device {*}$parameters
    select clear
    gds write $out/$name.gds
}

quit -noprompt
