clover-mix injection pair latch margin
* ----------------------------------------------------------------------------
* latch.sp    core with the quad gates held through 50 Ohm
* ----------------------------------------------------------------------------
* The macro's blocks are placed one by one so that the quad gates can be
* driven directly, at balance and at full deflection, instead of through
* the LO coupling capacitors.

* supply and enable
VDD vdd 0 {vdd}
VEN en  0 {vdd}

* RF kicks, 100 mV differential for 1 ns, positive at 10 ns, negative at 410 ns
VRFP rfsp 0 pwl(0 0 10n 0 10.1n  50m 11n  50m 11.1n 0 410n 0 410.1n -50m 411n -50m 411.1n 0)
VRFN rfsn 0 pwl(0 0 10n 0 10.1n -50m 11n -50m 11.1n 0 410n 0 410.1n  50m 411n  50m 411.1n 0)
RRFP rfsp rfp 50
RRFN rfsn rfn 50

* quad gates from VBLO through 50 Ohm, LP up and LN down by VDEFL
RLOP lop 0 50
RLON lon 0 50
ELO   lob  0   vblo 0    1
VDEFL lobp lob dc   0
ELON  lobn lob lob  lobp 1
RLP   lobp lp  50
RLN   lobn ln  50

* TA and TB joined for the small-signal run only
RJOIN ta tb 1T

* test currents into P and Q
ITP 0 p dc 0 ac 1
ITQ 0 q dc 0 ac 1

* IF load
CIF ifp ifn 1p
RIF ifp ifn 10k

xinputs rfp rfn lop lon gp gn lpc lnc vbg vblo 0 clover_inputs
xcore   gp gn lp ln op on p q ta tb vdd 0 clover_core
xtank   ta tb t 0 clover_tank
xload   op on cmg cmg vcmref ibcm loaden hold enb vdd 0 clover_load
xbuffer op on ifp ifn vbb enb vdd 0 clover_buffer
xbias   en enb hold loaden ta tb vbg vblo vcmref ibcm vbb vdd 0 clover_bias

.save v(p) v(q) v(xbias.ref_res)

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
let gm_ratio = 0
let dpq_worst = 0
let g_diff = 0
let g_common = 0
let split = 0

foreach k 0 1
  if $k eq 0
    set tag = bal
  else
    set tag = defl
  end
  let dv = 0.3 * $k
  alter vdefl dc = $&dv

  * TA and TB joined, as CTA and CTB join them at RF
  alter rjoin = 5m
  op

  * bias check, no figure from a dead reference
  let iref = v(xbias.ref_res) / rref
  if iref < 0.5 * iref_design
    echo "latch: reference current below half its design value, no figure"
    quit 1
  end
  let split = abs(v(p) - v(q))

  * conductance at P, differential and common mode
  alter @itq[acphase] = 180
  ac lin 1 1e6 1e6
  let g_diff = real(1 / v(p))
  alter @itq[acphase] = 0
  ac lin 1 1e6 1e6
  let g_common = real(1 / v(p))

  * the pair acts in differential mode only, so the ratio is (gm_p - gds_p) / (g_sw + g_out)
  let ratio = 1 - g_diff / g_common

  * A pair that latches with its tails joined leaves P and Q apart, and the
  * small-signal ratio there means nothing, so it is given as 1.
  if split > 10m
    echo "latch: P and Q apart with TA and TB joined, pair latched"
    let ratio = 1
  end
  echo "gm_ratio_{$tag} = $&ratio"
  if $k eq 0
    let gm_ratio = ratio
  end

  alter rjoin = 1T
  * With the quad gates held, nothing here moves at the LO rate, so the
  * step can be 100 ps; the kick edges are breakpoints.
  tran 20p 810n 0 100p
  let dpq = v(p) - v(q)
  meas tran dpq1 avg dpq from=390n to=410n
  meas tran dpq2 avg dpq from=790n to=810n
  let step = abs(dpq1 - dpq2) * 1e3
  echo "dpq_{$tag}_mv = $&step"
  let dpq_worst = max(dpq_worst, step)

  * ripple from 200 ns after each kick
  meas tran pp1 pp dpq from=210n to=410n
  meas tran pp2 pp dpq from=610n to=810n
  let ripple = max(pp1, pp2) * 1e3
  echo "ripple_{$tag}_mv = $&ripple"
  let dpq_worst = max(dpq_worst, ripple)
end

let dpq_mv = dpq_worst
echo "gm_ratio = $&gm_ratio"
echo "dpq_mv = $&dpq_mv"
echo "sim_time_ns = 1620"
rusage time
.endc
.end
