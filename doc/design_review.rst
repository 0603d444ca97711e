Design review
=============

The plan was reviewed before design work by reading and hand calculation only. Each finding
below gives the failing case, its severity, the fix that the design carries and the test or run
that covers it. A finding whose part is not built yet says so and names the reason. The second
table holds the cases of a later review of the plan.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A trim that stops when the MSB trial overshoots refuses every die under about 28 mV,
       a reversed lower bit passes, magnitude 31 carries into TRIM5, and nan or inf pass the
       number check.
     - blocking
     - Every trial is judged by its signed change from the kept code (opposing the code-0
       offset, 0.5 to 1.5 times the bit weight, LSB from the MSB step). Non-finite readings
       stop the search. Magnitude 31 without a crossing is reported out of range.
     - ``tests/trim.test`` (run by ``make unit`` in CI): curves in both polarities with known
       best codes, +120 mV out of range with no write of code 32, a reversed sign, bits 0, 1
       and 3 reversed, and "", nan, inf, -inf, "1,5" and "abc" at each of the six readings.
   * - R2
     - The absorber gates sat on MID inside ``if_load``, so no bench could open the
       common-mode loop.
     - blocking
     - ``if_load`` has a CMG port. ``shim_rail_core`` brings MID and CMG out, and
       ``shim_rail`` joins them.
     - ``cmloop`` bench at every corner in ``signoff run``. It prints the loop gain at 10 kHz
       and 1 MHz, the crossover and ``phase_margin_deg``, and prints no margin when the loop
       gain at 1 MHz is under 10 dB.
   * - R3
     - Output capacitors to VSS within the IF-pole budget give under 50 degrees of
       common-mode margin.
     - major
     - A 0.29 pF cap_cmim across each load resistor.
     - ``cmloop`` at every corner in ``signoff run``, on the extracted ``if_load`` and
       ``gm_core``, with ``if_pole_mhz`` printed beside the margin, and at the three crossings
       in ``make crossings`` (``records/crossings.md``).
   * - R4
     - With small coupling capacitors the held-phase noise counts rppd noise and a coupling
       loss that the running mixer never sees.
     - major
     - The noise bench couples through 10 nF and refers the density to the differential pin
       voltage.
     - ``noise`` at every corner. ``make noise_coupling`` runs it at tt with 10 nF and 100 nF,
       and both read 12.73 nV/rtHz (schematic, before the output stage lost its Ib). The noise
       bench prints the rppd and rsil entries of the device noise list (``rppd_in_nv``,
       ``rsil_in_nv``) at every corner, and fails when either group is missing or silent
       (``tests/wave.test``).
   * - R5
     - At 25 mV untrimmed sigma the held offset reaches the 15 mV row.
     - major
     - Transconductors of 18 um2 and absorbers of 20 um2. The README gives the untrimmed sigma
       of the last ``signoff run`` over the 20 samples, on the extracted core.
     - ``trim`` bench, 20 fixed-seed samples at tt in ``signoff run``. It prints each
       sample's untrimmed, trimmed and held offsets.
   * - R6
     - The model's cubic fitted output clipping, and R_L left out the device output
       resistance.
     - major
     - The fit sweeps one pair with its drains held by DC sources over 0.3 V, and R_L comes
       from an .ac of ``if_load`` driven by that pair. The output stage's own cubic comes from a
       separate 30 mV sweep into ``if_load`` (see L2).
     - ``model`` bench in ``signoff run`` at every corner: model_gain 0.157, 0.226 and
       0.104 dB at tt, slow and fast (extracted, CI run at e15830b). The held cubic moved by at
       most 0.2 dB of IIP3 between fits over 30 mV and 300 mV (model review, schematic).
   * - R7
     - Pairing slow transistors with wcs resistors cancelled the rsil spread.
     - major
     - The slow corner takes bcs passives and the fast corner wcs passives (the limits file's
       corners).
     - ``conv`` and ``cmloop`` at every corner in ``signoff run``. ``cmloop`` prints the
       absorbers' drain-source margin (``absorber_margin_p_mv``, ``absorber_margin_n_mv``) and
       upward swing at every corner, from nets. ``make crossings`` runs the shortest benches at
       the three crossings (``records/crossings.md``).
   * - R8
     - A four-stage LO chain reaches about 350 ps at the slow corner and leaves the phase row
       little margin.
     - major
     - Two inverters per phase before the switch inverter.
     - ``conv`` prints ``lo_delay_ps`` beside ``if_phase_deg`` at every corner.
   * - R9
     - A replica switch scaled with the replica transconductor runs at half the real switch's
       current density.
     - minor
     - The replica switch (0.2 um at 10 uA) runs at the real switch's 50 uA/um.
     - ``make probe`` prints ``id_on_ua``, the on transconductor's drain current, on the
       schematic at one corner (123.5, 117.1 and 130.8 uA at tt, slow and fast, with ``CORNER`` set). It left conv
       because the extraction renames the device (L1).
   * - R10
     - The trim bench would cost 14 to 17 minutes on 8 cores.
     - minor
     - One ngspice process per sample driven by the trim procedure. Each reading averages two
       windows of 9 LO periods after 28 ns of settling and is taken again after 40 ns when the
       windows differ by more than 0.05 mV. Trap integration and the KLU solver (L4).
     - ``make test`` prints each configuration's wall time in the CI log.
   * - R11
     - The IF common mode was quoted as 0.6 V at every corner.
     - minor
     - The port table gives a range.
     - ``conv`` prints ``if_cm_v`` at every corner.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A model that returns its load resistors to ground sets no output common mode, so a
       DC-coupled IF stage with NMOS inputs is biased by the transistors but cut off by the
       model. The differential rows still pass.
     - major
     - The model must return R_L to a common-mode voltage taken from the block operating
       point at the same corner, and the model bench must compare that common mode with the
       transistors' ``if_cm_v``.
     - The ``model`` bench prints ``if_cm_v`` (the model's) beside ``transistor_if_cm_v`` at
       every corner: 0.649 against 0.664, 0.475 against 0.496 and 0.833 against 0.848 V at tt,
       slow and fast (CI run at e15830b). The difference is printed, not judged (see M4).

Cases of the review of the layout, model and datasheet plan
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - ``conv`` read ``id_on_ua`` from a device inside ``gm_core``. The extraction renames
       and splits that device, so the run would be void at every corner.
     - blocking
     - Decks that CI runs read nets only. The device probe moved to ``benches/probe.sp``,
       which ``make probe`` runs on the schematic through ``records/probe.toml``, outside CI.
     - ``tests/benches.test`` fails when a bench of ``signoff/shim_rail.toml`` reads a device
       vector inside the macro. ``conv`` runs on the extracted ``gm_core`` and ``if_load`` in
       ``signoff run`` at every corner.
   * - L2
     - At the fast corner the absorbers kept only tens of mV of upward swing, because Ib R/2
       lifted the outputs toward their triode edge. conv lost 0.52 dB at 31 mV of pin voltage
       and 3.2 dB at 99 mV there, and a transconductor-only model would have hidden it.
     - major
     - The Ib sink is removed, so the outputs sit at the absorbers' gate voltage, and rsil is
       shortened to 900 um to keep the gain. This changes the architecture, and its review
       follows in the next table.
     - ``make twotone`` (``records/twotone.md``, schematic, -35 and -25 dBm per tone): IIP3
       +2.09, +2.15 and -0.31 dBm at tt, slow and fast, IM3 slope 3.00 to 3.09. conv
       compression with the RF raised 10 dB at fast: 0.04 dB (``signoff sim ... conv --corner
       fast --at arf=5m,15.8m,50m``, schematic). ``cmloop`` prints the absorbers' margin at every corner. The model's
       cubic includes the output stage, and its IIP3 lies within 1 dB of the transistors at
       every corner in ``records/twotone.md`` (+1.95, +1.71 and -0.02 dBm against +2.09,
       +2.15 and -0.31 dBm, schematic).
   * - L3
     - A model-figure fault in the bias replica moves the model and the transistors together
       and is not caught.
     - major
     - The fault goes where the fit and the mixer differ (fewer fingers in the pair that the fit
       does not sweep, in schematic and layout alike).
     - ``tests/faults/pair_b_six_fingers.patch`` takes the gates of pair B's upper fingers to
       VSS in gm_core's layout and schematic alike, which leaves MB1 and MB2 6 working fingers of
       12, and the ``[[fault]]`` fails spec:model_gain at 1.15 to 1.37 dB against the clean
       0.002 to 0.26 dB (CI run at b8d5cb4). The fit's commutation efficiency is taken against
       the plateaus of both phases, so pair B's weakness does not enter the model.
   * - L4
     - With the core extracted, a trim sample grows to about 8 minutes and CI passes
       30 minutes.
     - major
     - The trim reading settles for 28 ns instead of 40 ns, with a retake when its windows
       differ by more than 0.05 mV, under trap integration, and the trim and conv decks use the
       KLU solver. The 20 samples and the 0.1 mV settling check are unchanged.
     - The CI log gives each configuration's wall time (``make test``). A clean-clone
       ``.ci/run`` with the extracted core took 787 s on 8 cores, of which the shim_rail spec
       check took 642 s, while a three-core two-tone run shared the machine. One trim sample
       takes about 3 minutes there, and 23 of its 200 readings were taken again after 40 ns.
   * - L5
     - The model's RF pins float at DC.
     - minor
     - Each RF pin returns to an internal V_B through 10 kOhm.
     - The ``model`` bench runs the model's operating point and its two-tone with a check that
       fails on any stepping or transient fallback message, at every corner in ``signoff run``.
   * - L6
     - The block benches named the kit by a machine path and loaded the LO buffer with a
       copied 4 um switch.
     - minor
     - ``benches/lo_buffer.sp`` and ``benches/trim_dac.sp`` take their models and corner from
       signoff. The LO buffer drives the real ``gm_core``, biased by ``bias_mirror``, with its
       outputs on ``if_load``, and the DAC drives the real ``if_load`` and core drains.
     - ``make blocks`` at one corner and ``make crossings`` at the three crossings, through
       ``records/crossings.toml`` (``records/crossings.md``).

Review of the output stage without Ib
-------------------------------------

The fix for L2 changes the architecture. The Ib sink from MID is removed, so no DC current
flows in the load resistors and the outputs sit at the absorbers' gate voltage, and rsil is
shortened from 1100 um to 900 um. One reviewer who had no part in the change worked cases
through it by hand and with schematic runs of its own (operating points, a DAC step deck, cmloop
and noise at the crossings, conv at slow and at the ff-cold crossing, short two-tones at the
crossings, and supply ramps with the LO running and stopped). The 20-sample trim bench, the
extraction and the model were not part of that review.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At -20 dBm per tone the two-tone's envelope peak per output (287 mV at fast) passes the
       absorbers' saturation margin (264 mV) by 23 mV, at the ff-hot crossing by 2 mV, and at
       the ss-hot crossing it meets the transconductors' margin (253 mV). The IM3 slope reads
       3.3 to 3.5 there, and the -20 dBm IIP3 falls 1.4 to 2.4 dB below the -30 dBm one. The
       IIP3 still meets -4 dBm by 2.2 dB.
     - major
     - The two-tone levels are -35 and -25 dBm per tone, where the envelope peak at fast stays
       about 100 mV inside the absorbers' margin and the IM3 slope is that of the weakly
       nonlinear range. The hot-corner gain is not lowered.
     - ``make twotone`` (``records/twotone.md``) at tt, slow and fast reads IM3 slopes of 3.00
       to 3.09 at the new levels. ``cmloop`` prints the absorbers' margin at every corner (264 mV
       at fast on the extraction), and ``make crossings`` at the crossings. The
       reviewer's short two-tones at -20 dBm read -1.35, +1.53 and -1.09 dBm at the ss-hot,
       ff-cold and ff-hot crossings (schematic).
   * - C2
     - The results, the IF common-mode range and the bias mirror's MID port still described the
       circuit with Ib. The trim procedure's nominal LSB is 3.5 mV while the DAC now gives
       2.71 mV at tt.
     - minor
     - The README gives the figures of the drawn and extracted core, and ``bias_mirror`` has no
       MID port. The nominal LSB stays 3.5 mV, because the MSB step lies within 0.55 to 1.00 of
       16 nominal LSB at every corner and crossing, inside the 0.5 to 1.5 window.
     - ``signoff run`` in CI for the figures. The reviewer's DAC step deck for the MSB window
       (schematic), and ``make crossings`` (``dac_msb_step_lsb``, ``dac_lsb_mv``).
   * - C3
     - The IF common mode follows VDD less the absorbers' V_SG, 0.49 V at slow to 0.84 V at
       fast, so neither a plain NMOS nor a plain PMOS input pair can be DC-coupled over the
       whole range.
     - minor
     - The README's port table gives the range and asks for AC coupling, or a PMOS input with
       V_SG under about 0.35 V at fast.
     - ``conv`` prints ``if_cm_v`` at every corner, and ``make crossings`` at the crossings.

The reviewer also worked cases that did not fail. Start-up from a supply ramp with the LO running
or stopped in either phase settles at the same common mode as the operating point at slow, fast
and the ss-hot crossing. The common-mode loop has 27 to 28 dB of low-frequency gain and 97 to 99
degrees of margin at the crossings. With the mismatch and trim currents feeding the same two
nodes, the held offset keeps its drift near 22 percent of the untrimmed offset (hand
calculation).

Review of the model and its fit
-------------------------------

One reviewer who had no part in the model, its fit or its bench worked cases through them, with
runs of its own on the schematic and the extraction. The review found no blocking fault at the
revision it judged. It confirmed the fit arithmetic by hand at tt, the referral of the output
stage's cubic, the removal of the LO coupling by the two input signs, the sign of the model's IF
and the catch of the pair B fault.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The model's IIP3 is right only at a step of 5 ps or less. At the two-tone bench's 10 ps
       it read -9.5 dBm at tt against +2.0 dBm fitted, and the bench hid this by forcing 2 ps.
     - major
     - The model bounds its own step (``$bound_step``, parameter ``maxstep`` of 2 ps), the bench
       runs the two-tone deck unchanged, and the bench fails when the model's two-tone leaves
       the fitted cubic by more than 0.2 dB or its IM3 slope leaves 3 by more than 0.1.
     - ``model`` bench in ``signoff run``: two-tone 1.92, 1.67 and -0.01 dBm against 1.96,
       1.70 and 0.05 dBm fitted, slope 3.00 at every corner (CI run at e15830b).
   * - M2
     - With vlo fitted to the commutation efficiency, 400 ps LO edges at slow took 0.7 dB off
       the model's gain while the transistors moved 0.001 dB, so model_gain read 1.0 dB.
     - major
     - vlo is held at a quarter of the LO swing, and eta carries the efficiency above or below 1.
     - ``tests/model_fit.test`` (model-fit-3.7 and 3.8). Not rerun with 400 ps edges after the
       fix. At a quarter of the swing tanh gives 99.9 percent of a square with 40 ps edges.
   * - M3
     - The model bench judges gain magnitude only, so a model with IFP and IFN swapped passes.
       The model has no LO path delay, and its IF phase reads 23 to 42 degrees below the
       transistors'.
     - major
     - A first-order lag on the LO drive inside the model (an internal node, no ``absdelay``),
       fitted at each corner to the delay of the commutated current in the bench's
       gm_core-and-lo_buffer transient, less the pair's transconductance phase at 920 MHz. The
       bench runs conv on the model and stops when the model's IF phase is 90 degrees or more.
     - ``model`` bench in ``signoff run`` prints ``model_if_phase_deg``,
       ``transistor_if_phase_deg`` and their difference at every corner (29.98, 50.19 and 18.71 deg against the transistors' 27.53, 46.95 and 16.60 deg at tt, slow and fast, CI run at b8d5cb4, extracted). The lag's
       arithmetic is in ``tests/model_fit.test`` (model-fit-6.1 to 6.7).
   * - M4
     - The model's outputs return to a fixed vcm through rl (about 7 kOhm), while the macro's
       loop holds its common mode about eight times stiffer. A 50 kOhm load to VSS moves the
       model 79 mV and the transistors 10 mV at tt. vcm ignores VDD.
     - major
     - None in this revision. The model follows the specification's form (R_L and C_L to V_CM),
       and the datasheet states the limit and asks for AC coupling.
     - The reviewer's operating points (schematic). Not judged in CI.
   * - M5
     - The committed two-tone record still showed the model at the old vlo floor, 1.56 dB
       below the transistors at tt.
     - minor
     - ``make twotone`` rerun, with the transistor and model steps in separate folders.
     - ``records/twotone.md``: model within 1 dB at every corner.
   * - M6
     - g1 was taken at DC while the pair converts at 920 MHz, 0.11 dB low at tt.
     - minor
     - The held-pair deck adds an .ac at 920 MHz and scales g1 and g3 by the ratio.
     - ``model`` bench prints ``rf_gm_ratio`` (1.012, 1.009 and 1.015, CI run at e15830b).
   * - M7
     - The model has no supply current, noise, LO pin load, trim or RF input reactance, and its
       offset is the nominal one.
     - minor
     - None. The datasheet lists what the model leaves out.
     - ``doc/datasheet.md``, section on the behavioural model.
   * - M8
     - The IF gain that refers the output stage's cubic had no known-answer test. Half of it
       would read +4.9 dBm at tt and pass every CI row.
     - minor
     - The arithmetic moved to ``model_fit::if_gain`` with known-answer tests.
     - ``tests/model_fit.test`` (model-fit-3.9 and 3.10).

Review of the whole-macro and I/Q plan
--------------------------------------

These findings concern the drawn macro and the I/Q mode. The drawn leaves and the assembled
macro are built, and the I/Q mode is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The new configurations take CI far past 30 minutes.
     - major
     - Each new configuration holds one short block bench. The start-up bench runs 3.5 us with
       loose tolerances. The drawn macro's row reads conv on the pins at three corners
       (``benches/macro_conv.sp``). Its configuration runs beside the spec check at normal
       priority and the leaves' at nice 10. The enable row comes first of the project's rows, so its runs start
       with the start-up bench's, and the two-tone deck writes its levels on a uniform grid. The
       I/Q configuration is not built yet.
     - The CI log gives each configuration's time (clean-clone ``.ci/run`` at e2ca26b: 3149 s on 8 cores, 22.5 minutes over 30 minutes on a day when the machine ran the start-up bench about 1.7 times slower than at 3753eb7, of which the shim_rail spec check took 2639 s and its four faults 485 s, with the leaves' configurations at 527 to 656 s beside it at nice 10 and the macro's at 576 s at normal priority). The 30-minute target is missed by that run.
   * - N2
     - Image rejection is only ever checked with a perfect LO2.
     - major
     - Not built yet. The I/Q mode does not exist in this revision.
     - None yet.
   * - N3
     - Mismatch is sampled only at tt, where the I/Q timing error is smallest.
     - major
     - Not built yet. The I/Q mode does not exist in this revision.
     - None yet.
   * - N4
     - One DAC reference cannot serve two trim DACs.
     - major
     - Not built yet. bias_mirror has no DACREFQ port in this revision.
     - None yet.
   * - N5
     - An initial condition does not hold the divider in operating-point benches.
     - major
     - Not built yet. The start-up bench already ramps the supply from 0 V with no initial
       condition or nodeset.
     - None yet for the divider.

Held-out review of the signed-off macro
---------------------------------------

The signed-off macro was run outside its own benches: power-up ramps, IREF and LO variations,
the RF input, single-tone compression, two-tones and 40 trim samples.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - With 10 nF on each RF pin a 1 us supply ramp leaves VB, DACREF and the IF common mode
       away from their values for 1.4 to 1.6 ms, because only the 10 uA reference charges the
       coupling through the 10 kOhm bias resistors. No bench showed start-up.
     - blocking
     - The datasheet recommends 10 pF of RF coupling, which costs under 0.1 dB at 920 MHz
       against the 0.1 pF input. The locked row startup holds the bench to 20 us.
     - ``startup`` bench at every corner in ``signoff run`` (2.73, 2.88 and 2.60 us at tt, slow and fast with 10 pF, CI run at b8d5cb4, extracted), and ``make startup_record``
       (``records/startup.md``, extracted, at c231227) against the coupling: 2.60 to 2.88 us with
       10 pF and 3.85 to 4.27 us with 20 pF.
   * - H2
     - A code trimmed into 50 Ohm leaves 10 to 30 mV behind a kilohm driver, because LO
       feedthrough at the gates mixes to DC through the mismatch.
     - major
     - The trim bench takes the driver's resistance as a parameter, and the datasheet tells you
       to trim with your own driver connected and quiet.
     - ``make trim_driver`` (``records/trim_driver.md``, extracted): on three samples a code
       trimmed with 50 Ohm reads -9.8 to -13.0 mV with 1 kOhm behind each pin, and a code
       trimmed with its own driver reads 1.3 mV at worst.
   * - H3
     - With IREF absent and the LO running the macro draws power and its outputs leave their
       range, and the datasheet gave no power-down state.
     - major
     - The macro has an EN pin (finding D3). The datasheet gives the EN-low state and the state
       without IREF, at the three corners.
     - ``power_down`` bench at every corner in ``signoff run`` (38.6, 29.6 and 149.6 nA 1 us
       after EN falls at tt, slow and fast, CI run at b8d5cb4, extracted), held by the project's
       row power_down_current. The ``noref`` bench through ``records/application.toml`` reads
       435, 352 and 532 uW with IREF off and the LO running (at d7d1245, extracted).
   * - H4
     - The RF input is about 20 kOhm in parallel with 0.1 pF, not 100 Ohm.
     - minor
     - The datasheet gives the input impedance at each corner, and says that gain and input
       power refer to the pin voltage.
     - ``rfin`` bench at every corner in ``signoff run`` (20.4, 18.2 and 22.7 kOhm in parallel with 104.9, 105.1 and 106.1 fF at tt, slow and fast, CI run at b8d5cb4, extracted), held by the project's row rf_input_capacitance.
   * - H5
     - The datasheet gives IIP3 but no compression point.
     - minor
     - The datasheet gives the input 1 dB compression point at each corner beside IIP3, and the
       level range of the recorded IIP3.
     - ``make compression`` (``records/compression.md``): -9.3, -9.9 and -12.1 dBm at tt, slow
       and fast, every leaf extracted. ``make twotone_range`` (``records/twotone_range.md``,
       schematic): at fast, -1.76 and -3.45 dBm of IIP3 at -20 and -15 dBm per tone, IM3 slope
       3.45.

Held-out review of the drawn leaves
-----------------------------------

The macro with all five leaves drawn was run outside its own benches: unseen mismatch samples,
crossings, each differential net's capacitance, power-down from a running mixer, noise with the
recommended coupling, LO leakage, and start-up with the LO or IREF arriving late.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - trim_dac's DNL row failed on an unseen sample (0.520 LSB at tt), because the MSB carry's
       sigma put the 0.5 LSB limit only about 3.3 sigma from its mean.
     - major
     - The unit PMOS is 0.42 um by 3.5 um, 1.96 times the area at the same W/L, redrawn in one
       common-centroid array with its dummy ring. dac_dnl is judged on 40 samples, and two rows
       hold the carry step's mean (at least 0.95 LSB) and sigma (at most 0.1 LSB).
     - ``signoff/trim_dac.toml`` in CI (worst DNL 0.180 LSB over 40 samples at tt, carry step mean 0.989 LSB and sigma 0.071 LSB, 6.9 sigma from the limit, CI run at b8d5cb4, extracted). A 200-sample run
       (``signoff sim signoff/trim_dac.toml dnl --corner tt --samples 200``, extracted) reads a
       sigma of 0.086 LSB, 5.7 sigma from the limit. The headroom at the fast corner's IF level:
       the LSB falls 2 percent only at 1.0 V, 0.16 V above it (the same bench at fast with
       ``--at vcm``).
   * - D2
     - if_load's IFN carried 16 percent more wire than IFP.
     - minor
     - The N chain leaves at the end that mirrors P, both outputs share one track, MID's track
       lies the same distance from both, and the absorbers' drain lines are swapped to balance
       the coupling to CMG.
     - ``make pairs`` (``records/pairs.md``): every differential pair of every leaf within 2
       percent, if_load's IFP and IFN 0.48 percent apart, the largest 1.72 percent (bias_mirror's
       RFP and RFN).
   * - D3
     - The power-down figure was the state after milliseconds, and the macro could be powered
       down only by stopping its LO.
     - blocking
     - An EN pin (E1). EN low forces both switch nodes to VDD through lo_buffer, opens the IREF
       pin and pulls VB to VSS.
     - ``power_down`` and ``enable`` benches at every corner in ``signoff run`` (38.6, 29.6 and 149.6 nA 1 us after EN falls, enable time 2.37, 2.41 and 2.34 us at tt, slow and fast, CI run at b8d5cb4, extracted),
       the planted fault ``phase_b_ungated``, and ``make power_down_record``
       (``records/power_down.md``) from 1 to 100 us.
   * - D4
     - The noise estimate's evidence never ran the recommended 10 pF coupling.
     - minor
     - The noise record gives the held-phase figure with 10 pF beside 10 nF, the rppd share, and
       a running-mixer injection of a 5 MHz current at the pins.
     - ``make noise_record`` (``records/noise.md``, extracted): 15.12, 12.92 and 17.10 nV/rtHz held with 10 pF against 12.59, 10.37 and 14.70 with 10 nF at tt, slow and fast, the same within 0.01 nV/rtHz without the rppd share, and the running injection 99.1, 97.6 and 98.8 dB under its held level.
   * - D5
     - The datasheet gave no LO leakage.
     - minor
     - A short bench prints the fLO and 2fLO tones at the driver side of each 10 pF coupling.
     - ``lo_leakage`` bench at every corner in ``signoff run`` (-75.7, -76.8 and -74.7 dBm per pin at 915 MHz and -51.8, -51.0 and -57.0 dBm at 1830 MHz at tt, slow and fast, CI run at b8d5cb4, extracted), held by the project's rows lo_leakage and lo2_leakage (peak voltages, 1000 and 3162 uV).
   * - D6
     - Figures that held, and two wording points: the trim wait did not say that it counts from
       VDD and IREF both valid, and the start-up record's IF column is a strobed sample.
     - minor
     - The datasheet counts the wait from VDD and IREF valid and EN high, and the start-up
       record labels its IF column as strobed.
     - With EN in lo_buffer, 10 samples at slow give DRVA to DRVB skew of 0.32 to 2.36 ps, duty
       49.81 to 50.21 percent and delays within 89.2 ps (``signoff sim
       records/lo_buffer_enable.toml skew --corner slow --samples 10``, extracted).
       ``make startup_record`` (``records/startup.md``).

Review of the enable plan
-------------------------

The plan for the enable pin, the trim_dac repair and the I/Q mode was reviewed by reading only.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - lo_buffer's keepers would fight the forced power-down state.
     - blocking
     - Each keeper pull-down has an EN footer, identical in both phases, 1.2 um under a 0.6 um
       keeper. The NAND's stacked NMOS are 5 um each, and the stage 1 PMOS grew to 6.5 um to
       balance the extra drain on the middle nodes.
     - lo_delay in ``signoff/lo_buffer.toml`` (58.1, 87.2 and 43.7 ps at tt, slow and fast, CI run at b8d5cb4, extracted), and power_down_current. With EN low and
       the LO running, DRVA and DRVB stay under 8 mV and lo_buffer draws 24, 16 and 87 nA at tt,
       slow and fast (``signoff sim records/lo_buffer_enable.toml off``, extracted).
   * - E2
     - Splitting the MSB does not reduce the DNL.
     - major
     - The area route only (D1).
     - As D1.
   * - E3
     - The LO2 pin tolerance spends more phase than the budget counted.
     - major
     - Not built yet. The I/Q mode does not exist in this revision.
     - None yet.
   * - E4
     - EN cannot stop the divider by gating its clocks.
     - major
     - Not built yet. The I/Q mode does not exist in this revision.
     - None yet.
   * - E5
     - A power-down bench of 17 us would take 40 minutes a corner.
     - major
     - An entry run from the running operating point reads the current 1 us after EN falls, and
       an exit run from the EN-low operating point reads the enable time within 3.5 us. The
       current out to 100 us is a recorded make target.
     - The CI log times both runs (clean-clone ``.ci/run`` at b8d5cb4: 1805 s on 8 cores, the enable run 772 to 893 s and the entry run 192 to 202 s a corner, the phase B fault within the faults' 298 s).

