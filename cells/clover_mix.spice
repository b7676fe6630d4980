* ----------------------------------------------------------------------------
* clover_mix.spice    clover-mix macro, top level
* ----------------------------------------------------------------------------

.subckt clover_mix EN RFP RFN LOP LON IFP IFN VDD VSS

xinputs RFP RFN LOP LON GP GN LP LN VBG VBLO VSS clover_inputs
xcore   GP GN LP LN OP ON P Q TA TB VDD VSS clover_core
xtank   TA TB T VSS clover_tank
xload   OP ON CMG CMG VCMREF IBCM LOADEN HOLD ENB VDD VSS clover_load
xbuffer OP ON IFP IFN VBB ENB VDD VSS clover_buffer
xbias   EN ENB HOLD LOADEN TA TB VBG VBLO VCMREF IBCM VBB VDD VSS clover_bias

.ends clover_mix
