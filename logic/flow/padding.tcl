# A tie cell beside some cells breaks the kit rule npc.2, so
# conb_1 keeps one free site on each side at every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
