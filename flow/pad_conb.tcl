# sar: before each legalisation (PRE_DETAIL_PLACE_TCL, PRE_REPAIR_TIMING_POST_PLACE_TCL, PRE_CTS_TCL,
# PRE_GLOBAL_ROUTE_TCL): one site of room either side of the tie cell. conb_1 beside some cells breaks the
# kit's npc.2 rule in the GDS, which the flow's own router checks don't see (signoff help closing). The
# padding lives in the session only, so every stage that legalises sets it again.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
