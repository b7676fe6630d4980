clover-mix conversion gain against RF frequency
* ----------------------------------------------------------------------------
* gain_rf.sp    conversion gain at one RF frequency, IF held at 10 MHz
* ----------------------------------------------------------------------------
* Run with --at rf_mhz=F. The post window of 400 to 600 ns holds whole RF
* periods only where F is a multiple of 5 MHz.

.include ../cells/clover_core.spice
.include ../cells/clover_inputs.spice
.include ../cells/clover_tank.spice
.include ../cells/clover_load.spice
.include ../cells/clover_buffer.spice
.include ../cells/clover_bias.spice
.include ../cells/clover_mix.spice

.param rf_mhz=2460

* supply and enable
VDD vdd 0 {vdd}
VEN en  0 pulse(0 {vdd} 10n 100p 100p 1 2)

* RF, 5 mV differential peak from 100 Ohm
VRFP rfsp 0 sin(0  2.5m {rf_mhz * 1e6})
VRFN rfsn 0 sin(0 -2.5m {rf_mhz * 1e6})
RRFP rfsp rfp 50
RRFN rfsn rfn 50

* LO 10 MHz below the RF, 0.6 V differential peak through 50 Ohm per side
VLOP losp 0 sin(0  0.3 {(rf_mhz - 10) * 1e6})
VLON losn 0 sin(0 -0.3 {(rf_mhz - 10) * 1e6})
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
tran 10p 600n 0 10p

* bias check, no figure from a dead reference
meas tran vref avg v(xdut.xbias.ref_res) from=500n to=600n
let iref = vref / rref
if iref < 0.5 * iref_design
  echo "gain_rf: reference current $&iref below half its design value, no figure"
  quit 1
end

let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata gain.txt vif vrf

* P - Q over the last 20 ns
let dpq = v(xdut.p) - v(xdut.q)
meas tran dpq_avg avg dpq from=580n to=600n
let dpq_mv = abs(dpq_avg) * 1e3
echo "dpq_mv = $&dpq_mv"
echo "sim_time_ns = 600"
rusage time
.endc
.end
