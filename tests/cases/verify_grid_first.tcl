cell sky130_fd_sc_hd__inv_1
corner cabin_end_hot_powerlaw
method powerlaw
time_unit 1e-09
energy_unit 1e-12
arcs {A {
    output Y index_1 {0.1 0.4 1.0} index_2 {0.01 0.04 0.1}
    tables {
        cell_rise       {{0.17 0.23 0.35} {0.32 0.38 0.5} {0.62 0.68 1.6}}
        cell_fall       {{0.085 0.115 0.175} {0.16 0.19 0.25} {0.31 0.34 0.4}}
        rise_transition {{0.16 0.28 0.52} {0.4 0.52 0.76} {0.88 1 1.24}}
        fall_transition {{0.12 0.21 0.39} {0.3 0.39 0.57} {0.66 0.75 0.93}}
        rise_power      {{0.0103 0.0106 0.0112} {0.0109 0.0112 0.0118} {0.0121 0.0124 0.013}}
        fall_power      {{0.00415 0.0043 0.0046} {0.00445 0.0046 0.0049} {0.00505 0.0052 0.0055}}
    }
    unseen {
        {0.2 0.02 cell_rise 0.24}
        {0.2 0.02 cell_fall 0.12}
        {0.2 0.02 rise_transition 0.28}
        {0.2 0.02 fall_transition 0.21}
        {0.2 0.02 rise_power 0.0106}
        {0.2 0.02 fall_power 0.0043}
    }
    worst {}
}}
left_out {}
