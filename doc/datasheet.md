# shim-rail datasheet

shim-rail is a 1.2 V double-balanced downconversion mixer for the 915 MHz receive path of a low-IF
sensor radio, delivered as a hard macro in IHP SG13G2. You feed it RF at 920 MHz and a
rail-to-rail LO at 915 MHz, and it gives a differential IF at 5 MHz with 14.5 to 16.7 dB of
conversion gain for 0.67 mW at typical. Four matched NMOS transconductors take the RF input, and
each pair is switched on and off at its source node by an inverter that the LO drives, so every
switch sits at a rail and its noise reaches both outputs equally. A sign-plus-5-bit current DAC
trims the IF offset in production.

Every figure below names its view and its run. "Extracted" means that gm_core and if_load are
simulated from their C-only extraction of `layout/core.tcl` and the other three blocks from their
schematics, "schematic" that every block is simulated from its schematic, and "model" that the
figure comes from the Verilog-A model. Unless a row says otherwise, the run is the clean-clone
`.ci/run` at revision e15830b, which calls `signoff run signoff/shim_rail.toml`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| RFP, RFN | input | RF, biased inside at VB through 10 kOhm rppd resistors |
| LOP, LON | input | complementary rail-to-rail LO squares |
| IFP, IFN | output | differential IF |
| IREF | input | 10 uA reference current flowing into the pin |
| TRIM5 | input | trim sign, static CMOS level, 1 raises V(IFP) - V(IFN) |
| TRIM4..TRIM0 | input | trim magnitude, binary, TRIM4 is the MSB |

## Driving and loading

Drive RFP and RFN from a 100 Ohm differential source through coupling capacitors. The pins sit
at VB (0.38 V to 0.52 V over the corners), so a DC-coupled driver would move the bias of the
transconductors. At 5 MHz and below, coupling capacitors of 10 nF or more keep each pin at about
50 Ohm. Drive LOP and LON with complementary squares from VSS to VDD. The specified edges are
40 ps through 50 Ohm, but the internal buffer squares slower edges, and the transistors' gain at
the slow corner moves by 0.001 dB with 400 ps edges (`signoff sim signoff/shim_rail.toml conv
--corner slow --at tedge=400p`, extracted, at revision 9273749). Sink 10 uA into IREF.

Each output is specified with 0.3 pF to ground. The IF pole with that load is 29 MHz at tt,
41 MHz at slow and 23 MHz at fast (cmloop, extracted). The outputs sit at the common mode set by
the absorbers, which follows VDD less a PMOS source-gate voltage.

| Corner | IF common mode (V) | View and run |
|---|---|---|
| tt | 0.664 | conv, extracted |
| slow | 0.496 | conv, extracted |
| fast | 0.848 | conv, extracted |
| crossings | 0.53 to 0.62 | `make crossings`, extracted |

Neither a plain NMOS nor a plain PMOS input pair can be DC-coupled over that range, so you should
AC-couple the next stage or use a PMOS input whose source-gate voltage stays under about 0.35 V
at the fast corner.

## Performance

Corners are tt (1.2 V, 27 C), slow (ss MOS, bcs passives, 1.08 V, -40 C) and fast (ff MOS, wcs
passives, 1.32 V, 85 C). The passives are set against the transistors at each extreme, because
rsil rises by 3100 ppm/K.

| Row | Limit | tt | slow | fast | View |
|---|---|---|---|---|---|
| IF phase against RF times LO (deg) | at most 90 | 30.0 | 49.1 | 19.0 | extracted |
| conversion gain at 5 MHz (dB) | at least 12 | 15.87 | 14.51 | 16.69 | extracted |
| supply power, LO buffer and IREF included (mW) | at most 0.85 at tt | 0.673 | 0.528 | 0.824 | extracted |
| input-referred noise at 5 MHz, estimate (nV/rtHz) | at most 25, stretch 15 | 12.59 | 10.37 | 14.70 | extracted |
| common-mode loop phase margin (deg) | at least 60 | 100.5 | 97.1 | 101.8 | extracted |
| trimmed offset, worst of 20 samples (mV) | at most 3 | 1.48 | | | extracted |
| held offset over supply and temperature, worst of 20 (mV) | at most 15 | 6.95 | | | extracted |
| IIP3 (dBm) | at least -4, stretch +2 | 1.92 | 1.67 | -0.01 | model, fitted to extracted |
| model gain against transistors (dB) | at most 0.5 | 0.157 | 0.226 | 0.104 | model and extracted |

The noise figure is an estimate from .noise with the switches held in one LO phase and the
voltage density scaled by pi/2, because ngspice has no periodic noise analysis. Every row is met
at every corner. The IIP3 stretch row of +2 dBm is missed at every corner, by 0.08 dB at tt and
2.0 dB at fast, and the noise stretch row of 15 nV/rtHz is met at the three corners but missed
at the ss, wcs, 85 C crossing (15.35 nV/rtHz).

![Conversion gain and IF phase against RF frequency](conversion.png)

The conversion gain falls from 15.9 dB at 5 MHz IF to 9.1 dB at 55 MHz at tt (`make plots`,
extracted, `records/sweeps.md`).

![Noise density against IF frequency](noise.png)

Below about 2 MHz the input-referred noise rises, to 43.9 nV/rtHz at 100 kHz at tt (`make plots`,
extracted, held-phase estimate).

## Linearity

The transistors' own IIP3 is recorded outside CI by `make twotone` (`records/twotone.md`,
schematic), with tones at 920.0 and 920.4 MHz at -35 and -25 dBm per tone. The model is held to
it. The output stage, not the transconductor, sets most of the distortion: one transconductor
with its drains held reads +6.5 dBm at tt, while the whole macro reads +2.1 dBm.

| Corner | Transistor IIP3 (dBm) | IM3 slope | Model IIP3 (dBm) | Difference (dB) |
|---|---|---|---|---|
| tt | 2.09 | 3.00 | 1.95 | -0.14 |
| slow | 2.15 | 3.02 to 3.06 | 1.71 | -0.44 |
| fast | -0.31 | 3.06 to 3.09 | -0.02 | 0.29 |

Both columns of that table are on the schematic. The model lies within the 1 dB that the
specification asks at tt, and within 1 dB at slow and fast as well.

## Offset trim

The trim procedure `trim/trim.tcl` reads the DC IF offset with the RF inputs quiet and the LO
running, picks the sign, sets the magnitude from TRIM4 down and writes the 6-bit code. It judges
each trial by its signed change, so a reversed sign or bit stops it with an error.

| Figure | Value |
|---|---|
| untrimmed offset mean, 20 samples (mV) | -2.05 |
| untrimmed offset sigma (mV) | 10.55 |
| worst untrimmed offset (mV) | 34.84 |
| worst trimmed offset (mV) | 1.48 |
| worst held offset, 1.08 to 1.32 V and -40 to 85 C (mV) | 6.95 |
| codes with TRIM5 set | 14 of 20 |
| largest magnitude code | 12 |

These come from `records/trim_report.md`, which reads the 20 fixed-seed samples of the CI run
(extracted).

![Offset before and after trim](trim_offset.png)

The histogram is drawn by the trim step of `make plots` from the table that `make trim_report`
wrote from the same 20 samples of the CI run at e15830b.

## Behavioural model

`model/shim_rail.va` is compiled by OpenVAF (`make model` writes `build/model/shim_rail.osdi`),
and ngspice loads it with `osdi`. The differential IF current is

    i = eta tanh((V(LOP) - V(LON)) / vlo) (g1 v + g3 v^3) + ios,   v = V(RFP) - V(RFN)

and half of it flows into each output with opposite signs. Each output is loaded by rl and cl to
vcm, and each RF pin returns to vb through 10 kOhm. The model bounds its own time step to 2 ps
(parameter maxstep), because a longer step cuts the commutation edge short. Without that bound,
the model's two-tone at a 20 ps step read an IIP3 14 dB low.

The model bench (`benches/model_bench.tcl`, a signoff command bench) fits the parameters at each
corner from block runs and writes them as a model card in its run folder. These are the values
of the CI run.

| Parameter | Meaning | tt | slow | fast |
|---|---|---|---|---|
| g1 (mS) | transconductance of the on pair at 920 MHz | 1.393 | 1.602 | 1.250 |
| g3 (mA/V^3) | cubic, output stage included | -5.92 | -7.22 | -8.23 |
| eta | commutation efficiency | 0.994 | 0.982 | 0.998 |
| vlo (mV) | LO voltage of the tanh, a quarter of VDD | 300 | 270 | 330 |
| rl (kOhm) | load of each output | 7.03 | 5.21 | 8.72 |
| cl (fF) | macro's own capacitance at each output | 462 | 435 | 490 |
| vcm (V) | IF common mode of the operating point | 0.649 | 0.475 | 0.833 |
| vb (V) | RF input bias | 0.442 | 0.523 | 0.376 |

The model reads 0.10 to 0.23 dB below the transistors' gain. Its IF common mode is that of the
held operating point, 15 to 21 mV below the running transistors' (for example 0.649 V against
0.664 V at tt).

The model leaves out several things that you should expect of the macro. It has no supply
current, no noise, no LO pin load, no LO path delay and no trim, and IREF and the TRIM pins have
no effect on it. Its IF phase therefore reads about 23 degrees below the transistors' at tt and
42 degrees below at slow (the model card of `make twotone` through the conv deck, against conv,
extracted). ios is the nominal offset, so the model does not show the untrimmed offset
spread. Its RF input is 10 kOhm with no reactance, while the transistors present a capacitive
input. Its outputs return to vcm through rl, about 7 kOhm, where the macro's common-mode loop
holds them about eight times stiffer (a 50 kOhm load to VSS on each output
moves the model's common mode by 79 mV and the transistors' by 10 mV at tt, schematic), so a DC load on the outputs moves the model's common mode
further than the macro's.

## Layout

gm_core and if_load are drawn by `layout/core.tcl` from the kit's device generators. Each passes
DRC with zero errors and LVS in its own sign-off configuration (`signoff/gm_core.toml` and
`signoff/if_load.toml`, SIGNOFF PASS in the CI run). lo_buffer, bias_mirror and trim_dac are not
drawn.

| Cell | Area (um2) |
|---|---|
| gm_core | 1259.4 |
| if_load | 3017.4 |

![gm_core layout](gm_core.png)

![if_load layout](if_load.png)

## Verification

Four planted faults are caught in the CI run: LO phases swapped at the buffer (function_tt,
150 deg), an MB1 drain strap on IFN (LVS of gm_core), pair B drawn and netlisted with 6 fingers
instead of 12 (model_gain, 1.18 to 1.32 dB), and a trim trial judged against the code-0 reading
(the trim procedure's tests). The crossings (`records/crossings.md`) and the two-tones
(`records/twotone.md`) are recorded outside CI.
