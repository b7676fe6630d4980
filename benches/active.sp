clover-mix active supply current
* ----------------------------------------------------------------------------
* active.sp    supply current with EN high, LO running, RF idle
* ----------------------------------------------------------------------------
* The blocks are placed one by one, with 0 V sources at the core's pins,
* because the extracted core keeps its port names but not its device names.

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

* macro, as in clover_mix
xinputs rfp rfn lop lon gp gn lp ln vbg vblo 0 clover_inputs
xcore   gp gn lp ln op_core on_core p q ta_core tb_core vdd vss_core clover_core
xtank   ta tb t 0 clover_tank
xload   op on cmg cmg vcmref ibcm loaden hold enb vdd 0 clover_load
xbuffer op on ifp ifn vbb enb vdd 0 clover_buffer
xbias   en enb hold loaden ta tb vbg vblo vcmref ibcm vbb vdd 0 clover_bias

* core pin currents
VIVSS vss_core 0       dc 0
VIOP  op       op_core dc 0
VION  on       on_core dc 0
VITA  ta       ta_core dc 0
VITB  tb       tb_core dc 0

.save i(vdd) i(vivss) i(viop) i(vion) i(vita) i(vitb)
.save v(vdd) v(ifp) v(ifn) v(xbias.ref_res) v(xbias.rep_d) v(ta) v(p) v(op) v(on)

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
tran 10p 100n 0 10p

* bias check, no figure from a dead reference
meas tran vref avg v(xbias.ref_res) from=80n to=100n
let iref = vref / rref
if iref < 0.5 * iref_design
  echo "active: reference current below half its design value, no figure"
  quit 1
end

* 49 LO periods from 80 ns
meas tran idd avg i(vdd) from=80n to=100n
meas tran t_avg avg v(ta) from=80n to=100n
meas tran t_peak max v(ta) from=80n to=100n
meas tran p_avg avg v(p) from=80n to=100n
meas tran op_avg avg v(op) from=80n to=100n
meas tran on_avg avg v(on) from=80n to=100n
meas tran ifp_avg avg v(ifp) from=80n to=100n
meas tran ifn_avg avg v(ifn) from=80n to=100n
meas tran vdd_avg avg v(vdd) from=80n to=100n
meas tran rep_avg avg v(xbias.rep_d) from=80n to=100n

* M1 + M2 from VSS, the quad from OP and ON, the pair from TA and TB
meas tran itrans avg i(vivss) from=80n to=100n
meas tran iop avg i(viop) from=80n to=100n
meas tran ion avg i(vion) from=80n to=100n
meas tran ita avg i(vita) from=80n to=100n
meas tran itb avg i(vitb) from=80n to=100n

let idd_ma = -idd * 1e3
let iref_ua = iref * 1e6
let t_v = t_avg
let m13_vsd_mv = (vdd_avg - t_peak) * 1e3
let p_v = p_avg
let itrans_ma = itrans * 1e3
let iquad_ma = (iop + ion) / 2 * 1e3
let inject_pct = (ita + itb) / itrans * 100
let quad_share_err_pct = ((iop + ion) / (0.4 * itrans) - 1) * 100
let p_rep_mv = (p_avg - rep_avg) * 1e3
let out_cm_v = (op_avg + on_avg) / 2
let if_cm_v = (ifp_avg + ifn_avg) / 2
echo "idd_ma = $&idd_ma"
echo "iref_ua = $&iref_ua"
echo "t_v = $&t_v"
echo "m13_vsd_mv = $&m13_vsd_mv"
echo "p_v = $&p_v"
echo "itrans_ma = $&itrans_ma"
echo "iquad_ma = $&iquad_ma"
echo "inject_pct = $&inject_pct"
echo "quad_share_err_pct = $&quad_share_err_pct"
echo "p_rep_mv = $&p_rep_mv"
echo "out_cm_v = $&out_cm_v"
echo "if_cm_v = $&if_cm_v"
echo "sim_time_ns = 100"
rusage time
.endc
.end
