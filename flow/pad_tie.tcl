# Tie cell padding

# pad the tie cell before each legalisation
# Beside some cells the tie cell breaks the kit's npc.2 rule, so it gets a
# site of space on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
