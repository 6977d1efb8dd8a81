* 5-bit threshold DAC: binary PMOS unit sources steered into R_TH or VBL
.subckt threshold_dac THR0 THR1 THR2 THR3 THR4 VTH VBL IB_DAC VDDA VSS

* Every source is one 100 nA unit, 2/20 um: 40 um2 holds the 15 to 16 step well
* inside 0.5 LSB over mismatch, and VDSAT near 0.16 V leaves room under VTH at
* code 31 and 1.71 V. The reference diode is 50 units for the 5 uA that bias
* sinks from IB_DAC.

XMD0 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD6 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD7 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD8 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD9 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD10 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD11 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD12 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD13 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD14 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD15 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD16 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD17 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD18 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD19 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD20 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD21 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD22 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD23 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD24 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD25 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD26 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD27 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD28 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD29 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD30 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD31 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD32 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD33 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD34 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD35 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD36 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD37 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD38 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD39 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD40 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD41 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD42 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD43 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD44 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD45 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD46 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD47 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD48 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD49 IB_DAC IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pedestal, six units always through R_TH
XMP0 VTH IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 VTH IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 VTH IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 VTH IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 VTH IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5 VTH IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 0
XMU0_0 B0 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1
XMU1_0 B1 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU1_1 B1 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
XMU2_0 B2 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2_1 B2 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2_2 B2 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2_3 B2 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 3
XMU3_0 B3 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_1 B3 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_2 B3 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_3 B3 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_4 B3 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_5 B3 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_6 B3 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_7 B3 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 4
XMU4_0 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_1 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_2 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_3 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_4 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_5 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_6 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_7 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_8 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_9 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_10 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_11 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_12 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_13 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_14 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_15 B4 IB_DAC VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering switches, on with the gate low
* An on switch is no cascode. With its gate at VSS its VSG is the group node's
* 1.1 V, close to the body-raised threshold, so it runs in weak or moderate
* inversion with 10 to 320 mV across it, and at code 31 every VTH-side switch is
* in triode at tt and ff_hot. The units' own output resistance (over 1 Gohm each)
* holds the current: bit 4 moves by less than 0.2 nA between codes 16 and 31.
XMSH0 VTH ON0 B0 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL0 VBL OFF0 B0 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH1 VTH ON1 B1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL1 VBL OFF1 B1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH2 VTH ON2 B2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL2 VBL OFF2 B2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH3 VTH ON3 B3 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL3 VBL OFF3 B3 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH4 VTH ON4 B4 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL4 VBL OFF4 B4 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverters on VDDA: ON low for a set bit, OFF low for a clear one
XMIN0 ON0 THR0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP0 ON0 THR0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN0 OFF0 ON0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP0 OFF0 ON0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 ON1 THR1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP1 ON1 THR1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN1 OFF1 ON1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP1 OFF1 ON1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN2 ON2 THR2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP2 ON2 THR2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN2 OFF2 ON2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP2 OFF2 ON2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN3 ON3 THR3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP3 ON3 THR3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN3 OFF3 ON3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP3 OFF3 ON3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN4 ON4 THR4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP4 ON4 THR4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN4 OFF4 ON4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBP4 OFF4 ON4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_TH 40 kohm
XRTH VTH VBL VSS sky130_fd_pr__res_high_po w=1 l=121.8
.ends threshold_dac
