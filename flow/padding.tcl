# tie cell padding

# Every legalization keeps a site free on each side of conb_1, because the placer
# can abut it against cells whose implants then break npc.2.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
