# One site either side of each tie cell (sky130_fd_sc_hd__conb_1): beside some
# cells it breaks the nitride-poly-cut rule npc.2. Padding is not kept in the
# database, so each flow step that legalises sources this first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
