# Sampling head: design numbers for both kits. The specification table itself
# (span, bandwidth, noise, mismatch, area) is read from the locked limits.

common {
    clock_mhz          500
    dwell_cycles       32
    settle_cycles      14
    nonoverlap_ps      60

    source_ohm         50
    bias_ohm           200
    clamp_ohm          200
    ibias_ua           10
    edge_ps            30
    load_pf            1

    noise_fraction     0.7
    noise_temp_c       125
    bandwidth_factor   1.3
    gain_sigma_fraction 0.7
    settling_a         0.6
    settling_a_max     0.8
    bootstrap_ratio    8
    share_bootstrap_ratio 4
    boost_fraction     0.85
    leakage_budget_mv  1.0
    parasitic_uncertainty 0.15
    vout_fall_fraction 0.25
}

kit sky130 {
    vdd                1.8

    # wiring of the extracted head (Magic, rc) of the layout in stacked rows
    routing_a_ff       41
    routing_b_ff       61
    routing_n_ff       14
    routing_g_ff       40
    routing_ohm        440
    injection_mv       8
    follower_width     20
    follower_length    0.5
    follower_fingers   4
    mirror_width       4
    mirror_length      1
    sink_ratio         6
    switch_length      0.15
    s2a_width          4
    s2a_length         0.5
    s5_length          0.5
    share_width        4
    logic_width_n      2
    logic_width_p      4
    moscap_width       5
    moscap_length      2
    c3_moscap          0
    window_spread_sigma 3
}

kit sg13g2 {
    vdd                1.2

    # wiring of the first extracted head (Magic, rc)
    routing_a_ff       36
    routing_b_ff       45
    routing_n_ff       18
    routing_g_ff       48
    routing_ohm        170

    # area levers, doc/area.rst
    c3_moscap          1
    injection_mv       6
    follower_width     40
    follower_length    0.5
    follower_fingers   8
    mirror_width       4
    mirror_length      1
    sink_ratio         6
    switch_length      0.13
    s2a_width          0.5
    s2a_length         0.13
    s5_length          0.5
    share_width        4
    logic_width_n      0.5
    logic_width_p      1
    moscap_width       4
    moscap_length      2
    window_spread_sigma 3
}
