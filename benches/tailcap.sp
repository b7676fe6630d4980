clover-mix tail node capacitance
* ----------------------------------------------------------------------------
* tailcap.sp    capacitance at P and at Q, LO static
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

* test currents into P and Q, one at a time
ITP 0 xdut.p dc 0 ac 1
ITQ 0 xdut.q dc 0 ac 0

.save v(xdut.p) v(xdut.q) v(xdut.xbias.ref_res)

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
let f_test = 2.46e9
let omega = 2 * pi * f_test
let cp_ff = 0
let cq_ff = 0
op

* bias check, no figure from a dead reference
let iref = v(xdut.xbias.ref_res) / rref
if iref < 0.5 * iref_design
  echo "tailcap: reference current below half its design value, no figure"
  quit 1
end

* Im(Y) / omega at each node, read at the RF. Below about 1 GHz it also holds
* the CMFB loop through the quad, M1's gate bias network and the pair's tail
* pole, and it turns negative under 60 MHz.
ac lin 1 $&f_test $&f_test
let cp_ff = imag(1 / v(xdut.p)) / omega * 1e15

alter @itp[acmag] = 0
alter @itq[acmag] = 1
ac lin 1 $&f_test $&f_test
let cq_ff = imag(1 / v(xdut.q)) / omega * 1e15

echo "cp_ff = $&cp_ff"
echo "cq_ff = $&cq_ff"
echo "sim_time_ns = 0"
rusage time
.endc
.end
