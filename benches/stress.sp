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
* EN rises at 60 ns. The HOLD releases come at times that depend on the
* corner, so testbench-only timers latch them and every later edge is timed
* from a release. tmr charges at 10 mV/ns from the first release: EN falls
* while it climbs its first millivolt and rises again 150 ns later, at
* 1.5 V. arm latches HOLD back above mid-supply while EN is low, so that
* tmr2 starts only at the release that follows the re-rise. tmr2 charges at
* 1 mV/ns: EN falls 400 ns after that release (0.4 V), about 160 ns after
* the slowest corner (ss_cold) has settled, and a 40 ns pulse starts 60 ns
* later. Every edge takes 100 ps.
BTMR 0 tmr I = 10u * max(0, min(1, (2.1 - v(tmr)) * 10))
+ * ((v(tmr) > 0.1m || (time > 61n && v(hold) < 0.5 * v(vdd))) ? 1 : 0)
CTMR tmr 0 1p
RTMR tmr 0 1T
BARM 0 arm I = 10u * max(0, min(1, (1 - v(arm)) * 10))
+ * ((v(arm) > 0.1m || (v(tmr) > 0.1m && v(tmr) < 1.5 && v(hold) > 0.5 * v(vdd))) ? 1 : 0)
CARM arm 0 1p
RARM arm 0 1T
BTMR2 0 tmr2 I = 1u * max(0, min(1, (1 - v(tmr2)) * 10))
+ * ((v(tmr2) > 10u || (v(arm) > 0.1m && v(tmr) > 1.5 && v(hold) < 0.5 * v(vdd))) ? 1 : 0)
CTMR2 tmr2 0 1p
RTMR2 tmr2 0 1T
BEN en 0 V = v(vdd) * (
+   max(0, min(1, (time - 60n) / 100p))
+ - max(0, min(1, v(tmr) / 1m))
+ + max(0, min(1, (v(tmr) - 1.5) / 1m))
+ - max(0, min(1, (v(tmr2) - 0.4) / 0.1m))
+ + max(0, min(1, (v(tmr2) - 0.46) / 0.1m))
+ - max(0, min(1, (v(tmr2) - 0.5) / 0.1m)))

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
.save v(xbias.cm_b) v(xbias.cm_s) v(xbias.holdt) v(xbias.ht_s) v(xload.holdl) v(xload.hl_s) v(tmr) v(arm) v(tmr2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 40p 1400n 0 40p

* Every measure starts at a value no node reaches, because ngspice keeps
* the old value of a measure that fails.
let unset = 1e30
foreach figure t_trip t_rerise t_rel2 t_fall ifcm_active ifp_pd op_pd p_pd ta_pd lp_pd_min lp_pd_max p_pulse p_tail start_m_pulse start_m_tail
  let $figure = unset
end

* HOLD releases and EN fall
meas tran t_trip when v(tmr)=0.5m rise=1
meas tran t_rerise when v(tmr)=1.5 rise=1
meas tran t_rel2 when v(tmr2)=50u rise=1
meas tran t_fall when v(tmr2)=0.4 rise=1
if t_trip >= unset
  echo "stress: HOLD was not released after the EN rise, no figure"
  quit 1
end
let t_trip_ns = t_trip * 1e9
if t_trip < 90n
  echo "stress: HOLD released at $&t_trip_ns ns, inside the rise window, no figure"
  quit 1
end
if t_rerise >= unset
  echo "stress: EN did not rise again after the first HOLD release, no figure"
  quit 1
end
let arm_max = vecmax(v(arm))
if arm_max < 0.1m
  echo "stress: HOLD did not return above mid-supply while EN was low, no figure"
  quit 1
end
if t_rel2 >= unset
  echo "stress: HOLD was not released after the EN re-rise, no figure"
  quit 1
end
let t_rel2_ns = t_rel2 * 1e9

* The pulse window must end inside the run, so the second release must come
* by 700 ns.
if t_fall >= unset
  echo "stress: EN did not fall after the second HOLD release, no figure"
  quit 1
end
let t_end = t_fall + 300n
if t_end > 1400n
  echo "stress: HOLD released again at $&t_rel2_ns ns, too late for the windows, no figure"
  quit 1
end

echo "t_trip_ns = $&t_trip_ns"
echo "t_rel2_ns = $&t_rel2_ns"

* windows for tools/stress.py, in seconds
let t_holdfall = t_trip + 100n
let t_active = t_fall - 100n
let t_pulse = t_fall + 60n
echo "pd 20e-9 60e-9" > stress_windows.txt
echo "rise 60e-9 85e-9" >> stress_windows.txt
echo "holdfall 85e-9 $&t_holdfall" >> stress_windows.txt
echo "rerise $&t_holdfall $&t_active" >> stress_windows.txt
echo "active $&t_active $&t_fall" >> stress_windows.txt
echo "fall $&t_fall $&t_pulse" >> stress_windows.txt
echo "pulse $&t_pulse $&t_end" >> stress_windows.txt
wrdata stress.txt v(vdd) v(en) v(enb) v(hold) v(loaden) v(gp) v(gn) v(lp) v(ln) v(op) v(on) v(p) v(q) v(ta) v(tb) v(cmg) v(vcmref) v(ibcm) v(ifp) v(ifn) v(vbb) v(vbg) v(vblo) v(xload.cm) v(xload.cmd) v(xload.cms) v(xload.vddl) v(xload.enl) v(xload.holdl) v(xload.hl_s) v(xbuffer.vdf) v(xbias.enb_d) v(xbias.en_s) v(xbias.en_p) v(xbias.ngate) v(xbias.pcore) v(xbias.ref_res) v(xbias.sense) v(xbias.start_m) v(xbias.pbias) v(xbias.rep_d) v(xbias.lo_s) v(xbias.cm_a) v(xbias.cm_b) v(xbias.cm_s) v(xbias.holdt) v(xbias.ht_s)

* IF common mode while active
let ifcm = (v(ifp) + v(ifn)) / 2
meas tran ifcm_active avg ifcm from=$&t_active to=$&t_fall

* pin levels in power-down, 49 LO periods
meas tran ifp_pd avg v(ifp) from=40n to=60n
meas tran op_pd avg v(op) from=40n to=60n
meas tran p_pd avg v(p) from=40n to=60n
meas tran ta_pd avg v(ta) from=40n to=60n
meas tran lp_pd_min min v(lp) from=40n to=60n
meas tran lp_pd_max max v(lp) from=40n to=60n

* levels 80 and 180 ns after the 40 ns pulse
let t_late = t_fall + 180n
let t_late_end = t_fall + 200n
let t_tail = t_fall + 280n
meas tran p_pulse avg v(p) from=$&t_late to=$&t_late_end
meas tran p_tail avg v(p) from=$&t_tail to=$&t_end
meas tran start_m_pulse avg v(xbias.start_m) from=$&t_late to=$&t_late_end
meas tran start_m_tail avg v(xbias.start_m) from=$&t_tail to=$&t_end

foreach figure ifcm_active ifp_pd op_pd p_pd ta_pd lp_pd_min lp_pd_max p_pulse p_tail start_m_pulse start_m_tail
  if $figure >= unset
    echo "stress: measure $figure failed, no figure"
    quit 1
  end
  let {$figure}_mv = $figure * 1e3
end
echo "ifcm_active_mv = $&ifcm_active_mv"
echo "ifp_pd_mv = $&ifp_pd_mv"
echo "op_pd_mv = $&op_pd_mv"
echo "p_pd_mv = $&p_pd_mv"
echo "ta_pd_mv = $&ta_pd_mv"
echo "lp_pd_min_mv = $&lp_pd_min_mv"
echo "lp_pd_max_mv = $&lp_pd_max_mv"
echo "p_pulse_mv = $&p_pulse_mv"
echo "p_tail_mv = $&p_tail_mv"
echo "start_m_pulse_mv = $&start_m_pulse_mv"
echo "start_m_tail_mv = $&start_m_tail_mv"
echo "sim_time_ns = 1400"
rusage time
.endc
.end
