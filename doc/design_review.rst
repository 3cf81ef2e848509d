Design review findings
======================

The plan was reviewed before any design work by reviewers who had no part in it.
They worked concrete cases by hand and in short behavioural loops, and each
finding below was checked against the plan and the plan changed where the fix
column says so. The last column names the test or run that covers the finding
now, or the pending row that waits for the step that brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - First OTA flicker noise was not budgeted. About 20 um2 per input device adds
       about 17 uV in band, and with bcs capacitors kT/C alone is 13.8 uV at ff_hot,
       so the total is about 24 uV against 18 uV.
     - serious
     - Cs is 1.2 pF per side (eight 150 fF units). A 5 uV flicker line, met with a
       large-area input pair; chopping at fs/2 is the fallback. The noise bench
       integrates from 10 Hz.
     - ``in_band_noise`` at every corner (noise bench)
   * - R2
     - An 80 dB sampler puts HD3 near -84 dBc at -3 dBFS, and the SNDR budget then
       closes at 81.8 dB.
     - serious
     - The sampler is designed for 90 dB SFDR at -1 dBFS. The model takes the
       sampler's harmonics from its block simulation.
     - ``sampler_sfdr`` (printed); ``model_sndr`` once the model exists (pending)
   * - R3
     - With the idle unit at pointer + k its mismatch is not shaped, 4 to 19 uV in
       band against a 10 uV line.
     - serious
     - Half-unit averaging: the pointer counts half units and advances by 2k + 1,
       and the one split unit idles, so all eight units rotate.
     - ``make logic-tb`` (every code at every pointer against an independent
       reference); ``logic_bench`` and ``model_sndr`` with the model (pending)
   * - R4
     - The run-time budget was 2 to 6 times low for the modulator.
     - serious
     - The first typical run is timed and the budget set from its points per
       cycle. Few real edges, the averaging logic through d_cosim, short
       test-mode ramps.
     - CI wall time; the modulator's points per cycle in the README
   * - R5
     - StrongARM inputs straight on the summing node add about 175 fF per side
       when PQ fires, so alpha at the decision is about 0.89.
     - serious
     - A continuously biased preamplifier ahead of each latch, Cc sized against Cp
       with the quantizer clocked, alpha read at the strobe instant.
     - ``summing_gain_error`` and ``testmode_error`` at every corner
   * - R6
     - Ladder taps of about 7.5 kohm sag when the latch tails turn on, moving the
       j = 3 transition by 0.6 LSB.
     - serious
     - The preamplifiers isolate the taps, and each tap has about 1 pF of cap_cmim.
     - ``testmode_error`` at ss_cold
   * - R7
     - Phase margins designed on the limits fall below them at ff_hot, and the first
       OTA's p1 loop (feedback factor 0.83) loses margin.
     - serious
     - Targets of 68 deg differential and 55 deg common mode at tt; the first OTA's
       figure is the worse of its two phases.
     - Stability rows at every corner (stability bench)
   * - R8
     - The 200-cycle mean depends on where the window starts, and the model starts
       differently from the transistors, 0.55% of full scale against 0.5%.
     - serious
     - The model starts from the transistor run's V1 and V2 at the first averaged
       cycle, with the reference voltages seen at the pins.
     - ``model_agreement`` (pending until the model exists)
   * - R9
     - Cs and Cc follow the capacitor corner and Cp the MOS corner, so alpha - 1
       spreads from about -0.9% to +0.7%.
     - minor
     - 4Cc aimed at about 1.04 Cp, part of Cp a deliberate cap_cmim, Cc resized
       from the extracted Cp. The preamplifier input pairs were cut to a quarter
       of their gate area, because their bootstrapped gate capacitance moved Cp
       with gm and drive, and the deliberate MIM now carries 96 fF of Cp a side,
       which centres the gain error of the extracted core and the schematic.
     - ``summing_gain_error`` at every corner on the extracted core (``summing``
       in ``signoff/core.toml``) and on the schematic (``summing`` in
       ``signoff/wursa.toml``)
   * - R10
     - In .ac and .noise floating capacitor nodes take their bias from the kit's gate
       current.
     - minor
     - Each floating node gets a path of 1 Gohm or more to its transient value, and
       each bench states its method. The large OTA input pair and sinks leak enough
       gate current to move a node 100 mV on 1 Gohm, so the stability bench searches
       its CMFB source over 200 mV on the output common mode, and the noise bench
       ties OTA inputs and CMFB nodes through noiseless 1 Mohm paths and reads the
       OTA's own noise at a series source, which keeps the lower resistance out of
       the figure.
     - Stability and noise benches; each prints its operating point against the
       transient (``v1_op_mv`` in the noise bench)
   * - R11
     - Offset, kickback and alpha give about 0.42 LSB in test mode, not 0.25.
     - minor
     - Budget of 0.35 LSB with preamplifiers of 5 mV offset sigma.
     - ``testmode_error`` with three fixed-seed mismatch samples

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed from its netlists, the records of its CI
run at the three corners (schematic) and short reruns of the summing bench and
of a cut of the modulator. The rows below give the failing case each finding
started from and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Transmission gates passing levels near VCM are nearly off at ss_cold: summing
       alpha 31.7% off, start-up 185 cycles, a 50 ns test-mode reset across Cint1.
     - serious
     - Every switch that passes a level near VCM is an NMOS with its gate boosted to
       VCM + VDD by the shared ``boost`` cell (core, integrator2, both CMFBs, the
       test-mode resets). The test-mode resets run as two switches, one boosted in
       each phase, so every boosted gate is refreshed each cycle. The X branch's Cc
       cross switches, which pass the X input in PH1, take a gate lifted from that
       input by its own ``boost`` cell (R26), and the CMFB switches on CMC and vbref
       keep a VDD gate with their PMOS half, which cancels their charge injection.
     - ``boost_gate_level`` at ss_cold and ``boost_gate_source`` at every corner
       (``boost`` bench); ``summing_gain_error`` and ``startup`` at every corner;
       the crossings
   * - R13
     - The preamplifier's gain of about 1.5 moves the outer thresholds at ff_hot by
       0.19 LSB with no mismatch, and one sample by more than 0.72 LSB.
     - serious
     - A preamplifier with a gain of 4 or more, linear to 0.25 V on each pair at
       every corner, biased from IBIAS. Its PMOS loads take the outputs'
       mid-point, so the output level does not hang on matched currents. PQ
       moved from about 4 ns to 5.8 ns after PH2 at tt (4.5 ns at ff_hot),
       because the preamplifier needs about 3 ns from its release.
     - ``testmode_error`` and ``testmode_transitions`` at every corner with three
       samples; the summing bench's ``code_errors``
   * - R14
     - The test-mode ramp spanned 3.72 D a side, a missing transition was not
       counted as an error, and the ramp began inside start-up.
     - serious
     - The ramp runs from VREFM to VREFP a side (4 D either side) in 110 steps of
       0.073 LSB after a lead of 8 cycles, so the first threshold falls in cycle
       22, after the 20 cycles that start-up may take. A missing transition
       makes the worst error infinite.
     - ``testmode``; ``test_missing_threshold_makes_the_error_infinite``
   * - R15
     - Integrating-phase noise of 13.6 uV at tt and 17.7 uV at ff_hot, from the
       first OTA's folding devices.
     - serious
     - ota1's folding sources and sinks at low gm/ID and its input pair at high
       gm/ID. The noise bench prints each term it sums.
     - ``in_band_noise`` at every corner
   * - R16
     - CI took 64.6 min on 8 cores, and ngspice lowers trtol to 1 with d_cosim.
     - serious
     - ``set xtrtol`` and KLU in the long decks, points per cycle counted, progress
       printed by ``make sim-typ``, and the two configurations run side by side
       by ``make test``. Clocking the averaging logic on PQ, so that its outputs
       move once a cycle, saved 1% on a cut and is not done. Other simulator
       settings were measured on cuts and none closes the gap without new stops,
       so the time budget is still missed (59 min).
     - CI wall time and points per cycle in the README
   * - R17
     - The noise, stability and sampler benches reached their operating point only
       through the transient fallback.
     - minor
     - Each bench starts its transient with ``uic`` from a supply ramp, as does the
       summing bench, whose drawn core has no operating point at ss_cold; the
       noise and stability benches print their operating point against the settled
       transient (``v1_op_mv``, ``op_cm_error_mv``).
     - those benches' logs
   * - R18
     - Two summing cases could not judge a decision (W on or 0.06 LSB from a
       threshold).
     - minor
     - Cases at least 0.25 LSB from every threshold, both signs, and a count of
       wrong codes. The bench names each wrong case and prints each pair's gain.
     - ``summing`` (``code_errors``)
   * - R19
     - At ff_hot the first OTA's large input pair adds about 9 uV by itself.
     - serious
     - A smaller input pair at higher gm/ID and folding devices at lower current,
       with the first OTA's swing at 1.08 V checked against V1's peak.
     - ``in_band_noise`` at ff_hot; V1 swing at ss_cold in the modulator run
   * - R20
     - The averaging outputs are combinational from the code, so the flow's slack
       rows pass whatever the logic's delay.
     - serious
     - The flow constrains code to unit outputs, and the d_cosim delay is the flow's
       slow figure.
     - ``flow_slack_slow``, ``flow_slack_fast`` (pending with the flow)
   * - R21
     - The summing bench strobed at a fixed 4.25 ns after PH2, and the logic's power
       was left out.
     - minor
     - The summing bench takes its phases from ``clkgen``. The flow's power estimate
       for the logic goes into the datasheet.
     - ``summing``; datasheet (pending with the flow)

Review of the corners and the drawn core
----------------------------------------

The circuit with the boosted switches, the new preamplifiers and the drawn
core was reviewed from the records of a clean-clone CI run at the three
corners and from side runs of ota1 alone and of the comparators with the
real clock generator. The rows below give the failing case each finding
started from and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - ngspice stops six of the twelve whole-IP runs with "timestep too small",
       each at the same time on a rerun, and every setting tried moves the stops.
       During the supply ramp the seven StrongARM latches sat at balance with PQ
       high and resolved together as VDD rose, which is one of the stop sites.
     - serious
     - No more searching of settings. PQ is now NOR(NAND(PH2, PH2 delayed), PH2D),
       so the latches rest in reset whenever the clock stops and through the
       supply ramp. A row left without a figure by a stop is a ``tool:`` row in
       ``signoff/pending`` with the stop named. Its own check is the same bench
       as a variant deck with one named setting (``set xtrtol=4``,
       ``.options cshunt=1e-16`` or ``1e-17``, written by
       ``benches/make_variants.py`` with its configuration), run through
       ``signoff sim`` at the corner that stopped.
     - ``clkgen`` (``pq_width_ns``); the ``tool:`` rows of ``signoff/pending``
       and their own checks (``make own-checks``); the stop times in the failure
       notes
   * - R23
     - ota1 runs out of output range at the fast corner: within 6 dB of its peak
       gain for 0.12 V a side at ff_hot (54.2 dB at V1's peak of 0.13 V) and
       0.075 V at ff_hot with 1.08 V.
     - serious
     - Top sources and sinks at gm/ID near 10 (192/4 and 12.5/4 um at 60 and
       20 uA) with the bias level shifts cut, so the sinks have 0.21 V and the
       sources 0.19 V at tt. Noise and the four stability rows checked again.
     - ``ota1_output_range`` (``range``) at every corner; ``range`` at ff_hot with
       1.08 V in the crossings
   * - R24
     - The preamplifier's gain at the strobe is 1.3 to 3, not 4: the output node
       (180 kohm rppd loads, 32 um PMOS loads, the 8 um reset and about 22 fF of
       wiring through five rows) is slower than the 3 ns from release to PQ at
       ff_hot, so the 7 to 8.5 mV latch offset is divided by 1.4 only. The release
       falls 1.55 to 2.75 ns after PH2 and no bench measures it.
     - serious
     - Three times the tail current at a third of the degeneration (same linear
       range), rhigh loads of a fifth of the capacitance, short PMOS loads, a
       2 um NMOS reset on a gate boosted to VCM + VDD, a release 0.7 to 1.4 ns
       after PH2, and a redrawn comparator: two mirrored halves with the
       outputs' risers between them and the latch in one row. A comparator bench
       prints the gain at the strobe, the release and the decision time at each
       corner.
     - ``preamp_strobe_gain`` (``comparator``) on the schematic and on the
       extracted core; ``testmode_error`` at ff_hot
   * - R25
     - The averaging logic's d_cosim delay is the slow library's 4 ns at every
       corner, so at ff_hot the unit code reaches the DAC after PH2D and each
       unit first switches with the new pointer and the old level.
     - minor
     - The final bottom-plate state sets the charge, so this costs settling only;
       the README says that the fast corner's first edge is a simulation
       artefact until the flow gives the delay at each library corner.
     - README; ``flow_slack_slow``, ``flow_slack_fast`` (pending with the flow)
   * - R26
     - X alone at 0.125 V read 4% low at ss_cold: the X branch's Cc gates
       settle after PQ, and no pair below 0.5 V counted.
     - serious
     - NMOS Cc switches, PH1 gates lifted from X, single-branch cases.
     - ``summing_gain_error``; crossings
   * - R27
     - The start-up figures named no supply ramp, and a faster ramp takes more
       cycles, so a user who ramps faster and reads 8 or 9 discards too few.
     - minor
     - The README and the pending reason name the 1 us ramp.
     - README results table
