clover-mix wake-up from enable
* ----------------------------------------------------------------------------
* wake.sp    settling of every bias current and the IF common mode
* ----------------------------------------------------------------------------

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

xdut en rfp rfn lop lon ifp ifn vdd 0 clover_mix

.save i(vdd) v(ifp) v(ifn) v(xdut.xbias.ref_res)
.save @m.xdut.xbias.xm13a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm13b.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xbuffer.xmf1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbuffer.xmf2.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
let idd_design = 3.45m

* 40 points per LO period
let tlo = 1 / 2.45e9
tran 10.204082p 1020n 0 10.204082p

* tracked quantities
let supply = -i(vdd)
let if_cm = (v(ifp) + v(ifn)) / 2
let iref = v(xdut.xbias.ref_res) / rref
let m13a = abs(@m.xdut.xbias.xm13a.msky130_fd_pr__pfet_01v8[id])
let m13b = abs(@m.xdut.xbias.xm13b.msky130_fd_pr__pfet_01v8[id])
let gm_pair = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
let quad_p = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[id]
let quad_q = @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[id]
let buffer = @m.xdut.xbuffer.xmf1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbuffer.xmf2.msky130_fd_pr__nfet_01v8_lvt[id]
linearize supply if_cm iref m13a m13b gm_pair quad_p quad_q buffer

* one-period moving average, window end times in tw
let n = length(time)
let np = 40
let tw = time[np, n - 1]
let nlast = 9800
let nw = length(tw)

let t_latest = 0

* each current within 2% of its own final value
foreach sig supply iref m13a m13b gm_pair quad_p quad_q buffer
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
echo "sim_time_ns = 1020"
rusage time
.endc
.end
