* ----------------------------------------------------------------------------
* clover_inputs.spice    RF and LO coupling and gate bias
* ----------------------------------------------------------------------------

.subckt clover_inputs RFP RFN LOP LON GP GN LP LN VBG VBLO VSS

* RF coupling
XCRP RFP GP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF against 0.1 pF of M1 gate, -0.4 dB
XCRN RFN GN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ as CRP
XRGP GP VBG VSS sky130_fd_pr__res_high_po w=1 l=14.8 $ 5 kOhm, corner 16 MHz with 2 pF; at 10 kOhm the quad currents settled 44 ns later at wake-up, ss -40 C
XRGN GN VBG VSS sky130_fd_pr__res_high_po w=1 l=14.8 $ as RGP

* LO coupling
XCLP LOP LP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, 0.27 V of 0.30 V reaches the quad gates
XCLN LON LN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ as CLP
XRLP LP VBLO VSS sky130_fd_pr__res_high_po w=1 l=29.6 $ 10 kOhm
XRLN LN VBLO VSS sky130_fd_pr__res_high_po w=1 l=29.6 $ as RLP

* ----------------------------------------------------------------------------
* Estimated wire load, removed when the block is drawn
* ----------------------------------------------------------------------------
CWRP RFP VSS 20f
CWRN RFN VSS 20f
CWLOP LOP VSS 20f
CWLON LON VSS 20f

.ends clover_inputs
