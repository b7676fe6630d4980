clover-mix active supply current
* ----------------------------------------------------------------------------
* active.sp    supply current with EN high, LO running, RF idle
* ----------------------------------------------------------------------------

.include ../cells/clover_mix.spice

* supply and enable
VDD vdd 0 {vdd}
VEN en  0 {vdd}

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

.save @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
.save i(vdd) v(vdd) v(ifp) v(ifn) v(xdut.xbias.ref_res) v(xdut.xbias.rep_d) v(xdut.ta) v(xdut.tb) v(xdut.p) v(xdut.q) v(xdut.op) v(xdut.on)

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
tran 10p 170n 0 10p

* bias check, no figure from a dead reference
meas tran vref avg v(xdut.xbias.ref_res) from=150n to=170n
let iref = vref / rref
if iref < 0.5 * iref_design
  echo "active: reference current below half its design value, no figure"
  quit 1
end

* 49 LO periods from 150 ns
meas tran idd avg i(vdd) from=150n to=170n
meas tran t_avg avg v(xdut.ta) from=150n to=170n
meas tran t_peak max v(xdut.ta) from=150n to=170n
meas tran p_avg avg v(xdut.p) from=150n to=170n
meas tran op_avg avg v(xdut.op) from=150n to=170n
meas tran on_avg avg v(xdut.on) from=150n to=170n
meas tran ifp_avg avg v(ifp) from=150n to=170n
meas tran ifn_avg avg v(ifn) from=150n to=170n
meas tran vdd_avg avg v(vdd) from=150n to=170n
let quad_p = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[id]
meas tran iqp avg quad_p from=150n to=170n
meas tran im1 avg @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] from=150n to=170n
meas tran rep_avg avg v(xdut.xbias.rep_d) from=150n to=170n

let idd_ma = -idd * 1e3
let iref_ua = iref * 1e6
let t_v = t_avg
let m13_vsd_mv = (vdd_avg - t_peak) * 1e3
let p_v = p_avg
let iquad_p_ma = iqp * 1e3
let quad_share_err_pct = (iqp / (0.4 * im1) - 1) * 100
let p_rep_mv = (p_avg - rep_avg) * 1e3
let out_cm_v = (op_avg + on_avg) / 2
let if_cm_v = (ifp_avg + ifn_avg) / 2
echo "idd_ma = $&idd_ma"
echo "iref_ua = $&iref_ua"
echo "t_v = $&t_v"
echo "m13_vsd_mv = $&m13_vsd_mv"
echo "p_v = $&p_v"
echo "iquad_p_ma = $&iquad_p_ma"
echo "quad_share_err_pct = $&quad_share_err_pct"
echo "p_rep_mv = $&p_rep_mv"
echo "out_cm_v = $&out_cm_v"
echo "if_cm_v = $&if_cm_v"
echo "sim_time_ns = 170"
rusage time
.endc
.end
