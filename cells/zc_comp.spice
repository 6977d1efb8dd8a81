* zero-crossing comparator
.subckt zc_comp INP VBL EN PRE FAST ZREF OUT IB VDDA VSS

* bias diode, 10 uA
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first stage, 30 uA a side, gain about 9
XMT1 tail1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=2 ad=17.4 as=17.4 pd=120.6 ps=120.6
* two W 40 L 1 fingers a side for a pair offset sigma near 0.8 mV
XM1P1 p1 INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM1P2 p1 INP tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM1N1 n1 ZREF tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM1N2 n1 ZREF tail1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 15 kohm for a 0.45 V drop. A larger R lets the second stage's gate-drain
* capacitance slow the latch and makes the delay depend on the ramp slope.
XR1P VDDA p1 VSS sky130_fd_pr__res_high_po w=1.41 l=63.9
XR1N VDDA n1 VSS sky130_fd_pr__res_high_po w=1.41 l=63.9

* second stage, 40 uA a side
XMT2 steer IB VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
* small pair for the same reason
XM2A a2 n1 tail2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2B b2 p1 tail2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 12.5 kohm, about 0.55 V drop with the latch current; narrow poly keeps the node near 0.3 ns
XR2A VDDA a2 VSS sky130_fd_pr__res_high_po w=0.69 l=25.43
XR2B VDDA b2 VSS sky130_fd_pr__res_high_po w=0.69 l=25.43

* latch on the second-stage loads, loop gain 1.5 to 1.8
XM3A a2 b2 tail3 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3B b2 a2 tail3 VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Widlar tail, 11 to 15 uA. Its current goes as UT over a res_high_po, so gm3 R2 holds
* across corners where a plain mirror would move the loop gain by 20 percent.
XMT3 tail3 IB degen VSS sky130_fd_pr__nfet_01v8 W=80 L=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
XRDEG degen VSS VSS sky130_fd_pr__res_high_po w=1.41 l=26.17

* hold: with EN low the second-stage tail current goes into a2 (ZCO low)
XMS1 tail2 enbuf steer VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS2 a2 enb steer VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMENP enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMEBP enbuf enb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEBN enbuf enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* logic level: symmetric stage, rail-to-rail at cmp, 10 uA a branch
XMT4 tail4 IB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* svt pair, whose larger gate-source voltage leaves the drains room at ss_cold
XM4A pa a2 tail4 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4B pb b2 tail4 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5A pa pa VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5B pb pb VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6A cmp pa VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6B nmir pb VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7A nmir nmir VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7B cmp nmir VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
XMI1P zcb cmp VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N zcb cmp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P OUT zcb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N OUT zcb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference hold and precharge to VBL
XCREF ZREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XMPRE ZREF PRE VBL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
