# After global routing (the flow's POST_GLOBAL_ROUTE_TCL): the antenna repair, once, with a 30 % margin on the
# ratios, in place of the flow's own repair (MAX_REPAIR_ANTENNAS_ITER_GRT is left empty in config.mk) and of a
# second pass at 20 % after it (the two took about 25 s). The detailed routes differ from the global ones, and
# nets inside the rule on the global routes broke it once routed; the flow then repairs them after detailed
# routing and routes again, pin access and all (flow/post_drt.tcl). No margin reaches those: the two nets that
# broke it in one run were not among the nets that a repair of its global routes took even at a 70 % margin.
repair_antennas -ratio_margin 30 -iterations 5
check_placement -verbose
