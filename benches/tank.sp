clover-mix tank resonance
* ----------------------------------------------------------------------------
* tank.sp    impedance peak at the tank node T, LO static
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

* test current into T
ITANK 0 xdut.t dc 0 ac 1

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
op

* bias check, no figure from a dead reference
let iref = v(xdut.xbias.ref_res) / rref
if iref < 0.5 * iref_design
  echo "tank: reference current below half its design value, no figure"
  quit 1
end

ac lin 801 3e9 7e9
let zt = mag(v(xdut.t))
meas ac z_peak max zt
meas ac f_peak max_at zt
let f_peak_ghz = f_peak / 1e9
let z_peak_ohm = z_peak
echo "f_peak_ghz = $&f_peak_ghz"
echo "z_peak_ohm = $&z_peak_ohm"
rusage time
.endc
.end
