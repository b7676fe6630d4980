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

.save i(vdd)

.control
set num_threads=1
tran 10p 40n 0 10p

* 49 LO periods from 20 ns
meas tran idd avg i(vdd) from=20n to=40n
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
echo "sim_time_ns = 40"
rusage time
.endc
.end
