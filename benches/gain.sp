clover-mix conversion gain
* ----------------------------------------------------------------------------
* gain.sp    conversion gain, EN high from the operating point
* ----------------------------------------------------------------------------

.include ../cells/clover_core.spice
.include ../cells/clover_inputs.spice
.include ../cells/clover_tank.spice
.include ../cells/clover_load.spice
.include ../cells/clover_buffer.spice
.include ../cells/clover_bias.spice
.include ../cells/clover_mix.spice

* supply and enable
VDD vdd 0 {vdd}
VEN en  0 {vdd}

* RF, 5 mV differential peak from 100 Ohm
VRFP rfsp 0 sin(0  2.5m 2.46e9)
VRFN rfsn 0 sin(0 -2.5m 2.46e9)
RRFP rfsp rfp 50
RRFN rfsn rfn 50

* LO, 0.6 V differential peak through 50 Ohm per side
VLOP losp 0 sin(0  0.3 2.45e9)
VLON losn 0 sin(0 -0.3 2.45e9)
RLOP losp lop 50
RLON losn lon 50

* IF load
CIF ifp ifn 1p
RIF ifp ifn 10k

xdut en rfp rfn lop lon ifp ifn vdd 0 clover_mix

.save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.xbias.ref_res)
.save v(xdut.p) v(xdut.q)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let rref = 3.625k
let iref_design = 20u
tran 14.577259p 200n 0 14.577259p

* bias check, no figure from a dead reference
meas tran vref avg v(xdut.xbias.ref_res) from=100n to=200n
let iref = vref / rref
if iref < 0.5 * iref_design
  echo "gain: reference current $&iref below half its design value, no figure"
  quit 1
end

let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata gain.txt vif vrf

* P - Q, 49 LO periods
let dpq = v(xdut.p) - v(xdut.q)
meas tran dpq_avg avg dpq from=180n to=200n
let dpq_mv = abs(dpq_avg) * 1e3
echo "dpq_mv = $&dpq_mv"
echo "sim_time_ns = 200"
rusage time
.endc
.end
