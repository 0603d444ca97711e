# Transistor two-tone record

This record is written by `make twotone (its transistor step ran at revision 15146ab)` from the schematic view of every cell at revision e15830b.
It runs `signoff sim records/twotone.toml twotone --corner tt,slow,fast -j 3 --out build/twotone`,
which simulates the whole macro at each corner in its own ngspice process, and
`signoff sim records/twotone.toml model --corner tt,slow,fast -j 3 --out build/twotone_model`, which fits the
Verilog-A model from block runs at the same corner and runs the same two-tone deck on it. It then analyses
the saved waveforms and the model bench's figures.
Tones at 920.0 and 920.4 MHz RF with the LO at 915.0 MHz put the IF tones at 5.0 and 5.4 MHz and the lower and upper IM3 products at 4.6 and 5.8 MHz. Each level is measured over 5 us after 200 ns of settling, which holds whole periods of the LO, both RF tones and every IF product. The two levels are set at -35 and -25 dBm per tone at the source.
Amplitudes are differential peak values. Input power is per tone, from the differential pin voltage into 100 Ohm (P = V_peak^2 / 200).
The IIP3 of a corner is the lower of its two levels and its two IM3 sides. The specification's IIP3 limit
of -4 dBm is held by the model, which must lie within 1 dB of these runs at tt. Slow and fast are
compared too, and a difference over 1 dB there is reported, not judged.

## Model against transistors

| Corner | Transistor IIP3 (dBm) | Model IIP3 (dBm) | Difference (dB) | Check | Model gain error (dB) |
|---|---|---|---|---|---|
| tt | 2.09 | 1.95 | -0.14 | met | 0.009 |
| slow | 2.15 | 1.71 | -0.44 | within 1 dB | 0.145 |
| fast | -0.31 | -0.02 | 0.29 | within 1 dB | 0.102 |

## Transistor IIP3

| Corner | IIP3 (dBm) | Lower IM3 slope | Upper IM3 slope | Fundamental slope |
|---|---|---|---|---|
| tt | 2.09 | 3.00 | 3.00 | 1.00 |
| slow | 2.15 | 3.02 | 3.06 | 1.00 |
| fast | -0.31 | 3.09 | 3.06 | 0.99 |

## Levels

| Corner | Level | Pin power per tone (dBm) | Gain (dB) | Fundamental (mV) | Lower IM3 (mV) | Upper IM3 (mV) | Lower IM3 (dBc) | Upper IM3 (dBc) | IIP3, lower (dBm) | IIP3, upper (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | low | -35.05 | 15.70 | 48.18 | 0.009 | 0.009 | -74.4 | -74.4 | 2.14 | 2.17 |
| tt | high | -25.05 | 15.66 | 151.58 | 0.293 | 0.291 | -54.3 | -54.3 | 2.09 | 2.12 |
| slow | low | -35.06 | 14.39 | 41.42 | 0.008 | 0.007 | -74.7 | -75.1 | 2.30 | 2.47 |
| slow | high | -25.06 | 14.35 | 130.31 | 0.248 | 0.247 | -54.4 | -54.4 | 2.15 | 2.16 |
| fast | low | -35.05 | 16.53 | 53.01 | 0.016 | 0.016 | -70.5 | -70.3 | 0.18 | 0.10 |
| fast | high | -25.05 | 16.45 | 166.19 | 0.557 | 0.550 | -49.5 | -49.6 | -0.31 | -0.25 |
