# Datasheet sweeps

This record is written by `make plots` at revision 8c13cc2. Each sweep ran once with one ngspice process per corner and value, and its figures are read from what the bench printed in each run's own folder. A run that gave no figure is marked failed and listed at the end with its reason.

## Conversion gain and IF phase against RF frequency

    signoff sim signoff/shim_rail.toml conv --corner tt,slow,fast --at frf=920e6,930e6,940e6,950e6,960e6,970e6 -j 3 --out build/plots/conv

Netlists: lo_buffer, gm_core, if_load, bias_mirror and trim_dac extracted. gain_db and if_phase_deg are printed by benches/conv_post.tcl from each run's waveforms. if_phase_deg is the magnitude of the wrapped phase difference, so a phase that passes through zero between two frequencies folds there.

| frf (MHz) | gain_db at tt | gain_db at slow | gain_db at fast | if_phase_deg at tt | if_phase_deg at slow | if_phase_deg at fast |
|---|---|---|---|---|---|---|
| 920 | 15.86 | 14.5 | 16.68 | 33.31 | 54.97 | 21.22 |
| 930 | 14.88 | 13.94 | 15.21 | 15.01 | 40.84 | 0.57 |
| 940 | 13.41 | 13 | 13.23 | 1.29 | 28.98 | 15.04 |
| 950 | 11.85 | 11.9 | 11.34 | 8.36 | 19.61 | 24.3 |
| 960 | 10.39 | 10.76 | 9.656 | 15.19 | 12.36 | 30.43 |
| 970 | 9.057 | 9.661 | 8.192 | 20.15 | 6.75 | 34.73 |

## Noise density against frequency, held-phase estimate

    signoff sim signoff/shim_rail.toml noise --corner tt,slow,fast --at fif=1e5,1.5e5,2e5,3e5,5e5,7e5,1e6,1.5e6,2e6,3e6,5e6,7e6,1e7,1.5e7,2e7,3e7,5e7,7e7,1e8 -j 3 --out build/plots/noise

Netlists: lo_buffer, gm_core, if_load, bias_mirror and trim_dac extracted. Both densities come from .noise with the switches held in one LO phase, because ngspice has no periodic noise analysis. input_nv is scaled by pi/2 and referred to the pins by the held-phase gain at the same frequency, as the noise bench does at 5 MHz.

| fif (MHz) | input_nv at tt | input_nv at slow | input_nv at fast | output_nv at tt | output_nv at slow | output_nv at fast |
|---|---|---|---|---|---|---|
| 0.1 | 43.87 | 37.89 | 49.32 | 270.4 | 199.4 | 337.1 |
| 0.15 | 36.38 | 31.37 | 40.97 | 224.3 | 165.1 | 280 |
| 0.2 | 31.99 | 27.53 | 36.08 | 197.2 | 144.9 | 246.6 |
| 0.3 | 26.89 | 23.07 | 30.41 | 165.8 | 121.4 | 207.8 |
| 0.5 | 21.97 | 18.75 | 24.96 | 135.5 | 98.65 | 170.6 |
| 0.7 | 19.49 | 16.55 | 22.22 | 120.1 | 87.1 | 151.8 |
| 1 | 17.4 | 14.7 | 19.92 | 107.2 | 77.31 | 136 |
| 1.5 | 15.58 | 13.07 | 17.93 | 95.92 | 68.72 | 122.3 |
| 2 | 14.58 | 12.17 | 16.85 | 89.69 | 63.98 | 114.7 |
| 3 | 13.51 | 11.21 | 15.69 | 82.88 | 58.81 | 106.3 |
| 5 | 12.59 | 10.37 | 14.7 | 76.53 | 54.15 | 98.11 |
| 7 | 12.18 | 9.989 | 14.25 | 73 | 51.79 | 93.08 |
| 10 | 11.86 | 9.694 | 13.91 | 69.14 | 49.53 | 86.98 |
| 15 | 11.6 | 9.459 | 13.63 | 63.59 | 46.71 | 77.73 |
| 20 | 11.47 | 9.338 | 13.5 | 58.3 | 44.14 | 69.19 |
| 30 | 11.34 | 9.217 | 13.36 | 48.69 | 39.11 | 55.05 |
| 50 | 11.23 | 9.118 | 13.24 | 34.86 | 30.4 | 37.4 |
| 70 | 11.19 | 9.076 | 13.19 | 26.5 | 24.12 | 27.81 |
| 100 | 11.15 | 9.044 | 13.16 | 19.24 | 18.04 | 19.91 |

## Failed runs

Every run gave its figures.
