# Self-test with mismatch

This file is written by scripts/sweep.py (`make selftest-mismatch`), run on 2026-12-24 at commit 89f11e1 with uncommitted changes.
Each bench ran once with `signoff sim mismatch/selftest.toml BENCH --corner CORNER`, nominal and with 8 mismatch samples a corner.
The lines below are signoff's own output, copied unchanged.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typ |
| ss_cold | ss | 1.08 V | -20 C | wcs |

## function

- function tt: i_c_lo=1.5147e-09, i_s_lo=-2.8235e-09, i_c_hi=-7.6312e-10, i_s_hi=-3.0693e-09, tone_gain_lo_db=16.135, tone_gain_hi_db=16.022, tone_gain_min_db=16.022, level=6.7612e-08..1.2, det_now=0.59365..0.63879, idle_vth_v=0.63752, det_idle_v=0.63878, calibration_offset_mv=-1.2611, got=-2.8437e-07..1.1999, low_level=-1.704e-08..7.4039e-09, high_level=1.2, shift_both_mv=45.002, selftest_margin_mv=7.9956, compare_errors=0, selftest_errors=0
- function tt mismatch: i_c_lo=1.4016e-09..1.6578e-09(sigma 8.46e-11), i_s_lo=-2.8963e-09..-2.7637e-09(sigma 4.97e-11), i_c_hi=-8.7031e-10..-6.8987e-10(sigma 7.14e-11), i_s_hi=-3.1661e-09..-2.9817e-09(sigma 6.36e-11), tone_gain_lo_db=15.844..16.488(sigma 0.213), tone_gain_hi_db=15.801..16.233(sigma 0.15), tone_gain_min_db=15.801..16.128(sigma 0.125), level=5.6754e-08..1.2(sigma 0.601), det_now=0.58279..0.64683(sigma 0.0175), idle_vth_v=0.62012..0.65034(sigma 0.00963), det_idle_v=0.6283..0.64683(sigma 0.00722), calibration_offset_mv=-8.1807..7.2868(sigma 5.55), got=-3.5475e-07..1.1999(sigma 0.569), low_level=-6.1429e-08..7.0283e-08(sigma 9.28e-09), high_level=1.2, shift_both_mv=44.039..47.606(sigma 1.23), selftest_margin_mv=7.9865..7.9992(sigma 0.00479), compare_errors=0, selftest_errors=0
- function ss_cold: i_c_lo=1.7715e-09, i_s_lo=-1.7509e-09, i_c_hi=-2.402e-11, i_s_hi=-2.8403e-09, tone_gain_lo_db=13.947, tone_gain_hi_db=15.088, tone_gain_min_db=13.947, level=1.5649e-09..1.08, det_now=0.69882..0.74423, idle_vth_v=0.74598, det_idle_v=0.74422, calibration_offset_mv=1.7544, got=6.0721e-09..1.0799, low_level=-2.366e-10..9.9233e-08, high_level=1.08..1.08, shift_both_mv=45.408, selftest_margin_mv=7.9986, compare_errors=0, selftest_errors=0
- function ss_cold mismatch: i_c_lo=1.6504e-09..1.9239e-09(sigma 8.94e-11), i_s_lo=-1.8059e-09..-1.7068e-09(sigma 3.8e-11), i_c_hi=-1.2883e-10..7.4969e-11(sigma 7.82e-11), i_s_hi=-2.9495e-09..-2.7323e-09(sigma 7.3e-11), tone_gain_lo_db=13.531..14.427(sigma 0.295), tone_gain_hi_db=14.753..15.418(sigma 0.224), tone_gain_min_db=13.531..14.427(sigma 0.295), level=1.3627e-09..1.08(sigma 0.541), det_now=0.68788..0.75326(sigma 0.0178), idle_vth_v=0.72266..0.76734(sigma 0.0142), det_idle_v=0.73395..0.75325(sigma 0.00788), calibration_offset_mv=-11.291..18.505(sigma 10.7), got=5.4627e-09..1.0799(sigma 0.512), low_level=-1.5421e-07..1.2585e-07(sigma 2.71e-08), high_level=1.08..1.08(sigma 4.93e-07), shift_both_mv=43.968..48.262(sigma 1.44), selftest_margin_mv=7.9916..8.0078(sigma 0.00568), compare_errors=0, selftest_errors=0

Rows over these corners:

- row function_tt, met on the schematic: 13.9472 dB (at least 8) at ss_cold; 2 values from 13.947 to 16.022
- row function, met on the schematic: 13.9472 dB (at least 8) at ss_cold; 2 values from 13.947 to 16.022
- row selftest, met on the schematic: 0 decisions (at most 0) at tt; 2 values from 0 to 0
- row selftest_mismatch, met on the schematic: 0 decisions (at most 0) at tt sample 1; 16 values from 0 to 0

## function_single

- function_single tt: level=6.7612e-08..1.2, det_now=0.60704..0.63878, idle_vth_v=0.63752, det_idle_v=0.63878, calibration_offset_mv=-1.2611, got=-4.543e-07..1.1999, low_level=-8.1667e-09..2.2168e-09, high_level=1.2, shift_lo_mv=23.549, shift_hi_mv=31.726, selftest_margin_mv=7.963, compare_errors=0, selftest_errors=0
- function_single tt mismatch: level=5.6754e-08..1.2(sigma 0.591), det_now=0.59586..0.64683(sigma 0.0145), idle_vth_v=0.62012..0.65034(sigma 0.00963), det_idle_v=0.6283..0.64683(sigma 0.00722), calibration_offset_mv=-8.1807..7.2868(sigma 5.55), got=-5.1549e-07..1.1999(sigma 0.569), low_level=-1.461e-08..3.7075e-09(sigma 2.33e-09), high_level=1.2..1.2(sigma 1.88e-07), shift_lo_mv=22.003..25.831(sigma 1.15), shift_hi_mv=31.106..33.057(sigma 0.756), selftest_margin_mv=7.9542..7.9656(sigma 0.00475), compare_errors=0, selftest_errors=0
- function_single ss_cold: level=1.5618e-09..1.08, det_now=0.71069..0.74423, idle_vth_v=0.74598, det_idle_v=0.74422, calibration_offset_mv=1.7544, got=-1.3781e-07..1.0799, low_level=-2.9064e-09..6.3572e-10, high_level=1.08, shift_lo_mv=20.719, shift_hi_mv=33.535, selftest_margin_mv=7.9247, compare_errors=0, selftest_errors=0
- function_single ss_cold mismatch: level=1.3465e-09..1.08(sigma 0.535), det_now=0.69937..0.75326(sigma 0.015), idle_vth_v=0.72266..0.76734(sigma 0.0142), det_idle_v=0.73395..0.75325(sigma 0.00788), calibration_offset_mv=-11.291..18.505(sigma 10.7), got=-1.7941e-07..1.0799(sigma 0.512), low_level=-1.6063e-07..1.3087e-07(sigma 2.73e-08), high_level=1.08..1.08(sigma 3.17e-07), shift_lo_mv=18.923..23.302(sigma 1.33), shift_hi_mv=32.392..35.205(sigma 1.16), selftest_margin_mv=7.8858..7.9282(sigma 0.0145), compare_errors=0, selftest_errors=0

Rows over these corners:

- row selftest_single, met on the schematic: 0 decisions (at most 0) at tt; 2 values from 0 to 0
- row selftest_mismatch_single, met on the schematic: 0 decisions (at most 0) at tt sample 1; 16 values from 0 to 0

## Summary

Every row was met at every corner run here (tt, ss_cold).
