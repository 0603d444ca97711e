# Noise with the recommended coupling

This record is written by `make noise_record NOISE_VIEW=extracted` at revision 9511f8a, which ran

    signoff sim records/noise.toml noise --corner tt,slow,fast --at couple=10p,10n  -j 2 --out build/noise_held
    signoff sim records/noise.toml injection --corner tt,slow,fast  -j 2 --out build/noise_injection

signoff reported: "Not a sign-off. Configured netlists; runs in build/noise_injection/spec"

Every run simulated the leaves' extraction, from the layouts that the configuration lists.

The noise bench holds the LO in phase A and refers the 5 MHz output noise to the differential pin voltage, times pi/2. Each RF pin is coupled through the capacitor below to a noiseless 50 Ohm half of the source. The rppd share is the two rppd bias resistors' part of the output noise power, and the last column is the input noise with that share taken out.

## Held-phase noise

| Corner | Coupling | Input noise (nV/rtHz) | rppd share (%) | rppd, one device (nV/rtHz) | Without rppd (nV/rtHz) |
|---|---|---|---|---|---|
| tt | 10p | 15.12 | 30.7 | 3.77 | 12.58 |
| tt | 10n | 12.59 | 0.0 | 0.06 | 12.59 |
| slow | 10p | 12.92 | 35.7 | 3.48 | 10.36 |
| slow | 10n | 10.37 | 0.0 | 0.06 | 10.37 |
| fast | 10p | 17.10 | 26.2 | 3.94 | 14.69 |
| fast | 10n | 14.70 | 0.0 | 0.07 | 14.70 |

| Corner | 10p minus 10n (nV/rtHz) | Without rppd, 10p minus 10n (nV/rtHz) |
|---|---|---|
| tt | 2.52 | -0.01 |
| slow | 2.55 | -0.01 |
| fast | 2.40 | -0.01 |

## Running-mixer injection

The injection bench drives a 5 MHz current of the amplitude below into RFP and out of RFN, with each pin coupled through 10 pF to a 50 Ohm termination. The held level comes from an .ac with the LO held in phase A. The running level is the 5 MHz tone of the IF difference with the LO running, over the second of two windows of one IF period (200 ns) that follow the start-up. Where the second window reads under half the first, the start-up is still dying out, so the running level can only be lower and the difference is given as a lower bound.

| Corner | Injected (uA) | Pins, held (mV) | Pins, running (mV) | IF, held (mV) | IF running, first window (uV) | IF running (uV) | Running below held (dB) |
|---|---|---|---|---|---|---|---|
| tt | 2.00 | 11.889 | 11.898 | 113.48 | 1.27 | 1.26 | 99.1 |
| slow | 2.00 | 11.760 | 11.773 | 96.46 | 1.28 | 1.27 | 97.6 |
| fast | 2.00 | 11.986 | 11.995 | 125.67 | 1.47 | 1.45 | 98.8 |
