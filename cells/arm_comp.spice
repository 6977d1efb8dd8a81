* arming comparator, continuous time
.subckt arm_comp INP INN OUT IB VDDA VSS

* bias diode, 5 uA
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* first stage, 15 uA a side into 33 kohm, gain about 10, 2 ns
XMT1 tail1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
* two W 20 L 1 fingers a side in weak inversion, pair offset sigma about 1.2 mV
XM1P1 p1 INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1P2 p1 INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1N1 n1 INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1N2 n1 INN tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Neutralization. VTH has a 40 kohm source, and the 0.5 V output swing pushes charge into it
* through the gate-drain overlap just before a crossing. Half-width devices with drain and
* source on the opposite output cancel that charge.
XMCP n1 INP n1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCN p1 INN p1 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* resistive loads, which match far better than the weak PMOS did
XR1P VDDA p1 VSS sky130_fd_pr__res_high_po w=0.35 l=33
XR1N VDDA n1 VSS sky130_fd_pr__res_high_po w=0.35 l=33

* second stage: symmetric, current comparison at cmp, 10 uA tail and 1:2 mirrors
XMT2 tail2 IB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* svt pair, whose larger gate-source voltage leaves the drains room at ss_cold
XM2P pp n1 tail2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2N pn p1 tail2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3P pp pp VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3N pn pn VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4P cmp pp VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4N nmir pn VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5A nmir nmir VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5B cmp nmir VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
XMI1P armb cmp VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N armb cmp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P OUT armb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N OUT armb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
