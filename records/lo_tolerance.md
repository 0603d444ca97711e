# LO tolerance

This record is written by `make lo_tolerance` at revision ae1e396, which ran

    signoff sim records/lo_tolerance.toml conv --corner tt --samples 3 -j 3 with each of duty=0.45,0.5,0.55/tedge=40p/skew=0 duty=0.5/tedge=200p/skew=0 duty=0.5/tedge=40p/skew=50p

signoff reported: "Not a sign-off. Configured netlists; runs in build/lo_tolerance/3/spec"

The conversion bench runs at tt on each mismatch sample with the LO below. Duty is the LOP high time, and skew delays LON against LOP. The offset is the mean differential IF over the window, with trim code 0, and its change is taken against the nominal LO on the same sample.

| LO | Sample | Gain (dB) | IF phase (deg) | Offset (mV) | Gain change (dB) | Offset change (mV) |
|---|---|---|---|---|---|---|
| nominal | 1 | 15.84 | 32.5 | 5.67 | 0.00 | 0.00 |
| 45 % duty | 1 | 15.73 | 32.5 | 6.34 | -0.11 | 0.67 |
| 55 % duty | 1 | 15.74 | 32.5 | 5.00 | -0.11 | -0.67 |
| 200 ps edges | 1 | 15.85 | 45.5 | 5.62 | 0.01 | -0.05 |
| 50 ps skew | 1 | 15.77 | 31.8 | 5.83 | -0.07 | 0.16 |
| nominal | 2 | 15.86 | 32.8 | 3.34 | 0.00 | 0.00 |
| 45 % duty | 2 | 15.76 | 32.8 | 2.13 | -0.11 | -1.21 |
| 55 % duty | 2 | 15.76 | 32.8 | 4.55 | -0.11 | 1.21 |
| 200 ps edges | 2 | 15.88 | 45.8 | 3.32 | 0.01 | -0.02 |
| 50 ps skew | 2 | 15.79 | 32.1 | 3.39 | -0.07 | 0.05 |
| nominal | 3 | 15.84 | 32.5 | 6.98 | 0.00 | 0.00 |
| 45 % duty | 3 | 15.73 | 32.5 | 7.67 | -0.11 | 0.69 |
| 55 % duty | 3 | 15.73 | 32.5 | 6.29 | -0.11 | -0.69 |
| 200 ps edges | 3 | 15.85 | 45.5 | 6.92 | 0.01 | -0.07 |
| 50 ps skew | 3 | 15.77 | 31.8 | 7.09 | -0.07 | 0.10 |
