* drawn core: arming comparator, zero-crossing comparator and latches

* the blocks, so that the core alone is a complete schematic for LVS
.include arm_comp.spice
.include zc_comp.spice
.include arm_latch.spice

.subckt core SHOUT VBL VTH CLR ZPRE ZFAST ZHOLD ARM HIT ZREF IB_ARM IB_ZC VDDA VDDD VSS
Xarming SHOUT VTH ARMT IB_ARM VDDA VSS arm_comp
Xcrossing SHOUT VBL ARM ZHOLD ZPRE ZFAST ZREF ZCO IB_ZC VDDA VSS zc_comp
Xlatch ARMT CLR ZCO ARM HIT VDDD VSS arm_latch

* VTH filter. The threshold resistor leaves VTH at 40 kohm, and the arming pair's
* kickback moved it by 5 mV as SHOUT rose towards it. The bottom plate sits on VBL.
XCVTH VTH VBL sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
