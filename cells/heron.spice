* HERON channel with its control logic
.subckt heron IN INJ IBIAS THR0 THR1 THR2 THR3 THR4 TEST CLK RST_N READ SDI SDO HIT VDDA VDDD VSS

Xchannel IN INJ IBIAS THR0 THR1 THR2 THR3 THR4 CLR RSTA ZPRE ZFAST ZHOLD ARM HIT VDDA VDDD VSS channel

* heron_ctrl in Icarus
* The input bridges switch at one threshold, VDDD/2, because a bridge output that passes through
* unknown between two thresholds is a second rising edge to the Verilog clock.
Alogic_in [CLK RST_N TEST READ SDI HIT ARM] [d_clk d_rst_n d_test d_read d_sdi d_hit d_arm] heron_logic_in
Alogic [d_clk d_rst_n d_test d_read d_sdi d_hit d_arm] [d_clr d_rsta d_zpre d_zfast d_zhold d_sdo] heron_logic
Alogic_out [d_clr d_rsta d_zpre d_zfast d_zhold d_sdo] [clr_drive rsta_drive zpre_drive zfast_drive zhold_drive sdo_drive] heron_logic_out
.model heron_logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
.model heron_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/heron_ctrl"]
.model heron_logic_out dac_bridge out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n

* output buffers
XBCLR clr_drive VSS VSS VDDD VDDD CLR sky130_fd_sc_hd__buf_2
XBRSTA rsta_drive VSS VSS VDDD VDDD RSTA sky130_fd_sc_hd__buf_2
XBZPRE zpre_drive VSS VSS VDDD VDDD ZPRE sky130_fd_sc_hd__buf_2
XBZFAST zfast_drive VSS VSS VDDD VDDD ZFAST sky130_fd_sc_hd__buf_2
XBZHOLD zhold_drive VSS VSS VDDD VDDD ZHOLD sky130_fd_sc_hd__buf_2
XBSDO sdo_drive VSS VSS VDDD VDDD SDO sky130_fd_sc_hd__buf_2

* estimated wire loads
CW_CLR CLR VSS 20f
CW_RSTA RSTA VSS 20f
* ZPRE, ZFAST and ZHOLD: about 150 um of met2 to the reference loop in the core
CW_ZPRE ZPRE VSS 20f
CW_ZFAST ZFAST VSS 20f
CW_ZHOLD ZHOLD VSS 20f
.ends heron
