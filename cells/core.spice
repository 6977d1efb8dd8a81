* drawn core: arming comparator, zero-crossing comparator and latches
.subckt core SHOUT VBL VTH CLR ZPRE ZFAST ARM HIT ZREF IB_ARM IB_ZC VDDA VDDD VSS
Xarming SHOUT VTH ARMT IB_ARM VDDA VSS arm_comp
Xcrossing SHOUT VBL ARM ZPRE ZFAST ZREF ZCO IB_ZC VDDA VSS zc_comp
Xlatch ARMT CLR ZCO ARM HIT VDDD VSS arm_latch

* VTH filter. The threshold resistor leaves VTH at 40 kohm, and the arming pair's
* kickback moved it by 5 mV as SHOUT rose towards it. The bottom plate sits on VBL.
XCVTH VTH VBL sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* estimated wire loads until the core is extracted
* SHOUT and VBL: about 150 um of shielded met2 to both comparators
CSHOUT SHOUT VSS 30f
CVBL VBL VSS 30f
* VTH: about 100 um from the threshold DAC
CVTH VTH VSS 20f
* ARM: EN of the zero-crossing comparator and the route to the logic
CARM ARM VSS 20f
* HIT: route to the core edge (the logic input and its 50 fF are outside)
CHIT HIT VSS 20f
.ends
