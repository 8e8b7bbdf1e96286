cell sky130_fd_sc_hd__inv_1
corner cabin_end_hot_powerlaw
method powerlaw
time_unit 1e-09
energy_unit 1e-12
arcs {A {
    output Y index_1 {0.1 0.4} index_2 {0.01 0.04}
    tables {
        cell_rise       {{0.22 0.28} {0.52 0.58}}
        cell_fall       {{0.11 0.14} {0.26 0.29}}
        rise_transition {{0.14 0.26} {0.38 0.50}}
        fall_transition {{0.10 0.19} {0.28 0.37}}
        rise_power      {{0.010 0.012} {0.014 0.016}}
        fall_power      {{0.004 0.005} {0.006 0.007}}
    }
    unseen {
        {0.2 0.02 cell_rise 0.34}
        {0.02 cell_rise 0.34}
        {0.2 0.02 rise_transition 0.26}
        {0.2 0.02 cell_fall 0.17}
        {0.2 0.02 fall_transition 0.19}
        {0.2 0.02 rise_power 0.012}
        {0.2 0.02 fall_power 0.005}
    }
    worst {}
}}
left_out {}
