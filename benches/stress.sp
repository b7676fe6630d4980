clover-mix device stress through power-down, enable and active
* ----------------------------------------------------------------------------
* stress.sp    terminal voltages of every device, LO running
* ----------------------------------------------------------------------------
* The blocks are placed one by one so that tools/stress.py can map each
* device's terminals to the nets below. The extracted core keeps its port
* names, and every core device sits on port nets.

* supply, EN low until 60 ns, high until 500 ns
VDD vdd 0 {vdd}
VEN en  0 pulse(0 {vdd} 60n 100p 100p 440n 2)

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
xcore   gp gn lp ln op on p q ta tb vdd 0 clover_core
xtank   ta tb t 0 clover_tank
xload   op on cmg cmg vcmref ibcm loaden hold vdd 0 clover_load
xbuffer op on ifp ifn vbb enb vdd 0 clover_buffer
xbias   en enb hold loaden ta tb vbg vblo vcmref ibcm vbb vdd 0 clover_bias

.save v(vdd) v(en) v(enb) v(hold) v(loaden) v(gp) v(gn) v(lp) v(ln) v(op) v(on) v(p) v(q) v(ta) v(tb)
.save v(cmg) v(vcmref) v(ibcm) v(ifp) v(ifn) v(vbb) v(vbg) v(vblo)
.save v(xload.cm) v(xload.cmd) v(xload.cms) v(xbuffer.vdf)
.save v(xbias.enb_d) v(xbias.en_s) v(xbias.ngate) v(xbias.pcore) v(xbias.ref_res) v(xbias.sense)
.save v(xbias.start_m) v(xbias.pbias) v(xbias.rep_d) v(xbias.lo_s) v(xbias.cm_a)
.save v(xbias.cm_b) v(xbias.cm_s)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 600n 0 10p

* Power-down comes from the operating point with EN low, which holds the
* leakage levels that a long power-down reaches. The second power-down
* after 500 ns shows the falling edge only.
wrdata stress.txt v(vdd) v(en) v(enb) v(hold) v(loaden) v(gp) v(gn) v(lp) v(ln) v(op) v(on) v(p) v(q) v(ta) v(tb) v(cmg) v(vcmref) v(ibcm) v(ifp) v(ifn) v(vbb) v(vbg) v(vblo) v(xload.cm) v(xload.cmd) v(xload.cms) v(xbuffer.vdf) v(xbias.enb_d) v(xbias.en_s) v(xbias.ngate) v(xbias.pcore) v(xbias.ref_res) v(xbias.sense) v(xbias.start_m) v(xbias.pbias) v(xbias.rep_d) v(xbias.lo_s) v(xbias.cm_a) v(xbias.cm_b) v(xbias.cm_s)

* pin levels in power-down, 49 LO periods
meas tran ifp_pd avg v(ifp) from=40n to=60n
meas tran op_pd avg v(op) from=40n to=60n
meas tran p_pd avg v(p) from=40n to=60n
meas tran ta_pd avg v(ta) from=40n to=60n
meas tran lp_pd_min min v(lp) from=40n to=60n
meas tran lp_pd_max max v(lp) from=40n to=60n
let ifp_pd_mv = ifp_pd * 1e3
let op_pd_mv = op_pd * 1e3
let p_pd_mv = p_pd * 1e3
let ta_pd_mv = ta_pd * 1e3
let lp_pd_min_mv = lp_pd_min * 1e3
let lp_pd_max_mv = lp_pd_max * 1e3
echo "ifp_pd_mv = $&ifp_pd_mv"
echo "op_pd_mv = $&op_pd_mv"
echo "p_pd_mv = $&p_pd_mv"
echo "ta_pd_mv = $&ta_pd_mv"
echo "lp_pd_min_mv = $&lp_pd_min_mv"
echo "lp_pd_max_mv = $&lp_pd_max_mv"
echo "sim_time_ns = 600"
rusage time
.endc
.end
