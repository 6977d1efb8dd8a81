* arming and hit latches with the HIT driver, on VDDD
.subckt arm_latch ARMT CLR ZCO ARM HIT VDDD VSS

* arming latch: arm_n = NOR(ARMT, arm_q), arm_q = NOR(CLR, arm_n)
* CLR wins over a set, and ARMT still high when CLR falls arms again
XMA1P arm_x ARMT VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2P arm_n arm_q arm_x VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1N arm_n ARMT VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA2N arm_n arm_q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA3P arm_y CLR VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4P arm_q arm_n arm_y VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3N arm_q CLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA4N arm_q arm_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hit latch: hit_n = AOI21(ZCO, arm_q, hit_q), hit_q = NOR(CLR, hit_n)
XMH1P hit_z ZCO VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2P hit_z arm_q VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH3P hit_n hit_q hit_z VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1N hit_n ZCO hit_w VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2N hit_w arm_q VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH3N hit_n hit_q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH4P hit_y CLR VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH5P hit_q hit_n hit_y VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH4N hit_q CLR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH5N hit_q hit_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ARM buffer: zc_comp EN, the logic input and the wire
XMB1P arm_b arm_q VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1N arm_b arm_q VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2P ARM arm_b VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2N ARM arm_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HIT driver, 50 fF and a logic input in about 0.2 ns
XMD1P hit_b hit_q VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD1N hit_b hit_q VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
XMD2P HIT hit_b VDDD VDDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMD2N HIT hit_b VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
