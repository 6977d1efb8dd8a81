* bias for the preamplifier and the channel
.subckt bias IBIAS VBP VBPC VBNC VRST VREF_CSA VBL IB_LP IB_BQ IB_ARM IB_ZC IB_DAC VDDA VSS

* reference diode and NMOS mirrors, 1 uA per 4 um
* The low density keeps the VBPC sink saturated at ss_cold.
XMNR IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XMN1 VBPR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XMN2 VBPCR IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XMN3 VRSTP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN4 VBPM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XMN5 IB_DAC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* VBP, one finger of the preamplifier source at 20 uA
* 100 kohm and 15 pF: low noise in the shaping band, settled 10 us after power-up
XMP1 VBPR VBPR VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRBP VBPR VBP VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XCBP VBP VDDA sky130_fd_pr__cap_mim_m3_1 W=86 L=86

* VBPC, cascode replica at 1 uA/um, 0.45 V below VDDA
XRPC VDDA NPC VSS sky130_fd_pr__res_high_po w=0.69 l=94
XMP4 VBPCR VBPCR NPC NPC sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRBC VBPCR VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=299.6
XCBC VBPC VDDA sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* VBNC, cascode replica at 4 uA/um on 0.3 V
XMP3 VBNCR VBPR VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC VBNCR VBNCR NNC VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRNC NNC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30.8
XRBN VBNCR VBNC VSS sky130_fd_pr__res_high_po w=0.35 l=299.6
XCBN VBNC VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* VREF_CSA, cascoded replica of the input device at its current density
* XMP2 is trimmed so that, with the 0.2 uA of the reset replicas, XMR runs at
* the 1.9 uA/um that the input device gets from its PMOS sources. IN then sits
* within 1 mV of VREF_CSA at every corner.
XMP2 VREFR VBPR VDDA VDDA sky130_fd_pr__pfet_01v8 W=4.7 L=1 ad=1.363 as=1.363 pd=9.98 ps=9.98
XMRC VREFR VBNC NRC VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMR NRC VREFR VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRRF VREFR VREF_CSA VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XCRF VREF_CSA VSS sky130_fd_pr__cap_mim_m3_1 W=86 L=86

* VRST, ten diode-connected copies of Mf, about 20 nA each, with their sources on the input replica
* The node has only 0.25 pF of MIM, so 200 nA slews it up within 2 us of the supply.
XMP5 VRSTP VRSTP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=2 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
XMP6 VRST VRSTP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF0 VRST VRST VREFR VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF1 VRST VRST VREFR VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF2 VRST VRST VREFR VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF3 VRST VRST VREFR VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF4 VRST VRST VREFR VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF5 VRST VRST VREFR VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF6 VRST VRST VREFR VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF7 VRST VRST VREFR VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF8 VRST VRST VREFR VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF9 VRST VRST VREFR VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCRS VRST VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* sourced currents, 5 uA per 4 um
XMP7 VBPM VBPM VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMP8 IB_LP VBPM VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMP9 IB_BQ VBPM VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMP10 IB_ZC VBPM VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMP11 IB_ARM VBPM VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* VBL divider, 13 units over 12
* The ratio sits below one half, so the 3.7 uA that the DAC sends into VBL
* lifts it to VDDA/2 at 1.8 V.
XRT0 VDDA NT1 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRT1 NT1 NT2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRT2 NT2 NT3 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRT3 NT3 NT4 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRT4 NT4 NT5 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRT5 NT5 NT6 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRT6 NT6 NT7 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRT7 NT7 NT8 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRT8 NT8 NT9 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRT9 NT9 NT10 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRT10 NT10 NT11 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRT11 NT11 NT12 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRT12 NT12 VBL VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRB0 VBL NB1 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRB1 NB1 NB2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRB2 NB2 NB3 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRB3 NB3 NB4 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRB4 NB4 NB5 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRB5 NB5 NB6 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRB6 NB6 NB7 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRB7 NB7 NB8 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRB8 NB8 NB9 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRB9 NB9 NB10 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRB10 NB10 NB11 VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XRB11 NB11 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
XCBL1 VBL VDDA sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCBL2 VBL VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
.ends bias
