# ============================================================================
# padding.tcl         Placement padding ahead of each legalisation
# ============================================================================

# A conb_1 placed against some neighbours breaks the kit's npc.2 rule, so it
# keeps one site free on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
