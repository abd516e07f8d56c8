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
    boost_fraction     0.82
    share_bootstrap_ratio 4
    # GS is held to the window's bottom plus 1.1 VDD; other devices exceed 1.1 VDD (Design review, C5)
    stress_fraction    1.1
    leakage_budget_mv  1.0

    # clocked requirements: G - VIN at least 0.8 VDD within the first third of track
    gate_drive_fraction 0.8
    gate_rise_fraction 0.3333
    track_error_pct    1.0
    rise_margin        1.0
    turn_off_ratio     1
    precharge_taus     2
    phase_effort       3
    bootstrap_widest   30
    share_bootstrap_widest 12
    kick_mv            0.85

    parasitic_uncertainty 0.15

    # least and greatest offset of V3 above the recursion at mid-span over the corners, from the
    # transfer bench on the extracted head; zero until measured
    measured_offset_low_mv  0
    measured_offset_high_mv 0
    vout_fall_fraction 0.25
}

kit sky130 {
    vdd                1.8

    # margins taken from the first clocked runs of the band layout, whose rise came out slower than predicted
    boost_fraction     0.85
    rise_margin        0.8
    # Cb recharged with a third of the off phase as its time constant: G rose too slowly at ff_hot
    # with the precharge of the default, two
    precharge_taus     3

    # wiring of the extracted head (Magic, rc) of the layout in stacked rows
    routing_a_ff       41
    routing_b_ff       61
    routing_n_ff       14
    routing_g_ff       16
    routing_ohm        440
    routing_p_ff       3
    routing_q_ff       27
    routing_h_ff       3
    routing_gs_ff      18
    routing_ps_ff      7
    routing_qs_ff      11
    routing_hs_ff      3
    routing_trk_ff     30
    routing_trkb_ff    35
    routing_shr_ff     33
    routing_shrb_ff    38
    routing_t0_ff      16
    routing_s0_ff      15
    routing_sclkb_ff   23
    routing_sclkd_ff   12
    # n-well of a PMOS bootstrap capacitor on its top plate, for each fF of the capacitor
    well_ff_per_ff     0.028

    # measured by the track bench on the extracted head: the phases at ss_cold, which set the sizes, on
    # the first shielded layout; the least gap over the corners and the rise of G at ss_cold with VIN
    # at VDD + 0.3 V on the head of this release
    measured_track_ps  867
    measured_share_ps  661
    measured_gap_ps    182
    measured_g_rise_ps 447
    # offset of V3 above the recursion at mid-span, least and greatest over the corners, from the
    # transfer bench on the extracted head of commit "Transfer bench: follower swept in a deck of its own, ..."
    measured_offset_low_mv  86.6
    measured_offset_high_mv 103.7
    # GS at the end of share at ss_cold, least of -0.3 V and 2.1 V, on the extracted head with the
    # share bootstrap's PMOS lift
    measured_gs_v      2.943
    injection_mv       8
    follower_width     20
    follower_length    0.5
    follower_fingers   4
    mirror_width       4
    mirror_length      1
    sink_ratio         6
    switch_length      0.15
    s2a_width          8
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

    # the boost reached in a clocked schematic run sat 4% below the charge-sharing estimate, and the
    # first clocked runs of the band layout rose slower than predicted
    boost_fraction     0.86
    rise_margin        0.8

    # wiring of the first extracted head (Magic, rc)
    routing_a_ff       36
    routing_b_ff       45
    routing_n_ff       18
    routing_g_ff       13
    routing_ohm        170
    routing_p_ff       5
    routing_q_ff       14
    routing_h_ff       3
    routing_gs_ff      16
    routing_ps_ff      2
    routing_qs_ff      8
    routing_hs_ff      4
    routing_trk_ff     23
    routing_trkb_ff    34
    routing_shr_ff     17
    routing_shrb_ff    27
    routing_t0_ff      11
    routing_s0_ff      13
    routing_sclkb_ff   17
    routing_sclkd_ff   8
    # Magic's SG13G2 extraction puts no well capacitance on the top plate
    well_ff_per_ff     0

    # measured by the track bench on the extracted head: the phases at ss_cold, which set the sizes, on
    # the first shielded layout; the least gap over the corners and the rise of G at ss_cold with VIN
    # at VDD + 0.3 V on the head of this release
    measured_track_ps  877
    measured_share_ps  729
    measured_gap_ps    138
    measured_g_rise_ps 357
    # offset of V3 above the recursion at mid-span, as for SKY130
    measured_offset_low_mv  28.9
    measured_offset_high_mv 47.9
    # GS at the end of share at ss_cold, as for SKY130
    measured_gs_v      1.921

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
