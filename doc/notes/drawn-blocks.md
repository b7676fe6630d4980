Drawn load, buffer and bias
===========================

The load, the IF buffer and the bias are drawn as the core is. Magic's kit
generator writes each unit device once (`layout/units.tcl`), and a short
gdstk script per block (`layout/clover_load.py`, `layout/clover_buffer.py`,
`layout/clover_bias.py`) places, mirrors and wires the units on metal-2
tracks and metal-3 straps and labels every port, and every inner net that a
testbench probes, on metal 3. Units are named after their block, because
the load and the buffer first both wrote a `unit_enable.gds` of their own.

## Matching

| Block | Arrangement |
|-------|-------------|
| clover_load | ML1, ML2 as 40 units of w 8 in four rows of 12 (`DABBAABBAABD`, each row mirrored with A and B swapped), an n-tap bar across the middle; RL1, RL2 as `D RL1 RL2 D`; MC1, MC2 as `D A B B A D` in fingers of 2.5 um; CC1 mirrored onto CC2 over the load array |
| clover_buffer | MF1, MF2 in four isolated p-wells in one deep n-well, ABBA, two units and end dummies in each well, each well tapped to its follower's source; MS1, MS2 as `DABBAABBAABBAABBAD`; XCDF as four MIM units of 15.8 um |
| clover_bias | XMN1 : XMN2 as `XNNNNNBBABBNNNNNX` (N is XMND); XM13A, XM13B and XMPD in six rows of 12 um units, A and B alternating and mirrored about the axis, XMPD in the middle columns, XMFG at the row ends; the VBG replica (XMREP, XMCAS) in two rows beside the array |

## Traps

- The kit draws res_high_po only at its listed widths. The 1p41 and 0p69
  generators are given width limits that take the width to draw (1 um and
  0.5 um); Magic extracts the body as the plain res_high_po with the drawn
  w and l, so the long bias resistors are straight bars in series whose
  lengths add up exactly.
- The MIM generator stops at 30 um a side, so the buffer's 31.6 um hold
  capacitor is four units of the same total area. LVS merges them.
- Metal 3 on another net must keep 1.34 um from a capacitor (capm.11), and
  no via2 may sit under one (capm.8). The load's OP and ON straps overlap
  only the inner edge of their own bottom plates, and the bias's capacitors
  sit either side of the channel that the mirror array's straps run up.
- A strap that serves one track is shorter than metal 3's minimum area
  (met3.6), so every strap is drawn at least 0.6 um long.
- Units with their own implant boxes are too close at a 0.35 um diffusion
  gap (nsdm, psdm, lvtn), so one implant box covers each row.
- Mid-array load units were over 15 um from a tap (LU.3 in Magic), which an
  n-tap bar across the array mends, as does an extra bar above the bias's
  PMOS logic row.
- Deep n-wells on different nets need 6.3 um; one deep n-well split into
  pockets by n-well stripes on VDD avoids it. Magic extracts the wells'
  junctions as wiring capacitance, not as devices.

## Wiring that moved the figures

Each block's wiring went into the rows through the extracted netlists, and
four places needed the circuit or the layout changed (tank tuning, bias
start-up with the bias drawn, and device stress with the blocks drawn notes,
which name their runs). The capacitances below are Magic's extraction of the
drawn blocks, merged by `make extract`.

- TA and TB carry 0.23 pF of wiring each (commit d2e5ad5), mostly the mirror
  array's tracks, which lowered the tank peak to 4.485 GHz at tt (`signoff
  sim` of tank, extracted blocks, tank tuning note). CT went from 1.5 to
  1.1 pF.
- The start-up and reference nets first ran straps over the mirror array,
  which slowed the bias start 2.8 times at ss_cold.
- Straps of the capacitors' nets crossed the mirror array and took 5 fF
  each from pbias.
- CC1 and CC2 shrink to 14.2 um, so that with the drawn wiring from OP and
  ON to CMG (48.6 fF with CC at 15 um at commit 92b08ee, 46.4 fF at 14.2 um
  at commit b0a9136) their total stays that of CC at 15 um.
