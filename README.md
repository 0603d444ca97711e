# shim-rail

shim-rail is a 1.2 V double-balanced downconversion mixer for the 915 MHz receive path of a
low-IF sensor radio, built as a hard macro in IHP SG13G2 from sg13_lv MOS devices. Four matched
NMOS transconductors take the RF input. Each pair shares one source node, and an inverter driven
by the LO pulls that node to VSS (the pair conducts) or to VDD (the pair is cut off). Every switch
therefore sits at a rail, the rail-to-rail LO drives it fully at 1.08 V, and switch noise reaches
both outputs equally and cancels in the differential IF. A 920 MHz input comes out as a 5 MHz IF.

```
             +-----------+ DRVA,DRVB +-----------------+
 LOP,LON --->| lo_buffer |---------->|     gm_core     |------+------------> IFP,IFN
 EN -----+-->|           |           | quad + switches |      |             (0.3 pF each)
         |   +-----------+           |                 |  +---------+
 RFP,RFN ------------------+-------->|                 |  | if_load |---+ MID
         |                 |         +-----------------+  +---------+   |
         |                 | VB via rppd                  CMG |<--------+ (joined)
         +--------->+-------------+
 IREF ------------->| bias_mirror |
                    +-------------+ DACREF  +----------+
                           +--------------->| trim_dac |------------------> IFP,IFN
 TRIM5..TRIM0 ----------------------------->+----------+
```
The PMOS absorbers in if_load take the common-mode current of the pairs, with their gates on the
midpoint of the two rsil load resistors. No current is drawn from that midpoint, so the outputs
sit at the absorbers' gate voltage and can rise a full PMOS threshold before an absorber leaves
saturation. That keeps the output swing at the fast corner, where hot wcs rsil and the lowest PMOS
threshold meet.

EN low powers the macro down with the LO and IREF still running. Both first stages of lo_buffer
are NANDs with EN, so DRVA and DRVB go low and both switch inverters hold their source nodes at
VDD, and bias_mirror opens the IREF pin and pulls VB to VSS, which turns the DAC reference off
too.

## Results

The figures below come from `signoff run signoff/shim_rail.toml` in the clean-clone run of
`.ci/run` at revision b8d5cb4. All five leaves are drawn and simulated from their C-only
extraction (marked extracted), with a load on each route between them that
`circuits/shim_rail_routes.spice` names and sets to the drawn macro's extraction (`make routes`).
signoff's log calls these "configured netlists". The drawn macro is also signed off whole, on its
own extraction with its routes (see Drawn macro below). Corners are those of
the specification: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, bcs passives) and fast (ff,
1.32 V, 85 C, wcs passives).

| Row | Figure | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| function_tt, function | IF phase against RF times LO (deg) | at most 90 | 27.5 | 47.0 | 16.6 | met, extracted |
| gain | conversion gain from the RF pin voltage (dB) | at least 12 | 15.86 | 14.57 | 16.66 | met, extracted |
| power | supply power, LO buffer and IREF included (mW) | at most 0.85 at tt | 0.636 | 0.505 | 0.776 | met, extracted |
| noise | input-referred noise at 5 MHz, estimate (nV/rtHz) | at most 25 (stretch 15) | 12.59 | 10.37 | 14.70 | met, extracted |
| cm_stability | common-mode loop phase margin (deg) | at least 60 | 100.4 | 96.9 | 101.7 | met, extracted |
| startup | start-up from a 1 us supply ramp, 10 pF RF coupling (us) | at most 20 | 2.73 | 2.88 | 2.60 | met, extracted |
| offset_trimmed | worst trimmed offset of 20 samples (mV) | at most 3 | 1.34 | | | met, extracted |
| offset_held | worst held offset of 20 samples (mV) | at most 15 | 4.01 | | | met, extracted |
| iip3 | IIP3 of the Verilog-A model, tones at 5.0 and 5.4 MHz IF (dBm) | at least -4 (stretch +2) | 1.90 | 1.66 | -0.07 | met, model fitted to extracted; stretch missed |
| model_gain | model gain against the transistors' conversion run (dB) | at most 0.5 | 0.110 | 0.256 | 0.002 | met, model and extracted |
| rf_input_capacitance | RF input capacitance at 920 MHz, the project's row (fF) | at most 200 | 104.9 | 105.1 | 106.1 | met, extracted |
| power_down_current | supply current 1 us after EN falls, LO and IREF running, the project's row (nA) | at most 1000 | 38.6 | 29.6 | 149.6 | met, extracted |
| enable_time | time from EN rising until the IF common mode, VB and DACREF settle, the project's row (us) | at most 5 | 2.37 | 2.41 | 2.34 | met, extracted |
| lo_leakage | fLO tone at the driver side of RFP's 10 pF coupling, peak, the project's row (uV) | at most 1000 | 52.2 | 45.7 | 58.2 | met, extracted |
| lo2_leakage | 2fLO tone at the same place, peak, the project's row (uV) | at most 3162 | 817 | 895 | 446 | met, extracted |

The benches print more than their rows judge. These figures come from the same run.

| Figure | tt | slow | fast |
|---|---|---|---|
| LO path from the LOP pin to SRCA (ps) | 93.6 | 144.7 | 69.9 |
| IF common mode (V) | 0.660 | 0.491 | 0.844 |
| held-phase gain at 5 MHz (V/V) | 9.54 | 8.20 | 10.48 |
| absorber saturation margin, from nets (mV) | 354.6 | 440.0 | 264.1 |
| common-mode loop gain at 10 kHz (dB) | 27.8 | 28.1 | 27.9 |
| IF pole with 0.3 pF per output (MHz) | 29.1 | 40.9 | 22.7 |
| RF input resistance in parallel (kOhm) | 20.4 | 18.2 | 22.7 |
| IF level 1 us after EN falls (V) | 1.037 | 0.791 | 1.280 |
| LO leakage per pin at fLO and 2fLO (dBm) | -75.7, -51.8 | -76.8, -51.0 | -74.7, -57.0 |
| model IF phase against the transistors' (deg) | +2.45 | +3.24 | +2.11 |

Over the 20 mismatch samples at tt the untrimmed offset has a mean of -1.42 mV and a sigma of
8.15 mV, and the worst untrimmed sample reads -20.13 mV (`records/trim_report.md`, from this
run's samples). The noise figure is an estimate from .noise with the switches held in one LO
phase and the voltage density scaled by pi/2, because ngspice has no periodic noise analysis.
The on transconductor's drain current is a device probe, so it comes from `make probe` on the
schematic (123.5, 117.1 and 130.8 uA at tt, slow and fast), outside CI.

Every row of the specification is met at every corner, and `signoff/pending` is empty. The IIP3
stretch row of +2 dBm is missed at every corner (1.90, 1.66 and -0.07 dBm), and stretch rows gate
nothing. Against the CI run at d7d1245, the denser gm_core and the routes set to the drawn macro
cut the power at tt from 0.708 to 0.636 mW and at fast from 0.865 to 0.776 mW, brought the IF
phase 4.6 to 8.0 degrees earlier, and lowered the LO leakage at fLO by 4.1 to 4.9 dB.

### Model

`model/shim_rail.va` is the Verilog-A model, compiled by OpenVAF (`make model`, which `make test`
runs first). Its differential IF current is tanh-commutated transconductance with a cubic term and
an offset current, half into each output, each loaded by rl and cl to the IF common mode of the
transistors' operating point. The LO drive reaches the tanh through a first-order lag held in an
internal node. The model bench (`benches/model_bench.tcl`) fits it at each corner from block runs
of the same corner: g1 and the transconductor's cubic from a DC sweep of pair A with its drains
held, scaled to the pair's transconductance at 920 MHz by an .ac; the output stage's own cubic
from a sweep of the same pair into if_load, referred to the running mixer's IF swing; rl and cl
from an .ac of if_load driven by the held pair; the commutation efficiency and the lag from
gm_core driven by lo_buffer, the lag less the pair's phase at 920 MHz. It then runs the two-tone
and conversion decks on the model and the conversion deck on the transistors, and stops on a
model whose IF phase is 90 degrees or more. `doc/datasheet.md` gives the fitted values and what
the model leaves out.

### Drawn cells

Each leaf is drawn from the kit's device generators by a short Magic script (`layout/core.tcl`
for gm_core and if_load, and `layout/lo_buffer.tcl`, `layout/bias_mirror.tcl` and
`layout/trim_dac.tcl`), with the shared drawing procedures in `layout/draw.tcl`. Each has its own
sign-off configuration of kind analog, with zero DRC errors in the kit's KLayout deck, an LVS
match, and one row on its own extraction, from the same CI run.

| Cell | Area (um2) | Wiring (fF) | Row | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|---|
| lo_buffer | 203.4 | 34.5 | delay from the LOP pin to DRVA on the slower edge, into gm_core's switch gates (ps) | at most 120 | 58.1 | 87.2 | 43.7 |
| gm_core | 826.3 | 93.5 | held-phase gm of one on transconductor, drains at the IF common mode (mS) | at least 1.0 | 1.379 | 1.590 | 1.232 |
| if_load | 2986.7 | 339.9 | resistance from each output to MID with the absorber's and the on pair's output conductance (kOhm) | at least 5.0 | 7.11 | 5.28 | 8.79 |
| bias_mirror | 832.0 | 37.8 | current of one on transconductor against 12 x IREF, drains held (ratio) | 0.9 to 1.2 | 1.032 | 0.980 | 1.091 |
| trim_dac | 1923.3 | 170.5 | worst DNL of 40 mismatch samples at tt (LSB), with the MSB carry's mean (at least 0.95) and sigma (at most 0.1) | at most 0.5 | 0.180 (carry 0.989, sigma 0.071) | | |

lo_buffer's two chains are mirror images about the axis between the phases, each a NAND with EN
and an inverter, with the keepers and their EN footers on the axis and one EN line across both.
gm_core places the 48 transconductor fingers of 2 um by 0.75 um in two rows of 24 in common
centroid, each row one device of 26 fingers at a 1.13 um pitch whose neighbours share their
sources and drains, with a dummy at each row end tied to its neighbour's drain, and each switch
inverter beside its own pair's source bus.
if_load holds the two rsil loads as interleaved segments with dummies, the two cap_cmim across
them and the absorbers as one interdigitated pair, each output leaving at its own end so that IFP
and IFN carry the same wire. bias_mirror's replica finger has the
transconductor finger's size and orientation, beside the series stack of the DAC reference sink,
its enable gates sit under the VB capacitor, and its rppd resistors are placed as read-only GDS
cells that keep the kit's marker layer. trim_dac's 34 unit PMOS of 0.42 um by 3.5 um form one
common-centroid array in a ring of dummies, each bit's units in pairs about the centre, and its
outputs, trim inputs, VSS and DACREF leave at the cell's edges for the macro. Every differential
pair of every leaf carries the same extracted wire within 2 percent (`make pairs`,
`records/pairs.md`). The planted fault `tests/faults/mb1_drain_on_ifn.patch` lands the drain
strips that take their net from MB1 on IFN and is caught by LVS.

![lo_buffer layout](doc/lo_buffer.png)

![gm_core layout](doc/gm_core.png)

![if_load layout](doc/if_load.png)

![bias_mirror layout](doc/bias_mirror.png)

![trim_dac layout](doc/trim_dac.png)

The pictures are made by `make layout_png` from the GDS that `signoff extract` writes.

### Drawn macro

`layout/macro.tcl` places the five drawn leaves into the cell shim_rail and joins them with
straight wires on fixed tracks inside one VSS and one VDD ring on metal5. bias_mirror and
trim_dac form the bottom row, gm_core sits over them with lo_buffer on its axis, and if_load
stands on the right at full height. The placement and every route's end points are computed from
the leaves' outlines and port labels, so a redrawn leaf moves its routes with it. `make layout`
runs it after the leaves and Magic writes the LEF abstract (`build/layout/shim_rail.lef`, pins
only, everything else obstruction). The outline is 122.88 um by 90.12 um (11,074 um2), larger
than the 100 um by 80 um aimed for, because the five leaves alone take 6,767 um2. The bottom row
of bias_mirror and trim_dac beside if_load sets the width, and if_load's 78 um height with the
rings and the IF tracks over it the height.

![shim_rail layout](doc/shim_rail.png)

| Pin | Layer | Edge | Position (um) |
|---|---|---|---|
| VDD | Metal4 | bottom | x 61.14 to 61.74, a stub up to the VDD ring |
| VSS | Metal5 | bottom | x 63.44 to 64.44, on the VSS ring |
| RFP, RFN | Metal4 | left | y 58.10 to 58.40 and 56.90 to 57.20 |
| LOP, LON | Metal4 | top | x 32.60 to 32.90 and 51.60 to 51.90 |
| IFP, IFN | Metal4 | bottom | x 81.70 to 82.10 and 118.08 to 118.48 |
| IREF, EN | Metal4 | left | y 18.14 to 18.44 and 15.17 to 15.47 |
| TRIM5 to TRIM0 | Metal2 | bottom | x 35.50 to 41.20, 0.2 um wide at a 1.1 um pitch, TRIM5 leftmost |

Every pin reaches 0.4 um into the cell from its edge, with the origin at the lower left corner
(the LEF's SIZE 122.880 BY 90.120). `signoff/shim_rail_macro.toml` signs the macro off on its
full extraction, routes included: zero DRC errors in the kit's deck, an LVS match against
`circuits/shim_rail.spice` with the leaves' schematics, signoff's lef check, and one row of the
project's own, conversion gain at least 12 dB from `benches/macro_conv.sp`. That deck is conv on
the pins alone, read by conv's own post script. The figures below come from that configuration
in the same CI run, beside the leaf-level conv of the spec check.

| Corner | Gain, macro (dB) | Gain, leaves (dB) | IF phase, macro (deg) | IF phase, leaves (deg) | Power, macro (mW) | Power, leaves (mW) | IF common mode, macro (V) |
|---|---|---|---|---|---|---|---|
| tt | 15.85 | 15.86 | 27.4 | 27.5 | 0.638 | 0.636 | 0.660 |
| slow | 14.56 | 14.57 | 47.1 | 47.0 | 0.506 | 0.505 | 0.491 |
| fast | 16.65 | 16.66 | 16.4 | 16.6 | 0.777 | 0.776 | 0.844 |

The macro's extraction carries 783.7 fF of wiring. `make routes` sets each route of the macro
beside the estimate that the leaf-level benches use and re-runs conv on both views
(`records/routes.md`). The estimates were 8 fF on each drive net and 10 fF on each output, and
now carry the drawn figures, 2.4 and 2.1 fF on DRVA and DRVB and 17.5 and 18.7 fF on IFP and
IFN. DRVA and DRVB run as mirror images on one track over gm_core rather than side by side,
because the switch inverters sit at gm_core's two ends, so both routes have the same length.
DRVA still carries 0.24 fF of EN coupling that DRVB lacks, and IFN 1.2 fF more than IFP, mostly
beside if_load's capacitor plates and the VDD ring, 1.9 percent of its wire.

The source buses SRCA and SRCB, which the LO charges every period, carried 37 fF of wire each in
the first gm_core. Drawing each row as one device whose fingers share their sources and drains cut
that to 20.8 fF and the buses' junctions by about 40 percent, narrowed gm_core from 69.1 to
45.3 um, and saved 58 uW at tt (0.708 against 0.650 mW, `signoff sim signoff/shim_rail.toml conv
--corner tt` before and at revision 4b8666e, with the routes still at the old estimates). Gain and
noise at the three corners and the 20 trim samples held at that revision. `make switch_load` prints the
capacitance that the LO switches on SRCA, SRCB, DRVA and DRVB, net by net, with its power.

### Records

Runs too long for CI are make targets that write a committed record naming its command and
revision.

| Record | Command | Result |
|---|---|---|
| `records/startup.md` | `make startup_record` | start-up with 5, 10 and 20 pF on each RF pin, every leaf extracted with EN: 2.15 to 2.36, 2.60 to 2.88 and 3.85 to 4.27 us over the three corners |
| `records/compression.md` | `make compression` | conv at seven RF levels, extracted: input 1 dB compression at -9.3, -9.9 and -12.1 dBm at tt, slow and fast |
| `records/trim_driver.md` | `make trim_driver` | three samples trimmed with 50, 200 and 1000 Ohm behind each pin, extracted: a 50 Ohm code reads -9.8 to -13.0 mV with 1 kOhm, a code trimmed with its own driver 1.3 mV at worst |
| `records/lo_tolerance.md` | `make lo_tolerance` | conv at tt on three samples, extracted: 45 and 55 % duty cost 0.11 dB and move the offset by up to 1.21 mV, 200 ps edges add 13 deg of IF phase, 50 ps of skew costs 0.07 dB |
| `records/twotone_range.md` | `make twotone_range` | the transistor two-tone at fast, schematic: IIP3 -1.76 and -3.45 dBm at -20 and -15 dBm per tone, IM3 slope 3.45 |
| `records/twotone.md` | `make twotone` | the whole macro and the model fitted to it, on the schematic, tones at 920.0 and 920.4 MHz, -35 and -25 dBm per tone. Transistors +2.09, +2.15 and -0.31 dBm at tt, slow and fast, IM3 slope 3.00 to 3.09. Model +1.95, +1.71 and -0.02 dBm at revision e15830b, before its LO lag, within 1 dB at every corner (the specification checks tt) |
| `records/power_down.md` | `make power_down_record` | the supply current from 1 to 100 us after EN falls, extracted: 37.5, 28.8 and 148.4 nA at 1 us with the LO running, and 2.0, 0.3 and 104.1 nA at 100 us with the LO held, at tt, slow and fast |
| `records/noise.md` | `make noise_record` | held-phase noise with 10 pF against 10 nF of coupling (15.12, 12.92 and 17.10 against 12.59, 10.37 and 14.70 nV/rtHz), the rppd share as the whole difference, and a 5 MHz injection passed 97.6 to 99.1 dB under its held level by the running mixer, extracted |
| `records/pairs.md` | `make pairs` | each differential pair of every leaf within 2 percent of its partner, 1.78 percent at worst |
| `records/routes.md` | `make routes` | each route of the drawn macro against its estimate, and conv on the leaves and on the whole macro at the three corners, within 0.01 dB, 0.2 deg and 2 uW of each other |
| `records/trim_report.md` | `make trim_report` | the 20 trim samples of the CI run at b8d5cb4: untrimmed mean -1.42 mV and sigma 8.15 mV, worst trimmed 1.34 mV, worst held 4.01 mV |
| `records/sweeps.md` | `make plots` | conv from 920 to 970 MHz RF and noise from 0.1 to 100 MHz at the three corners, every leaf extracted at revision 8c13cc2, before the gm_core redraw, and the datasheet plots in `doc/` |
| `records/crossings.md` | `make crossings` | conv, noise, cmloop and the lo_buffer and trim_dac block benches at the three crossings, every leaf extracted at revision 1495c90. Gain 15.48, 14.99 and 15.93 dB, IF phase 52.1, 35.6 and 32.3 deg, noise 15.35, 9.94 and 14.87 nV/rtHz, phase margin 101.0, 98.0 and 101.6 deg at ss_wcs_hot, ff_bcs_cold and ff_wcs_hot, every row met |

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| RFP, RFN | input | RF, biased inside at VB through rppd resistors, so the driver must be AC-coupled, through 10 pF on each pin for a start-up within 2.9 us |
| LOP, LON | input | complementary rail-to-rail LO squares |
| IFP, IFN | output | IF, specified with 0.3 pF on each, common mode 0.50 V (slow) to 0.85 V (fast) |
| IREF | input | 10 uA reference current flowing into the pin |
| EN | input | enable, static CMOS level, 1 runs the mixer and 0 powers it down with the LO and IREF running |
| TRIM5 | input | trim sign, static CMOS level, 1 raises V(IFP) - V(IFN) |
| TRIM4..TRIM0 | input | trim magnitude, binary, TRIM4 is the MSB |

The IF common mode follows VDD less the absorbers' source-gate voltage, 0.50 V at slow, 0.66 V at
typical and 0.85 V at fast (conv, extracted), and 0.53 to 0.62 V at the crossings (`make crossings`,
extracted). Neither a plain
NMOS nor a plain PMOS input pair can be DC-coupled over that whole range, so the next stage should
be AC-coupled, or use a PMOS input whose source-gate voltage stays under about 0.35 V at the fast
corner.

## Using it

The sign-off tool `signoff` must be installed on the machine, together with ngspice, Magic,
netgen, KLayout, OpenVAF and the IHP SG13G2 PDK under `$PDK_ROOT`. `make plots` also needs
gnuplot, which it installs from Debian's gnuplot-nox package when it is missing
(`apt-get install gnuplot-nox`). Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

| Command | What it runs |
|---|---|
| `make test` | the tcltest suites, `signoff run` on every configuration in `signoff/`, the trim report of that run, then the pending list (this is what `.ci/run` calls) |
| `make conv` | the conversion bench at typical (`CORNER=slow` or `fast` for the others) |
| `make noise`, `make cmloop` | the noise and common-mode loop benches at one corner |
| `make trim` | the trim bench over its 20 mismatch samples |
| `make noise_coupling` | the noise bench at typical with 10 nF and 100 nF of coupling |
| `make blocks` | the lo_buffer and trim_dac block benches at one corner, through `records/crossings.toml` |
| `make probe` | the device probes (on transconductor and absorber currents) on the schematic at one corner |
| `make layout` | draws the five leaves and the macro into `build/layout/`, with the macro's LEF (`make test` runs it first) |
| `make layout_png` | the layout pictures in `doc/` |
| `make crossings` | the shortest benches at the three crossings, writing `records/crossings.md` |
| `make model` | compiles `model/shim_rail.va` into `build/model/shim_rail.osdi` |
| `make model_bench` | fits the model and checks it against the transistors at one corner |
| `make twotone` | the transistor two-tone and the model's at tt, slow and fast, writing `records/twotone.md` (about 45 minutes on three cores) |
| `make trim_report` | the trim report of a full sign-off run (`TRIM_RUNS` selects another run folder) |
| `make trim_unit` | the trim procedure's tests alone |
| `make plots` | the conv and noise sweeps and the datasheet plots in `doc/`, about 13 minutes on three cores (the trim histogram needs `make trim_report` first) |
| `make unit` | the tcltest suites alone |
| `make startup_record` | the start-up bench at 5, 10 and 20 pF of RF coupling at the three corners, writing `records/startup.md` |
| `make compression` | conv at seven RF levels at the three corners, writing `records/compression.md` |
| `make trim_driver` | three trim samples with 50, 200 and 1000 Ohm behind each RF pin, each code read again with the others, writing `records/trim_driver.md` |
| `make lo_tolerance` | conv at tt on three mismatch samples with 45 and 55 % LO duty, 200 ps edges and 50 ps skew, writing `records/lo_tolerance.md` |
| `make twotone_range` | the transistor two-tone at -20 and -15 dBm per tone at fast, writing `records/twotone_range.md` |
| `make power_down_record` | the power-down current from 1 to 100 us after EN falls at the three corners, writing `records/power_down.md` |
| `make noise_record` | the held-phase noise with 10 pF and 10 nF of coupling and the running-mixer injection at the three corners, writing `records/noise.md` |
| `make pairs` | every leaf's differential pairs from their extractions, writing `records/pairs.md` |
| `make routes` | the macro's routes against the leaf-level estimates and conv on both views at the three corners, writing `records/routes.md` |
| `make switch_load` | the capacitance that the LO switches on SRCA, SRCB, DRVA and DRVB, with its power at tt |

The clean-clone `.ci/run` at revision e2ca26b passed in 3149 s (52.5 minutes) on 8 cores with
an empty HOME, every configuration at SIGNOFF PASS, 22.5 minutes over the 30 minutes that CI aims
at. On that day the machine ran the start-up bench in 1218 to 1372 s a corner inside the spec
check, where the run at 3753eb7 had read 720 to 812 s, so it ran the same benches about 1.7 times
slower; the run at b8d5cb4 had taken 1805 s in all (`doc/failures.md`). `make test` prints each
configuration's time.

| Configuration | Time (s) | Content |
|---|---|---|
| `signoff/bias_mirror.toml` | 550 | DRC, LVS and extraction of bias_mirror and gm_core, the mirror row at three corners |
| `signoff/gm_core.toml` | 656 | DRC, LVS and extraction of gm_core, the gm row, the drain-strap fault |
| `signoff/if_load.toml` | 527 | DRC, LVS and extraction of if_load, the load row |
| `signoff/lo_buffer.toml` | 616 | DRC, LVS and extraction of lo_buffer and gm_core, the delay row |
| `signoff/trim_dac.toml` | 591 | DRC, LVS and extraction of trim_dac, the DNL and carry rows over 40 samples |
| `signoff/shim_rail_macro.toml` | 576 | DRC, LVS, lef and extraction of the whole macro, its gain row at three corners |
| `signoff/shim_rail.toml` | 3126 | the spec check (2639 s) and four planted faults (485 s) |

The leaves' configurations run beside the spec check at nice 10, so they take the cores that it
leaves idle and their times in the table are mostly waiting. The macro's configuration runs beside
it at normal priority, because its conv runs at nice 10 reached signoff's 30-minute time-out
while the spec check filled the machine. In the spec check the start-up and enable benches take
20 to 24 minutes a corner, and signoff starts the runs in the
order of the rows, so the enable row is the first of the project's. signoff shares its jobs among
the planted faults, so `make test` gives it four jobs more than the machine's cores, and each of
the three faults that rerun a row then reruns its three corners at once. The faults are caught as
follows: swapped LO phases by function_tt (152.5 deg), phase B's EN devices tied high in lo_buffer
by power_down_current (175 to 405 uA), pair B's upper fingers with their gates on VSS by
model_gain (1.15 to 1.37 dB), a trim trial judged against the code-0 reading by the trim
procedure's tests (`make trim_unit`), and, in the gm_core configuration, MB1's drain strips on IFN
by LVS.

The trim procedure is `trim/trim.tcl`. It reads the offset at code 0, picks the sign, sets the
magnitude from TRIM4 down and judges every trial by its signed change, so a reversed sign or bit
stops it with an error. The trim bench drives it through one ngspice process per mismatch
sample.

## Files

| Folder | Content |
|---|---|
| `circuits/` | one subcircuit per block, `shim_rail.spice`, which joins them, and `shim_rail_routes.spice`, the routes that the leaf-level benches add |
| `benches/` | the ngspice decks, the trim bench and the conv post script |
| `trim/` | the production trim procedure |
| `scripts/` | waveform and figure measurements |
| `signoff/` | the sign-off configurations of the macro and of each drawn leaf, the copy of the specification's limits and the pending list |
| `layout/` | the Magic scripts that draw the five leaves and the macro, their shared helpers and the picture script |
| `model/` | the Verilog-A model |
| `records/` | the records made outside CI (two-tones, crossings, trim, sweeps, start-up, compression, driver trim, LO tolerance, power-down, noise and differential pairs) and the configurations that make them |
| `tests/` | tcltest suites, their cases and the planted faults |
| `doc/` | the datasheet, the design review table, the design failure notes and the plots |
