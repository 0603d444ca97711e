# Trim report

This record is written by `tclsh scripts/trim_report.tcl record build/signoff/shim_rail/spec/trim records/trim_report.md "signoff run signoff/shim_rail.toml" 20` at revision d7d1245. It reads the 20 mismatch samples that `signoff run signoff/shim_rail.toml` left in `build/signoff/shim_rail/spec/trim`, one trim bench log per sample.

Each sample was trimmed at tt and then measured with its code held at four supplies and temperatures. The untrimmed and held offsets are signed readings of V(IFP) - V(IFN), and the trimmed offset is absolute. Sigma is the sample standard deviation, divided by N - 1.

## Figures

| Figure | Value | Sample |
|---|---|---|
| untrimmed offset mean (mV) | -0.81 | |
| untrimmed offset sigma (mV) | 13.41 | |
| worst untrimmed offset (mV) | -29.42 | 1 |
| worst trimmed offset (mV) | 1.48 | 19 |
| worst held offset (mV) | -6.25 at 1.32 V and -40 C | 1 |
| codes with TRIM5 set | 12 of 20 | |
| largest magnitude | 10 | 1 |
| codes in range | 20 of 20 | |

## Samples

| Sample | Untrimmed (mV) | Code | Trimmed (mV) | Worst held (mV) |
|---|---|---|---|---|
| 1 | -29.42 | 42 | 0.10 | -6.25 |
| 2 | 13.45 | 5 | 1.39 | -4.36 |
| 3 | 3.87 | 1 | 0.98 | 1.07 |
| 4 | -1.78 | 33 | 1.21 | 2.02 |
| 5 | -1.07 | 32 | 1.07 | -1.33 |
| 6 | -3.23 | 33 | 0.35 | -0.80 |
| 7 | 11.48 | 4 | 0.61 | -2.97 |
| 8 | -9.92 | 35 | 1.22 | -3.28 |
| 9 | -20.61 | 39 | 0.43 | 4.37 |
| 10 | -10.26 | 36 | 1.33 | 2.94 |
| 11 | -5.60 | 34 | 0.33 | 1.55 |
| 12 | 18.50 | 7 | 1.24 | -5.03 |
| 13 | 20.45 | 7 | 0.31 | -3.85 |
| 14 | -6.13 | 34 | 0.09 | -0.76 |
| 15 | 13.25 | 5 | 0.95 | -3.71 |
| 16 | 5.96 | 2 | 0.36 | 0.76 |
| 17 | -6.48 | 34 | 0.73 | -2.07 |
| 18 | 11.99 | 4 | 0.75 | 2.82 |
| 19 | -19.16 | 39 | 1.48 | 5.24 |
| 20 | -1.56 | 33 | 1.24 | 1.40 |
