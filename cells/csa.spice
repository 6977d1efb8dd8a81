* charge-sensitive preamplifier
.subckt csa IN CSA_OUT PZ VBP VBPC VBNC VRST RSTA VDDA VSS

* input device, 1000 um / 0.5 um at 1.9 mA, near the white-noise optimum against 12 pF
XM1A N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XM1B N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XM1C N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XM1D N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XM1E N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XM1F N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XM1G N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XM1H N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XM1I N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XM1J N1 IN VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* source into the input drain, 90 fingers of the 20 uA bias unit
* Its 0.3 V overdrive keeps its gm near a third of the input device. The
* preamplifier's closed-loop rise, about (N + 1) Cin / gm1, adds to the
* shaper's peaking time, so the input device runs at 1.9 mA.
XMSA N1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=45 L=1 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMSB N1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=45 L=1 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMSC N1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=45 L=1 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMSD N1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=45 L=1 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMSE N1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=45 L=1 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMSF N1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=45 L=1 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMSG N1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=45 L=1 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMSH N1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=45 L=1 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMSI N1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=45 L=1 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMSJ N1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=45 L=1 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9

* cascode branch, 140 uA
* NMOS cascode at the 4 uA/um of its bias replica, so N1 sits near 0.3 V
XMCN CSA_OUT VBNC N1 VSS sky130_fd_pr__nfet_01v8 W=35 L=0.5 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
* The PMOS cascode sits in its own well and runs at 1 uA/um, which keeps
* VBPC above the bias sink's saturation voltage at ss_cold.
XMCP CSA_OUT VBPC NP NP sky130_fd_pr__pfet_01v8 W=140 L=0.5 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
* load source, 7 fingers of the bias unit
XML NP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=35 L=1 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32

* feedback, 250 fF and the continuous reset
XCF CSA_OUT IN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
* Mf runs in weak inversion, and since its source is CSA_OUT its current grows
* as CSA_OUT falls: a slow leakage ramp moved CSA_OUT 13 to 15 mV at 10 nA, 24 to 27 mV
* at 20 nA and 32 to 36 mV at 30 nA over tt, ss_cold and ff_hot.
* Mf and the ten Mz are 1 um / 4 um, four times the area of the VRST replicas at
* the same W/L. A threshold mismatch between Mf and the Mz bank leaves a
* pole-zero error that grows faster than the charge, because of that exponential,
* and moves the crossing with amplitude by about 0.08 ns per mV at tt. At
* 0.5 um / 2 um the mismatch was 5.5 mV sigma and walked the edge by up to 1 ns.
XMF IN VRST CSA_OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pole-zero network, ten copies of Cf and of Mf
XCPZ0 CSA_OUT PZ sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCPZ1 CSA_OUT PZ sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCPZ2 CSA_OUT PZ sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCPZ3 CSA_OUT PZ sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCPZ4 CSA_OUT PZ sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCPZ5 CSA_OUT PZ sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCPZ6 CSA_OUT PZ sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCPZ7 CSA_OUT PZ sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCPZ8 CSA_OUT PZ sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCPZ9 CSA_OUT PZ sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XMZ0 PZ VRST CSA_OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ1 PZ VRST CSA_OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ2 PZ VRST CSA_OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ3 PZ VRST CSA_OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ4 PZ VRST CSA_OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ5 PZ VRST CSA_OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ6 PZ VRST CSA_OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ7 PZ VRST CSA_OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ8 PZ VRST CSA_OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ9 PZ VRST CSA_OUT VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up switch, about 90 kohm when closed
* Its zero with Cf stays below the follower loop's crossover, and the long
* channel still injects only about 3.5 fC when RSTA falls.
XMRS IN RSTA CSA_OUT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends csa
