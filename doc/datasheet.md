# shim-rail datasheet

shim-rail is a 1.2 V double-balanced downconversion mixer for the 915 MHz receive path of a low-IF
sensor radio, delivered as a hard macro in IHP SG13G2. You feed it RF at 920 MHz and a
rail-to-rail LO at 915 MHz, and it gives a differential IF at 5 MHz with 14.6 to 16.7 dB of
conversion gain for 0.64 mW at typical. It is one cell of 122.88 um by 90.12 um with its pins on
the boundary and a LEF abstract. Four matched NMOS transconductors take the RF input,
and each pair is switched on and off at its source node by an inverter that the LO drives, so
every switch sits at a rail and its noise reaches both outputs equally. A sign-plus-5-bit current
DAC trims the IF offset in production.

Every figure below names its view and its run. "Extracted" means that all five leaf cells
(lo_buffer, gm_core, if_load, bias_mirror and trim_dac) are simulated from their C-only
extraction, with a load on each route between them set to the drawn macro's extraction, "macro
extracted" that the whole drawn macro is simulated from its own C-only extraction with its routes,
"schematic" that every block is simulated from its schematic, and "model" that the figure comes
from the Verilog-A model. Unless a row says otherwise, the run is the clean-clone `.ci/run` at
revision b8d5cb4, which calls `signoff run signoff/shim_rail.toml` and
`signoff run signoff/shim_rail_macro.toml`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| RFP, RFN | input | RF, biased inside at VB through 10 kOhm rppd resistors |
| LOP, LON | input | complementary rail-to-rail LO squares |
| IFP, IFN | output | differential IF |
| IREF | input | 10 uA reference current flowing into the pin |
| EN | input | enable, static CMOS level, 1 runs the mixer and 0 powers it down |
| TRIM5 | input | trim sign, static CMOS level, 1 raises V(IFP) - V(IFN) |
| TRIM4..TRIM0 | input | trim magnitude, binary, TRIM4 is the MSB |

## Driving and loading

Couple RFP and RFN to your driver through 10 pF each. The pins sit at VB (0.38 to 0.52 V over the
corners), so a DC-coupled driver would move the bias of the transconductors. The RF input is a
high impedance, not 100 Ohm, so gain and input power in this datasheet refer to the differential
pin voltage (input power is that voltage's fundamental into a nominal 100 Ohm). At 920 MHz,
10 pF is 17 Ohm in series with the input below, which costs under 0.1 dB.

| Corner | Parallel resistance (kOhm) | Parallel capacitance (fF) | S11 against 100 Ohm (dB) |
|---|---|---|---|
| tt | 20.4 | 104.9 | -0.08 |
| slow | 18.2 | 105.1 | -0.09 |
| fast | 22.7 | 106.1 | -0.08 |

These come from the rfin bench (an .ac between the pins with the LO held in one phase, extracted).
The on pair and the off pair both load the pins in either phase, so the held phase stands for the
running mixer.

Drive LOP and LON with complementary squares from VSS to VDD. The specified edges are 40 ps
through 50 Ohm, and the internal buffer squares slower edges. At tt, with trim code 0 on three
mismatch samples (`make lo_tolerance`, `records/lo_tolerance.md`, extracted), the LO tolerates:

| LO | Gain change (dB) | IF phase (deg) | Offset change (mV) |
|---|---|---|---|
| nominal, 50 % duty, 40 ps edges | 0 | 32.5 to 32.8 | 0 |
| 45 % duty | -0.11 | 32.5 to 32.8 | -1.21 to 0.69 |
| 55 % duty | -0.11 | 32.5 to 32.8 | -0.69 to 1.21 |
| 200 ps edges | 0.01 | 45.5 to 45.8 | -0.07 to -0.02 |
| 50 ps skew, LON late | -0.07 | 31.8 to 32.1 | 0.05 to 0.16 |

Sink 10 uA into IREF. A transmission gate joins the pin to the bias diode while EN is high, so
the pin sits above VB: 0.455, 0.695 and 0.382 V at tt, slow and fast (gm bench of
`signoff/bias_mirror.toml`, extracted). A PMOS mirror from VDD that feeds the pin keeps about
0.39 V across itself at the slow corner. Each output is specified with 0.3 pF to ground. The IF pole with that load
is 29.1 MHz at tt, 40.9 MHz at slow and 22.7 MHz at fast (cmloop, extracted). The outputs sit at the common mode set by the absorbers, which
follows VDD less a PMOS source-gate voltage.

| Corner | IF common mode (V) | View and run |
|---|---|---|
| tt | 0.660 | conv, extracted, and the macro's conv, macro extracted |
| slow | 0.491 | conv, extracted, and the macro's conv, macro extracted |
| fast | 0.844 | conv, extracted, and the macro's conv, macro extracted |
| crossings | 0.53 to 0.62 | `make crossings`, every leaf extracted, at revision 1495c90 |

Neither a plain NMOS nor a plain PMOS input pair can be DC-coupled over that range, so you should
AC-couple the next stage or use a PMOS input whose source-gate voltage stays under about 0.35 V
at the fast corner.

## Start-up

The RF pins take their bias from the IREF diode node through the 10 kOhm rppd resistors, so the
coupling capacitors are charged by the 10 uA reference alone, and DACREF's 2.3 pF decoupling by
the DAC reference of 1.25 uA. The start-up bench ramps VDD from 0 V in 1 us with EN tied to VDD
and the LO running at a swing that follows the supply, feeds IREF from a source that cannot rise above VDD, couples
each pin through 10 pF to a quiet 50 Ohm driver and sets no initial condition. It reads the IF
common mode, VB and DACREF once per LO period and gives the time from the start of the ramp until
all three stay within 10 mV of their final values.

| Corner | Start-up (us) | Limit (us) | View |
|---|---|---|---|
| tt | 2.73 | 20 | extracted |
| slow | 2.88 | 20 | extracted |
| fast | 2.60 | 20 | extracted |

The time grows with the coupling, because the reference charges it (`make startup_record`,
`records/startup.md`, extracted):

| Coupling per pin | tt (us) | slow (us) | fast (us) |
|---|---|---|---|
| 5 pF | 2.26 | 2.36 | 2.15 |
| 10 pF | 2.73 | 2.88 | 2.60 |
| 20 pF | 4.01 | 4.27 | 3.85 |

DACREF settles last at every coupling. With the enable gate between the IREF pin and VB, and the
DAC's larger units on DACREF, each start-up takes 0.35 to 0.55 us longer than the record made
before EN (revision 8302109), VB and DACREF alike.

With the 10 nF that the first datasheet recommended, the reference alone must charge 20 nF to
about 0.45 V, which takes about 0.9 ms by that charge alone, so keep the coupling near 10 pF.
Wait at least 10 us with 10 pF before the first trim reading, counted
from the moment that VDD and IREF are both valid and EN is high, and scale the wait with the table
above for a larger coupling.

The noise figure in the table below comes from a bench that couples the pins through 10 nF and
holds the switches in one phase, where the pins must see about 50 Ohm at the 5 MHz IF, as the
running mixer's pins see 50 Ohm at the LO frequency plus and minus the IF, where the commutation
moves the baseband gate noise. With the recommended 10 pF, the held bench reads higher, because
it then counts the 5 MHz noise of the two rppd bias resistors behind 3.2 kOhm of coupling
reactance (`make noise_record`, `records/noise.md`, extracted):

| Corner | Held phase, 10 pF (nV/rtHz) | Held phase, 10 nF (nV/rtHz) | rppd share at 10 pF | 10 pF without rppd (nV/rtHz) |
|---|---|---|---|---|
| tt | 15.12 | 12.59 | 30.7 % | 12.58 |
| slow | 12.92 | 10.37 | 35.7 % | 10.36 |
| fast | 17.10 | 14.70 | 26.2 % | 14.69 |

The running mixer never sees that noise. It multiplies the gate voltage by a square wave with no
DC term, so a 5 MHz current injected differentially at the pins through 10 pF reaches the IF
99.1, 97.6 and 98.8 dB below its held-phase level at tt, slow and fast (same record). The same run on
the schematic reads more than 150 dB, so the residue comes from the drawn layout. The 10 nF figure
is therefore the one that stands for the recommended coupling.

## LO leakage

The LO reaches the RF pins through the gates of the transconductors. With RF quiet, each pin
coupled through 10 pF to 50 Ohm and the LO at 915 MHz, the lo_leakage bench reads these tones at
the driver side of each coupling (extracted):

| Corner | fLO per pin (dBm) | fLO differential into 100 Ohm (dBm) | 2fLO per pin (dBm) | 2fLO differential (dBm) |
|---|---|---|---|---|
| tt | -75.7 | -72.8 | -51.8 | -113.0 |
| slow | -76.8 | -74.2 | -51.0 | -113.5 |
| fast | -74.7 | -71.8 | -57.0 | -112.4 |

The 2fLO tone is almost all common mode, from the two source nodes switching at twice the LO
frequency. Its differential part still falls by about 0.3 dB between the bench's two windows,
with the couplings' 100 ns time constant, so read it as an upper bound. The project holds each
pin's tones to 1000 uV peak at fLO and 3162 uV at 2fLO (-50 and -40 dBm into 50 Ohm), which leave
7 dB of LNA reverse isolation against receiver spurious limits of -57 dBm below 1 GHz and -47 dBm
above. Budget your LO radiation through the LNA's reverse isolation from these levels.

## Power-down

Drive EN low to power the macro down. You can leave the LO and IREF running. EN low makes both
first stages of the LO buffer force DRVA and DRVB low, so both switch inverters hold their source
nodes at VDD and every transconductor is cut off at its source. In the bias block it opens the
IREF pin from the bias diode and pulls VB to VSS, which also turns the DAC reference off. Nothing
then switches inside the macro, and the current is leakage and the slow charging of the outputs.

While EN is low, the IREF pin draws only leakage, so your reference source rests at its
compliance (the pin rises to VDD with a mirror from VDD). VB sits 1 to 18 uV above VSS 1 us
after EN falls (`signoff sim records/bias_mirror_enable.toml off --corner tt,slow,fast`, bias_mirror
extracted), and the RF pins follow it through the 10 kOhm bias resistors. The outputs rise
towards VDD through the absorbers, so a DC-coupled next stage sees them leave their range.

The power-down bench enters the state from the running mixer (CI run). EN falls after 20 ns with the LO
at 915 MHz and IREF fed by a source that cannot lift its pin above VDD, whose current is counted in
the supply, and the RF pins coupled through 10 pF. The current is the supply's net charge over
ten LO periods 1 us after EN falls.

| Corner | Supply current 1 us after EN falls (nA) | Limit (nA) | IF level then (V) | Running current before (uA) |
|---|---|---|---|---|
| tt | 38.6 | 1000 | 1.037 | 533.5 |
| slow | 29.6 | 1000 | 0.791 | 470.4 |
| fast | 149.6 | 1000 | 1.280 | 596.1 |

The current keeps falling as the outputs charge (`make power_down_record`,
`records/power_down.md`, extracted at revision 1495c90, before the gm_core redraw). The LO runs to 10 us in that record and is held with LOP low
in its runs to 100 us, because a running LO costs about ten minutes of simulation per 10 us. The
marks that both runs read agree within 3 nA at tt and slow and within 13 nA at fast.

| After EN falls (us) | tt (nA) | slow (nA) | fast (nA) |
|---|---|---|---|
| 1, LO running | 37.5 | 28.8 | 148.4 |
| 10, LO running | 5.7 | 4.3 | 110.8 |
| 10, LO held | 4.8 | 2.5 | 104.2 |
| 100, LO held | 2.0 | 0.3 | 104.1 |

At the fast corner the current settles near 104 nA, leakage at 85 C.
After 100 us the outputs sit at 1.18, 0.91 and 1.32 V.

Raise EN to run the mixer again. The reference then charges VB and the RF couplings as it does
at power-up. The enable bench starts from the EN-low operating point with the LO and IREF running,
raises EN after 20 ns and reads the IF common mode, VB and DACREF as the start-up bench does. The
enable time runs from EN rising until all three stay within 10 mV of their final values.

| Corner | Enable time (us), CI run | Limit (us) |
|---|---|---|
| tt | 2.37 | 5 |
| slow | 2.41 | 5 |
| fast | 2.34 | 5 |

DACREF settles last, because its decoupling, about 2.8 pF with the DAC's unit gates, is charged
by the DAC reference of 1.25 uA.
Wait as long after EN rises as after power-up before a trim reading.

With EN high the macro draws about 0.4 mW whenever the LO runs, even with IREF off, so use EN,
not IREF, to power it down. The noref bench reads that state with IREF turned off and the LO
running (`signoff sim records/application.toml noref --corner tt,slow,fast` at revision d7d1245,
extracted).

| Corner | Power, IREF off and LO running (uW) | IF level (V) |
|---|---|---|
| tt | 435 | 1.05 |
| slow | 352 | 0.89 |
| fast | 532 | 1.18 |

## Performance

Corners are tt (1.2 V, 27 C), slow (ss MOS, bcs passives, 1.08 V, -40 C) and fast (ff MOS, wcs
passives, 1.32 V, 85 C). The passives are set against the transistors at each extreme, because
rsil rises by 3100 ppm/K.

| Row | Limit | tt | slow | fast | View |
|---|---|---|---|---|---|
| IF phase against RF times LO (deg) | at most 90 | 27.5 | 47.0 | 16.6 | extracted |
| conversion gain at 5 MHz (dB) | at least 12 | 15.86 | 14.57 | 16.66 | extracted |
| conversion gain at 5 MHz (dB), the project's row | at least 12 | 15.85 | 14.56 | 16.65 | macro extracted |
| supply power, LO buffer and IREF included (mW) | at most 0.85 at tt | 0.636 | 0.505 | 0.776 | extracted |
| input-referred noise at 5 MHz, estimate (nV/rtHz) | at most 25, stretch 15 | 12.59 | 10.37 | 14.70 | extracted |
| common-mode loop phase margin (deg) | at least 60 | 100.4 | 96.9 | 101.7 | extracted |
| start-up from a 1 us supply ramp, 10 pF coupling (us) | at most 20 | 2.73 | 2.88 | 2.60 | extracted |
| trimmed offset, worst of 20 samples (mV) | at most 3 | 1.34 | | | extracted |
| held offset over supply and temperature, worst of 20 (mV) | at most 15 | 4.01 | | | extracted |
| IIP3 (dBm) | at least -4, stretch +2 | 1.90 | 1.66 | -0.07 | model, fitted to extracted |
| model gain against transistors (dB) | at most 0.5 | 0.110 | 0.256 | 0.002 | model and extracted |
| RF input capacitance at 920 MHz (fF), the project's row | at most 200 | 104.9 | 105.1 | 106.1 | extracted |
| power-down current 1 us after EN falls (nA), the project's row | at most 1000 | 38.6 | 29.6 | 149.6 | extracted |
| enable time from EN rising (us), the project's row | at most 5 | 2.37 | 2.41 | 2.34 | extracted |
| LO leakage at fLO per pin, peak (uV), the project's row | at most 1000 | 52.2 | 45.7 | 58.2 | extracted |
| LO leakage at 2fLO per pin, peak (uV), the project's row | at most 3162 | 817 | 895 | 446 | extracted |

The noise figure is an estimate from .noise with the switches held in one LO phase and the
voltage density scaled by pi/2, because ngspice has no periodic noise analysis. Every row is met
at every corner. The IIP3 stretch row of +2 dBm is missed at every corner, by 0.10 dB at tt and 2.07 dB
at fast. The noise stretch row of 15 nV/rtHz is met at the three corners (14.70 nV/rtHz at fast)
but was missed at the ss, wcs, 85 C crossing (15.35 nV/rtHz, `make crossings` at revision
1495c90, every leaf extracted). The power row judges tt only. The fast corner reads 0.776 mW,
against 0.865 mW before gm_core's source buses were shortened (CI run at d7d1245).

![Conversion gain and IF phase against RF frequency](conversion.png)

The conversion gain falls from 15.9 dB at 5 MHz IF to 9.1 dB at 55 MHz at tt (`make plots`, every
leaf extracted, at revision 8c13cc2, `records/sweeps.md`). The sweeps predate the gm_core redraw,
which moved the IF phase at 5 MHz 4.6 to 8.0 degrees earlier and left the gain within 0.07 dB.

![Noise density against IF frequency](noise.png)

Below about 2 MHz the input-referred noise rises, to 43.9 nV/rtHz at 100 kHz at tt (`make plots`,
every leaf extracted, at revision 8c13cc2, held-phase estimate), before the gm_core redraw, which
left the noise at 5 MHz unchanged to 0.01 nV/rtHz.

## Linearity

The input 1 dB compression point comes from a sweep of conv's RF amplitude (`make compression`,
`records/compression.md`, extracted). A radio team sizes its blocker budget from it.

| Corner | Small-signal gain (dB) | Input 1 dB compression (dBm) |
|---|---|---|
| tt | 15.87 | -9.3 |
| slow | 14.50 | -9.9 |
| fast | 16.70 | -12.1 |

The transistors' own IIP3 is recorded outside CI by `make twotone` (`records/twotone.md`,
schematic), with tones at 920.0 and 920.4 MHz at -35 and -25 dBm per tone. The model is held to
it. The output stage, not the transconductor, sets most of the distortion: one transconductor
with its drains held reads +6.5 dBm at tt, while the whole macro reads +2.1 dBm.

| Corner | Transistor IIP3 (dBm) | IM3 slope | Model IIP3 (dBm) | Difference (dB) |
|---|---|---|---|---|
| tt | 2.09 | 3.00 | 1.95 | -0.14 |
| slow | 2.15 | 3.02 to 3.06 | 1.71 | -0.44 |
| fast | -0.31 | 3.06 to 3.09 | -0.02 | 0.29 |

Both columns of that table are on the schematic, the model column at revision e15830b before
the model had its LO lag. The recorded IIP3 holds from -35 to -25 dBm per tone, where the IM3
slope reads 3.00 to 3.09. Above it the IM3 slope steepens. At the fast corner, tones of -20 and -15 dBm read IIP3 of -1.76
and -3.45 dBm with an IM3 slope of 3.45 (`make twotone_range`, `records/twotone_range.md`,
schematic). Use the IIP3 for levels up to about -25 dBm per tone and the compression point above
that.

## Offset trim

The trim procedure `trim/trim.tcl` reads the DC IF offset with the RF inputs quiet and the LO
running, picks the sign, sets the magnitude from TRIM4 down and writes the 6-bit code. It judges
each trial by its signed change, so a reversed sign or bit stops it with an error.

| Figure | Value |
|---|---|
| untrimmed offset mean, 20 samples (mV) | -1.42 |
| untrimmed offset sigma (mV) | 8.15 |
| worst untrimmed offset (mV) | -20.13 |
| worst trimmed offset (mV) | 1.34 |
| worst held offset, 1.08 to 1.32 V and -40 to 85 C (mV) | 4.01 |
| codes with TRIM5 set | 10 of 20 |
| largest magnitude code | 7 |

These come from `records/trim_report.md`, which reads the 20 fixed-seed samples of the CI run
(extracted).

![Offset before and after trim](trim_offset.png)

The histogram is drawn by the trim step of `make plots` from the table that `make trim_report`
wrote from the 20 samples of the same CI run, every leaf extracted. The extraction gives each
device finger a mismatch draw of its own in the order of the extracted devices, so a redrawn leaf
draws other samples. The CI run at d7d1245, before the gm_core redraw, read an untrimmed sigma of
13.41 mV and this one 8.15 mV. Both stay under the 15 mV that the trim range and the held offset
were sized for.

Trim with your own RF driver connected and quiet. LO feedthrough at the gates mixes to DC through
each die's mismatch, and how much of it reaches the IF depends on the impedance behind the
coupling. A code trimmed into 50 Ohm reads -9.8 to -13.0 mV behind 1 kOhm and -16.6 to -23.3 mV
behind 10 kOhm on three samples, while a code trimmed behind its own driver reads 1.3 mV at worst
(`make trim_driver`, `records/trim_driver.md`, extracted). The trim bench couples the pins through
10 nF, which at the LO frequency differs from the recommended 10 pF by 17 Ohm of reactance.

| Trimmed with | Read with 50 Ohm (mV) | 200 Ohm (mV) | 1 kOhm (mV) | 10 kOhm (mV) |
|---|---|---|---|---|
| 50 Ohm | -0.29 to 1.26 | -1.88 to -0.57 | -13.04 to -9.76 | -23.32 to -16.63 |
| 200 Ohm | 0.40 to 2.80 | -0.94 to 1.20 | -13.04 to -9.50 | -23.32 to -16.63 |
| 1 kOhm | 9.17 to 15.68 | 7.83 to 13.84 | -1.02 to 1.32 | -9.29 to -7.91 |

## Behavioural model

`model/shim_rail.va` is compiled by OpenVAF (`make model` writes `build/model/shim_rail.osdi`),
and ngspice loads it with `osdi`. The differential IF current is

    i = eta tanh(v_lag / vlo) (g1 v + g3 v^3) + ios,   v = V(RFP) - V(RFN)
    tau dv_lag/dt + v_lag = V(LOP) - V(LON)

and half of it flows into each output with opposite signs. Each output is loaded by rl and cl to
vcm, and each RF pin returns to vb through 10 kOhm. The first-order lag tau stands for the LO
path from the pins to the commutation, and the model bounds its own time step to 2 ps (parameter
maxstep), because a longer step cuts the commutation edge short.

The model bench (`benches/model_bench.tcl`, a signoff command bench) fits the parameters at each
corner from block runs and writes them as a model card in its run folder. tau is fitted to the
delay of the commutated current in a transient of gm_core driven by lo_buffer, less the phase of
the pair's transconductance at 920 MHz, which the real g1 leaves out. These are the values of
the CI run.

| Parameter | Meaning | tt | slow | fast |
|---|---|---|---|---|
| g1 (mS) | transconductance of the on pair at 920 MHz | 1.393 | 1.602 | 1.250 |
| g3 (mA/V^3) | cubic, output stage included | -5.95 | -7.23 | -8.35 |
| eta | commutation efficiency over the lagged tanh's share | 1.029 | 1.079 | 1.023 |
| vlo (mV) | LO voltage of the tanh, a quarter of VDD | 300 | 270 | 330 |
| tau (ps) | LO lag | 176 | 312 | 131 |
| rl (kOhm) | load of each output | 7.03 | 5.21 | 8.72 |
| cl (fF) | macro's own capacitance at each output | 449 | 422 | 476 |
| vcm (V) | IF common mode of the operating point | 0.649 | 0.475 | 0.833 |
| vb (V) | RF input bias | 0.442 | 0.523 | 0.376 |

| Figure | tt | slow | fast |
|---|---|---|---|
| delay of the commutated current behind the LO pins (ps) | 145.7 | 196.5 | 122.6 |
| phase of the pair's transconductance at 920 MHz (deg) | -8.78 | -7.88 | -9.85 |
| delay that the lag is fitted to (ps) | 119.1 | 172.5 | 92.7 |
| model IF phase (deg) | 29.98 | 50.19 | 18.71 |
| transistors' IF phase (deg) | 27.53 | 46.95 | 16.60 |
| model gain against the transistors (dB) | -0.110 | -0.256 | -0.002 |

The bench stops when the model's IF phase reads 90 degrees or more, the wrong sign. The tests
model-fit-7.1 to 7.3 feed that stop a synthetic conversion run with its IF inverted.

The model leaves out several things that you should expect of the macro. It has no supply
current, no noise, no LO pin load, no trim and no power-down, and IREF, EN and the TRIM pins have no
effect on it.
ios is the nominal offset, so the model does not show the untrimmed offset spread. Its RF input
is 10 kOhm with no reactance, while the transistors present the capacitive input above. Its
outputs return to vcm through rl, about 7 kOhm, where the macro's common-mode loop holds them
about eight times stiffer (a 50 kOhm load to VSS on each output moves the model's common mode by
79 mV and the transistors' by 10 mV at tt, schematic), so a DC load on the outputs moves the
model's common mode further than the macro's. The model does not start up: its outputs sit at
vcm from the first time point.

## Layout

Every leaf is drawn from the kit's device generators by a short Magic script (`layout/core.tcl`
for gm_core and if_load, `layout/lo_buffer.tcl`, `layout/bias_mirror.tcl` and
`layout/trim_dac.tcl`). Each passes DRC with zero errors and LVS in its own sign-off
configuration, which also holds one row on that block alone (SIGNOFF PASS in the CI run).

| Cell | Area (um2) | Row | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| lo_buffer | 203.4 | delay from the LOP pin to DRVA on the slower edge, into gm_core's switch gates (ps) | at most 120 | 58.1 | 87.2 | 43.7 |
| gm_core | 826.3 | held-phase gm of one on transconductor, drains at the IF common mode (mS) | at least 1.0 | 1.379 | 1.590 | 1.232 |
| if_load | 2986.7 | resistance from each output to MID with the output conductances (kOhm) | at least 5.0 | 7.11 | 5.28 | 8.79 |
| bias_mirror | 832.0 | current of one on transconductor against 12 x IREF, drains held | 0.9 to 1.2 | 1.032 | 0.980 | 1.091 |
| trim_dac | 1923.3 | worst DNL of 40 mismatch samples (LSB) | at most 0.5 | 0.180 | | |

trim_dac's configuration also holds the MSB carry (code 15 to 16) over the same 40 samples: its
mean reads 0.989 LSB (at least 0.95) and its sigma 0.071 LSB (at most 0.1), so the DNL limit
lies 6.9 sigma from the mean. Every differential pair of every leaf carries the same extracted
wire within 2 percent, 1.78 percent at worst (`make pairs`, `records/pairs.md`).

lo_buffer's two chains are mirror images about the axis between the phases, with the keepers on
the axis and one EN line across both, so DRVA and DRVB leave with equal wire. gm_core draws each
row of 24 transconductor fingers as one device whose neighbours share their sources and drains,
so each source bus carries 20.8 fF of wire, against 37 fF when every finger stood alone, and its
junctions 40 percent less. That saved 58 uW at tt (0.708 against 0.650 mW, conv at revision
4b8666e with the routes still at their first estimates), with gain, noise and 20 trim samples
held. `make switch_load` prints the capacitance that the LO switches on SRCA, SRCB, DRVA and
DRVB, net by net, with its power. bias_mirror's replica finger has the
transconductor finger's width, length and orientation, beside the series stack of the DAC
reference sink, and its enable gates sit under the VB capacitor. trim_dac's 34 unit PMOS sit in one common-centroid array with a ring of dummies,
each bit's units in pairs about the centre, and the switches, inverters and the decoupling PMOS
outside the array. Its outputs leave at the top edge and its inputs, VSS and DACREF at the
bottom, where the macro joins them.

![lo_buffer layout](lo_buffer.png)

![gm_core layout](gm_core.png)

![if_load layout](if_load.png)

![bias_mirror layout](bias_mirror.png)

![trim_dac layout](trim_dac.png)

### Macro

The macro is one cell, shim_rail, 122.88 um wide and 90.12 um high (11,074 um2), drawn by
`layout/macro.tcl` from the five leaves. You place it from its LEF abstract, which `make layout`
writes to `build/layout/shim_rail.lef` with the pins below and every other shape as an
obstruction. Each pin reaches 0.4 um into the cell from its edge, and positions are from the
lower left corner.

| Pin | Layer | Edge | Position (um) |
|---|---|---|---|
| VDD | Metal4 | bottom | x 61.14 to 61.74 |
| VSS | Metal5 | bottom | x 63.44 to 64.44 |
| RFP | Metal4 | left | y 58.10 to 58.40 |
| RFN | Metal4 | left | y 56.90 to 57.20 |
| LOP | Metal4 | top | x 32.60 to 32.90 |
| LON | Metal4 | top | x 51.60 to 51.90 |
| IFP | Metal4 | bottom | x 81.70 to 82.10 |
| IFN | Metal4 | bottom | x 118.08 to 118.48 |
| IREF | Metal4 | left | y 18.14 to 18.44 |
| EN | Metal4 | left | y 15.17 to 15.47 |
| TRIM5 to TRIM0 | Metal2 | bottom | x 35.50 to 41.20, 0.2 um wide at a 1.1 um pitch, TRIM5 leftmost |

VSS runs as the outer ring and VDD as the inner ring on Metal5, 1.2 um wide with 0.6 um between
them. The VDD pin is a Metal4 stub under the VSS ring, so strap VDD to it from below Metal5.
RFP and RFN enter side by side at the left edge, LOP and LON enter at the top on either side of
the LO buffer, and IFP and IFN leave at the bottom under if_load's two ends.

![shim_rail layout](shim_rail.png)

`signoff/shim_rail_macro.toml` signs the macro off on its full extraction, routes included:
zero DRC errors, an LVS match against `circuits/shim_rail.spice` and the leaves' schematics,
signoff's lef check, and the project's gain row from `benches/macro_conv.sp`, conv on the pins
alone. The leaf-level figures are the spec check's conv in the same CI run.

| Corner | Gain, macro (dB) | Gain, leaves (dB) | IF phase, macro (deg) | IF phase, leaves (deg) | Power, macro (mW) | Power, leaves (mW) | IF common mode, macro (V) |
|---|---|---|---|---|---|---|---|
| tt | 15.85 | 15.86 | 27.4 | 27.5 | 0.638 | 0.636 | 0.660 |
| slow | 14.56 | 14.57 | 47.1 | 47.0 | 0.506 | 0.505 | 0.491 |
| fast | 16.65 | 16.66 | 16.4 | 16.6 | 0.777 | 0.776 | 0.844 |

The leaf-level benches load each route between the leaves with the capacitance that the macro's
extraction gives it, less the leaves' own (`make routes`, `records/routes.md`): 2.4 and 2.1 fF on
DRVA and DRVB, 17.5 and 18.7 fF on IFP and IFN, 6.2 and 6.1 fF on RFP and RFN, and 6.1 fF on
DACREF. The routes of LOP, LON, EN, IREF and MID carry no estimate. The LO pins are driven
through 50 Ohm, EN and IREF are static, and MID's 1.5 fF is 5 percent of its net. DRVA and DRVB
run as mirror images on one track over gm_core, because the switch inverters sit at its two ends.
DRVA carries 0.24 fF of EN coupling that DRVB lacks, about 1 percent of each drive net's load
with the switch gates, and IFN 1.2 fF more than IFP, 1.9 percent of their wire.

## Verification

Five planted faults are caught in the CI run: LO phases swapped at the buffer (function_tt,
152.5 deg), phase B's EN devices in lo_buffer tied high, so EN stops phase A only
(power_down_current, 175 to 405 uA), MB1's drain strips on IFN (LVS of gm_core), pair B's upper
fingers with their gates on VSS in both views, which leaves it 6 working fingers instead of 12
(model_gain, 1.15 to 1.37 dB), and a trim trial judged against the code-0 reading (the trim
procedure's tests). The crossings (`records/crossings.md`)
and the two-tones (`records/twotone.md`) are recorded outside CI, with the views they name.
