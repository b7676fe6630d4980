clover-mix oscillation check, LO static
* ----------------------------------------------------------------------------
* osc.sp    ripple and settled P - Q after opposite RF kicks
* ----------------------------------------------------------------------------

.include ../cells/clover_mix.spice

* supply and enable
VDD vdd 0 {vdd}
VEN en  0 {vdd}

* RF kicks, 100 mV differential for 1 ns, positive at 10 ns, negative at 410 ns
VRFP rfsp 0 pwl(0 0 10n 0 10.1n  50m 11n  50m 11.1n 0 410n 0 410.1n -50m 411n -50m 411.1n 0)
VRFN rfsn 0 pwl(0 0 10n 0 10.1n -50m 11n -50m 11.1n 0 410n 0 410.1n  50m 411n  50m 411.1n 0)
RRFP rfsp rfp 50
RRFN rfsn rfn 50

* LO held static at balance through 50 Ohm per side
RLOP lop 0 50
RLON lon 0 50

* IF load
CIF ifp ifn 1p
RIF ifp ifn 10k

xdut en rfp rfn lop lon ifp ifn vdd 0 clover_mix

.save v(ifp) v(ifn) v(xdut.p) v(xdut.q) v(xdut.xbias.ref_res)

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
* The LO is static. A 50 ps step still holds four points in a period of the
* tank's 4.9 GHz, and trapezoidal integration does not damp a growing ring.
tran 20p 810n 0 50p

* bias check, no figure from a dead reference
meas tran vref avg v(xdut.xbias.ref_res) from=790n to=810n
let iref = vref / rref
if iref < 0.5 * iref_design
  echo "osc: reference current below half its design value, no figure"
  quit 1
end

* peak-to-peak from 200 ns after each kick, over 200 ns
let worst = 0
foreach node xdut.p xdut.q ifp ifn
  meas tran pp1 pp v($node) from=210n to=410n
  meas tran pp2 pp v($node) from=610n to=810n
  let worst = max(worst, max(pp1, pp2))
end

* settled differences between the two kicks
let dpq = v(xdut.p) - v(xdut.q)
let dif = v(ifp) - v(ifn)
meas tran dpq1 avg dpq from=390n to=410n
meas tran dpq2 avg dpq from=790n to=810n
meas tran dif1 avg dif from=390n to=410n
meas tran dif2 avg dif from=790n to=810n
let step_pq = abs(dpq1 - dpq2)
let step_if = abs(dif1 - dif2)
let worst = max(worst, max(step_pq, step_if))

let ripple_mv = worst * 1e3
let pq_step_mv = step_pq * 1e3
let if_step_mv = step_if * 1e3
echo "ripple_mv = $&ripple_mv"
echo "pq_step_mv = $&pq_step_mv"
echo "if_step_mv = $&if_step_mv"
echo "sim_time_ns = 810"
rusage time
.endc
.end
