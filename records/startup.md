# Start-up against the RF coupling

This record is written by `make startup_record` at revision dc83d3c with uncommitted changes, which ran

    signoff sim signoff/shim_rail.toml startup --corner tt,slow,fast --at couple=5p,10p -j 5 --out build/startup_short
    signoff sim signoff/shim_rail.toml startup --corner tt,slow,fast --at couple=20p --at tstop=6u -j 3 --out build/startup_middle

signoff reported: "Not a sign-off. Configured netlists; runs in build/startup_middle/spec"

The supply ramps from 0 V to VDD in 1 us with the LO running and IREF from a source that cannot lift its pin above VDD. Each RF pin is coupled through the capacitor below to a quiet 50 Ohm driver. The start-up time runs from the start of the ramp until the IF common mode, VB and DACREF, read once per LO period, stay within 10 mV of their final values. Each final level is the mean of those strobed samples over the last 0.2 us, so the IF common mode carries the LO-rate ripple and sits a few mV above its average over whole periods.

| Coupling | tt (us) | slow (us) | fast (us) |
|---|---|---|---|
| 5p | 2.26 | 2.36 | 2.15 |
| 10p | 2.73 | 2.88 | 2.60 |
| 20p | 4.01 | 4.27 | 3.85 |

## Each level

| Coupling | Corner | IF common mode (us) | VB (us) | DACREF (us) | IF common mode, strobed (V) | VB (V) | DACREF (V) |
|---|---|---|---|---|---|---|---|
| 5p | tt | 1.16 | 1.17 | 2.26 | 0.669 | 0.442 | 0.609 |
| 5p | slow | 1.36 | 1.41 | 2.36 | 0.497 | 0.523 | 0.438 |
| 5p | fast | 0.98 | 0.96 | 2.15 | 0.854 | 0.376 | 0.796 |
| 10p | tt | 1.91 | 1.93 | 2.73 | 0.669 | 0.442 | 0.611 |
| 10p | slow | 2.11 | 2.21 | 2.88 | 0.497 | 0.523 | 0.440 |
| 10p | fast | 1.78 | 1.77 | 2.60 | 0.854 | 0.376 | 0.797 |
| 20p | tt | 3.37 | 3.41 | 4.01 | 0.669 | 0.442 | 0.609 |
| 20p | slow | 3.65 | 3.81 | 4.27 | 0.497 | 0.523 | 0.438 |
| 20p | fast | 3.22 | 3.23 | 3.85 | 0.854 | 0.376 | 0.796 |
