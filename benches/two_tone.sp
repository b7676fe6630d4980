clover-mix two-tone intermodulation
* ----------------------------------------------------------------------------
* two_tone.sp    two RF tones, IF tones and third-order products
* ----------------------------------------------------------------------------
* Run with --at tone_mv=N, the differential peak of each tone at the source.

.include ../cells/clover_mix.spice

* supply and enable
VDD vdd 0 {vdd}
VEN en  0 pulse(0 {vdd} 10n 100p 100p 1 2)

* RF, two tones from 100 Ohm
VRFP1 rfsp  rfp2 sin(0 {tone_mv * 0.5m}  2.460e9)
VRFP2 rfp2  0    sin(0 {tone_mv * 0.5m}  2.461e9)
VRFN1 rfsn  rfn2 sin(0 {-tone_mv * 0.5m} 2.460e9)
VRFN2 rfn2  0    sin(0 {-tone_mv * 0.5m} 2.461e9)
RRFP rfsp rfp 50
RRFN rfsn rfn 50

* LO, 0.6 V differential peak through 50 Ohm per side
VLOP losp 0 sin(0  0.3 2.45e9)
VLON losn 0 sin(0 -0.3 2.45e9)
RLOP losp lop 50
RLON losn lon 50

* IF load
CIF ifp ifn 1p
RIF ifp ifn 10k

xdut en rfp rfn lop lon ifp ifn vdd 0 clover_mix

.save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.op) v(xdut.on) v(xdut.xbias.ref_res)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let rref = 3.625k
let iref_design = 20u
tran 10p 1400n 390n 10p

* bias check, no figure from a dead reference
meas tran vref avg v(xdut.xbias.ref_res) from=1300n to=1400n
let iref = vref / rref
if iref < 0.5 * iref_design
  echo "two_tone: reference current $&iref below half its design value, no figure"
  quit 1
end

let vif   = v(ifp) - v(ifn)
let vrf   = v(rfp) - v(rfn)
let vload = v(xdut.op) - v(xdut.on)
wrdata two_tone.txt vif vrf vload
echo "sim_time_ns = 1400"
rusage time
.endc
.end
