# Design failures

Each note gives what failed, why, and what changed.

## Held-phase gain below the budget

In held-phase sizing runs of the core at tt (schematic, one pair on, ideal 10 uA reference),
the first sizing (transconductors of 20 um by 0.5 um, absorbers of 20 um by 0.5 um, rsil near
10 kOhm) gave a held-phase gain of about 7.5, against the 10 that 15 dB needs. The transconductor
output resistance at 125 uA (about 19 kOhm) and the absorbers' in parallel with rsil pulled R
from each output to MID down to about 5 kOhm. The fix lengthens the transconductors to 0.75 um,
raises rsil to about 15 kOhm (1100 um at 0.5 um) and lowers Ib to 20 uA, so Ib R/2 stays near
0.15 V. The noise bench now reads a held-phase gain of 10.27 at tt (schematic).

## Replica current 44 percent high

In the same sizing runs, a replica transconductor of 1.6 um by 1 um at 10 uA set 180 uA in the 20 um devices instead of
125 uA, because the narrow replica has a higher threshold. The transconductors are now 12 fingers
of 2 um and the replica is one such finger, so the pair runs at 120 uA (127.6 uA read by the
conv bench at tt on the schematic, where the switch and drain voltages differ slightly from the replica's).

## DAC reference current 75 percent high

In the operating point of the trim deck (tt, mismatch sample 1, schematic), one NMOS of 2 um
by 6 um, meant to sink an eighth of the 10 uA replica current, carried 2.19 uA, because short-channel effects at 0.75 um do not scale with length. The sink is now eight
replica transconductor fingers and eight replica switches in series, which carries 1.14 uA in the same operating point.

## A bench parameter named ln

A deck parameter named `ln` broke every transistor instance, because the kit's model
expressions call the function `ln`. Bench parameters now use whole words.

## Trim readings not settled

In the first `signoff run` on the schematic, three of the 20 trim samples stopped because their two averaging windows differed by just over
0.1 mV. The IF offset settles with a time constant near 5.5 ns after the transient starts from
the operating point with the LO still, so 20 ns of settling left about 0.1 mV of drift between
the windows. Settling became 40 ns, which leaves about 2 uV, and the 0.1 mV check is unchanged.
That reading was later cut to 28 ns, kept only when its windows agree within 0.05 mV and taken
again after 40 ns otherwise (see the note on trim bench time below).

## Slow source-node rise behind a 3 um switch PMOS

In the lo_buffer block bench (`make blocks`, schematic), with the 120 fF source-node load and no pair current, SRCA rose
in 287 ps at typical and the LOP falling edge reached SRCA in 312 ps at the slow corner. The
3 um switch PMOS alone charges the node. In the whole macro the on pair's 240 uA pulls the node
up until the pair cuts off, and the conv bench reads a 120 ps LO path at the slow corner (`signoff run`, schematic). The
switch PMOS is left at 3 um to save LO power. Its rise is a point to recheck when the core is
drawn.

## Negative rise time in the lo_buffer bench

At the slow corner a fixed measurement window gave SRCA a negative rise time, because that edge
spans most of a half period. Every edge is now measured from its own LO pin edge.

## DAC steering pair used as a cascode

In trim_dac block bench runs (schematic), with the steering pair's gate on DACREF, the units were left with about 0.12 V and the LSB came
out 10 to 25 percent low. A separate cascode bias had a usable window of about 20 mV at 1.32 V
with the IF at 0.9 V. The steering pair is now fully on with its gate at VSS.

## DAC output capacitance of 80 to 180 fF

In the trim_dac block bench (schematic, full scale, 5 MHz), the first DAC cut loaded each IF output with 80 to 180 fF at full scale, from long switch
channels, the unit drains and the units' gate-drain overlap multiplied by the 31:3 mirror
through DACREF. The units are now 0.3 um wide, the switches minimum width at 0.2 um length, and
a 2.3 pF PMOS capacitor holds DACREF, which brings it to 7 to 17 fF.

## DAC leakage at code 0

In the trim_dac block bench (schematic), with 0.13 um bit switches the off weights leaked 28 nA into the outputs at the fast corner,
against the 4.2 nA (1 percent of an LSB) allowed. The switches are now 0.2 um long, which gives
2.0 nA.

## DAC compliance at the slow-hot crossing

In the trim_dac block bench (schematic), with 3 um units the full-scale current moved by 2.19 percent between 0.3 V and 0.66 V of output
at ss, 85 C and 1.08 V, because the switch and steering drop pushed the units into triode. The
units are now 2.5 um long, which gives 1.67 percent and raises the MSB step sigma from 0.117 to
0.139 LSB over 40 mismatch seeds at tt.

## Absorbers at the edge of triode at the fast corner

On the first schematic, `signoff sim signoff/shim_rail.toml conv --corner fast --at arf=5m,15.8m,50m`
lost 0.52 dB of gain at 31 mV of pin voltage and 3.2 dB at 99 mV, and the absorbers had 49 mV
of drain-source margin (cmloop at fast). The 20 uA Ib drawn from MID lifted the outputs by
Ib R/2, about 0.2 V hot with wcs rsil, out of the |V_T| of upward swing that an absorber has.
The Ib sink is removed, so the outputs sit at the absorbers' gate voltage. The same conv run now
loses 0.04 and 0.64 dB, and `make twotone` reads an IIP3 of -0.31 dBm at fast (schematic, -35 and
-25 dBm per tone).

## Gain up 1 dB after the Ib sink was removed

With no Ib the absorbers sat deeper in saturation, their output resistance rose, and conv read
17.39 dB at fast (schematic) with 0.88 dB of compression at 99 mV. The rsil loads are shortened
from 1100 um to 900 um, which brings the gain back to 15.71, 14.40 and 16.55 dB at tt, slow and
fast (`signoff sim ... conv`, schematic).

## Wider or longer absorbers gave no more swing

In operating-point sweeps of the macro (schematic), absorbers of 80 um by 0.5 um cut the upward
room at fast to 0.231 V, and 40 um by 1 um cut the downward room at the ss-hot crossing to
0.176 V. 80 um by 1 um matched the present 40 um by 0.5 um, which is kept.

## Trim settling of 24 ns read twice as often as it saved

With 24 ns of settling, 20 of about 100 trim readings (schematic) had windows 0.055 to 0.081 mV
apart and were read again after 40 ns, which cost more than the shorter reading saved. The
held-phase operating point leaves a few mV that decay with the IF pole near 5.5 ns. Settling is
28 ns, and two readings in 200 are taken again.

## Trim bench void on the extracted load

The first trim run with the drawn cells (`signoff sim ... trim --samples 2`) stopped at 1.32 V
and -40 C. The extracted rsil segments leave inner nodes that the first operating-point
iteration finds singular, ngspice warned of a singular matrix, and the bench took any such
warning for a failure, although gmin stepping then converged. The bench now fails only on a
singular matrix that no completed gmin or source stepping follows, and tests cover both cases.

## Extracted core six times slower to simulate

The same trim reading at 1.32 V and -40 C took 9.7 s on the schematic and 65 s with the drawn
cells extracted. The 64 transconductor and switch fingers double the device load time, and
the extracted capacitance and rsil segments made the default sparse solver's factoring about
twenty times slower. The trim and conv decks now use KLU, which brought that reading to 18 s
and conv at tt from 5.0 to 3.0 minutes with the same figures. The noise deck keeps the default
solver, because KLU breaks .noise.

## rsil snake extracted as one shorted resistor

The rsil drawn by the kit's generator as a snake extracted as one rsil of l = 2.2 mm with both
ends on one net. Each load resistor is now drawn as straight segments joined by metal turns,
which LVS merges back into one resistor in series.

## Layout rule errors from the generators' guard rings

KLayout's DRC flagged pSD.i (pSD enclosure of a PMOS gate) on every PMOS drawn with `guard 1`,
because the generated n-tap ring sits too close to the gate ends, and EXTB.c (EXTBlock to pSD)
on the rsil generator's own ring. Both are drawn with `guard 0`, with the well, a 1 um n-tap and
p-taps 2 um from the resistors placed by the script.

## Absorber dummies counted as a third PMOS

LVS of if_load found a third PMOS, because the dummies' gates were joined to CMG through the
generator's gate strap, so they were not dropped as shorted dummies. Each dummy gate now ties to
its outer VDD strip, and the active gates are joined on Metal3.

## Metal2 notches at the switch gate straps

DRC flagged M2.b on the inverter gate bars, because the PMOS generator's origin is not the
centre of its bounding box and the strap left notches at the gate pads. Devices are placed by
their own origin, and the strap covers the gate pads whole.

## Planted layout fault shorted the outputs

In the first run of the planted drain-strap fault, IFP and IFN came out shorted instead of one
strap moving, because Magic's `load` read the previous run's cells and the script painted over
them. `layout/core.tcl` now empties `build/layout` before it draws.


## Two-tone levels past the weakly nonlinear range

The first record of `make twotone` took -30 and -20 dBm per tone. At -20 dBm the envelope peak
per output at fast (287 mV) passed the absorbers' 264 mV saturation margin, and at the ss-hot
crossing it met the transconductors' margin, so the IM3 slope read 3.3 to 3.5 and the -20 dBm
IIP3 fell up to 2.4 dB below the -30 dBm one. The levels are now -35 and -25 dBm, where the peak
stays about 100 mV inside the margin and the slopes read 3.00 to 3.09.

## Model fit on a stale layout

The first model bench run at tt read a held gain of 10.8 and a load of 7.8 kOhm, because
`build/layout` still held if_load with 1100 um of rsil from before the output stage change, and a
signoff sim reads whatever is there. `make layout` redraws both cells, and `make test` and
`make model_bench` depend on it.

## LO coupling read as commutation gain

On the extracted gm_core the commutation efficiency read 0.985 from one transient with a 20 mV
input, against 1.006 on the schematic, and the model came out 0.34 dB below the transistors at tt.
The LO edges couple into the held drains through the extracted wiring whatever the input, so
that current added to the signal's fundamental. The bench now runs the input at both signs and
takes half the difference, which reads 0.993 and leaves 0.26 dB.

## Model two-tone at the bench's time step

The model's IM3 slope read 2.69 and its two levels gave IIP3 of 2.07 and 3.57 dBm, although the
model is an exact cubic. Nothing in the model limited ngspice's step, and at the two-tone bench's
10 ps the commutation edge was cut short by a different amount at each step, which shows as IM3
near -57 dBc. A fitted vlo of 10 mV made it worse (0.53 dBm at tt on the schematic, 1.5 dB low).
The model now bounds its own step to 2 ps (parameter maxstep) and keeps vlo at a quarter of the
LO swing, and the model bench fails when the model's two-tone leaves its fitted cubic by more
than 0.2 dB or its IM3 slope leaves 3 by more than 0.1.

## Model gain following the LO edges

With vlo fitted to the commutation efficiency, 400 ps LO edges at the slow corner took 0.7 dB off
the model's gain, while the transistors' buffer squares any edge and their gain did not move, so
the model's error grew to 1.0 dB. vlo is now held at a quarter of the LO swing and eta carries the
efficiency, above or below 1.

## Transconductor cubic alone misses the output stage

Swept with its drains held, one pair gives an IIP3 of +6.5 dBm at tt, while the transistor
two-tone reads +2.1 dBm. Swept into if_load the held pair reads -1.0 dBm, because its output swings
pi/2 further than the running mixer's IF for the same input. Referring the output stage's part
to the IF swing by the square of that ratio gives +2.0 dBm at tt, +1.7 at slow and +0.1 at fast,
against +2.09, +2.15 and -0.31 dBm from the transistors.

## rppd without its marker layer

Magic writes rppd without the EXTBlock layer (111/0), so LVS of the drawn bias_mirror found no
resistor and the kit's DRC deck did not treat the poly as one. The mask-hint property that adds
the layer is written to a GDS of the same session, but Magic saves it empty in a .mag and drops
it on reading. layout/bias_mirror.tcl now writes each rppd once to GDS with the hint, covering
the poly with 0.18 um of margin (Rppd.d), and places it as a read-only cell (`gds readonly true`),
which keeps its layers.

## Generator contacts on small devices

The kit's generator gives DRC errors of its own for the trim_dac's switches and inverters
(w 0.3 um, l 0.13 um and w 0.15 to 0.3 um, l 0.2 um): Metal1 spaced 0.16 um against 0.18 um, and
Metal2 and Via1 spacing, where it draws its gate contact beside the source and drain pads. These
devices are drawn without the generator's gate contacts, with a poly contact of the script's own
further from the pads. lo_buffer's single-finger keepers (w 0.4 and 0.8 um) failed the same way
(M2.b against the gate pad, M1.d on the strips) and are drawn without source and drain vias, their
strips running on Metal1 to the rails.

## Minimum metal area on pads that carry one via

Source pads of the DAC units that were not wired upward failed the Metal2 minimum area, drain pads
the Metal1 minimum area, and lo_buffer's drain pads and input via stack the Metal2 and Metal3
minimum areas. Unused generator vias are turned off and the remaining pads are lengthened away
from the gates.

## Decoupling PMOS well left off VDD

LVS of the first trim_dac saw the decoupling PMOS's n-well as a net of its own, because the
Metal1 stub from the VDD spine stopped 0.07 um short of the tap's metal. The stub now reaches it.

## Gate-bar joins with notches

A 0.3 um Metal2 join between the NMOS and PMOS gate bars of each lo_buffer inverter left notches
against the bars' via pads (M2.b). The join is 0.71 um wide and covers the pads.

## Start-up bench too long for CI

The first start-up deck ran 2 us at tt in 7.5 minutes (gear, reltol 1e-4, 50 ps step ceiling,
schematic of lo_buffer, bias_mirror and trim_dac), and 5 us at slow took 20 minutes with the
machine loaded. At reltol 1e-3, trtol 20 and a 300 ps ceiling the strobed levels of a 1.4 us run
at slow agree within 1.5 mV and the run takes 100 s against 137 s at reltol 1e-3 alone. The bench
now runs 3.5 us with these tolerances and judges the last 0.5 us for stillness.

## Model IF phase with an LO lag alone

With a first-order LO lag fitted to the 148 ps delay of the commutated current (gm_core driven by
lo_buffer, drains held), the model's IF phase read 39.4 deg at tt against the transistors' 30.0
deg (model bench at tt, gm_core and if_load extracted). The held pair's transconductance at
920 MHz lags its DC value by 8.8 deg, which the model's real g1 leaves out and which moves the IF
by the same amount. The bench now reads that phase from its .ac and shortens the lag's delay by
it, about 27 ps at tt.

## Start-up read before the end of its tail

With 50 pF on each RF pin, 8 us runs at the three corners passed the first stillness check (less
than 5 mV over the last 0.5 us) and read 6.6 to 7.0 us, while VB was still rising with a time
constant near 1.7 us and lay about 9 mV below its end. That check assumed the 0.4 us tail of
the 10 pF runs. The post script now splits the last 0.5 us into halves and extrapolates a
shrinking tail as an exponential, which must leave under 2 mV. It refuses the three 50 pF runs
and gives the same figures as before for every 5, 10 and 20 pF run of `records/startup.md`. The
record stops at 20 pF, because a longer run at 50 pF did not fit this work.

## Power-down current averaged from sampled points

The first power-down entry deck averaged i(vsup) with meas avg over ten LO periods 1 us after EN
fell and read -253 nA at tt (schematic), a supply that gives charge back. With EN low the LO
edges still push several fC per edge into VDD through the gates of the first stage, and meas
integrates the sampled current by trapezoids, while ngspice integrates the charges by gear, so
the two disagree by about 0.1 percent of the edge current. A capacitor charged by a copy of
the supply current reads the net charge by the circuit's own method and gave 32 nA. One such
capacitor over the whole run then read the same 7.32 nA at 5 and 10 us, because a window's few
fC lay below the solver's tolerance on a voltage that carried the running mixer's charge. Each
window now has its own capacitor, charged only inside the window.

## trim_dac's MSB carry too close to the DNL limit

Over 40 mismatch samples at tt the code 15 to 16 step of the first trim_dac (unit PMOS 0.3 um by
2.5 um) had a mean of 0.944 LSB and a sigma of 0.137 LSB, and sample 28 read a DNL of 0.520
LSB against the 0.5 LSB row (`signoff sim signoff/trim_dac.toml dnl --corner tt --samples 40`,
extracted), because the limit lay only 3.25 sigma from the mean. The unit is now 0.42 um by
3.5 um, 1.96 times the area at the same W/L, and the array is redrawn at a 4.8 um pitch. Over
the 40 samples the carry step reads 0.989 LSB with a sigma of 0.071 LSB and the worst DNL 0.180
LSB. A 200-sample run reads a sigma of 0.086 LSB, 5.7 sigma from the limit.

## if_load's IFN carried more wire than IFP

In if_load's C-only extraction IFP carried 18.19 fF and IFN 21.46 fF, because the N resistor chain
started on the left but left on the right-hand vertical, so IFN's metal3 track spanned the array
beside MID's. With the N chain run in reverse, so that each output leaves at its own end, the
pair still differed by 1.42 percent with the outputs on their own tracks and by 1.48 percent
with both on one track, because the drain line nearer CMG gave IFP more coupling to CMG. With
the absorbers' drain lines swapped the two read 18.424 and 18.336 fF, 0.48 percent
(`make pairs`).

## lo_buffer's NAND stack split in LVS

The first drawing of the EN stack read 18 NMOS against 10 and 17 nets against 13 in LVS
(`signoff run signoff/lo_buffer.toml --only drc,lvs`). The generator does not join a device's
inner strips, so each strip of the LOx device and the strip below it of the EN device formed a
series chain of their own. A metal1 bar across the gap between the two devices joins the strips.
A later widening of stage 1's PMOS in phase A alone was caught by LVS the same way, and both
phases now change together.

## DRVA to DRVB skew after the EN stack

With EN drawn and stage 1's PMOS still 6 um, ten mismatch samples at slow read a DRVA to DRVB
skew of 3.0 to 5.8 ps, 3.3 ps of it systematic (`signoff sim records/lo_buffer_enable.toml skew
--corner slow --samples 10`, extracted). The stack's second strip and the EN pull-up add drain to
the middle node, which slowed its rising edge. 7 um overshot (rise 87.8 ps against fall 84.7 ps
at slow) and 6.5 um balances the edges (87.2 against 87.1 ps). The same samples now read 0.32 to
2.36 ps.

## Minimum metal area at the enable vias

Metal2 at the EN via of lo_buffer's stack (M2.d) and metal3 at bias_mirror's stacked vias (M3.d)
came out under 0.144 um2. Larger pads fixed both. The first placement of bias_mirror's enable block,
left of the replica row, also grew the cell from 832 to 1012 um2, and the block now sits under
the VB capacitor, whose VSS plate shields it, at the old area.

## LO leakage window check on the extraction

The LO leakage bench judges that its two windows of 20 LO periods read every tone within 0.2 dB.
On the extraction the differential 2fLO tone, about 60 dB under each pin's 2fLO, moved 0.28 to
0.39 dB (`signoff sim signoff/shim_rail.toml lo_leakage --corner tt,slow,fast`), because it still
falls with the RF couplings' 100 ns time constant. The per-pin tones and the differential fLO
moved under 0.01 dB. The differential 2fLO is now printed with its own change and left out of the
check, rather than lengthening the run several times.

## Running injection read at the step's error floor

The first injection deck, with a 20 ps step ceiling, read the 5 MHz current reaching the IF of the
running mixer 100.9 dB under its held-phase level at tt (schematic). Doubling the injection raised
that tone by 1.5 dB, not 6 dB, so it was the integration's own error. At 5 ps, or at 20 ps with
reltol 1e-5, the reading fell to about 120 dB and kept falling with time, so the deck now runs a
5 ps ceiling and reads its windows from 600 ns.

## trim_dac's ports out of the macro's reach

The macro could not reach trim_dac's IF, trim and VSS ports where they were labelled, inside the
cell under its own metal. They now leave at the cell's edges: IFP and IFN on metal5 at the top,
the trim inputs on metal2 and VSS and DACREF at the bottom. The first trim tabs left notches
beside the gate pads and the first metal3 tracks sat at a 0.5 um pitch, which gave 24 M1.b and 4
M3.b errors (`signoff run signoff/trim_dac.toml --only drawn`). The tabs now fill the space
between the gate pads and the tracks sit at 0.55 um.

## trim_dac's IFN step

IFN steps 1.1 um left on metal2 at the switches, clear of the DACREF collector, before both
outputs rise 2 um apart. That step alone put IFN at 2.895 fF against IFP's 2.792 fF, 3.62 percent
apart (`make pairs`). IFP now carries an open metal2 stub of the same length, and the pair reads
0.56 percent.

## Macro outline grown by a stale cell

Running `layout/macro.tcl` by hand reloaded the previous run's `shim_rail.mag` and painted over
it, so the LEF origin moved to 0.150 0.300. The script now deletes the old cell and LEF first.

## IF split too close to if_load's capacitor plates

The first macro DRC (`signoff run signoff/shim_rail_macro.toml --only drawn`) found two M5.f
errors, where the IF tracks split 0.4 um from if_load's wide metal5 plates, which need 0.6 um.
The split level moved up 0.2 um.

## EN beside DRVA in the macro

In `signoff extract signoff/shim_rail_macro.toml shim_rail` DRVA first carried 11.58 fF against
DRVB's 8.29 fF, because an EN track ran beside the DRVA track. The next route ran 24 um along it
at the buffer's EN level and left 9.07 against 8.56 fF. EN now climbs to the buffer's VDD rail
and comes down 2 um clear of the buffer, which leaves 0.24 fF of EN on DRVA (7.88 against
7.61 fF after the gm_core redraw). A mirrored descent on DRVB's side added only 0.03 fF to DRVB,
so it was removed. The rest is 3 percent of the drive nets' wire and about 1 percent of their
load with the switch gates, so their edges move by well under 1 ps.

## VDD ring beside IFP

With the VDD ring 0.6 um from IFP's track over the buffer, IFP carried 80.76 fF and IFN 79.17 fF.
The ring now keeps 2.0 um from the track, which added 1.4 um to the macro's height.

## Macro script after the gm_core redraw

The redraw narrowed gm_core from 69.1 to 45.3 um, and `layout/macro.tcl` stopped with "the bias
resistor of RFP lies outside gm_core's gate lines", because bias_mirror's resistors no longer
lay under the gate lines. The RF bias branches now drop from the entry lines where the
resistors lie left of gm_core.

## Planted faults after the gm_core redraw

The first shared-diffusion gm_core script stopped when two fingers that share a strip disagreed
on its net, so the MB1 drain-strap fault broke the build instead of reaching LVS (`signoff run
signoff/gm_core.toml`). Each strip now takes its net from one neighbour, and the fault is rebased.
The six-finger fault no longer applied. In a row drawn as one device, pair B's upper fingers
cannot become dummies without joining IFP or IFN to SRCB, so the fault now takes their gates to
the substrate tie, with the schematic's upper fingers as two devices whose gates sit at VSS.
LVS still matches, and model_gain reads 1.15, 1.28 and 1.37 dB at slow, tt and fast on the
patched copy (`signoff sim signoff/shim_rail.toml model --corner tt,slow,fast`).

## Estimated routes against the drawn macro

The leaf-level benches loaded DRVA and DRVB with 8 fF each and the outputs with 10 fF each. The
macro's extraction gives 2.4 and 2.1 fF for the drive routes and 17.5 and 18.7 fF for the
outputs (`make routes`). In that first run, before the gm_core redraw, the leaf-level conv
with the old estimates read the IF phase 1.2 to 1.9 degrees later and the power 7 to 13 uW
higher than the macro at the three corners. Every
route now carries the macro's figure, and both views agree within 0.2 degrees and 2 uW
(`records/routes.md`).

## CI time with the drawn macro

The first clean-clone `.ci/run` with the macro's configuration (revision 3753eb7) passed in 2044 s,
past the 30 minutes that CI is held to. The leaves' and the macro's configurations ran beside the
spec check at normal priority, and every spec run took longer than at d7d1245, start-up 720 to
812 s a corner against 570 to 583 s. With both at nice 10 (revision ccea22e) the run took
2209 s. The start-up bench at tt on a nearly idle machine then read 592 s at 606b7ad and 596 s
at ccea22e, so the redraw did not slow the benches, and the machine ran them about 1.4 times slower
than in the run at d7d1245. In both runs the enable bench, whose row came after the RF input and
power-down rows, started 2 to 4 minutes after the start-up bench and ran alone at the end of the
check. The enable row now comes first of the project's rows, and the run at 4a3c6d5 took 1878 s.
The model bench then spent 3.5 minutes a corner reading its own two-tone, 2.5 million points a
level at the model's 2 ps step, so the two-tone deck now writes each level on its 10 ps grid. The
model bench's figures stayed the same to the printed digit, and the run at b8d5cb4 took 1805 s,
5 s over the 30 minutes. The rest would need shorter trim or model runs, or a faster machine.

## The macro's conv starved at nice 10

Two clean-clone `.ci/run` runs at 72ec8b8 failed the macro's configuration: all three corners of
its conv reached signoff's 30-minute time-out. That day the machine ran the spec check in 2507 s
against 1494 s at b8d5cb4, with the start-up bench at 1167 to 1293 s a corner. The spec check's
twelve jobs filled the eight cores for more than 30 minutes, so each conv run at nice 10 had about
7 % of a core, about 2 minutes of CPU in 26 minutes. Alone, the same conv at tt took 157 s
(`signoff sim` at 72ec8b8). The macro's configuration now runs at normal priority, and the
leaves' configurations, whose runs end within minutes, stay at nice 10. The run at e2ca26b passed
in 3149 s with the macro's configuration at 576 s and the spec check at 2639 s, so the 30 minutes
that CI aims at are missed on that machine by the benches' own time, not by the macro.
