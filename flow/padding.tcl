# A tie cell (sky130_fd_sc_hd__conb_1) right beside some cells breaks the kit's npc.2 rule, so it
# keeps one site free on each side. Padding is not kept in the database: the flow sources this
# ahead of every step that legalises the placement.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
