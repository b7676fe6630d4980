clover-mix CMFB loop gain
* ----------------------------------------------------------------------------
* cmfb.sp    CMFB loop gain by Tian's method, CMO to CMG break
* ----------------------------------------------------------------------------

.include ../cells/clover_core.spice
.include ../cells/clover_inputs.spice
.include ../cells/clover_tank.spice
.include ../cells/clover_load.spice
.include ../cells/clover_buffer.spice
.include ../cells/clover_bias.spice
.include ../cells/clover_mix_open.spice

* supply and enable
VDD vdd 0 {vdd}
VEN en  0 {vdd}

* RF idle through 100 Ohm
RRFP rfp 0 50
RRFN rfn 0 50

* LO held static at balance through 50 Ohm per side
RLOP lop 0 50
RLON lon 0 50

* IF load
CIF ifp ifn 1p
RIF ifp ifn 10k

xdut en rfp rfn lop lon ifp ifn cmo cmg vdd 0 clover_mix_open

* loop break: voltage injection in series, current injection into CMG
VZ cmg cmo dc 0 ac 1
IZ 0   cmg dc 0 ac 0

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
op

* bias check, no figure from a dead reference
let iref = v(xdut.xbias.ref_res) / rref
if iref < 0.5 * iref_design
  echo "cmfb: reference current below half its design value, no figure"
  quit 1
end
* CMFB pair drain-source voltages from the load's labelled nets, since a
* drawn load has no device to ask for its saturation voltage
let pair_vds_mv = (v(cmo) - v(xdut.xload.cms)) * 1e3
let pair1_vds_mv = (v(xdut.xload.cmd) - v(xdut.xload.cms)) * 1e3
let out_cm_v = v(xdut.xload.cm)
echo "pair_vds_mv = $&pair_vds_mv"
echo "pair1_vds_mv = $&pair1_vds_mv"
echo "out_cm_v = $&out_cm_v"

* voltage injection
ac dec 40 1e3 10e9
let tv = -v(cmo) / v(cmg)

* current injection
alter vz ac = 0
alter iz ac = 1
ac dec 40 1e3 10e9
let iy = i(vz)
let ti = iy / (1 - iy)

* Middlebrook's combination of the two
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = cph(tloop) * 180 / pi
let dc_gain_db = tdb[0]
if real(tloop[0]) < 0
  echo "cmfb: loop gain negative at DC, positive feedback"
  quit 1
end
meas ac fu when tdb=0 fall=1
meas ac ph_u find tph at=fu
let pm_deg = 180 + ph_u
let fu_mhz = fu / 1e6
let dc_ph = tph[0]
echo "pm_deg = $&pm_deg"
echo "fu_mhz = $&fu_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "dc_phase_deg = $&dc_ph"
echo "sim_time_ns = 0"
rusage time
.endc
.end
