clover-mix power-down supply current
* ----------------------------------------------------------------------------
* pd.sp    supply current with EN low, LO running
* ----------------------------------------------------------------------------

.include ../cells/clover_mix.spice

* supply, enable held low
VDD vdd 0 {vdd}
VEN en  0 0

* RF idle through 100 Ohm
RRFP rfp 0 50
RRFN rfn 0 50

* LO, 0.6 V differential peak through 50 Ohm per side
VLOP losp 0 sin(0  0.3 2.45e9)
VLON losn 0 sin(0 -0.3 2.45e9)
RLOP losp lop 50
RLON losn lon 50

* IF load
CIF ifp ifn 1p
RIF ifp ifn 10k

xdut en rfp rfn lop lon ifp ifn vdd 0 clover_mix

* ----------------------------------------------------------------------------
* Well junctions
* ----------------------------------------------------------------------------
* The extracted netlists leave out the junctions of the drawn n-wells and
* deep n-well to the substrate, so they are placed here on the drawn totals
* in um2 and um, as tools/well_area.py reads them from the GDS of the layouts
* of commit 38eea32. VWELL carries their leakage alone.
.param nwell_area   = 10519.54
.param nwell_perim  = 1237.41
.param dnwell_area  = 601.34
.param dnwell_perim = 114.24

* The models that signoff loads hold no p-substrate to n-well diode, so the
* n-wells take the substrate to deep n-well diode. On the drawn n-well it
* leaks about 20 times what the kit's ps2nw model does at ff, 105 C
* (11.4 nA against 0.58 nA). All wells are put on VDD, although the
* injection pair's wells sit on TA and TB. Both make iwell an over-estimate.
VWELL vdd well 0
XNWELL  0 well sky130_fd_pr__model__parasitic__diode_ps2dn area={nwell_area} perim={nwell_perim}
XDNWELL 0 well sky130_fd_pr__model__parasitic__diode_ps2dn area={dnwell_area} perim={dnwell_perim}

.save i(vdd) i(vwell)

.control
set num_threads=1
tran 10p 40n 0 10p

* Every measure starts at a value no current reaches, because ngspice
* keeps the old value of a measure that fails.
let unset = 1e30
let idd = unset
let iwell = unset

* 49 LO periods from 20 ns
meas tran idd avg i(vdd) from=20n to=40n
meas tran iwell avg i(vwell) from=20n to=40n
if idd >= unset
  echo "pd: supply current measure failed, no figure"
  quit 1
end
if iwell >= unset
  echo "pd: well current measure failed, no figure"
  quit 1
end
let idd_ua = -idd * 1e6
let iwell_ua = iwell * 1e6
echo "idd_ua = $&idd_ua"
echo "iwell_ua = $&iwell_ua"
echo "sim_time_ns = 40"
rusage time
.endc
.end
