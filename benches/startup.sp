clover-mix bias start-up
* ----------------------------------------------------------------------------
* startup.sp    reference settling after EN rises and after a supply ramp
* ----------------------------------------------------------------------------

.include ../cells/clover_mix.spice

* case A: supply up, EN rises at 20 ns
VDDA vdda 0 {vdd}
VENA ena  0 pulse(0 {vdd} 20n 100p 100p 1 2)
RRFAP rfap 0 50
RRFAN rfan 0 50
RLOAP loap 0 50
RLOAN loan 0 50
CIFA ifap ifan 1p
RIFA ifap ifan 10k
xa ena rfap rfan loap loan ifap ifan vdda 0 clover_mix

* case B: 1 us supply ramp, EN tied to the supply
VDDB vddb 0 pwl(0 0 1u {vdd})
RRFBP rfbp 0 50
RRFBN rfbn 0 50
RLOBP lobp 0 50
RLOBN lobn 0 50
CIFB ifbp ifbn 1p
RIFB ifbp ifbn 10k
xb vddb rfbp rfbn lobp lobn ifbp ifbn vddb 0 clover_mix

.save v(xa.xbias.ref_res) v(xb.xbias.ref_res)

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
tran 100p 1400n 0 500p

let ia = v(xa.xbias.ref_res) / rref
let ib = v(xb.xbias.ref_res) / rref
meas tran ia_final avg ia from=1300n to=1400n
meas tran ib_final avg ib from=1300n to=1400n

* last exit from the 2% band, from the EN edge and from the end of the ramp
let outside_a = abs(ia - ia_final) gt (0.02 * ia_final)
let outside_b = abs(ib - ib_final) gt (0.02 * ib_final)
let settle_en = max(vecmax(outside_a * time) - 20n, 0)
let settle_ramp = max(vecmax(outside_b * time) - 1u, 0)
let settle_ns = max(settle_en, settle_ramp) * 1e9

* a dead reference gives no settling time
if ia_final < 0.5 * iref_design
  let settle_ns = 1e6
end
if ib_final < 0.5 * iref_design
  let settle_ns = 1e6
end

let settle_en_ns = settle_en * 1e9
let settle_ramp_ns = settle_ramp * 1e9
let iref_ua = ia_final * 1e6
let iref_ramp_ua = ib_final * 1e6
echo "settle_en_ns = $&settle_en_ns"
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "iref_ua = $&iref_ua"
echo "iref_ramp_ua = $&iref_ramp_ua"
echo "settle_ns = $&settle_ns"
echo "sim_time_ns = 1400"
rusage time
.endc
.end
