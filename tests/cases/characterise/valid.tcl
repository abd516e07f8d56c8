# Every entry at every corner
fact cgate_ff_um tt 1.5
fact cgate_ff_um ff_hot 1.5
fact cgate_ff_um ss_cold 1.5
fact moscap_ff_um2 tt 1.5
fact moscap_ff_um2 ff_hot 1.5
fact moscap_ff_um2 ss_cold 1.5
fact pmoscap_ff_um2 tt 7.25
fact pmoscap_ff_um2 ff_hot 7.25
fact pmoscap_ff_um2 ss_cold 7.25
fact idsat_nmos_ua_um tt 500
fact idsat_nmos_ua_um ff_hot 500
fact idsat_nmos_ua_um ss_cold 500
fact idsat_pmos_ua_um tt 190
fact idsat_pmos_ua_um ff_hot 190
fact idsat_pmos_ua_um ss_cold 190
fact boost_drive_v tt 1.476
fact boost_drive_v ff_hot 1.476
fact boost_drive_v ss_cold 1.476
fact follower_gain_peak tt 1.5
fact follower_gain_peak ff_hot 1.5
fact follower_gain_peak ss_cold 1.5
fact follower_window_low_v tt 1.5
fact follower_window_low_v ff_hot 1.5
fact follower_window_low_v ss_cold 1.5
fact follower_window_high_v tt 1.5
fact follower_window_high_v ff_hot 1.5
fact follower_window_high_v ss_cold 1.5
edge follower_window_low_v tt shoulder
edge follower_window_low_v ff_hot shoulder
edge follower_window_low_v ss_cold shoulder
edge follower_window_high_v tt cap
edge follower_window_high_v ff_hot shoulder
edge follower_window_high_v ss_cold cap
fact follower_sink_ua tt 1.5
fact follower_sink_ua ff_hot 1.5
fact follower_sink_ua ss_cold 1.5
fact follower_gm_us tt 1.5
fact follower_gm_us ff_hot 1.5
fact follower_gm_us ss_cold 1.5
fact follower_gmb_us tt 1.5
fact follower_gmb_us ff_hot 1.5
fact follower_gmb_us ss_cold 1.5
fact follower_vth_sigma_mv tt 1.5
fact follower_vth_sigma_mv ff_hot 1.5
fact follower_vth_sigma_mv ss_cold 1.5
fact leak_tg_a_um_low tt 1.5
fact leak_tg_a_um_low ff_hot 1.5
fact leak_tg_a_um_low ss_cold 1.5
fact leak_tg_a_um_high tt 1.5
fact leak_tg_a_um_high ff_hot 1.5
fact leak_tg_a_um_high ss_cold 1.5
fact leak_nmos_a_um_low tt 1.5
fact leak_nmos_a_um_low ff_hot 1.5
fact leak_nmos_a_um_low ss_cold 1.5
fact leak_nmos_a_um_high tt 1.5
fact leak_nmos_a_um_high ff_hot 1.5
fact leak_nmos_a_um_high ss_cold 1.5
fact leak_nmos_long_a_um_low tt 1.5
fact leak_nmos_long_a_um_low ff_hot 1.5
fact leak_nmos_long_a_um_low ss_cold 1.5
fact leak_nmos_long_a_um_high tt 1.5
fact leak_nmos_long_a_um_high ff_hot 1.5
fact leak_nmos_long_a_um_high ss_cold 1.5
fact mim_area_ff_um2 tt 1.5
fact mim_area_ff_um2 ff_hot 1.5
fact mim_area_ff_um2 ss_cold 1.5
fact mim_perimeter_ff_um tt 1.5
fact mim_perimeter_ff_um ff_hot 1.5
fact mim_perimeter_ff_um ss_cold 1.5
fact mim_match_pct_um tt 1.5
fact mim_match_pct_um ff_hot 1.5
fact mim_match_pct_um ss_cold 1.5
table ron_boost_ohm_um tt {0 0 1 10 3 30}
table ron_boost_ohm_um ff_hot {0 0 1 10 3 30}
table ron_boost_ohm_um ss_cold {0 0 1 10 3 30}
table ron_tg_ohm_um tt {0 0 1 10 3 30}
table ron_tg_ohm_um ff_hot {0 0 1 10 3 30}
table ron_tg_ohm_um ss_cold {0 0 1 10 3 30}
table cj_nmos_ff_um tt {0 0 1 10 3 30}
table cj_nmos_ff_um ff_hot {0 0 1 10 3 30}
table cj_nmos_ff_um ss_cold {0 0 1 10 3 30}
table cj_pmos_ff_um tt {0 0 1 10 3 30}
table cj_pmos_ff_um ff_hot {0 0 1 10 3 30}
table cj_pmos_ff_um ss_cold {0 0 1 10 3 30}
table follower_vout_v tt {0 0 1 10 3 30}
table follower_vout_v ff_hot {0 0 1 10 3 30}
table follower_vout_v ss_cold {0 0 1 10 3 30}
table vth_nmos_v tt {0 0 1 10 3 30}
table vth_nmos_v ff_hot {0 0 1 10 3 30}
table vth_nmos_v ss_cold {0 0 1 10 3 30}
table ron_pmos_ohm_um tt {0 0 1 10 3 30}
table ron_pmos_ohm_um ff_hot {0 0 1 10 3 30}
table ron_pmos_ohm_um ss_cold {0 0 1 10 3 30}
table isat_boost_ua_um tt {0 300 1 280 3 250}
table isat_boost_ua_um ff_hot {0 300 1 280 3 250}
table isat_boost_ua_um ss_cold {0 300 1 280 3 250}
