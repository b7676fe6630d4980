clover-mix wake-up from enable
* ----------------------------------------------------------------------------
* wake.sp    settling of every bias current and the IF common mode
* ----------------------------------------------------------------------------

.include ../cells/clover_core.spice
.include ../cells/clover_inputs.spice
.include ../cells/clover_tank.spice
.include ../cells/clover_load.spice
.include ../cells/clover_buffer.spice
.include ../cells/clover_bias.spice
.include ../cells/clover_mix.spice

* supply, enable rises at 20 ns
VDD vdd 0 {vdd}
VEN en  0 pulse(0 {vdd} 20n 100p 100p 1 2)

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

* macro, as in clover_mix
xinputs rfp rfn lop lon gp gn lp ln vbg vblo 0 clover_inputs
xcore   gp gn lp ln op_core on_core p q ta tb vdd vss_core clover_core
xtank   ta tb t 0 clover_tank
xload   op on cmg cmg vcmref ibcm loaden hold enb vdd 0 clover_load
xbuffer op on ifp ifn vbb enb vdd_buffer 0 clover_buffer
xbias   en enb hold loaden ta_bias tb_bias vbg vblo vcmref ibcm vbb vdd 0 clover_bias

* pin currents: core, M13A and M13B at TA and TB, followers at the buffer's supply
VIVSS vss_core   0       dc 0
VIOP  op         op_core dc 0
VION  on         on_core dc 0
VITA  ta_bias    ta      dc 0
VITB  tb_bias    tb      dc 0
VIBUF vdd        vdd_buffer dc 0

.save i(vdd) i(vivss) i(viop) i(vion) i(vita) i(vitb) i(vibuf) v(ifp) v(ifn) v(xbias.ref_res)

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
let idd_design = 3.45m

* 16 points per LO period
let tlo = 1 / 2.45e9
tran 25.510204p 620n 0 25.510204p

* tracked quantities
let supply = -i(vdd)
let if_cm = (v(ifp) + v(ifn)) / 2
let iref = v(xbias.ref_res) / rref
let m13a = abs(i(vita))
let m13b = abs(i(vitb))
let gm_pair = i(vivss)
let quad_op = i(viop)
let quad_on = i(vion)
let buffer = i(vibuf)
linearize supply if_cm iref m13a m13b gm_pair quad_op quad_on buffer
wrdata wake.txt supply if_cm

* one-period moving average, window end times in tw
let n = length(time)
let np = 16
let tw = time[np, n - 1]
let nlast = 3920
let nw = length(tw)

let t_latest = 0

* each current within 2% of its own final value
foreach sig supply iref m13a m13b gm_pair quad_op quad_on buffer
  let run = integ($sig)
  let avg = (run[np, n - 1] - run[0, n - 1 - np]) / tlo
  let final_$sig = mean(avg[nw - nlast, nw - 1])
  let outside = abs(avg - final_$sig) gt (0.02 * abs(final_$sig))
  let t_exit = max(vecmax(outside * tw) - 20n, 0)
  let t_ns = t_exit * 1e9
  echo "t_{$sig}_ns = $&t_ns"
  let t_latest = max(t_latest, t_exit)
end

* IF common mode within 10 mV
let run = integ(if_cm)
let avg = (run[np, n - 1] - run[0, n - 1 - np]) / tlo
let final_cm = mean(avg[nw - nlast, nw - 1])
let outside = abs(avg - final_cm) gt 10m
let t_exit = max(vecmax(outside * tw) - 20n, 0)
let t_ns = t_exit * 1e9
echo "t_if_cm_ns = $&t_ns"
let t_latest = max(t_latest, t_exit)

* dead bias gives no settling time
let t_wake_ns = t_latest * 1e9
if final_supply < 0.5 * idd_design
  let t_wake_ns = 1e6
end
if final_iref < 0.5 * iref_design
  let t_wake_ns = 1e6
end
let idd_final_ma = final_supply * 1e3
echo "idd_final_ma = $&idd_final_ma"
echo "t_wake_ns = $&t_wake_ns"
echo "sim_time_ns = 620"
rusage time
.endc
.end
