* two-stage Miller op-amp, lvt NMOS input pair
.subckt opamp INP INN OUT IB VDDA VSS comp_side=11.8
* comp_side is the side of the square Cc in um. The low-pass stage runs at a
* feedback factor of 0.17 and the bandpass at 0.5, so each sets its own Cc.
* The amplifier is not unity-gain stable.

* bias diode, 10 uA; tail 40 uA and sink 110 uA by width
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT TAIL NG VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMS OUT NG VSS VSS sky130_fd_pr__nfet_01v8 W=110 L=1 ad=31.9 as=31.9 pd=220.58 ps=220.58

* The mirror gates are filtered (100 kohm, 2 pF, 0.8 MHz) to keep the diode's and
* the bias line's noise off the 110 uA sink on OUT.
XRF IB NG VSS sky130_fd_pr__res_high_po w=1 l=306
XCF NG VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* input pair, 0.125 uA/um: low VGS keeps the tail out of triode at VREF_CSA (ss_cold),
* and 80 um2 each for offset
XM1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
XM2 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=160 L=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

* mirror load: at 0.33 uA/um D1 sits high enough for the bandpass input swing
* (VBL + 0.15 V at ss_cold), and 60 um2 keeps its share of the offset near the pair's
XM3 D1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM4 D2 D1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* second stage at L = 0.5 to keep its gate capacitance off the Miller node; width
* set so that D2 sits at D1 with the real tail and sink currents, for a systematic
* offset within 0.2 mV at every corner
XM6 OUT D2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=104 L=0.5 ad=30.16 as=30.16 pd=208.58 ps=208.58

* compensation: Rz 4.3 kohm against 1/gm of 0.7 kohm for XM6 puts a left-half-plane
* zero near 110 MHz (bandpass Cc) to 140 MHz (low-pass Cc), which lifts the phase
* margin at the loop crossovers by 3 to 7 degrees
XRZ D2 CZ VSS sky130_fd_pr__res_high_po w=1 l=12
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 W={comp_side} L={comp_side}
.ends opamp
