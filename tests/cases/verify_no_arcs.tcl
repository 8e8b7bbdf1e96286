cell sky130_fd_sc_hd__inv_1
corner cabin_end_hot_powerlaw
method powerlaw
time_unit 1e-09
energy_unit 1e-12
arcs {}
left_out {}
