# Two-tone above the recorded levels

This record is written by `make twotone_range` at revision ae1e396 with uncommitted changes, which ran

    signoff sim records/twotone.toml twotone --corner fast --at low=-20 --at high=-15 -j 3 --out build/twotone_range

signoff reported: "Not a sign-off. Schematic of lo_buffer, gm_core, if_load, bias_mirror, trim_dac; runs in build/twotone_range/spec"

The transistor two-tone bench runs with tones at 920.0 and 920.4 MHz at the two levels below, per tone at the source, as `make twotone` does at -35 and -25 dBm. Pin power is per tone, from the differential pin voltage into 100 Ohm. The IIP3 of each level is the lower of its two IM3 sides, and the slope is the worst IM3 slope between the two levels.

| Corner | Level | Pin power per tone (dBm) | Gain (dB) | Lower IM3 (dBc) | Upper IM3 (dBc) | IIP3 (dBm) |
|---|---|---|---|---|---|---|
| fast | low | -20.05 | 16.21 | -36.58 | -36.69 | -1.76 |
| fast | high | -15.05 | 15.05 | -23.19 | -23.28 | -3.45 |

| Corner | IM3 slope |
|---|---|
| fast | 3.45 |
