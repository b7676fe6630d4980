clover-mix two-tone, stage by stage
* ----------------------------------------------------------------------------
* iip3_stages.sp    where the third-order products are made
* ----------------------------------------------------------------------------
* The tones of iip3.sp, with the blocks wired as in clover_mix.spice and 0 V
* sources at the quad drains. Each stage's tone over its larger third-order
* product (dBc): at RF the transconductor's differential drain current, the
* injection pair's, and P - Q; at the IF the quad's differential output
* current, the load node OP - ON and the IF pins. The device currents need the
* schematic core: run with --schematic.

.include ../cells/clover_core.spice
.include ../cells/clover_inputs.spice
.include ../cells/clover_tank.spice
.include ../cells/clover_load.spice
.include ../cells/clover_buffer.spice
.include ../cells/clover_bias.spice

.param tone_mv = 10

* supply and enable
VDD vdd 0 {vdd}
VEN en  0 {vdd}

* RF, two tones from 100 Ohm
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

* blocks as in clover_mix.spice, quad drains through ammeters
xinputs rfp rfn lop lon gp gn lp ln vbg vblo 0 clover_inputs
xcore   gp gn lp ln op_core on_core p q ta tb vdd 0 clover_core
xtank   ta tb t 0 clover_tank
xload   op on cmg cmg vcmref ibcm loaden hold enb vdd 0 clover_load
xbuffer op on ifp ifn vbb enb vdd 0 clover_buffer
xbias   en enb hold loaden ta tb vbg vblo vcmref ibcm vbb vdd 0 clover_bias
VIOP op op_core dc 0
VION on on_core dc 0

.save v(ifp) v(ifn) v(rfp) v(rfn) v(op) v(on) v(p) v(q) i(viop) i(vion) v(xbias.ref_res)
.save @m.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
.save @m.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let rref = 3.625k
let iref_design = 20u
tran 10p 300n 90n 10p

* bias check, no figure from a dead reference
meas tran vref avg v(xbias.ref_res) from=100n to=300n
let iref = vref / rref
if iref < 0.5 * iref_design
  echo "iip3_stages: reference current $&iref below half its design value, no figure"
  quit 1
end

let vif   = v(ifp) - v(ifn)
let vrf   = v(rfp) - v(rfn)
let vload = v(op) - v(on)
let iquad = i(viop) - i(vion)
let vpq   = v(p) - v(q)
let igm   = @m.xcore.xm1.msky130_fd_pr__nfet_01v8[id] - @m.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
let ipair = @m.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata two_tone.txt vif vrf vload iquad vpq igm ipair
echo "sim_time_ns = 300"
rusage time
.endc
.end
