clover-mix IF offset under mismatch
* ----------------------------------------------------------------------------
* offset.sp    IF differential offset and quad current per side
* ----------------------------------------------------------------------------
* The blocks are placed one by one, with 0 V sources at the core's pins,
* because the extracted core keeps its port names but not its device names.

* supply and enable
VDD vdd 0 {vdd}
VEN en  0 {vdd}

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
xinputs rfp rfn lop lon gp gn lp_bias ln_bias vbg vblo 0 clover_inputs
xcore   gp gn lp ln op_core on_core p q ta tb vdd 0 clover_core
xtank   ta tb t 0 clover_tank
xload   op on cmg cmg vcmref ibcm loaden hold enb vdd 0 clover_load
xbuffer op on ifp ifn vbb enb vdd 0 clover_buffer
xbias   en enb hold loaden ta tb vbg vblo vcmref ibcm vbb vdd 0 clover_bias

* quad gate deflection, 0 V during the transient
VDEFLP lp      lp_bias dc 0
VDEFLN ln_bias ln      dc 0

* core pin currents
VIOP op op_core dc 0
VION on on_core dc 0

.save i(viop) i(vion) v(ifp) v(ifn) v(xbias.ref_res)

.control
set num_threads=1
let rref = 3.625k
let iref_design = 20u
let iquad_design = 0.48m
let iqp = 0
let iqq = 0

* LP 0.2 V above VBLO and LN 0.2 V below, so OP carries M3 alone and ON M5
* alone. At 0.2 V the tails, and with them M1's drain current, sit within 2%
* of their LO-running values; 0.3 V read 8% high and 0.15 V 3% low at tt.
alter vdeflp dc = 0.2
alter vdefln dc = 0.2
op

* bias check, no figure from a dead reference
let iref = v(xbias.ref_res) / rref
if iref < 0.5 * iref_design
  echo "offset: reference current below half its design value, no figure"
  quit 1
end

* quad current per side, measured with the gates deflected
let iqp = i(viop)
let iqq = i(vion)

alter vdeflp dc = 0
alter vdefln dc = 0
tran 20.408163p 100n 0 20.408163p

* bias check, no figure from a dead reference
meas tran vref avg v(xbias.ref_res) from=80n to=100n
let iref = vref / rref
if iref < 0.5 * iref_design
  echo "offset: reference current below half its design value, no figure"
  quit 1
end

* 49 LO periods from 80 ns
let vif = v(ifp) - v(ifn)
meas tran vos avg vif from=80n to=100n

let vos_mv = vos * 1e3
let iquad_p_ma = iqp * 1e3
let iquad_q_ma = iqq * 1e3
let iquad_p_pct = (iqp / iquad_design - 1) * 100
let iquad_q_pct = (iqq / iquad_design - 1) * 100
echo "vos_mv = $&vos_mv"
echo "iquad_p_ma = $&iquad_p_ma"
echo "iquad_q_ma = $&iquad_q_ma"
echo "iquad_p_pct = $&iquad_p_pct"
echo "iquad_q_pct = $&iquad_q_pct"
echo "sim_time_ns = 100"
rusage time
.endc
.end
