# Start-up against the RF coupling

This record is written by `make startup_record` at revision 8302109, which ran

    signoff sim signoff/shim_rail.toml startup --corner tt,slow,fast --at couple=5p,10p -j 5 --out build/startup_short
    signoff sim signoff/shim_rail.toml startup --corner tt,slow,fast --at couple=20p --at tstop=6u -j 3 --out build/startup_middle

signoff reported: "Not a sign-off. Configured netlists; runs in build/startup_middle/spec"

The supply ramps from 0 V to VDD in 1 us with the LO running and IREF from a source that cannot lift its pin above VDD. Each RF pin is coupled through the capacitor below to a quiet 50 Ohm driver. The start-up time runs from the start of the ramp until the IF common mode, VB and DACREF, read once per LO period, stay within 10 mV of their final values.

| Coupling | tt (us) | slow (us) | fast (us) |
|---|---|---|---|
| 5p | 1.74 | 1.71 | 1.73 |
| 10p | 2.30 | 2.35 | 2.25 |
| 20p | 3.59 | 3.73 | 3.52 |

## Each level

| Coupling | Corner | IF common mode (us) | VB (us) | DACREF (us) | IF common mode (V) | VB (V) | DACREF (V) |
|---|---|---|---|---|---|---|---|
| 5p | tt | 1.00 | 1.02 | 1.74 | 0.670 | 0.442 | 0.612 |
| 5p | slow | 1.12 | 1.17 | 1.71 | 0.498 | 0.523 | 0.438 |
| 5p | fast | 1.00 | 0.90 | 1.73 | 0.854 | 0.376 | 0.802 |
| 10p | tt | 1.55 | 1.57 | 2.30 | 0.670 | 0.442 | 0.612 |
| 10p | slow | 1.63 | 1.74 | 2.35 | 0.498 | 0.523 | 0.438 |
| 10p | fast | 1.50 | 1.51 | 2.25 | 0.854 | 0.376 | 0.803 |
| 20p | tt | 3.04 | 3.08 | 3.59 | 0.670 | 0.442 | 0.612 |
| 20p | slow | 3.16 | 3.36 | 3.73 | 0.498 | 0.523 | 0.438 |
| 20p | fast | 3.00 | 3.00 | 3.52 | 0.854 | 0.376 | 0.803 |
