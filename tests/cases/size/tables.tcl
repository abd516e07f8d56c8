# Synthetic kit tables for the sizing tests; round numbers near SKY130's, written for the tests
fact follower_window_low_v tt 0.85
fact follower_window_low_v ff_hot 0.75
fact follower_window_low_v ss_cold 0.95
fact follower_window_high_v tt 1.8
fact follower_window_high_v ff_hot 1.8
fact follower_window_high_v ss_cold 1.8
edge follower_window_low_v tt shoulder
edge follower_window_low_v ff_hot shoulder
edge follower_window_low_v ss_cold shoulder
edge follower_window_high_v tt cap
edge follower_window_high_v ff_hot cap
edge follower_window_high_v ss_cold cap
fact follower_vth_sigma_mv tt 3
fact follower_vth_sigma_mv ff_hot 3
fact follower_vth_sigma_mv ss_cold 3
fact follower_gain_peak tt 0.85
fact follower_gain_peak ff_hot 0.87
fact follower_gain_peak ss_cold 0.83
fact cgate_ff_um tt 1.5
fact cgate_ff_um ff_hot 1.5
fact cgate_ff_um ss_cold 1.5
fact leak_tg_a_um_low tt 1e-9
fact leak_tg_a_um_low ff_hot 1e-7
fact leak_tg_a_um_low ss_cold 1e-11
fact leak_tg_a_um_high tt 1e-9
fact leak_tg_a_um_high ff_hot 1e-7
fact leak_tg_a_um_high ss_cold 1e-11
fact mim_area_ff_um2 tt 2.0
fact mim_area_ff_um2 ff_hot 1.8
fact mim_area_ff_um2 ss_cold 2.2
fact mim_perimeter_ff_um tt 0.2
fact mim_perimeter_ff_um ff_hot 0.2
fact mim_perimeter_ff_um ss_cold 0.2
fact mim_match_pct_um tt 1.0
fact mim_match_pct_um ff_hot 1.0
fact mim_match_pct_um ss_cold 1.0
table ron_boost_ohm_um tt {-0.3 600 0.9 800 2.1 1100}
table ron_boost_ohm_um ff_hot {-0.3 700 0.9 950 2.1 1300}
table ron_boost_ohm_um ss_cold {-0.3 500 0.9 700 2.1 1000}
table ron_tg_ohm_um tt {0 800 0.9 3000 1.8 900}
table ron_tg_ohm_um ff_hot {0 900 0.9 2500 1.8 1000}
table ron_tg_ohm_um ss_cold {0 900 0.9 6000 1.8 1000}
table cj_nmos_ff_um tt {-0.3 1.2 0.9 1.0 2.1 0.8}
table cj_nmos_ff_um ff_hot {-0.3 1.1 0.9 0.9 2.1 0.7}
table cj_nmos_ff_um ss_cold {-0.3 1.3 0.9 1.1 2.1 0.9}
table cj_pmos_ff_um tt {-0.3 1.5 0.9 1.2 2.1 1.0}
table cj_pmos_ff_um ff_hot {-0.3 1.4 0.9 1.1 2.1 0.9}
table cj_pmos_ff_um ss_cold {-0.3 1.6 0.9 1.3 2.1 1.1}
fact leak_nmos_long_a_um_low tt 1e-10
fact leak_nmos_long_a_um_low ff_hot 5e-8
fact leak_nmos_long_a_um_low ss_cold 1e-12
fact leak_nmos_long_a_um_high tt 1e-13
fact leak_nmos_long_a_um_high ff_hot 1e-11
fact leak_nmos_long_a_um_high ss_cold 1e-14
table vth_nmos_v tt {0 0.45 0.9 0.7 1.8 0.9}
table vth_nmos_v ff_hot {0 0.35 0.9 0.6 1.8 0.8}
table vth_nmos_v ss_cold {0 0.6 0.9 0.85 1.8 1.05}
table ron_pmos_ohm_um tt {0 1e6 0.9 20000 1.8 2500}
table ron_pmos_ohm_um ff_hot {0 1e6 0.9 9000 1.8 2800}
table ron_pmos_ohm_um ss_cold {0 1e6 0.9 1e5 1.8 2600}
fact moscap_ff_um2 tt 7.6
fact moscap_ff_um2 ff_hot 7.5
fact moscap_ff_um2 ss_cold 7.4
fact pmoscap_ff_um2 tt 7.2
fact pmoscap_ff_um2 ff_hot 7.25
fact pmoscap_ff_um2 ss_cold 7.3
fact idsat_nmos_ua_um tt 500
fact idsat_nmos_ua_um ff_hot 480
fact idsat_nmos_ua_um ss_cold 450
fact idsat_pmos_ua_um tt 190
fact idsat_pmos_ua_um ff_hot 230
fact idsat_pmos_ua_um ss_cold 150
fact boost_drive_v tt 1.5
fact boost_drive_v ff_hot 1.5
fact boost_drive_v ss_cold 1.5
table isat_boost_ua_um tt {-0.3 350 0.9 280 2.1 250}
table isat_boost_ua_um ff_hot {-0.3 310 0.9 260 2.1 250}
table isat_boost_ua_um ss_cold {-0.3 350 0.9 260 2.1 225}
