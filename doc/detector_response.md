# Detector response on the model

The detector's fall below its idle level (mV) for one tone into its own input, both bands enabled, from the
behavioural model fitted at each corner by the model bench (detector block at 2 ps steps). Made by `make detector-record` on 2026-12-24, commit 1c5837c.

| Corner | Tone | Idle det (V) | -40 dBm | -35 dBm | -30 dBm | -25 dBm | -20 dBm | -15 dBm | -10 dBm |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.14 GHz | 0.639 | 2.3 | 7.1 | 21.6 | 60.6 | 148.4 | 311.6 | 590.7 |
| tt | 5.25 GHz | 0.639 | 2.8 | 8.7 | 26.1 | 71.8 | 170.9 | 350.8 | 635.0 |
| ss_hot | 2.14 GHz | 0.655 | 1.8 | 5.5 | 16.8 | 48.3 | 122.7 | 266.4 | 515.1 |
| ss_hot | 5.25 GHz | 0.655 | 2.7 | 8.2 | 24.8 | 68.7 | 164.9 | 340.8 | 637.7 |
| ss_cold | 2.14 GHz | 0.744 | 2.1 | 6.4 | 19.3 | 53.5 | 128.6 | 266.4 | 502.7 |
| ss_cold | 5.25 GHz | 0.744 | 3.5 | 10.7 | 31.2 | 81.7 | 182.6 | 359.3 | 662.1 |
| ff_cold | 2.14 GHz | 0.616 | 2.3 | 7.2 | 21.8 | 61.4 | 151.4 | 319.6 | 602.6 |
| ff_cold | 5.25 GHz | 0.616 | 2.6 | 8.1 | 24.5 | 68.2 | 165.2 | 343.9 | 613.7 |

The model's gain is linear, while the extracted core compresses by 0.24 dB at -22 dBm at worst (compress_hi at ss_hot
in the CI run of c56378d), and with one tone the load node leaves the devices' 1.6 V rating above about -21 dBm at
ff_cold (large_signal in that run), so the -15 and -10 dBm columns show the detector law alone. The law is fitted on the detector block up to 0.6 V of node amplitude (about -15 dBm), and the
largest fit error over that span is tt 6.9 mV, ss_hot 7.0 mV, ss_cold 11.0 mV, ff_cold 4.6 mV.
