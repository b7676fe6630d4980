* ----------------------------------------------------------------------------
* clover_mix_open.spice    macro with the CMFB loop brought out
* ----------------------------------------------------------------------------
* CMO is the CMFB amplifier output and CMG the load gates; a testbench
* closes the loop between them.

.subckt clover_mix_open EN RFP RFN LOP LON IFP IFN CMO CMG VDD VSS

xinputs RFP RFN LOP LON GP GN LP LN VBG VBLO VSS clover_inputs
xcore   GP GN LP LN OP ON P Q TA TB VDD VSS clover_core
xtank   TA TB T VSS clover_tank
xload   OP ON CMO CMG VCMREF IBCM LOADEN HOLD ENB VDD VSS clover_load
xbuffer OP ON IFP IFN VBB ENB VDD VSS clover_buffer
xbias   EN ENB HOLD LOADEN TA TB VBG VBLO VCMREF IBCM VBB VDD VSS clover_bias

.ends clover_mix_open
