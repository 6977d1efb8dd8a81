* first shaping stage: charge amplifier on the pole-zero current

* The op-amp output (AMP_OUT) and the node it drives (LP_OUT) are separate ports
* here, so that the stability bench can open the loop between them.
.subckt shaper_lp_open LP_IN LP_OUT AMP_OUT VREF_CSA IB_LP VDDA VSS
* Cc 0.33 pF
XAMP VREF_CSA LP_IN AMP_OUT IB_LP VDDA VSS opamp comp_side=12.6

* The chain is tuned behind the real preamplifier, whose closed-loop rise adds
* about 8 ns to the peaking time and takes about 18% of the peak. Behind an
* ideal step the shaper alone peaks at 30 ns with 18 mV/fC.

* Rp1 79.9 kohm, Rp1 Cp1 = 40 ns
XRP1 LP_OUT LP_IN VSS sky130_fd_pr__res_high_po w=1 l=244
* Cp1 0.50 pF: gain Cpz/Cp1 = 5, feedback factor 0.145 with Cpz and the pair on LP_IN
XCP1 LP_IN LP_OUT sky130_fd_pr__cap_mim_m3_1 W=15.62 L=15.62
.ends shaper_lp_open

.subckt shaper_lp LP_IN LP_OUT VREF_CSA IB_LP VDDA VSS
XNET LP_IN LP_OUT LP_OUT VREF_CSA IB_LP VDDA VSS shaper_lp_open
.ends shaper_lp
