# Input compression

This record is written by `make compression` at revision ad5c5b8 with uncommitted changes, which ran

    signoff sim signoff/shim_rail.toml conv --corner tt,slow,fast --at arf=5m,20m,40m,60m,80m,100m,120m -j 4 --out build/compression

signoff reported: "Not a sign-off. Configured netlists; runs in build/compression/spec"

The conversion bench runs at each corner with the RF source amplitude below, per 50 Ohm half. Pin power is the differential pin voltage's fundamental into 100 Ohm, and gain refers to the pin voltage, as every gain figure of the macro does. The compression point is interpolated where the gain has fallen 1 dB from that of the smallest level.

## Compression points

| Corner | Small-signal gain (dB) | Input 1 dB compression (dBm) |
|---|---|---|
| tt | 15.87 | -9.3 |
| slow | 14.50 | -9.9 |
| fast | 16.70 | -12.1 |

## Levels

| Corner | Source amplitude | Pin amplitude (mV) | Pin power (dBm) | Gain (dB) | Change (dB) |
|---|---|---|---|---|---|
| tt | 5m | 9.93 | -33.07 | 15.87 | 0.00 |
| tt | 20m | 39.73 | -21.03 | 15.83 | -0.04 |
| tt | 40m | 79.47 | -15.01 | 15.70 | -0.18 |
| tt | 60m | 119.21 | -11.48 | 15.41 | -0.46 |
| tt | 80m | 158.94 | -8.99 | 14.79 | -1.08 |
| tt | 100m | 198.66 | -7.05 | 13.87 | -2.01 |
| tt | 120m | 238.38 | -5.47 | 12.87 | -3.01 |
| slow | 5m | 9.93 | -33.07 | 14.50 | 0.00 |
| slow | 20m | 39.71 | -21.03 | 14.46 | -0.04 |
| slow | 40m | 79.43 | -15.01 | 14.33 | -0.17 |
| slow | 60m | 119.14 | -11.49 | 14.02 | -0.48 |
| slow | 80m | 158.84 | -8.99 | 13.18 | -1.32 |
| slow | 100m | 198.53 | -7.05 | 12.08 | -2.42 |
| slow | 120m | 238.22 | -5.47 | 11.00 | -3.50 |
| fast | 5m | 9.94 | -33.06 | 16.70 | 0.00 |
| fast | 20m | 39.75 | -21.02 | 16.63 | -0.07 |
| fast | 40m | 79.50 | -15.00 | 16.34 | -0.36 |
| fast | 60m | 119.26 | -11.48 | 15.55 | -1.14 |
| fast | 80m | 159.01 | -8.98 | 14.48 | -2.22 |
| fast | 100m | 198.77 | -7.04 | 13.43 | -3.27 |
| fast | 120m | 238.52 | -5.46 | 12.47 | -4.22 |
