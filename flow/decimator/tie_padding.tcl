# Tie cell padding
# A conb_1 right beside some cells breaks npc.2 in the sky130hd rules, so keep one site free on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
