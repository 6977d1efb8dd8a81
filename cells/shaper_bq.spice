* second shaping stage: Sallen-Key bandpass around VBL

* The op-amp output (AMP_OUT) and the node it drives (SHOUT) are separate ports
* here, so that the stability bench can open the loop between them.
.subckt shaper_bq_open LP_OUT SHOUT AMP_OUT VBL IB_BQ VDDA VSS
* Cc 0.40 pF
XAMP NP NN AMP_OUT IB_BQ VDDA VSS opamp comp_side=14

* R1 16.8 kohm, R2 37.6 kohm, R3 153 kohm, C1 = C2 = 0.66 pF. With ideal parts
* this is f0 = 5.7 MHz, Q = 0.52 and a centre gain of 2.6.
XR1 LP_OUT X VSS sky130_fd_pr__res_high_po w=1 l=50.2
XR2 X SHOUT VSS sky130_fd_pr__res_high_po w=1 l=114.1
XR3 NP VBL VSS sky130_fd_pr__res_high_po w=1 l=470.2
XC1 X VSS sky130_fd_pr__cap_mim_m3_1 W=17.97 L=17.97
XC2 X NP sky130_fd_pr__cap_mim_m3_1 W=17.97 L=17.97

* K = 2. Every resistor that returns to VBL is 130 kohm or more and C1 goes to
* VSS, so that the signal current into VBL stays near 2 uA at 130 k electrons
* and the divider's impedance hardly moves the response. The 150 kohm pair is
* bypassed by Cb (across Rb) and Ca (NN to VSS); Ca is Cb less the input
* capacitance on NN, which keeps K within 1% of 2 from 1 to 30 MHz.
XRB SHOUT NN VSS sky130_fd_pr__res_high_po w=1 l=459.9
XRA NN VBL VSS sky130_fd_pr__res_high_po w=1 l=459.9
XCB SHOUT NN sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCA NN VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12
.ends shaper_bq_open

.subckt shaper_bq LP_OUT SHOUT VBL IB_BQ VDDA VSS
XNET LP_OUT SHOUT SHOUT VBL IB_BQ VDDA VSS shaper_bq_open
.ends shaper_bq
