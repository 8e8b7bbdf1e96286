cell sky130_fd_sc_hd__inv_1
corner cabin_end_hot_powerlaw
arcs {A {
    output Y index_1 {0.1 0.4}
