# Transistor two-tone record

This record is written by `make twotone` from the schematic view of every cell at revision ecdc35f.
It runs `signoff sim records/twotone.toml twotone --corner tt,slow,fast`, which simulates the whole
macro at each corner in its own ngspice process, and then analyses the saved waveforms.
Tones at 920.0 and 920.4 MHz RF with the LO at 915.0 MHz put the IF tones at 5.0 and 5.4 MHz and the lower and upper IM3 products at 4.6 and 5.8 MHz. Each level is measured over 5 us after 200 ns of settling, which holds whole periods of the LO, both RF tones and every IF product. The two levels are set at -30 and -20 dBm per tone at the source.
Amplitudes are differential peak values. Input power is per tone, from the differential pin voltage into 100 Ohm (P = V_peak^2 / 200).
The IIP3 of a corner is the lower of its two levels and its two IM3 sides. The specification's IIP3 limit
of -4 dBm is held by the model, which must stay within 1 dB of these runs.

## IIP3

| Corner | IIP3 (dBm) | Lower IM3 slope | Upper IM3 slope | Fundamental slope |
|---|---|---|---|---|
| tt | 1.77 | 3.06 | 3.06 | 0.99 |
| slow | 1.86 | 3.04 | 3.04 | 0.99 |
| fast | -1.76 | 3.33 | 3.34 | 0.97 |

## Levels

| Corner | Level | Pin power per tone (dBm) | Gain (dB) | Fundamental (mV) | Lower IM3 (mV) | Upper IM3 (mV) | Lower IM3 (dBc) | Upper IM3 (dBc) | IIP3, lower (dBm) | IIP3, upper (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | low | -30.05 | 15.69 | 85.56 | 0.051 | 0.051 | -64.4 | -64.5 | 2.16 | 2.19 |
| tt | high | -20.05 | 15.54 | 265.97 | 1.748 | 1.732 | -43.6 | -43.7 | 1.77 | 1.81 |
| slow | low | -30.06 | 14.38 | 73.55 | 0.045 | 0.044 | -64.4 | -64.4 | 2.12 | 2.13 |
| slow | high | -20.06 | 14.24 | 228.75 | 1.471 | 1.466 | -43.8 | -43.9 | 1.86 | 1.87 |
| fast | low | -30.05 | 16.51 | 94.04 | 0.092 | 0.090 | -60.2 | -60.4 | 0.06 | 0.14 |
| fast | high | -20.05 | 16.21 | 287.32 | 4.257 | 4.203 | -36.6 | -36.7 | -1.76 | -1.70 |
