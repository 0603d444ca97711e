# Power-down current against time

This record is written by `make power_down_record` at revision 1495c90, which ran

    signoff sim signoff/shim_rail.toml power_down --corner tt,slow,fast --at after=10u --at loose=1 -j 3 --out build/power_down_running
    signoff sim signoff/shim_rail.toml power_down --corner tt,slow,fast --at after=100u --at loose=1 --at held=1 -j 3 --out build/power_down_held

signoff reported: "Not a sign-off. Configured netlists; runs in build/power_down_held/spec"

EN falls after 20 ns of the running mixer, with IREF fed by a source that cannot lift its pin above VDD and its current counted in the supply. The current is the supply's net charge over ten LO periods from each mark, divided by their length. Both runs use the loose tolerances of the start-up bench (reltol 1e-3, trtol 20). The first runs keep the LO running to 10 us. The LO at 915 MHz costs about ten minutes of a run per simulated 10 us of the extracted macro, so the later marks come from runs whose LO is held with LOP low from the start. The marks that both runs read show how little the running LO adds.

| Corner | After EN falls (us) | LO running (nA) | LO held (nA) |
|---|---|---|---|
| tt | 1 | 37.5 | 34.6 |
| tt | 2 | 18.7 | 17.7 |
| tt | 5 | 8.9 | 8.0 |
| tt | 10 | 5.7 | 4.8 |
| tt | 20 | not run | 3.2 |
| tt | 50 | not run | 2.3 |
| tt | 100 | not run | 2.0 |
| slow | 1 | 28.8 | 26.3 |
| slow | 2 | 14.5 | 12.5 |
| slow | 5 | 6.8 | 4.9 |
| slow | 10 | 4.3 | 2.5 |
| slow | 20 | not run | 1.3 |
| slow | 50 | not run | 0.5 |
| slow | 100 | not run | 0.3 |
| fast | 1 | 148.4 | 136.1 |
| fast | 2 | 122.6 | 116.0 |
| fast | 5 | 112.3 | 105.7 |
| fast | 10 | 110.8 | 104.2 |
| fast | 20 | not run | 104.1 |
| fast | 50 | not run | 104.1 |
| fast | 100 | not run | 104.1 |

| Corner | Running current before EN falls (uA) | IF level at 10 us, LO running (V) | IF level at 100 us, LO held (V) |
|---|---|---|---|
| tt | 595.7 | 1.113 | 1.177 |
| slow | 517.4 | 0.850 | 0.907 |
| fast | 663.6 | 1.319 | 1.319 |
