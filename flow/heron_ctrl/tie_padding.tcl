# A tie cell (sky130_fd_sc_hd__conb_1) placed hard against some cells breaks npc.2 in the GDS,
# although the router sees nothing. One site either side keeps fill cells beside it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
