clover-mix tail common-mode impedance
* ----------------------------------------------------------------------------
* tankcm.sp    common-mode impedance at P and Q, with and without LT
* ----------------------------------------------------------------------------

.include ../cells/clover_mix.spice

* supply and enable
VDD vdd 0 {vdd}
VEN en  0 {vdd}

* RF idle through 100 Ohm
RRFP rfp 0 50
RRFN rfn 0 50

* LO held at balance through 50 Ohm per side
RLOP lop 0 50
RLON lon 0 50

* IF load
CIF ifp ifn 1p
RIF ifp ifn 10k

xdut en rfp rfn lop lon ifp ifn vdd 0 clover_mix

* equal test currents into P and Q
ICMP 0 xdut.p dc 0 ac 1
ICMQ 0 xdut.q dc 0 ac 1

.save v(xdut.p) v(xdut.q) v(xdut.xbias.ref_res)

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
let f_test = 4.9e9
let zcm_tank_ohm = 0
let zcm_open_ohm = 0
op

* bias check, no figure from a dead reference
let iref = v(xdut.xbias.ref_res) / rref
if iref < 0.5 * iref_design
  echo "tankcm: reference current below half its design value, no figure"
  quit 1
end

* with the tank
ac lin 1 $&f_test $&f_test
let zcm_tank_ohm = mag((v(xdut.p) + v(xdut.q)) / 2)

* LT made an open at RF. It stays a short at DC, so the operating point is
* the same.
alter l.xdut.xtank.lt = 1m
ac lin 1 $&f_test $&f_test
let zcm_open_ohm = mag((v(xdut.p) + v(xdut.q)) / 2)

let zcm_ratio_db = 20 * log10(zcm_tank_ohm / zcm_open_ohm)
echo "zcm_tank_ohm = $&zcm_tank_ohm"
echo "zcm_open_ohm = $&zcm_open_ohm"
echo "zcm_ratio_db = $&zcm_ratio_db"
echo "sim_time_ns = 0"
rusage time
.endc
.end
