# After global routing (the flow's POST_GLOBAL_ROUTE_TCL): the antenna repair once more, with a 20 % margin on the
# ratios. The detailed routes differ from the global ones, and nets just inside the rule on the global routes
# broke it once routed; the flow then repairs them after detailed routing and routes again, pin access and all
# (about 150 s of a run). In the runs made this repair took one such net more, and one still broke the rule
# after detailed routing.
repair_antennas -ratio_margin 20 -iterations 3
check_placement -verbose
