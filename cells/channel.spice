* HERON channel, analog part
.subckt channel IN INJ IBIAS THR0 THR1 THR2 THR3 THR4 CLR RSTA ZPRE ZFAST ZHOLD ARM HIT VDDA VDDD VSS

* test injection, 100 fF
XCINJ INJ IN sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07

Xbias IBIAS VBP VBPC VBNC VRST VREF_CSA VBL IB_LP IB_BQ IB_ARM IB_ZC IB_DAC VDDA VSS bias
Xcsa IN CSA_OUT PZ VBP VBPC VBNC VRST RSTA VDDA VSS csa
Xlp PZ LP_OUT VREF_CSA IB_LP VDDA VSS shaper_lp
Xbq LP_OUT SHOUT VBL IB_BQ VDDA VSS shaper_bq
Xdac THR0 THR1 THR2 THR3 THR4 VTH VBL IB_DAC VDDA VSS threshold_dac
Xcore SHOUT VBL VTH CLR ZPRE ZFAST ZHOLD ARM HIT ZREF IB_ARM IB_ZC VDDA VDDD VSS core

* estimated wire loads
CW_IN IN VSS 30f
CW_CSA_OUT CSA_OUT VSS 20f
CW_PZ PZ VSS 20f
CW_LP_OUT LP_OUT VSS 20f
CW_SHOUT SHOUT VSS 40f
CW_VBL VBL VSS 60f
CW_VTH VTH VSS 30f
CW_VREF VREF_CSA VSS 30f
.ends channel
