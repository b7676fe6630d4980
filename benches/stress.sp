clover-mix device stress through power-down, enable and active
* ----------------------------------------------------------------------------
* stress.sp    terminal voltages of every device, LO running
* ----------------------------------------------------------------------------
* The blocks are placed one by one so that tools/stress.py can map each
* device's terminals to the nets below. The extracted core keeps its port
* names, and every core device sits on port nets.

VDD vdd 0 {vdd}

* ----------------------------------------------------------------------------
* EN sequence
* ----------------------------------------------------------------------------
* EN rises at 60 ns and falls as HOLD crosses mid-supply, whose time
* depends on the corner, so this testbench-only sequencer latches that
* crossing and charges tmr at 10 mV/ns from then on. EN falls while tmr
* climbs its first millivolt and rises again 150 ns later, at 1.5 V. It
* stays high to settle, falls at 700 ns, and a 40 ns pulse starts at
* 760 ns. Every edge takes 100 ps.
BTMR 0 tmr I = 10u * max(0, min(1, (2.1 - v(tmr)) * 10))
+ * ((v(tmr) > 0.1m || (time > 61n && v(hold) < 0.5 * v(vdd))) ? 1 : 0)
CTMR tmr 0 1p
RTMR tmr 0 1T
BEN en 0 V = v(vdd) * (
+   max(0, min(1, (time - 60n) / 100p))
+ - max(0, min(1, v(tmr) / 1m))
+ + max(0, min(1, (v(tmr) - 1.5) / 1m))
+ - max(0, min(1, (time - 700n) / 100p))
+ + max(0, min(1, (time - 760n) / 100p))
+ - max(0, min(1, (time - 800n) / 100p)))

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
xload   op on cmg cmg vcmref ibcm loaden hold enb vdd 0 clover_load
xbuffer op on ifp ifn vbb enb vdd 0 clover_buffer
xbias   en enb hold loaden ta tb vbg vblo vcmref ibcm vbb vdd 0 clover_bias

.save v(vdd) v(en) v(enb) v(hold) v(loaden) v(gp) v(gn) v(lp) v(ln) v(op) v(on) v(p) v(q) v(ta) v(tb)
.save v(cmg) v(vcmref) v(ibcm) v(ifp) v(ifn) v(vbb) v(vbg) v(vblo)
.save v(xload.cm) v(xload.cmd) v(xload.cms) v(xload.vddl) v(xload.enl) v(xbuffer.vdf)
.save v(xbias.enb_d) v(xbias.en_s) v(xbias.en_p) v(xbias.ngate) v(xbias.pcore) v(xbias.ref_res) v(xbias.sense)
.save v(xbias.start_m) v(xbias.pbias) v(xbias.rep_d) v(xbias.lo_s) v(xbias.cm_a)
.save v(xbias.cm_b) v(xbias.cm_s) v(xbias.holdt) v(xload.holdl) v(xload.hl_s) v(xbias.ht_s) v(tmr)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 40p 1000n 0 40p

* Power-down comes from the operating point with EN low, which holds the
* leakage levels that a long power-down reaches. The windows of the post
* command take the fall at HOLD release from 85 to 340 ns and the rise
* 150 ns later after that, so the waveforms are written only when HOLD
* releases between 90 and 335 ns. The drawn bias releases HOLD at 261 ns
* at ss, -40 C.
let t_trip = 0
meas tran t_trip when v(tmr)=0.5m rise=1
let t_trip_ns = t_trip * 1e9
echo "t_trip_ns = $&t_trip_ns"
let inside = 0
if t_trip_ns > 90
  if t_trip_ns < 335
    let inside = 1
  end
end
if inside > 0
  wrdata stress.txt v(vdd) v(en) v(enb) v(hold) v(loaden) v(gp) v(gn) v(lp) v(ln) v(op) v(on) v(p) v(q) v(ta) v(tb) v(cmg) v(vcmref) v(ibcm) v(ifp) v(ifn) v(vbb) v(vbg) v(vblo) v(xload.cm) v(xload.cmd) v(xload.cms) v(xload.vddl) v(xload.enl) v(xbuffer.vdf) v(xbias.enb_d) v(xbias.en_s) v(xbias.en_p) v(xbias.ngate) v(xbias.pcore) v(xbias.ref_res) v(xbias.sense) v(xbias.start_m) v(xbias.pbias) v(xbias.rep_d) v(xbias.lo_s) v(xbias.cm_a) v(xbias.cm_b) v(xbias.cm_s) v(xbias.holdt) v(xload.holdl) v(xload.hl_s) v(xbias.ht_s)
else
  echo "stress: HOLD released at $&t_trip_ns ns, outside the windows"
end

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

* levels after the 40 ns pulse
meas tran p_pulse avg v(p) from=880n to=900n
meas tran p_tail avg v(p) from=980n to=1000n
meas tran start_m_pulse avg v(xbias.start_m) from=880n to=900n
meas tran start_m_tail avg v(xbias.start_m) from=980n to=1000n
let p_pulse_mv = p_pulse * 1e3
let p_tail_mv = p_tail * 1e3
let start_m_pulse_mv = start_m_pulse * 1e3
let start_m_tail_mv = start_m_tail * 1e3
echo "p_pulse_mv = $&p_pulse_mv"
echo "p_tail_mv = $&p_tail_mv"
echo "start_m_pulse_mv = $&start_m_pulse_mv"
echo "start_m_tail_mv = $&start_m_tail_mv"
echo "sim_time_ns = 1000"
rusage time
.endc
.end
