clover-mix transistor IIP3, tones 5 MHz apart
* ----------------------------------------------------------------------------
* iip3.sp    two RF tones, IF tones at 10 and 15 MHz, products at 5 and 20 MHz
* ----------------------------------------------------------------------------
* EN high from the operating point and 100 ns of settling, as in gain.sp, then
* 200 ns of whole periods of every tone and product (LO 490, RF 492 and 493,
* IF 2 and 3, products 1 and 4). tone_mv is the differential peak of each tone
* at the source; 10 mV keeps the gain of the 2.460 GHz tone near the gain
* testbench's, and --at tone_mv=20 gives the 3:1 check.

.include ../cells/clover_core.spice
.include ../cells/clover_inputs.spice
.include ../cells/clover_tank.spice
.include ../cells/clover_load.spice
.include ../cells/clover_buffer.spice
.include ../cells/clover_bias.spice
.include ../cells/clover_mix.spice

.param tone_mv = 10

* supply and enable
VDD vdd 0 {vdd}
VEN en  0 {vdd}

* RF, two tones from 100 Ohm; one source per tone, because ngspice drives only
* the first of two sin() on one line
VRFP1 rfsp  rfp2 sin(0 {tone_mv * 0.5m}  2.460e9)
VRFP2 rfp2  0    sin(0 {tone_mv * 0.5m}  2.465e9)
VRFN1 rfsn  rfn2 sin(0 {-tone_mv * 0.5m} 2.460e9)
VRFN2 rfn2  0    sin(0 {-tone_mv * 0.5m} 2.465e9)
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
tran 10p 300n 90n 10p

* bias check, no figure from a dead reference
meas tran vref avg v(xdut.xbias.ref_res) from=100n to=300n
let iref = vref / rref
if iref < 0.5 * iref_design
  echo "iip3: reference current $&iref below half its design value, no figure"
  quit 1
end

let vif   = v(ifp) - v(ifn)
let vrf   = v(rfp) - v(rfn)
let vload = v(xdut.op) - v(xdut.on)
wrdata two_tone.txt vif vrf vload
echo "sim_time_ns = 300"
rusage time
.endc
.end
