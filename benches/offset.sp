clover-mix IF offset under mismatch
* ----------------------------------------------------------------------------
* offset.sp    IF differential offset and quad current per side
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

.save v(ifp) v(ifn) v(xdut.xbias.ref_res)
.save @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
let iquad_design = 0.48m
tran 10p 170n 0 10p

* bias check, no figure from a dead reference
meas tran vref avg v(xdut.xbias.ref_res) from=150n to=170n
let iref = vref / rref
if iref < 0.5 * iref_design
  echo "offset: reference current below half its design value, no figure"
  quit 1
end

* 49 LO periods from 150 ns
let vif = v(ifp) - v(ifn)
let quad_p = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[id]
let quad_q = @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[id]
meas tran vos avg vif from=150n to=170n
meas tran iqp avg quad_p from=150n to=170n
meas tran iqq avg quad_q from=150n to=170n

let vos_mv = vos * 1e3
let iquad_p_ma = iqp * 1e3
let iquad_q_ma = iqq * 1e3
let iquad_p_pct = (iqp / iquad_design - 1) * 100
let iquad_q_pct = (iqq / iquad_design - 1) * 100
echo "vos_mv = $&vos_mv"
echo "iquad_p_ma = $&iquad_p_ma"
echo "iquad_q_ma = $&iquad_q_ma"
echo "iquad_p_pct = $&iquad_p_pct"
echo "iquad_q_pct = $&iquad_q_pct"
echo "sim_time_ns = 170"
rusage time
.endc
.end
