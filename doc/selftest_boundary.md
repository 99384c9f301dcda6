# Self-test boundary on the model

The band gain below which the self-test flags a part, with -30 dBm into each driven input and VTH = V_flip - S. The
latch offset cancels through V_flip, so the boundary is where the detector's fall from idle equals S. The model is
fitted at each corner by the model bench (detector block at 2 ps steps), nominal and with 8 mismatch samples of the
blocks (detector included), and the band's transconductance is scaled until the fall crosses S. A single-band step
runs with the other band disabled, which the model carries as each branch's gain ratio alone over concurrent (-0.35 dB at 2.14 GHz and +1.13 dB at 5.25 GHz
at tt). S21 and the boundary are concurrent S21, the quantity that the 8 dB limit holds. Made by
`make selftest-boundary` on 2026-12-24, commit 1c5837c.

| Corner | Step | S (mV) | Model S21 (dB) | Boundary (dB) | Boundary over 8 samples (dB) | Fall at 8 dB (mV) |
|---|---|---|---|---|---|---|
| tt | 2.14 GHz alone | 8.0 | 15.44 | 11.30 | 11.16 to 11.38 (8 of 8) | 3.79 |
| tt | 5.25 GHz alone | 9.5 | 16.40 | 10.67 | 10.58 to 10.75 (8 of 8) | 5.21 |
| tt | both bands | 9.5 | 15.44 | 8.24 | 8.04 to 8.35 (8 of 8) | 9.00 |
| ss_hot | 2.14 GHz alone | 8.0 | 13.77 | 10.69 | 10.59 to 10.75 (8 of 8) | 4.36 |
| ss_hot | 5.25 GHz alone | 9.5 | 15.61 | 10.07 | 10.02 to 10.15 (8 of 8) | 5.96 |
| ss_hot | both bands | 9.5 | 13.77 | 7.20 | 6.99 to 7.29 (8 of 8) | 11.37 |
| ss_cold | 2.14 GHz alone | 8.0 | 13.09 | 9.49 | 9.31 to 9.58 (8 of 8) | 5.73 |
| ss_cold | 5.25 GHz alone | 9.5 | 15.43 | 9.09 | 8.98 to 9.19 (8 of 8) | 7.46 |
| ss_cold | both bands | 9.5 | 13.09 | 5.55 | 5.35 to 5.71 (8 of 8) | 16.28 |
| ff_cold | 2.14 GHz alone | 8.0 | 16.04 | 11.89 | 11.73 to 11.98 (8 of 8) | 3.31 |
| ff_cold | 5.25 GHz alone | 9.5 | 16.69 | 11.24 | 11.13 to 11.35 (8 of 8) | 4.57 |
| ff_cold | both bands | 9.5 | 16.04 | 8.99 | 8.77 to 9.14 (8 of 8) | 7.60 |

Every single-band boundary lies between the 8 dB limit and the part's own S21, at every corner and in every sample, so a good part passes and a part at the limit is flagged.

The both-bands step scales both branches together and takes the lower S21. Its boundary can fall below 8 dB, because
two tones move the detector further than one, so that step alone does not screen a band. A part with both bands at
that gain is flagged by the single-band steps. The fall at 8 dB of a single-band step is the model's counterpart of the
large_signal bench's limit_shift_lo and limit_shift_hi. The model holds the detector's idle level
fixed, so a level that has not recovered after an enable change is not in these figures; the function benches judge
that on the transistors.
