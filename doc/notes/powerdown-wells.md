Power-down current with the drawn well junctions
================================================

The `pd` testbench holds EN low with the LO running and averages the
supply current over 49 LO periods from 20 ns. Magic's netlists of the
drawn blocks carry the devices and the wiring capacitance but not the
junctions of the n-wells and the deep n-well to the substrate, so the
testbench places them itself and prints their leakage (`iwell_ua`) beside
the supply current (`idd_ua`), which includes it.

## 1. Drawn wells

`tools/well_area.py` reads each block's GDS, flattens it, merges the
polygons of NWELL (64/20) and DNWELL (64/18) and prints their area and
perimeter, holes included, and the totals. The figures for the GDS of
commit 7e274eb are listed in the following table.

| Block | n-well area (um2) | n-well perimeter (um) | Deep n-well area (um2) | Deep n-well perimeter (um) |
|-------|------------------:|----------------------:|-----------------------:|---------------------------:|
| clover_core | 344.06 | 204.88 | 0 | 0 |
| clover_load | 2095.35 | 183.88 | 0 | 0 |
| clover_buffer | 325.02 | 330.26 | 601.34 | 114.24 |
| clover_bias | 7050.54 | 468.67 | 0 | 0 |
| Total | 9814.97 | 1187.69 | 601.34 | 114.24 |

The totals are typed into the testbench as parameters. A unit test runs
the tool on `build/gds` and fails if any of them differs from the drawn
figure by more than 5%, so `make test` draws the blocks before the unit
tests.

The power switch in the load's well and the widened last row of the bias's
mirror array took the n-well to 10519.54 um2 and 1237.41 um (GDS of commit
38eea32), which the testbench now carries. The deep n-well is unchanged.

## 2. Model

The models that signoff loads hold the substrate to deep n-well diode
(`sky130_fd_pr__model__parasitic__diode_ps2dn`) but no substrate to n-well
diode. The kit's ps2nw model is only in its ngspice parasitics folder. The
n-well junction is therefore modelled with the ps2dn diode on the n-well's
own area and perimeter, and both diodes are placed from VSS to VDD.

The leakage of the two models on the drawn n-well at ff, 1.98 V, 105 C is
listed in the following table, from an ngspice run of the diodes alone on
the ff models with gmin at 1e-15 S.

| Diode | Area and perimeter | ps2dn (nA) | ps2nw (nA) |
|-------|--------------------|-----------:|-----------:|
| n-well | 9814.97 um2, 1187.69 um | 11.43 | 0.58 |
| n-well, area alone | 9814.97 um2 | 2.76 | 0.45 |
| deep n-well | 601.34 um2, 114.24 um | 1.00 | 0.04 |

The ps2dn diode leaks about 20 times as much as ps2nw on the n-well (six
times per area, 65 times per perimeter), and the wells of the injection
pair sit on TA and TB, which are at VSS in power-down, not on VDD. The
printed well current is an over-estimate for both reasons.

## 3. Results

Each figure is from `signoff sim` of pd on the circuit of commit 7e274eb,
before and after the well junctions were added. The figures at the five
corners are listed in the following table.

| Corner | idd before (uA) | idd after (uA) | iwell (nA) | CPU before (s) | CPU after (s) |
|--------|----------------:|---------------:|-----------:|---------------:|--------------:|
| tt | 0.00401 | 0.00401 | 0.0047 | 2.5 | 2.7 |
| ss_cold | 0.00106 | 0.00107 | 0.0032 | 2.4 | 3.0 |
| ss_hot | 0.04506 | 0.05749 | 12.43 | 2.4 | 2.9 |
| ff_cold | 0.00129 | 0.00129 | 0.0040 | 2.3 | 2.5 |
| ff_hot | 1.7863 | 1.7987 | 12.43 | 2.3 | 2.8 |

The figures at the seven crossings are listed in the following table.

| Crossing | idd before (uA) | idd after (uA) | iwell (nA) | CPU before (s) | CPU after (s) |
|----------|----------------:|---------------:|-----------:|---------------:|--------------:|
| sf, 1.62 V, -40 C | 0.00108 | 0.00109 | 0.0032 | 2.4 | 2.9 |
| sf, 1.62 V, 105 C | 0.01707 | 0.02950 | 12.43 | 2.4 | 2.8 |
| fs, 1.62 V, -40 C | 0.00181 | 0.00181 | 0.0032 | 2.4 | 2.7 |
| fs, 1.62 V, 105 C | 4.9781 | 4.9906 | 12.43 | 2.6 | 2.7 |
| ff, 1.62 V, 105 C, low R and C | 1.6286 | 1.6410 | 12.43 | 2.3 | 3.4 |
| ss, 1.62 V, 105 C, low R and C | 0.04509 | 0.05752 | 12.43 | 2.3 | 2.7 |
| ff, 1.98 V, -40 C, high R and C | 0.00132 | 0.00132 | 0.0040 | 2.3 | 2.7 |

The leakage parameters of the ps2dn model are the same at every process
corner, so the well current follows the temperature and hardly the supply.
At -40 C it is ngspice's gmin of 1e-12 S across each diode (3.24 pA at
1.62 V, 3.96 pA at 1.98 V), and the junctions themselves leak less.

Where the supply current is large, it is the load's. A copy of the
testbench that feeds each block from its own supply source (operating
point, EN low) gives the load block 1.77 uA at ff_hot, 4.93 uA at fs,
1.62 V, 105 C and 1.61 uA at ff, 1.62 V, 105 C, low R and C, with the bias
at 0.02 to 0.05 uA, the buffer at 0.1 nA and the core at none. At fs,
1.62 V, 105 C the macro draws more than the specification's 2 uA, which
the specification's powerdown_current row holds at ff_hot alone.

## 4. Rows

powerdown_current_margin holds the supply current to 0.5 uA at every
corner, a quarter of the specification's limit, so that the I/Q macro's
two loads stay inside it. crossing_powerdown_current holds the
same limit at the crossings. Both miss on the loads' leakage and are
listed in `signoff/pending`.
