clover-mix conversion gain and tail balance after an EN rise
* ----------------------------------------------------------------------------
* enable.sp    gain and P - Q after an EN rise, LO running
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
VEN en  0 pulse(0 {vdd} 10n 100p 100p 1 2)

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

* 28 points per LO period
tran 14.577259p 510n 0 14.577259p

* Every measure starts at a value no node reaches, because ngspice keeps
* the old value of a measure that fails.
let unset = 1e30
let vref = unset
let dpq_avg = unset

* bias check over the gain window, 400 to 500 ns after EN
meas tran vref avg v(xdut.xbias.ref_res) from=410n to=510n
if vref >= unset
  echo "enable: reference measure failed, no figure"
  quit 1
end
let iref = vref / rref
if iref < 0.5 * iref_design
  echo "enable: reference current $&iref below half its design value, no figure"
  quit 1
end

let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata gain.txt vif vrf

* P - Q at the end of the gain window, 49 LO periods
let dpq = v(xdut.p) - v(xdut.q)
meas tran dpq_avg avg dpq from=490n to=510n
if dpq_avg >= unset
  echo "enable: P - Q measure failed, no figure"
  quit 1
end
let dpq_mv = abs(dpq_avg) * 1e3
echo "dpq_mv = $&dpq_mv"
echo "sim_time_ns = 510"
rusage time
.endc
.end
