# Crossing runs

This file is written by scripts/sweep.py (`make crossings`), run on 2026-12-24 at commit 89f11e1 with uncommitted changes.
Each bench ran once with `signoff sim crossings/crossings.toml BENCH --corner CORNER`, without mismatch.
The lines below are signoff's own output, copied unchanged.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -20 C | wcs |
| ss_cold_bcs | ss | 1.08 V | -20 C | bcs |
| ff_hot_low_bcs | ff | 1.08 V | 85 C | bcs |
| ff_hot_low_wcs | ff | 1.08 V | 85 C | wcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

## function

- function ss_cold_high: i_c_lo=1.986e-09, i_s_lo=-2.0603e-09, i_c_hi=-1.92e-10, i_s_hi=-3.2018e-09, tone_gain_lo_db=15.153, tone_gain_hi_db=16.144, tone_gain_min_db=15.153, level=3.6742e-09..1.32, det_now=0.71152..0.76215, idle_vth_v=0.76197, det_idle_v=0.76214, calibration_offset_mv=-0.17201, got=-7.7122e-08..1.3199, low_level=-9.5374e-08..8.5818e-10, high_level=1.32..1.32, shift_both_mv=50.495, selftest_margin_mv=7.9958, compare_errors=0, selftest_errors=0
- function ss_cold_bcs: i_c_lo=6.7459e-10, i_s_lo=-2.6485e-09, i_c_hi=-1.3242e-09, i_s_hi=-2.4796e-09, tone_gain_lo_db=14.754, tone_gain_hi_db=14.998, tone_gain_min_db=14.754, level=1.5649e-09..1.08, det_now=0.71316..0.75716, idle_vth_v=0.75922, det_idle_v=0.75715, calibration_offset_mv=2.069, got=-7.6131e-07..1.0799, low_level=-8.4684e-08..1.026e-09, high_level=1.08..1.08, shift_both_mv=43.935, selftest_margin_mv=7.9828, compare_errors=0, selftest_errors=0
- function ff_hot_low_bcs: i_c_lo=9.4741e-10, i_s_lo=-3.0639e-09, i_c_hi=-1.1914e-09, i_s_hi=-2.7295e-09, tone_gain_lo_db=16.143, tone_gain_hi_db=15.5, tone_gain_min_db=15.5, level=5.4699e-06..1.08, det_now=0.47676..0.51172, idle_vth_v=0.50996, det_idle_v=0.51168, calibration_offset_mv=-1.7304, got=-6.4791e-07..1.0799, low_level=-1.7092e-07..7.4403e-08, high_level=1.08..1.08, shift_both_mv=34.8, selftest_margin_mv=7.9943, compare_errors=0, selftest_errors=0
- function ff_hot_low_wcs: i_c_lo=2.2082e-09, i_s_lo=-1.9784e-09, i_c_hi=1.4042e-10, i_s_hi=-3.0404e-09, tone_gain_lo_db=15.461, tone_gain_hi_db=15.688, tone_gain_min_db=15.461, level=5.4699e-06..1.08, det_now=0.45814..0.49453, idle_vth_v=0.49274, det_idle_v=0.49449, calibration_offset_mv=-1.7468, got=1.2803e-07..1.0799, low_level=4.0108e-09..1.0901e-08, high_level=1.08, shift_both_mv=36.256, selftest_margin_mv=7.9967, compare_errors=0, selftest_errors=0
- function tt_wcs: i_c_lo=2.0771e-09, i_s_lo=-2.0322e-09, i_c_hi=-3.8224e-11, i_s_hi=-3.1314e-09, tone_gain_lo_db=15.286, tone_gain_hi_db=15.936, tone_gain_min_db=15.286, level=6.7612e-08..1.2, det_now=0.58876..0.63144, idle_vth_v=0.63001, det_idle_v=0.63144, calibration_offset_mv=-1.4251, got=3.8217e-08..1.1999, low_level=6.523e-10..2.6941e-09, high_level=1.2, shift_both_mv=42.569, selftest_margin_mv=7.9956, compare_errors=0, selftest_errors=0
- function tt_bcs: i_c_lo=8.1762e-10, i_s_lo=-3.0913e-09, i_c_hi=-1.4371e-09, i_s_hi=-2.7417e-09, tone_gain_lo_db=16.117, tone_gain_hi_db=15.835, tone_gain_min_db=15.835, level=6.7612e-08..1.2, det_now=0.60587..0.64713, idle_vth_v=0.646, det_idle_v=0.64712, calibration_offset_mv=-1.1212, got=-8.4931e-07..1.1999, low_level=-2.9113e-08..3.9138e-08, high_level=1.2..1.2, shift_both_mv=41.124, selftest_margin_mv=7.9931, compare_errors=0, selftest_errors=0

Rows over these corners:

- row function_tt, met on the schematic: 14.7535 dB (at least 8) at ss_cold_bcs; 6 values from 14.754 to 15.835
- row function, met on the schematic: 14.7535 dB (at least 8) at ss_cold_bcs; 6 values from 14.754 to 15.835
- row selftest, met on the schematic: 0 decisions (at most 0) at ss_cold_high; 6 values from 0 to 0

## function_single

- function_single ss_cold_high: level=3.6419e-09..1.32, det_now=0.72468..0.76214, idle_vth_v=0.76197, det_idle_v=0.76214, calibration_offset_mv=-0.17201, got=-2.8369e-07..1.3199, low_level=9.3491e-11..2.2486e-07, high_level=1.32, shift_lo_mv=23.285, shift_hi_mv=37.424, selftest_margin_mv=7.9528, compare_errors=0, selftest_errors=0
- function_single ss_cold_bcs: level=1.5649e-09..1.08, det_now=0.7241..0.75716, idle_vth_v=0.75922, det_idle_v=0.75715, calibration_offset_mv=2.069, got=-8.4905e-07..1.0799, low_level=-5.8204e-08..1.0018e-09, high_level=1.08, shift_lo_mv=22.123, shift_hi_mv=33.051, selftest_margin_mv=7.9355, compare_errors=0, selftest_errors=0
- function_single ff_hot_low_bcs: level=5.4699e-06..1.08, det_now=0.48608..0.51172, idle_vth_v=0.50996, det_idle_v=0.51168, calibration_offset_mv=-1.7304, got=-6.3151e-07..1.0799, low_level=3.6425e-09..3.1051e-08, high_level=1.08, shift_lo_mv=19.462, shift_hi_mv=25.602, selftest_margin_mv=7.3793, compare_errors=0, selftest_errors=0
- function_single ff_hot_low_wcs: level=5.4699e-06..1.08, det_now=0.46868..0.49453, idle_vth_v=0.49274, det_idle_v=0.49449, calibration_offset_mv=-1.7468, got=1.3655e-07..1.0799, low_level=4.469e-09..5.6519e-09, high_level=1.08, shift_lo_mv=18.415, shift_hi_mv=25.784, selftest_margin_mv=7.9631, compare_errors=0, selftest_errors=0
- function_single tt_wcs: level=6.7612e-08..1.2, det_now=0.60068..0.63144, idle_vth_v=0.63001, det_idle_v=0.63144, calibration_offset_mv=-1.4251, got=-1.4034e-07..1.1999, low_level=1.1151e-09..2.0102e-09, high_level=1.2, shift_lo_mv=20.415, shift_hi_mv=30.723, selftest_margin_mv=7.9585, compare_errors=0, selftest_errors=0
- function_single tt_bcs: level=6.7612e-08..1.2, det_now=0.61685..0.64712, idle_vth_v=0.646, det_idle_v=0.64712, calibration_offset_mv=-1.1212, got=-8.9389e-07..1.1999, low_level=-7.5602e-09..2.456e-09, high_level=1.2, shift_lo_mv=21.738, shift_hi_mv=30.274, selftest_margin_mv=7.967, compare_errors=0, selftest_errors=0

Rows over these corners:

- row selftest_single, met on the schematic: 0 decisions (at most 0) at ss_cold_high; 6 values from 0 to 0

## sp

- sp ss_cold_high: s21_lo_db=15.217, s21_hi_db=16.191, s11_lo_db=-9.8256, s11_hi_db=-9.828, hi_rejection_db=25.215
- sp ss_cold_bcs: s21_lo_db=14.815, s21_hi_db=15.018, s11_lo_db=-8.3636, s11_hi_db=-12.546, hi_rejection_db=26.91
- sp ff_hot_low_bcs: s21_lo_db=16.198, s21_hi_db=15.548, s11_lo_db=-9.0598, s11_hi_db=-13.326, hi_rejection_db=26.761
- sp ff_hot_low_wcs: s21_lo_db=15.531, s21_hi_db=15.772, s11_lo_db=-11.016, s11_hi_db=-10.685, hi_rejection_db=25.195
- sp tt_wcs: s21_lo_db=15.349, s21_hi_db=15.993, s11_lo_db=-10.242, s11_hi_db=-10.175, hi_rejection_db=25.165
- sp tt_bcs: s21_lo_db=16.151, s21_hi_db=15.84, s11_lo_db=-8.5416, s11_hi_db=-12.506, hi_rejection_db=26.686

Rows over these corners:

- row s21_lo, met on the schematic: 14.8152 dB (at least 8) at ss_cold_bcs; 6 values from 14.815 to 16.198
- row s21_hi, met on the schematic: 15.0185 dB (at least 8) at ss_cold_bcs; 6 values from 15.018 to 16.191
- row s11_lo, met on the schematic: -8.36355 dB (at most -7) at ss_cold_bcs; 6 values from -11.016 to -8.3636
- row s11_hi, met on the schematic: -9.82802 dB (at most -7) at ss_cold_high; 6 values from -13.326 to -9.828
- row hi_rejection, met on the schematic: 25.1648 dB (at least 15) at tt_wcs; 6 values from 25.165 to 26.91
- row s21_lo_mismatch, met on the schematic: 14.4922 dB (at least 8) at ss_cold_bcs sample 6; 48 values from 14.492 to 16.479
- row s21_hi_mismatch, met on the schematic: 14.7644 dB (at least 8) at ss_cold_bcs sample 3; 48 values from 14.764 to 16.47

## ports

- ports ss_cold_high: s33_lo_db=-4.0069, s33_hi_db=-4.784, s11_hi_disabled_db=-8.8483, s11_lo_disabled_db=-5.7706
- ports ss_cold_bcs: s33_lo_db=-3.6262, s33_hi_db=-3.77, s11_hi_disabled_db=-7.8164, s11_lo_disabled_db=-4.1549
- ports ff_hot_low_bcs: s33_lo_db=-3.1548, s33_hi_db=-3.4794, s11_hi_disabled_db=-8.3012, s11_lo_disabled_db=-4.5052
- ports ff_hot_low_wcs: s33_lo_db=-3.9156, s33_hi_db=-5.0306, s11_hi_disabled_db=-7.8758, s11_lo_disabled_db=-5.195
- ports tt_wcs: s33_lo_db=-3.988, s33_hi_db=-4.9469, s11_hi_disabled_db=-8.446, s11_lo_disabled_db=-5.555
- ports tt_bcs: s33_lo_db=-3.2262, s33_hi_db=-3.3934, s11_hi_disabled_db=-8.6226, s11_lo_disabled_db=-4.8741

## nf_lo

- nf_lo ss_cold_high: nf_db=1.8606, m1_current_ratio=1.0213, m2_current_ratio=3.101e-09, nf_sel_db=1.644, penalty_db=0.2166, fadd=0.07467, fadd_source=0.00301, fadd_coils=0.02935, fadd_device=0.04231
- nf_lo ss_cold_bcs: nf_db=1.8319, m1_current_ratio=1.0271, m2_current_ratio=3.6959e-09, nf_sel_db=1.6067, penalty_db=0.22523, fadd=0.07706, fadd_source=0.00204, fadd_coils=0.0294, fadd_device=0.04562
- nf_lo ff_hot_low_bcs: nf_db=2.317, m1_current_ratio=1.0312, m2_current_ratio=5.084e-05, nf_sel_db=2.0336, penalty_db=0.2834, fadd=0.1077, fadd_source=0.00211, fadd_coils=0.04325, fadd_device=0.06234
- nf_lo ff_hot_low_wcs: nf_db=2.3994, m1_current_ratio=1.0299, m2_current_ratio=5.6518e-05, nf_sel_db=2.1233, penalty_db=0.27616, fadd=0.10705, fadd_source=0.00303, fadd_coils=0.04201, fadd_device=0.06201
- nf_lo tt_wcs: nf_db=2.1142, m1_current_ratio=1.0258, m2_current_ratio=1.1823e-06, nf_sel_db=1.8698, penalty_db=0.24441, fadd=0.08904, fadd_source=0.00305, fadd_coils=0.03533, fadd_device=0.05066
- nf_lo tt_bcs: nf_db=2.0246, m1_current_ratio=1.0263, m2_current_ratio=1.0562e-06, nf_sel_db=1.7754, penalty_db=0.24927, fadd=0.08891, fadd_source=0.00215, fadd_coils=0.03672, fadd_device=0.05004

Rows over these corners:

- row nf_lo, met on the schematic: 2.39942 dB (at most 5) at ff_hot_low_wcs; 6 values from 1.8319 to 2.3994
- row penalty, met on the schematic: 0.283398 dB (at most 1) at ff_hot_low_bcs; 6 values from 0.2166 to 0.2834
- row nf_lo_stretch, met on the schematic: 2.39942 dB (at most 4) at ff_hot_low_wcs; 6 values from 1.8319 to 2.3994
- row selectable_m2_off, met on the schematic: 5.65175e-05 (at least -0.01, at most 0.01) at ff_hot_low_wcs; 6 values from 3.101e-09 to 5.6518e-05
- row selectable_m1_on, met on the schematic: 1.03122 (at least 0.9, at most 1.1) at ff_hot_low_bcs; 6 values from 1.0213 to 1.0312
- row nf_lo_mismatch, met on the schematic: 2.44094 dB (at most 5) at ff_hot_low_wcs sample 8; 48 values from 1.7847 to 2.4409

## nf_hi

- nf_hi ss_cold_high: nf_db=3.7963
- nf_hi ss_cold_bcs: nf_db=3.8687
- nf_hi ff_hot_low_bcs: nf_db=4.6455
- nf_hi ff_hot_low_wcs: nf_db=4.6116
- nf_hi tt_wcs: nf_db=4.1702
- nf_hi tt_bcs: nf_db=4.1698

Rows over these corners:

- row nf_hi, met on the schematic: 4.64552 dB (at most 5.5) at ff_hot_low_bcs; 6 values from 3.7963 to 4.6455

## stab

- stab ss_cold_high: mu_min_lead_0p1=1.0311, mu_min_at_ghz_lead_0p1=0.1, mu_above_1g_lead_0p1=1.5045, mu_min_lead_0p2=1.0313, mu_min_at_ghz_lead_0p2=0.1, mu_above_1g_lead_0p2=1.5049, mu_min=1.0311, mu_min_above_1g=1.5045
- stab ss_cold_bcs: mu_min_lead_0p1=1.0204, mu_min_at_ghz_lead_0p1=0.1, mu_above_1g_lead_0p1=1.4187, mu_min_lead_0p2=1.0206, mu_min_at_ghz_lead_0p2=0.1, mu_above_1g_lead_0p2=1.4193, mu_min=1.0204, mu_min_above_1g=1.4187
- stab ff_hot_low_bcs: mu_min_lead_0p1=1.0178, mu_min_at_ghz_lead_0p1=0.1, mu_above_1g_lead_0p1=1.3922, mu_min_lead_0p2=1.018, mu_min_at_ghz_lead_0p2=0.1, mu_above_1g_lead_0p2=1.3929, mu_min=1.0178, mu_min_above_1g=1.3922
- stab ff_hot_low_wcs: mu_min_lead_0p1=1.0303, mu_min_at_ghz_lead_0p1=0.1, mu_above_1g_lead_0p1=1.5554, mu_min_lead_0p2=1.0305, mu_min_at_ghz_lead_0p2=0.1, mu_above_1g_lead_0p2=1.5561, mu_min=1.0303, mu_min_above_1g=1.5554
- stab tt_wcs: mu_min_lead_0p1=1.0309, mu_min_at_ghz_lead_0p1=0.1, mu_above_1g_lead_0p1=1.5368, mu_min_lead_0p2=1.0311, mu_min_at_ghz_lead_0p2=0.1, mu_above_1g_lead_0p2=1.5373, mu_min=1.0309, mu_min_above_1g=1.5368
- stab tt_bcs: mu_min_lead_0p1=1.0183, mu_min_at_ghz_lead_0p1=0.1, mu_above_1g_lead_0p1=1.3745, mu_min_lead_0p2=1.0184, mu_min_at_ghz_lead_0p2=0.1, mu_above_1g_lead_0p2=1.3748, mu_min=1.0183, mu_min_above_1g=1.3745

Rows over these corners:

- row stability, met on the schematic: 1.01782 (at least 1) at ff_hot_low_bcs; 6 values from 1.0178 to 1.0311
- row stability_above_1g, met on the schematic: 1.37449 (at least 1) at tt_bcs; 6 values from 1.3745 to 1.5554

## ringdown

- ringdown ss_cold_high: first_max=0.011262, first_min=9.643e-08, late_max=1.2742e-09, late_min=-1.3786e-11, i_supply_ma=13.728, first_pp_mv=11.262, ring_pp_mv=1.288e-06, ring_ratio=1.1437e-07
- ringdown ss_cold_bcs: first_max=0.012495, first_min=-1.1835e-05, late_max=9.8743e-10, late_min=2.2251e-10, i_supply_ma=14.22, first_pp_mv=12.507, ring_pp_mv=7.6492e-07, ring_ratio=6.116e-08
- ringdown ff_hot_low_bcs: first_max=0.011996, first_min=-6.4261e-06, late_max=1.4057e-09, late_min=3.5245e-10, i_supply_ma=21.907, first_pp_mv=12.003, ring_pp_mv=1.0533e-06, ring_ratio=8.7753e-08
- ringdown ff_hot_low_wcs: first_max=0.010199, first_min=1.0697e-08, late_max=1.8716e-09, late_min=3.5452e-10, i_supply_ma=17.595, first_pp_mv=10.199, ring_pp_mv=1.5171e-06, ring_ratio=1.4875e-07
- ringdown tt_wcs: first_max=0.010713, first_min=6.409e-08, late_max=1.4431e-09, late_min=1.0891e-10, i_supply_ma=15.345, first_pp_mv=10.713, ring_pp_mv=1.3342e-06, ring_ratio=1.2453e-07
- ringdown tt_bcs: first_max=0.012269, first_min=-1.0224e-05, late_max=7.846e-10, late_min=-1.7665e-11, i_supply_ma=19.265, first_pp_mv=12.279, ring_pp_mv=8.0226e-07, ring_ratio=6.5337e-08

Rows over these corners:

- row ring_down, met on the schematic: 1.48746e-07 (at most 0.1) at ff_hot_low_wcs; 6 values from 6.116e-08 to 1.4875e-07

## startup

- startup ss_cold_high: i_core_final_ma=5.9995, t90=9.0846e-07, i_at_t90=0.0041891, time_us=0
- startup ss_cold_bcs: i_core_final_ma=6.3215, t90=9.1001e-07, i_at_t90=0.003907, time_us=0
- startup ff_hot_low_bcs: i_core_final_ma=10.258, t90=9.1747e-07, i_at_t90=0.0084769, time_us=0
- startup ff_hot_low_wcs: i_core_final_ma=8.2584, t90=9.1414e-07, i_at_t90=0.0067667, time_us=0
- startup tt_wcs: i_core_final_ma=6.964, t90=9.1072e-07, i_at_t90=0.0052587, time_us=0
- startup tt_bcs: i_core_final_ma=8.8015, t90=9.1408e-07, i_at_t90=0.0074503, time_us=0

Rows over these corners:

- row startup, met on the schematic: 0 us (at most 2) at ss_cold_high; 6 values from 0 to 0

## open_enables

- open_enables ss_cold_high: supply_driven_ma=13.741, supply_hi_open_ma=11.498, supply_lo_open_ma=10.059, supply_both_open_ma=4.3259e-06, supply_both_open_ua=0.0043259, standby_ua=0.0043262, m2_ratio_hi_open=3.101e-09, m1_ratio_hi_open=1.0213, m1_ratio_lo_open=4.6392e-09, m2_ratio_lo_open=1.0334, m1_ratio_both_open=3.83e-09, m2_ratio_both_open=2.5828e-09
- open_enables ss_cold_bcs: supply_driven_ma=14.242, supply_hi_open_ma=11.879, supply_lo_open_ma=10.37, supply_both_open_ma=2.8278e-06, supply_both_open_ua=0.0028278, standby_ua=0.0028278, m2_ratio_hi_open=3.6959e-09, m1_ratio_hi_open=1.0271, m1_ratio_lo_open=5.4734e-09, m2_ratio_lo_open=1.0432, m1_ratio_both_open=3.0743e-09, m2_ratio_both_open=2.0627e-09
- open_enables ff_hot_low_bcs: supply_driven_ma=21.948, supply_hi_open_ma=18.162, supply_lo_open_ma=15.642, supply_both_open_ma=0.0079992, supply_both_open_ua=7.9992, standby_ua=7.999, m2_ratio_hi_open=5.084e-05, m1_ratio_hi_open=1.0312, m1_ratio_lo_open=7.5065e-05, m2_ratio_lo_open=1.051, m1_ratio_both_open=5.9013e-05, m2_ratio_both_open=4.0116e-05
- open_enables ff_hot_low_wcs: supply_driven_ma=17.618, supply_hi_open_ma=14.583, supply_lo_open_ma=12.56, supply_both_open_ma=0.0079886, supply_both_open_ua=7.9886, standby_ua=7.9838, m2_ratio_hi_open=5.6517e-05, m1_ratio_hi_open=1.0299, m1_ratio_lo_open=8.4097e-05, m2_ratio_lo_open=1.0483, m1_ratio_both_open=7.3836e-05, m2_ratio_both_open=5.0251e-05
- open_enables tt_wcs: supply_driven_ma=15.361, supply_hi_open_ma=12.782, supply_lo_open_ma=11.095, supply_both_open_ma=0.00023414, supply_both_open_ua=0.23414, standby_ua=0.23409, m2_ratio_hi_open=1.1823e-06, m1_ratio_hi_open=1.0258, m1_ratio_lo_open=1.7693e-06, m2_ratio_lo_open=1.0408, m1_ratio_both_open=1.5692e-06, m2_ratio_both_open=1.0626e-06
- open_enables tt_bcs: supply_driven_ma=19.291, supply_hi_open_ma=16.023, supply_lo_open_ma=13.884, supply_both_open_ma=0.00023415, supply_both_open_ua=0.23416, standby_ua=0.2341, m2_ratio_hi_open=1.0562e-06, m1_ratio_hi_open=1.0263, m1_ratio_lo_open=1.5697e-06, m2_ratio_lo_open=1.0416, m1_ratio_both_open=1.2366e-06, m2_ratio_both_open=8.3749e-07

Rows over these corners:

- row open_hi_m2_off, met on the schematic: 5.65173e-05 (at least -0.01, at most 0.01) at ff_hot_low_wcs; 6 values from 3.101e-09 to 5.6517e-05
- row open_lo_m1_off, met on the schematic: 8.40971e-05 (at least -0.01, at most 0.01) at ff_hot_low_wcs; 6 values from 4.6392e-09 to 8.4097e-05
- row standby, met on the schematic: 7.99897 uA (at most 10) at ff_hot_low_bcs; 6 values from 0.0028278 to 7.999
- row supply_both_open, met on the schematic: 7.99922 uA (at most 10) at ff_hot_low_bcs; 6 values from 0.0028278 to 7.9992

## lna_block

- lna_block ss_cold_high: i_m1_ma=3.7731, i_m2_ma=2.3315, i_m3_ma=6.1046, i_vdd_ma=13.746, vds_m1=0.5661, vds_m2=0.56403, vds_m3=0.73857, v_out=1.3064, v_x=0.56787, v_vg_lo=0.65924, v_vg_hi=0.6994, v_vbn=0.58188, gm_eff_m1_ms=40.886, gm_eff_m2_ms=22.128, s11_lo_db=-9.8257, s22_hi_db=-9.8281, gain_lo_db=18.892, gain_hi_db=19.824, gain_lo_at_hi_db=10.585, gain_hi_at_lo_db=-6.3236, hi_rejection_db=25.215, z_lo=60.855, z_hi=185.45, f_peak_lo=2.1135e+09, f_peak_hi=5.2481e+09, f_lo_below=1.8165e+09, f_lo_above=2.3006e+09, f_hi_below=4.5641e+09, f_hi_above=6.0786e+09, f_peak_lo_ghz=2.1135 and 3 more
- lna_block ss_cold_bcs: i_m1_ma=3.9994, i_m2_ma=2.4839, i_m3_ma=6.4833, i_vdd_ma=14.245, vds_m1=0.33939, vds_m2=0.33717, vds_m3=0.72435, v_out=1.0656, v_x=0.34127, v_vg_lo=0.67688, v_vg_hi=0.71884, v_vbn=0.593, gm_eff_m1_ms=41.972, gm_eff_m2_ms=22.626, s11_lo_db=-8.3636, s22_hi_db=-12.547, gain_lo_db=18.645, gain_hi_db=18.768, gain_lo_at_hi_db=9.6974, gain_hi_at_lo_db=-8.2642, hi_rejection_db=26.91, z_lo=68.882, z_hi=166.57, f_peak_lo=2.3174e+09, f_peak_hi=5.4954e+09, f_lo_below=2.0023e+09, f_lo_above=2.5248e+09, f_hi_below=4.6899e+09, f_hi_above=6.4909e+09, f_peak_lo_ghz=2.3174 and 3 more
- lna_block ff_hot_low_bcs: i_m1_ma=6.5512, i_m2_ma=4.0155, i_m3_ma=10.567, i_vdd_ma=21.952, vds_m1=0.41604, vds_m2=0.4125, vds_m3=0.63743, v_out=1.0566, v_x=0.41912, v_vg_lo=0.5675, v_vg_hi=0.62306, v_vbn=0.56517, gm_eff_m1_ms=50.534, gm_eff_m2_ms=26.933, s11_lo_db=-9.0599, s22_hi_db=-13.326, gain_lo_db=19.984, gain_hi_db=19.24, gain_lo_at_hi_db=10.546, gain_hi_at_lo_db=-6.7766, hi_rejection_db=26.761, z_lo=69.327, z_hi=154.23, f_peak_lo=2.3174e+09, f_peak_hi=5.4325e+09, f_lo_below=1.9949e+09, f_lo_above=2.5168e+09, f_hi_below=4.6041e+09, f_hi_above=6.509e+09, f_peak_lo_ghz=2.3174 and 3 more
- lna_block ff_hot_low_wcs: i_m1_ma=5.236, i_m2_ma=3.2056, i_m3_ma=8.4415, i_vdd_ma=17.622, vds_m1=0.44449, vds_m2=0.44167, vds_m3=0.61429, v_out=1.0613, v_x=0.44695, v_vg_lo=0.53826, v_vg_hi=0.58841, v_vbn=0.52135, gm_eff_m1_ms=44.035, gm_eff_m2_ms=23.765, s11_lo_db=-11.016, s22_hi_db=-10.685, gain_lo_db=19.414, gain_hi_db=19.611, gain_lo_at_hi_db=10.326, gain_hi_at_lo_db=-5.7807, hi_rejection_db=25.195, z_lo=61.699, z_hi=172.95, f_peak_lo=2.1135e+09, f_peak_hi=5.188e+09, f_lo_below=1.8165e+09, f_lo_above=2.2937e+09, f_hi_below=4.4756e+09, f_hi_above=6.0504e+09, f_peak_lo_ghz=2.1135 and 3 more
- lna_block tt_wcs: i_m1_ma=4.3938, i_m2_ma=2.7035, i_m3_ma=7.0973, i_vdd_ma=15.366, vds_m1=0.50342, vds_m2=0.50102, vds_m3=0.67875, v_out=1.1842, v_x=0.50548, v_vg_lo=0.60108, v_vg_hi=0.64556, v_vbn=0.54517, gm_eff_m1_ms=42.223, gm_eff_m2_ms=22.968, s11_lo_db=-10.242, s22_hi_db=-10.175, gain_lo_db=19.135, gain_hi_db=19.737, gain_lo_at_hi_db=10.463, gain_hi_at_lo_db=-6.03, hi_rejection_db=25.165, z_lo=61.28, z_hi=179.14, f_peak_lo=2.1135e+09, f_peak_hi=5.218e+09, f_lo_below=1.8167e+09, f_lo_above=2.2973e+09, f_hi_below=4.5206e+09, f_hi_above=6.0653e+09, f_peak_lo_ghz=2.1135 and 3 more
- lna_block tt_bcs: i_m1_ma=5.5758, i_m2_ma=3.4303, i_m3_ma=9.0061, i_vdd_ma=19.295, vds_m1=0.47631, vds_m2=0.47328, vds_m3=0.70109, v_out=1.18, v_x=0.47893, v_vg_lo=0.62811, v_vg_hi=0.67717, v_vbn=0.58124, gm_eff_m1_ms=49.236, gm_eff_m2_ms=26.5, s11_lo_db=-8.5416, s22_hi_db=-12.506, gain_lo_db=19.787, gain_hi_db=19.382, gain_lo_at_hi_db=10.748, gain_hi_at_lo_db=-6.8988, hi_rejection_db=26.686, z_lo=69.156, z_hi=160, f_peak_lo=2.3174e+09, f_peak_hi=5.4639e+09, f_lo_below=1.9993e+09, f_lo_above=2.5207e+09, f_hi_below=4.656e+09, f_hi_above=6.5257e+09, f_peak_lo_ghz=2.3174 and 3 more

Rows over these corners:

- row loaded_q_lo, met on the schematic: 4.44441 (at most 5) at tt_bcs; 6 values from 4.3657 to 4.4444
- row loaded_q_hi, met on the schematic: 3.46516 (at most 5) at ss_cold_high; 6 values from 2.8518 to 3.4652

## buffer_block

- buffer_block ss_cold_high: buffer_ma=8.8401, detector_ua=45.636, det_idle_v=0.78011, gain_lo_db=-3.1932, gain_hi_db=-3.1512, cin_lo_ff=210.65, cin_hi_ff=212.02, d20lo=0.71471, d30lo=0.77245, d20hi=0.7134, d30hi=0.77231, ain20lo=0.31698, ain20hi=0.31673, ton_lo=5.6715e-08, toff_lo=5.2728e-07, ton_hi=8.061e-07, toff_hi=1.2777e-06, node_lo_mv=158.49, node_hi_mv=158.37, step_lo_mv=57.74, step_hi_mv=58.905, settle_on_lo_ns=56.715, settle_off_lo_ns=27.282, settle_on_hi_ns=56.098, settle_off_hi_ns=27.675
- buffer_block ss_cold_bcs: buffer_ma=8.2671, detector_ua=41.464, det_idle_v=0.76951, gain_lo_db=-3.4061, gain_hi_db=-3.329, cin_lo_ff=206.31, cin_hi_ff=207.97, d20lo=0.70855, d30lo=0.76229, d20hi=0.70731, d30hi=0.76214, ain20lo=0.31698, ain20hi=0.31671, ton_lo=5.6682e-08, toff_lo=5.2571e-07, ton_hi=8.0533e-07, toff_hi=1.2761e-06, node_lo_mv=158.49, node_hi_mv=158.35, step_lo_mv=53.741, step_hi_mv=54.831, settle_on_lo_ns=56.682, settle_off_lo_ns=25.709, settle_on_hi_ns=55.331, settle_off_hi_ns=26.061
- buffer_block ff_hot_low_bcs: buffer_ma=7.9654, detector_ua=49.06, det_idle_v=0.49004, gain_lo_db=-3.7411, gain_hi_db=-3.6717, cin_lo_ff=217.42, cin_hi_ff=219.07, d20lo=0.44334, d30lo=0.48485, d20hi=0.44237, d30hi=0.48476, ain20lo=0.31697, ain20hi=0.31664, ton_lo=4.9702e-08, toff_lo=5.2184e-07, ton_hi=7.9791e-07, toff_hi=1.2722e-06, node_lo_mv=158.49, node_hi_mv=158.32, step_lo_mv=41.506, step_hi_mv=42.385, settle_on_lo_ns=49.702, settle_off_lo_ns=21.841, settle_on_hi_ns=47.907, settle_off_hi_ns=22.249
- buffer_block ff_hot_low_wcs: buffer_ma=7.9654, detector_ua=49.056, det_idle_v=0.49164, gain_lo_db=-3.6938, gain_hi_db=-3.6637, cin_lo_ff=224.29, cin_hi_ff=225.74, d20lo=0.44007, d30lo=0.48585, d20hi=0.43915, d30hi=0.48578, ain20lo=0.31697, ain20hi=0.31668, ton_lo=5.7665e-08, toff_lo=5.2747e-07, ton_hi=8.0531e-07, toff_hi=1.278e-06, node_lo_mv=158.49, node_hi_mv=158.34, step_lo_mv=45.782, step_hi_mv=46.628, settle_on_lo_ns=57.665, settle_off_lo_ns=27.465, settle_on_hi_ns=55.306, settle_off_hi_ns=27.995
- buffer_block tt_wcs: buffer_ma=8.3876, detector_ua=47.38, det_idle_v=0.64082, gain_lo_db=-3.4292, gain_hi_db=-3.3921, cin_lo_ff=217.08, cin_hi_ff=218.47, d20lo=0.58279, d30lo=0.63415, d20hi=0.58161, d30hi=0.63404, ain20lo=0.31698, ain20hi=0.31662, ton_lo=5.7645e-08, toff_lo=5.2785e-07, ton_hi=8.0668e-07, toff_hi=1.2783e-06, node_lo_mv=158.49, node_hi_mv=158.31, step_lo_mv=51.362, step_hi_mv=52.43, settle_on_lo_ns=57.645, settle_off_lo_ns=27.852, settle_on_hi_ns=56.678, settle_off_hi_ns=28.341
- buffer_block tt_bcs: buffer_ma=8.3876, detector_ua=47.386, det_idle_v=0.6388, gain_lo_db=-3.4775, gain_hi_db=-3.4003, cin_lo_ff=210.22, cin_hi_ff=211.81, d20lo=0.58596, d30lo=0.63279, d20hi=0.58481, d30hi=0.63267, ain20lo=0.31698, ain20hi=0.3167, ton_lo=5.0617e-08, toff_lo=5.2256e-07, ton_hi=7.9924e-07, toff_hi=1.2729e-06, node_lo_mv=158.49, node_hi_mv=158.35, step_lo_mv=46.837, step_hi_mv=47.859, settle_on_lo_ns=50.617, settle_off_lo_ns=22.56, settle_on_hi_ns=49.239, settle_off_hi_ns=22.915

Rows over these corners:

- row buffer_loss_lo, met on the schematic: -3.74106 dB (at least -4) at ff_hot_low_bcs; 6 values from -3.7411 to -3.1932
- row buffer_loss_hi, met on the schematic: -3.67171 dB (at least -4) at ff_hot_low_bcs; 6 values from -3.6717 to -3.1512

## latch_block

- latch_block ss_cold_high: level=3.6782e-09..1.32, delay=3.8872e-10..8.9208e-10, current=-5.6734e-06, before=0.44952..0.84958, after=0.45057..0.84926, lowest=0.44932..0.8492, highest=0.45298..0.851, errors=0, delay_ns=0.89208, supply_ua=5.6734, kickback_mv=3.4627, kickback_fc=2.112
- latch_block ss_cold_bcs: level=1.566e-09..1.08, delay=6.6654e-10..1.2523e-09, current=-4.7973e-06, before=0.44953..0.84959, after=0.45032..0.84899, lowest=0.44932..0.84796, highest=0.45219..0.8509, errors=0, delay_ns=1.2523, supply_ua=4.7973, kickback_mv=2.6632, kickback_fc=1.5692
- latch_block ff_hot_low_bcs: level=5.4707e-06..1.08, delay=4.2371e-10..5.6818e-10, current=-5.8635e-06, before=0.44984..0.84853, after=0.44998..0.84721, lowest=0.44969..0.8461, highest=0.45237..0.8496, errors=0, delay_ns=0.56818, supply_ua=5.8636, kickback_mv=2.53, kickback_fc=2.6406
- latch_block ff_hot_low_wcs: level=5.4707e-06..1.08, delay=4.2371e-10..5.6818e-10, current=-5.8635e-06, before=0.44984..0.84853, after=0.44998..0.84721, lowest=0.44969..0.8461, highest=0.45237..0.8496, errors=0, delay_ns=0.56818, supply_ua=5.8636, kickback_mv=2.53, kickback_fc=2.6406
- latch_block tt_wcs: level=6.7829e-08..1.2, delay=4.0869e-10..6.3842e-10, current=-5.6864e-06, before=0.44971..0.84955, after=0.45033..0.84875, lowest=0.44953..0.84816, highest=0.45264..0.85079, errors=0, delay_ns=0.63842, supply_ua=5.6864, kickback_mv=2.9366, kickback_fc=1.595
- latch_block tt_bcs: level=6.7829e-08..1.2, delay=4.0869e-10..6.3842e-10, current=-5.6864e-06, before=0.44971..0.84955, after=0.45033..0.84875, lowest=0.44953..0.84816, highest=0.45264..0.85079, errors=0, delay_ns=0.63842, supply_ua=5.6864, kickback_mv=2.9366, kickback_fc=1.595

Rows over these corners:

- row latch_decisions, met on the schematic: 0 decisions (at most 0) at ss_cold_high; 6 values from 0 to 0

## large_signal

- large_signal ss_cold_high: i_c_lo=2.0087e-09, i_s_lo=-2.034e-09, i_c_hi=4.5642e-11, i_s_hi=-3.2115e-09, i_n_c_lo=3.4493e-09, i_n_s_lo=-2.7242e-09, i_n_c_hi=1.0136e-10, i_n_s_hi=-4.9057e-09, out_peak=1.4841, vds_peak=0.88396, det_off=0.76215, det_on=0.71061, det_on_early=0.71068, tone_gain_lo_db=15.144, tone_gain_hi_db=16.155, node_lo_mv=87.907, node_hi_mv=98.134, out_peak_v=1.4841, m3_vds_peak_v=0.88396, det_idle_v=0.76215, det_test_v=0.71061, det_test_shift_mv=51.54, max_input_lo_dbm=-19.937, max_input_hi_dbm=-20.893, max_input_both_dbm=-26.449, d_off=0.76215, d_on=0.75522..0.75718, d_on_early=0.75523..0.75719, limit_shift_lo_mv=4.9667, limit_shift_hi_mv=6.9242
- large_signal ss_cold_bcs: i_c_lo=6.9794e-10, i_s_lo=-2.6524e-09, i_c_hi=-1.1603e-09, i_s_hi=-2.6023e-09, i_n_c_lo=1.7297e-09, i_n_s_lo=-3.9286e-09, i_n_c_hi=-1.7111e-09, i_n_s_hi=-4.0708e-09, out_peak=1.2375, vds_peak=0.87488, det_off=0.7571, det_on=0.71504, det_on_early=0.71507, tone_gain_lo_db=14.784, tone_gain_hi_db=15.115, node_lo_mv=85.85, node_hi_mv=88.316, out_peak_v=1.2375, m3_vds_peak_v=0.87488, det_idle_v=0.7571, det_test_v=0.71504, det_test_shift_mv=42.057, max_input_lo_dbm=-14.355, max_input_hi_dbm=-14.601, max_input_both_dbm=-20.499, d_off=0.7571, d_on=0.75026..0.75224, d_on_early=0.75027..0.75225, limit_shift_lo_mv=4.855, limit_shift_hi_mv=6.8355
- large_signal ff_hot_low_bcs: i_c_lo=9.7548e-10, i_s_lo=-3.0667e-09, i_c_hi=-1.0114e-09, i_s_hi=-2.8333e-09, i_n_c_lo=2.2768e-09, i_n_s_lo=-4.4598e-09, i_n_c_hi=-1.4292e-09, i_n_s_hi=-4.406e-09, out_peak=1.2482, vds_peak=0.80328, det_off=0.51167, det_on=0.47794, det_on_early=0.47794, tone_gain_lo_db=16.172, tone_gain_hi_db=15.587, node_lo_mv=100.15, node_hi_mv=92.64, out_peak_v=1.2482, m3_vds_peak_v=0.80328, det_idle_v=0.51167, det_test_v=0.47794, det_test_shift_mv=33.727, max_input_lo_dbm=-15.693, max_input_hi_dbm=-15.016, max_input_both_dbm=-21.381, d_off=0.51167, d_on=0.50697..0.50868, d_on_early=0.50697..0.50868, limit_shift_lo_mv=2.9915, limit_shift_hi_mv=4.6978
- large_signal ff_hot_low_wcs: i_c_lo=2.2293e-09, i_s_lo=-1.9482e-09, i_c_hi=3.5387e-10, i_s_hi=-3.0151e-09, i_n_c_lo=3.8636e-09, i_n_s_lo=-2.6044e-09, i_n_c_hi=5.9779e-10, i_n_s_hi=-4.7119e-09, out_peak=1.2435, vds_peak=0.76221, det_off=0.49449, det_on=0.45694, det_on_early=0.45694, tone_gain_lo_db=15.448, tone_gain_hi_db=15.666, node_lo_mv=93.189, node_hi_mv=94.993, out_peak_v=1.2435, m3_vds_peak_v=0.76221, det_idle_v=0.49449, det_test_v=0.45693, det_test_shift_mv=37.556, max_input_lo_dbm=-15.067, max_input_hi_dbm=-15.234, max_input_both_dbm=-21.172, d_off=0.49449, d_on=0.48922..0.49093, d_on_early=0.48922..0.49093, limit_shift_lo_mv=3.5638, limit_shift_hi_mv=5.27
- large_signal tt_wcs: i_c_lo=2.0992e-09, i_s_lo=-2.0043e-09, i_c_hi=1.8841e-10, i_s_hi=-3.124e-09, i_n_c_lo=3.6288e-09, i_n_s_lo=-2.6914e-09, i_n_c_hi=3.3128e-10, i_n_s_hi=-4.83e-09, out_peak=1.3639, vds_peak=0.82513, det_off=0.63144, det_on=0.58766, det_on_early=0.58769, tone_gain_lo_db=15.276, tone_gain_hi_db=15.931, node_lo_mv=90.359, node_hi_mv=96.828, out_peak_v=1.3639, m3_vds_peak_v=0.82513, det_idle_v=0.63144, det_test_v=0.58766, det_test_shift_mv=43.777, max_input_lo_dbm=-17.078, max_input_hi_dbm=-17.679, max_input_both_dbm=-23.404, d_off=0.63144, d_on=0.6255..0.62728, d_on_early=0.6255..0.62729, limit_shift_lo_mv=4.1564, limit_shift_hi_mv=5.9451
- large_signal tt_bcs: i_c_lo=8.45e-10, i_s_lo=-3.0957e-09, i_c_hi=-1.2602e-09, i_s_hi=-2.87e-09, i_n_c_lo=2.0417e-09, i_n_s_lo=-4.4532e-09, i_n_c_hi=-1.7758e-09, i_n_s_hi=-4.3883e-09, out_peak=1.3708, vds_peak=0.86769, det_off=0.64711, det_on=0.60764, det_on_early=0.60764, tone_gain_lo_db=16.148, tone_gain_hi_db=15.944, node_lo_mv=97.978, node_hi_mv=94.68, out_peak_v=1.3708, m3_vds_peak_v=0.86769, det_idle_v=0.64711, det_test_v=0.60764, det_test_shift_mv=39.476, max_input_lo_dbm=-17.781, max_input_hi_dbm=-17.484, max_input_both_dbm=-23.655, d_off=0.64711, d_on=0.64204..0.6437, d_on_early=0.64204..0.6437, limit_shift_lo_mv=3.4112, limit_shift_hi_mv=5.0734

Rows over these corners:

- row test_node_peak, met on the schematic: 1.48409 V (at most 1.6) at ss_cold_high; 6 values from 1.2375 to 1.4841
- row test_m3_vds, met on the schematic: 0.883962 V (at most 1.6) at ss_cold_high; 6 values from 0.76221 to 0.88396
- row test_det_level, met on the schematic: 0.456935 V (at least 0.45, at most 0.85) at ff_hot_low_wcs; 6 values from 0.45693 to 0.71504
- row limit_shift_lo, met on the schematic: 4.9667 mV (at most 6) at ss_cold_high; 6 values from 2.9915 to 4.9667
- row limit_shift_hi, met on the schematic: 6.9242 mV (at most 7.5) at ss_cold_high; 6 values from 4.6978 to 6.9242

## enable

- enable ss_cold_high: enable_lo_ns=34.109, enable_hi_ns=29.455, settled_gain_lo_db=14.829, settled_gain_hi_db=15.949, wake_lo_ns=62.146, settled_gain_lo_alone_db=14.651
- enable ss_cold_bcs: enable_lo_ns=24.763, enable_hi_ns=23.74, settled_gain_lo_db=14.978, settled_gain_hi_db=14.969, wake_lo_ns=43.455, settled_gain_lo_alone_db=14.943
- enable ff_hot_low_bcs: enable_lo_ns=24.763, enable_hi_ns=21.836, settled_gain_lo_db=16.328, settled_gain_hi_db=15.44, wake_lo_ns=43.455, settled_gain_lo_alone_db=16.382
- enable ff_hot_low_wcs: enable_lo_ns=34.109, enable_hi_ns=31.36, settled_gain_lo_db=15.096, settled_gain_hi_db=15.48, wake_lo_ns=62.146, settled_gain_lo_alone_db=15.023
- enable tt_wcs: enable_lo_ns=34.109, enable_hi_ns=29.455, settled_gain_lo_db=14.944, settled_gain_hi_db=15.729, wake_lo_ns=62.146, settled_gain_lo_alone_db=14.794
- enable tt_bcs: enable_lo_ns=24.763, enable_hi_ns=21.836, settled_gain_lo_db=16.317, settled_gain_hi_db=15.781, wake_lo_ns=41.586, settled_gain_lo_alone_db=16.271

Rows over these corners:

- row enable_lo, met on the schematic: 34.1089 ns (at most 50) at ss_cold_high; 6 values from 24.763 to 34.109
- row enable_hi, met on the schematic: 31.3595 ns (at most 50) at ff_hot_low_wcs; 6 values from 21.836 to 31.36
- row wake_lo, met on the schematic: 62.1463 ns (at most 100) at ss_cold_high; 6 values from 41.586 to 62.146

## Summary

Every row was met at every corner run here (ss_cold_high, ss_cold_bcs, ff_hot_low_bcs, ff_hot_low_wcs, tt_wcs, tt_bcs).
