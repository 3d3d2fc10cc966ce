Design review
=============

The plan was reviewed before any design work, from the specification, the locked limits and the plan alone. The table keeps each fault that the review showed, with its failing case, its severity, the fix that the design now carries and the test or run of this project that covers it. The last column says whether that test or run exists yet. Where it does not, the item is listed in ``signoff/pending`` or named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 22 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR1
     - high
     - The input pair's gate current (tens of picoamps) flows through Harrison pseudo-resistors, drops hundreds of millivolts and lifts xp out of the tail's headroom at slow_cold.
     - Matched gate-current shunts on xp and xn carry the gate current. Bias-set pseudo-resistors across C2 carry only the residual. Unit capacitor of 400 fF.
     - ``ac`` bench prints ``xp_v``, ``out_v``, ``tail_margin_mv`` and ``f_low_hz`` at every corner and in every gain sample.
     - yes
   * - DR2
     - high
     - Gate shot noise was missing from the budget, and reaches several uVrms at fast_hot on a small C1.
     - C1 of 40 pF. The pair is sized from the four parts of its gate current (design notes, input pair sizing).
     - ``noise`` bench at every corner. The ``model`` bench prints its gate-current shot noise of one pair side (``model_gate_p_uv``) beside the ``igs`` and ``igd`` parts of the channel's ``.noise`` (``pair_shot_uv``) at every corner.
     - yes
   * - DR3
     - high
     - A beta multiplier with its body on vss gives I = Ut ln(K)/R, so gm1 and f_high were budgeted 25 % high.
     - Budget with Ut ln(K)/R. R is about 80 kOhm of rhigh.
     - ``startup`` bench prints ``iref_ua`` and ``iref_formula_ratio`` and fails ``settle_us`` beyond 25 %. ``ac`` prints ``iref_ua`` and ``f_high_hz`` at every corner.
     - yes
   * - DR4
     - high
     - An ac sweep from 0.1 Hz misses a leakage-set lower edge near 0.03 Hz, or a crossing search returns the upper edge.
     - Sweep from 1 mHz. The lower edge is searched only below 1 kHz, and a missing crossing prints nan.
     - Unit tests in ``tests/test_measure.py`` with an edge at 0.02 Hz and with no lower crossing. ``ac`` at every corner.
     - yes
   * - DR5
     - high
     - The picoamp input nodes take seconds to reach their DC level after power-up, and every bench starts from an operating point.
     - Power-on reset ties xp to vcm, and xn to vcm through about 3 MOhm, while the pseudo-resistor bias is raised. ``por`` is held for about 0.7 ms.
     - ``startup`` bench prints ``out_v`` and ``out_vcm_mv`` at 1 ms at every corner. ``make powerup`` runs the channel for 3 s after a 1 ms supply ramp at slow_cold and fast_hot. The servo settles (``vshn`` within 50 uV over every later 10 ms) after 2.0 and 0.43 s, and ``out`` ends 23.4 and 61.7 mV below vcm, close to the dc bench's operating point (19.3 and 60.7 mV below), so it never comes within 10 mV of vcm.
     - yes
   * - DR6
     - medium
     - The start-up bench compared the current only with its own final value.
     - ``settle_us`` fails when the injector carries more than 10 nA or the reference is more than 25 % off its formula.
     - ``startup`` bench at every corner. The planted fault ``tests/faults/startup_inverted.patch`` must fail the startup row.
     - yes
   * - DR7
     - medium
     - Diode-connected pseudo-resistor elements distort the 400 mVpp output. The worst THD corner is fast_hot.
     - Bias-set elements whose gate follows their midpoint through a source follower. The follower's body effect still leaves some second harmonic (design notes).
     - ``tran`` bench prints ``thd_pct``, ``hd2_pct`` and ``hd3_pct`` at every corner.
     - yes
   * - DR8
     - medium
     - vcm aimed at 0.45 V lands on the output-swing floor at slow_cold, and the cross corners are not checked.
     - vcm aimed at 0.50 V at tt.
     - ``dc`` prints ``xp_v`` and ``vcm_v`` at every corner. ``make cross-corners`` runs the dc, ac and tran benches at sf_cold and fs_cold (1.08 V, 0 C), where xp sits at 0.427 and 0.436 V, vcm at 0.426 and 0.447 V and the tail keeps 262 and 205 mV of margin.
     - yes
   * - DR9
     - low
     - The NMOS follower of kite_vcm had no current sink.
     - kite_bias exports ``vbn``.
     - ``startup`` bench ``power_uw`` at tt.
     - yes
   * - DR10
     - low
     - Several noise terms were budgeted low.
     - Noise from the device operating points, well of the pair on its common source.
     - The ``model`` bench fits the OTA's white and flicker terms at every corner, slow_hot and tt among them, and holds its integrated noise within 10 % of the channel's ``.noise`` (row model_noise).
     - yes
   * - DR11
     - high
     - A bias-set element carries at most its saturation current, so a residual gate current of a few picoamps rails ``out`` or moves f_low.
     - A trim loop holds ``out`` on vcm, and a centring loop holds xp on vcm, so PRn carries no DC current (design review DR28 to DR31 below give the present form). The trim loop's crossover lies between 0.3 Hz and the lower edge.
     - ``dc`` prints ``prn_pa``. ``tests/cases/xn_force.sp`` forces +/-20 pA into xn at every corner under the rows ``xn_residual_f_low`` and ``xn_residual_out``. ``loop`` prints ``servo_pm_deg`` inside ``min_pm_deg``.
     - yes
   * - DR12
     - high
     - The pair's drains sit at different voltages, and the gate current moves with the drain voltage.
     - The second-stage NMOS is a scaled copy of the mirror, finger for finger.
     - ``dc`` prints ``drain1_v``, ``drain2_v``, ``drain_diff_mv`` and both gate currents at every corner. ``make ff-sweep`` records them at fast_hot from 0 C to 70 C (``doc/records/ff_sweep.txt``): the drains stay 4.6 to 5.8 mV apart and the gate currents 1.1 to 2.5 pA apart, and the trim takes the difference.
     - yes
   * - DR13
     - high
     - A reset switch from xn to ``out`` makes the OTA a unity-gain follower with negative margin.
     - No switch to ``out``. The xn reset goes to vcm through about 3 MOhm, so the main loop stays closed through C2 above about 1.3 kHz while ``por`` is asserted.
     - ``loop`` bench measures the main loop with ``por`` asserted (``reset_pm_deg``). ``startup`` prints ``out_vcm_mv``.
     - yes
   * - DR14
     - high
     - At slow_cold the output offset, the rectified tone and the swing leave ``out`` near 0 V.
     - The servo removes the offset. The tran bench settles 1 s before its window.
     - ``tran`` prints ``out_min_v``, ``out_max_v`` and ``out_dc_v`` at every corner, and from a 20 ms run with the tone off on the same operating point ``off_dc_v``, ``off_min_v``, ``off_max_v`` and ``tone_shift_mv``, the shift of ``out``'s DC level under the tone.
     - yes
   * - DR15
     - high
     - PSP makes gate shot noise from the sum of the magnitudes of the source-side and drain-side gate currents, not from the net.
     - The pair and its drain voltage are chosen by the sum of the parts (design notes, input pair sizing).
     - The ``model`` bench builds its gate term from the four parts of each pair device, and prints it beside the per-device ``igs`` and ``igd`` contributions of ``.noise`` at every corner, fast_hot among them. ``noise`` runs at every corner.
     - yes

The first channel on transistors was then run at its four corners and read as netlists. These faults came out of that review.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 22 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR16
     - high
     - The strong-inversion second stage entered triode at every trough of the 400 mVpp output, and THD reached 3.3 % at slow_hot.
     - Mirror and second stage at one density of about 1 uA a square (50u/20u and 30u/20u), saturation voltage 0.11 to 0.16 V. Input shunts at a quarter of their former W/L, so that xn, and ``out`` with it, settle 34 to 49 mV closer to vcm (design notes, F35).
     - ``tran`` prints ``vdsat_mv`` and ``trough_margin_mv`` (the least of ``out`` less the stage's saturation voltage over the window) beside ``thd_pct``, ``hd2_pct`` and ``hd3_pct`` at every corner. The margin is 136.7, 56.6, 28.4 and 150.1 mV at tt, slow_cold, slow_hot and fast_hot (signoff run).
     - yes
   * - DR17
     - high
     - At slow_cold every operating point fell back to a transient one, and so did about half of the gain samples, so seven rows were void there.
     - Nodesets from the channel's own settled state at slow_cold, which a temperature sweep from 70 C reaches by Newton (``benches/gen_nodeset.py``), and up to 1000 Newton iterations before gmin stepping (design notes, F32). Every operating point of every bench, corner and sample converges by Newton on the extracted core, except the xnforce case with +20 pA at slow_cold, where the servo cannot take the residual (design notes, F34 and F35).
     - The xnforce bench voids that one case, which stays in ``signoff/pending``. The dc bench voids its figures on a fallback.
     - partly
   * - DR18
     - high
     - Noise was 7.26 uVrms at fast_hot, from the shunts, the pair's gate current and the servo.
     - Unit raised to 615 fF, and the mirror density of DR16 puts the pair's drains where the drain-side gate current cancels most of the source-side one, so the shunts carry a fifth of the current. Four attempts are recorded in the design notes.
     - ``noise`` at every corner, with ``pair_flicker_uv``, ``pair_gate_uv``, ``pair_thermal_uv`` and ``shunts_uv`` from the per-device contributions.
     - yes
   * - DR19
     - high
     - The servo held ``out`` on vcm, which left PRn carrying 6.5 pA and the lower edge at 53.8 Hz at fast_hot.
     - The servo senses xn, the element devices are weaker (0.15u/8u) and the followers take their drain current one Vsg below vdd. The lower edge is 1.1 to 12.3 Hz.
     - Project rows ``prn_residual`` (``dc.prn_pa``, 30 samples) and ``servo_crossover`` (``loop.servo_fc_hz``), and the xnforce rows.
     - yes
   * - DR20
     - medium
     - The pending list and the results table were written from the summary line, which hides the other corners of a row that errors at one corner.
     - Both are written from ``values.csv`` and the post logs of the last run.
     - reading ``build/signoff/kite_lna/spec/values.csv`` beside ``signoff/pending``.
     - yes
   * - DR21
     - medium
     - The benches simulated a copy of kite_lna, so the delivered top level was never run.
     - Every bench but loop instantiates kite_lna from ``spice/kite_lna.sp``. The loop bench flattens it to open both loops and says so.
     - every bench but ``loop``.
     - yes
   * - DR22
     - medium
     - Gain sat 0.5 dB under 40 dB, and extraction adds capacitance across C2.
     - The array's C2 wiring is short and shielded, and its bench prints the extracted C2 parasitic (about 1.9 fF, mostly the unit's own edge). The 615 fF unit costs 0.25 dB more through the electrode.
     - ``array`` bench (``c2_parasitic_ff``, ``gain_db``); the channel's gain row on the extracted core.
     - yes
   * - DR23
     - low
     - The reference current spans 0.33 to 0.89 uA, which raises saturation voltages and gate current at fast_hot.
     - Not changed. The denser second stage of DR16 keeps its margin at fast_hot, and the gate current no longer rises with the corner.
     - ``startup`` prints ``iref_ua`` and ``power_uw`` at every corner.
     - yes

A second review of the plan, by reading alone, gave three more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 22 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR24
     - high
     - If the net gate current reversed at fast_hot, both PMOS shunts would be off and the servo could not trim xn, so a residual would flow through PRn and raise the lower edge.
     - With both inputs on vcm the net gate current at fast_hot nearly cancels and may reverse on one input (-1.6 and +1.0 pA in sample 1, ``gate1_pa`` and ``gate2_pa`` of the dc bench, signoff run). The two-way trim of DR31 sources into either input from rails drawn from vcm, so the shunts conduct at every corner. No source from vdd was added.
     - ``dc`` prints both gate currents in every sample; the xnforce rows force +/-20 pA into xn at every corner.
     - yes
   * - DR25
     - high
     - The THD window could close before the slow servo responds to the tone, so a drift that would later clip ``out`` stays unseen.
     - The servo's elements are symmetric. The tran bench settles for 1 s, more than 5/(2 pi f_low) at every corner and enough for both loops under the tone (design notes, F50), and measures the servo output's change over its window.
     - Project row ``servo_settled`` (``tran.vshn_drift_uv``, within +/-50 uV over the 10 ms window), after 1 s of settling.
     - yes
   * - DR26
     - medium
     - A servo with no bias input would have a leakage-set crossover that is hundreds of times slower at slow_cold, so ``out`` would stay off vcm for seconds after power-up.
     - The servo takes its tail and its integrating elements from ``vpr``, so its crossover follows the pseudo-resistor bias.
     - Project row ``servo_crossover``, at least 0.3 Hz at every corner.
     - yes

A review of the signed-off channel, run from a clean clone and on its own decks, then a review of the plan for its use beside a stimulator on the same supply, gave these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 22 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR27
     - high
     - PSRR was 44 to 46 dB at 50 Hz and 1 kHz and 35 dB at 10 Hz, because vcm was a fixed fraction of vdd and ``out`` follows vcm in band.
     - The divider's tap reaches the follower through a bias-set PMOS element and 30 pF (corner 0.3 to 0.7 Hz; the filter is now 22 to 27 pF of thick-oxide MOS units, design notes F74), shorted while ``por`` is asserted. The trim rails and the servo outputs follow vcm.
     - Project rows ``psrr_10``, ``psrr_50`` and ``psrr_1k`` (rejection bench) at every corner; 30 samples at tt and the worst corner in ``make rejection``. ``psrr_10`` is 57.6 dB at fast_hot and stands in ``signoff/pending``.
     - yes
   * - DR28
     - high
     - CMRR at 50 Hz was 44.5 to 53.5 dB. Diagnostics showed that the servo's own response to the common mode, through the trimmed xp unit, set it (design notes, F37).
     - The trim loop compares ``out`` with vcm. A centring loop drives both shunts' common gate. The trim is drain-driven. A copy of the centring loop's chain loads xn.
     - Project row ``cmrr_50`` at every corner; ``make rejection``.
     - yes
   * - DR29
     - medium
     - CMRR at 1 kHz was 70.4 to 72.7 dB on the extracted array, from about 14 fF between the two halves' paths.
     - The array's halves are drawn as mirror images. The array bench prints ``c1_diff_ff`` and ``x_parasitic_diff_ff``, 0 fF nominal. The servo's reference chain no longer loads xn alone.
     - ``array`` bench figures; project row ``cmrr_1k`` at every corner.
     - yes
   * - DR30
     - high
     - xp sat 8 to 61 mV and ``out`` 2 to 80 mV below vcm, because the shunt gate came from a fixed replica.
     - The centring loop holds xp on vcm and the trim loop holds ``out`` on vcm. Both amplifiers keep about 7 mV of offset at fast_hot, and more in some samples (F44).
     - Project rows ``xp_vcm`` and ``out_vcm`` (dc bench, 30 samples at every corner); both stand in ``signoff/pending`` for fast_hot. The power-up record was not rerun.
     - yes
   * - DR31
     - high
     - The trim could only turn the xp shunt off, so +20 pA into xn railed ``out``, and 6 of 8 xnforce cases failed.
     - A two-way drain-driven trim on both inputs from one servo output, through a level shift with a replica of its balance (F38).
     - xnforce rows at every corner. Seven of eight cases are measured within -8.7 to +2.3 mV; -20 pA at slow_cold falls back to a transient operating point (F47) and stands in ``signoff/pending``.
     - yes
   * - DR32
     - high
     - Noise from 1.5 Hz to 200 Hz was 27.0 uVrms at tt and 38.2 at fast_hot, with the servo's reference chain a third of the power, and no bench printed it.
     - The servo's references are vcm with 4 pF at each amplifier input, the amplifier inputs are 0.3u/4u, and the trim's standing current is about 1 pA.
     - The noise bench prints ``lfp_uvrms`` and each block's part of the band at every corner; the model bench prints ``model_lfp_uvrms`` beside it.
     - yes
   * - DR33
     - high
     - The channel cannot record between stimulation pulses.
     - The blanking mode: a ``blank`` input on kite_lna, and kite_blank, which switches each C1's electrode-side plate from its pin to a hold capacitor while ``blank`` is high, break before make. Nothing touches xp or xn, and the servo needs no hold.
     - Project rows ``recovery`` (``artifact.recovery_us``, at most 1000 us) and ``tone_error`` (``artifact.tone_error_db``, within +/-0.5 dB) at every corner; the artifact bench prints ``recovery_off_us`` with ``blank`` held low beside them at tt.
     - yes
   * - DR34
     - high
     - The shunt gates saw the supply differently (three xp units and four xn units on vsh, one on the filtered trim).
     - Both shunts share one gate, and the trim sources sit on rails drawn from vcm.
     - ``psrr_10`` at every corner.
     - yes
   * - DR35
     - high
     - A trim acting on xp alone cannot make xn source current, which -20 pA into xn needs at the slow corners.
     - The trim sources directly into xn, and into xp for the other sign, through the centring loop.
     - xnforce rows in all eight cases (seven measured, F47).
     - yes
   * - DR36
     - high
     - Blanking devices on xp or xn open the main loop.
     - The blanking devices sit on the pins and plates only. The series switches are 2.2 kOhm at fast_hot (dc bench, CI run of 088ec40; thick oxide, so no gate current into the pins), and with ``blank`` high each plate carries C1 in series with its 29 pF hold capacitor, so beta rises about threefold instead of thirteenfold (design notes, F51 and F53).
     - The loop bench's main loop with ``blank`` high (``blank_pm_deg``) is part of ``min_pm_deg`` and the all_loops row. Project rows ``blank_series`` (``dc.blank_series_kohm``, at most 14 kOhm) and ``blank_leak`` (``dc.blank_leak_pa``, within +/-0.5 pA) at every corner. The noise row counts the switches' thermal noise (``blank_series_uv`` of the noise bench).
     - yes
   * - DR37
     - high
     - The charge of each blanking pulse adds up over the pulse train.
     - Matched series switches, hold switches and dummies on both inputs. A plate on a fixed reference also takes C1 times the pin's signal at the rise of ``blank`` off the input (5.8 % of it), and the hold capacitor cuts that to a third (design notes, F53).
     - Project row ``injection`` (``blanking.injection_uv``, at most 3 uV) at every corner, from the blanking bench's reference and blanking-alone cases. The planted fault ``tests/faults/blank_dummy_missing.patch`` leaves out the dummy on the inn plate and must fail that row.
     - yes
   * - DR38
     - medium
     - 15 uVrms from 1.5 Hz to 200 Hz at tt is below what the pair and shunts allow.
     - The target for this design is 20 uVrms at tt, with a budget by block. The 200 Hz to 7 kHz row keeps its margin at fast_hot.
     - ``lfp_uvrms`` and the block parts of the noise bench at every corner.
     - yes

A review of the channel with rejection and blanking, run from a clean clone, and a review of the plan for drawing every cell gave these cases. DR41 and DR43 are covered by the channel drawn whole (``layout/kite_lna.tcl``).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 22 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR39
     - high
     - The benches read ``por`` and the reference and injector currents from kite_bias's devices by name, and the nodesets spelled only the three drawn cells' inner nets, so a drawn kite_bias voids eight rows and a drawn kite_servo loses its nodesets.
     - The ac, noise and rejection benches read ``por`` at the gate of a probe device of their own (``benches/por_probe.inc``). The startup bench is a command bench (``model/startup.py``) that picks the reference diode and the injector by their connections. ``benches/gen_nodeset.py`` writes the extracted spelling of every instance of each cell that ``signoff/kite_lna.toml`` simulates from a layout.
     - ``signoff/kite_bias.toml`` and ``signoff/kite_vcm.toml`` at every corner, and the channel's rows at every corner on five drawn cells, each operating point by Newton. Tests in ``tests/test_startup.py``.
     - yes
   * - DR40
     - high
     - CI took 37.1 minutes and 205.6 CPU-minutes before any further drawing, most of it the tran bench at a 5 us step for 1 s, and every drawn finger adds a device to every bench of the channel.
     - The tran bench settles and measures at one 20 us step limit with the trapezoidal rule, and the pulse benches run their tone at 10 us with a 5 us limit around each pulse, set by the breakpoints of a source on a node of its own (design notes, F65, F71). The OTA, kite_inputdc, kite_bias and kite_vcm, which hold the parallel fingers, are simulated in the cells' own configurations from their extracted netlists with parallel fingers merged (``layout/merge_fingers.py``, ``make extracted``), and the channel drawn whole from its flat extraction with the fingers merged within each cell (``layout/channel_netlist.py``); the loop bench gives Newton 100 iterations in its reset mode, where gmin stepping finds the point (F71); the artifact bench runs its case with ``blank`` held low at tt alone, and the dc bench reads the flat channel's devices from its netlist (F75). The configurations run side by side.
     - The CI log's wall and CPU time (``.ci/run``: 18.8 minutes and 106.1 CPU-minutes on 8 cores in the CI run of 06de397, against 30 minutes and 120 CPU-minutes, design notes F70, F71, F75), the device counts of ``make devices``, tests in ``tests/test_merge_fingers.py``.
     - yes
   * - DR41
     - high
     - With the channel's rows on leaf cells alone, the routes between cells reach no row that they can fail, CMRR at 1 kHz above all.
     - The channel is drawn whole, ``spice/kite_wires.sp`` is gone, and ``signoff/kite_lna.toml`` lists kite_lna alone with its layout, simulated from its flat extraction with the routes (``layout/channel_netlist.py``; the loop bench on its copy with the loops opened, ``layout/loop_netlist.py``; design notes, F72).
     - Every row of ``signoff/kite_lna.toml`` on the flat extraction in the CI run of 06de397: every binding row met at every corner, CMRR at 1 kHz 80.5 to 82.1 dB over the four corners, injection 1.51 to 2.00 uV; only the rows already pending stay open (``signoff/pending``).
     - yes
   * - DR42
     - medium
     - Noise barely moves with kite_inputdc or kite_blank drawn, while what their layouts move (PRn's current, the injection) stays unchecked on their extraction.
     - ``signoff/kite_inputdc.toml`` carries the lower edge and the project's prn_residual row, ``signoff/kite_blank.toml`` the noise and the project's injection row, each on its drawn cell beside the drawn OTA (design notes, F68).
     - Both configurations end SIGNOFF PASS in the CI run of 06de397: prn_residual -0.104 to -0.040 pA over the four corners, injection 1.28 to 2.03 uV over three samples at tt and three at slow_hot.
     - yes
   * - DR43
     - medium
     - Capacitance from ``out`` to xn between the cells sits across C2, and about 13 fF takes the gain at slow_hot below 39 dB.
     - ``out`` runs 30 um south of the xn trunk and crosses it once, at the OTA, and the model bench prints the extracted capacitances from xn to ``out`` and from xp to xn at every corner.
     - The whole-channel gain row of ``signoff/kite_channel.toml``, SIGNOFF PASS in the CI run of 06de397: 39.18 to 39.39 dB over 30 samples at each corner; xn to ``out`` besides C2n 2.21 fF and xp to xn 27.9 fF at every corner (model bench).
     - yes
   * - DR44
     - low
     - The step that each ``blank`` pulse leaves adds up over a long train, to about 1 mV at ``out`` after 60 pulses at slow_cold.
     - Keep the injection within its row, and record a long train.
     - ``make long-train``, 60 pulses at slow_cold and slow_hot (``doc/records/long_train.txt``): offsets of -0.47, +0.50 and +0.26 mV at ``out`` after 10, 30 and 60 pulses at slow_cold and -0.18, -0.01 and +1.27 mV at slow_hot, recovery of the last five pulses in 55.9 and 28.5 us, and at slow_hot one excursion to 2.16 mV for 5.2 ms after the 47th pulse, within the bench's numerical wander (``signoff/pending``, long_train_excursion).
     - yes
   * - DR45
     - medium
     - Blanking holds only while the artifact keeps the pins within a diode drop of vss, and a 1 V common mode rails ``out`` for the whole train.
     - The datasheet states the largest artifact for which recovery holds.
     - ``make artifact-sweep`` at 0.1 to 1.0 V of common mode on the extracted core (``doc/records/artifact_sweep.txt``): recovery within 21.5 us at tt and 28.5 us at slow_cold at 0.1 V; from 0.3 V on ``out`` does not come back within 2 mV before the next pulse at either corner, and from 0.5 V the tone is lost. Extending the range is later work.
     - yes
   * - DR46
     - high
     - The injection row is met at the nominal point only: ten mismatch samples at tt read up to 3.25 uV against 3 uV.
     - The spread was the simulator's: the step moved by up to 1.9 uV with the step limit between pulses, where the old windows lay (design notes, F67). The bench now measures inside its 5 us stretch around each pulse, and the devices keep their sizes, since their mismatch moves the step by a few tenths of a microvolt.
     - The injection row with three samples at tt and three at slow_hot on the extracted kite_blank (``signoff/kite_blank.toml``): 1.28 to 2.03 uV in the CI run of 06de397.
     - yes


The plan for the stimulator beside the channel was reviewed by hand calculation on the kit's rppd values and the improved Howland pump's nodal equations. The review gave these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 22 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR47
     - high
     - With a 500 Ohm sense resistor the pump amplifier must reach 0.08 V of a rail into 1.2 kOhm at 1.08 V, beyond its output stage, and a PTAT Vlsb breaks the +25 % full-scale row at fast_hot.
     - Rs is 200 Ohm of rppd, Vlsb is vdd/3000 from the DAC's string, and the load bench prints the pump amplifier's margin to each rail into 1.2 kOhm.
     - ``stim_load`` bench at every corner (``margin_low_mv``, ``margin_high_mv``, row stim_compliance from ``load_error_pct``; CI run of d2e6601); ``stim_pulse`` at every corner (``fullscale_ua``, rows stim_function_tt and stim_function).
     - yes
   * - DR48
     - high
     - Offsets that keep their sign through both phases unbalance the pulse: 0.5 mV of pump offset is about 2 % at Rs of 200 to 250 Ohm.
     - The pump amplifier and both input buffers are chopped by ``cath`` at their inputs and at their cascodes' drains, so their offsets change sign with the phase, and the sequencer keeps them awake 3 us past the anodic phase, so that both phases' currents fall alike.
     - ``stim_pulse`` at every corner (row stim_mismatch). Four mismatch samples at tt and four at fast_hot, run once outside CI, read +2.5 to +8.8 % and +2.2 to +6.5 %, with full scale moving by up to half, so mismatch still unbalances the pulse; 30 samples a corner do not fit the CI budget (``signoff/pending``, stim_mismatch_samples).
     - yes
   * - DR49
     - high
     - An unbuffered ``vmid`` is dragged to a rail by the first phase, and a swap after the sources moves a switch's resistance from one input to the other.
     - Both pump inputs are driven by unity buffers, and the swap sits at the buffers' inputs, so no switch carries the resistors' current.
     - ``stim_pulse`` (charge mismatch) and ``stim_dac`` (the phase current at every code, one pulse a code through the sequencer, with the pump loading the DAC) at every corner (CI run of d2e6601).
     - yes
   * - DR50
     - medium
     - A short is the pump's worst case for stability and ``dis`` makes one; an open load rails the output.
     - The loop bench covers 0 Ohm to 1.2 kOhm, the sequencer lowers ``wake`` 2 us before ``dis`` rises, and the load bench runs an open load and the pulse after it.
     - ``stim_pulse`` (row stim_disable_lead, ``wake_dis_us``) at every corner; ``stim_load`` (``after_open_pct``) at every corner; ``stim_loop`` (row stim_loops, each amplifier's margin at 0, 250 and 1200 Ohm) at every corner.
     - yes
   * - DR51
     - medium
     - With only amp latched, a width written during the gap unbalances the pulse, and ``en`` or a reset after the cathodic phase loses the anodic one.
     - amp, width, gap and period are latched together at the rise of ``blank``; ``en`` and every parameter take effect after a pulse's tail; in reset ``cath`` and ``anod`` are low and ``dis`` and ``blank`` high until the tail after release.
     - The sequencer's Icarus testbench (``stimseq`` bench, row stimseq_bench) with a reset, a write of every parameter and a change of ``en`` in every state; the planted fault ``tests/faults/stimseq_width_live.patch`` times the anodic phase from the live width and must fail it.
     - yes
   * - DR55
     - medium
     - Nothing holds ``ret`` between pulses: with ``wake`` low for 7.5 ms of every 7.7 ms its disabled output stages let it drift, and the next ``wake`` pulls it back while the channel still records.
     - A keeper within the code-0 power holds ``ret`` at ``vmid`` while ``wake`` is low, another ties ``stim`` to ``ret``, and a wide pair shorts ``stim`` to ``ret`` from the rise of ``wake`` until the cathodic phase, so that the amplifiers' wake drives it and not the tissue (design notes, F83, F90).
     - The closed-loop bench in ``signoff/kite_lna.toml`` (kite_stim beside the channel on one supply and one tissue) at every corner prints ``ret`` against ``vmid`` and the tissue's level over the millisecond before the last pulse (``ret_mv``, ``tissue_mv``), and reads the recovery to the next pulse's ``blank``, so that the wake's disturbance counts in it (rows closedloop_recovery and closedloop_recovery_corners).
     - yes


The stimulator's first cut was reviewed over mismatch samples of its pulse and closed-loop benches. The review gave these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 22 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR62
     - high
     - The amplifiers' offsets drive one code-0 current I0 through the whole pulse: six samples at tt read I0 of -112 to +85 uA, full scale 126 to 340 uA and a net charge of -33 to +9 %.
     - No chopping; the pairs and mirrors are sized for about 0.5 mV; a servo (kite_stimnull) nulls I0 while ``az`` is high before each cathodic phase and holds the correction on the pump amplifier's null port against ``ret``.
     - ``stim_pulse`` over 10 samples at tt and fast_hot in CI (rows stim_net_charge_samples, stim_i0_samples, stim_function_samples) and 30 in the record of ``make stim-samples``: in the clean-clone CI run of f3b1893 the net charge reads -1.47 to +1.42 %, I0 -0.40 to +1.60 uA and full scale 238.3 to 248.8 uA over the 10 samples a corner, every sample within its row, and the record of 30, run on the same circuit, holds two net charges at fast_hot outside +/-2 % (``signoff/pending``; design notes, F105, F109).
     - yes
   * - DR63
     - high
     - The charge-mismatch figure left the gap out.
     - The figure is the net charge from the rise of ``cath`` to the rise of ``dis`` over the cathodic phase's charge, and I0 is the mean load current over the second half of the gap.
     - The measure's tests (``tests/test_stim.py``) include a pulse with 3 uA in the gap, which the net charge counts and the old figure missed; ``stim_pulse`` (rows stim_net_charge, stim_i0) at every corner.
     - yes
   * - DR64
     - medium
     - ``wake`` rose 10 us before ``blank``, so the wake's and the null's currents reached the tissue while the channel recorded.
     - ``blank`` rises first with the latch, ``wake`` at tick 2, ``az`` from 10 to 28, the cathodic phase at 30.
     - The sequencer's testbench (row stimseq_bench) checks every edge of the default pulse against these ticks; the closed-loop bench runs the order.
     - yes
   * - DR65
     - high
     - The channel did not recover beside a mismatched stimulator: 159 us and over 2785 us twice in three samples at tt.
     - DR62 first, and the closed-loop bench prints each pulse's net charge.
     - The closed-loop bench with 5 samples at tt (row closedloop_recovery): 17.3 to 21.3 us in the clean-clone CI run of f3b1893, with each pulse's net charge within -1.13 to +0.57 %, once the bench's circuits sit on a ground of their own 0.45 V below the simulator's node 0 (design notes, F108). Before it, 4 of 5 samples read about 2765 us, a lower bound, from the bench's numerical drift at the channel's teraohm nodes (F99, F106).
     - yes
   * - DR66
     - high
     - The null's residual was budgeted at one sigma against rows that hold the worst of 30 samples.
     - The servo is sized for 0.1 mV (its pair 360u/10u PMOS, 78 uV sigma over 30 samples of the cell at tt); the I0 row holds at +/-2 uA; the load bench prints the bridge's output conductance.
     - ``stim_pulse`` over samples (rows stim_i0_samples, stim_net_charge_samples); ``stim_load`` prints ``output_conductance_us``: I0 within +/-2 uA over the 10 samples a corner in the CI run of f3b1893 (up to 1.60 uA at fast_hot) and over the 30 of the record (up to 1.66 uA), after the pump's network went to twice its resistance, which halved the current that the load's voltage drives in the gap through the pump's finite gain at code 0 (design notes, F105, F109); the output conductance 0.54 to 1.41 uS.
     - yes
   * - DR67
     - medium
     - The null samples the pump's white noise, new at every pulse, which no transient shows.
     - An estimate from ``.noise`` of the ``az`` loop: the hold capacitor's closed-loop noise against ``ret`` times the null port's gain to the load current.
     - ``stim_loop`` prints ``null_noise_ua``, an estimate: 0.41 to 0.49 uA rms a pulse over the four corners in the CI run of f3b1893.
     - yes
   * - DR68
     - medium
     - The null's loop had no stability row.
     - The loop bench runs the null's loop while ``az`` is high with the load shorted at 13 and 100 Ohm, in the row's least margin; the pulse bench prints the null's input at the fall of ``az`` (``null_error_uv``).
     - ``stim_loop`` (row stim_loops, ``null_13_pm_deg`` and ``null_100_pm_deg``) at every corner: 75.2 and 74.8 deg at tt, 68.0 deg at least (slow_cold), and the row's least margin 60.1 deg at fast_hot in the CI run of f3b1893, once the bench's nodesets came from settled operating points (design notes, F101, F102).
     - yes
   * - DR69
     - medium
     - The new order lengthens ``blank`` to 235 us by default and 380 us at the longest pulse, and a period shorter than the pulse would hold ``blank`` high for good.
     - The sequencer keeps ``blank`` low for 10 ticks between pulses; the artifact and blanking benches take the new order and ``benches/artifact_long.sp`` runs the longest ``blank``.
     - The sequencer's testbench runs periods 0 and 1 at a width of 127 and a gap of 31 and checks the 10 ticks before every rise of ``blank``; rows recovery_long, tone_error_long and injection_long at every corner: 0 failures in 1727 cases, and the rows met at every corner but injection_long, 4.09 uV at fast_hot (CI run of f3b1893).
     - yes
   * - DR70
     - medium
     - 60 samples and the train would take CI to about 36 minutes.
     - CI runs 10 samples at tt and 10 at fast_hot, and the 30-sample sets are the record of ``make stim-samples``; the train runs at tt in CI and at the other corners in the record of ``make stim-train``.
     - CI's printed wall and CPU time: the clean-clone CI run of f3b1893 took 24.9 minutes and 155.6 CPU-minutes, within the 30 minutes.
     - yes

The channel drawn whole was reviewed from a clean clone together with the plan for widening the artifact that the blanking mode records through to 0.3 V of common mode. A first plan put the pins at ``vmid`` with a charge-pumped gate rail; DR52 to DR56 changed it into the plan of kicked series gates with the pins at vss, which a second reading checked (DR57 to DR61). DR55, the keeper on ``ret``, is in the stimulator's table above.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 22 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Done
   * - DR52
     - high
     - A charge-pumped gate rail has no DC solution, so every small-signal bench would see the series switches at ``vmid`` open (105 MOhm at ss, 0 C), about 32 dB of gain lost.
     - Every gate stays between vss and vdd in recording. The pins stay at vss, and the series switches' gate ``sw`` goes below vss only while ``blank`` is high, kicked by a MIM capacitor from ``blank``'s own sequence with thick-oxide PMOS alone on the kicked nodes.
     - Every small-signal bench at every corner (ac, noise, loop, rejection) on the channel drawn whole; the artifact bench at 0.3 V of common mode and 30 mV difference at every corner (rows recovery and tone_error).
     - yes
   * - DR53
     - high
     - A free-running pump would clock every transient and alone pass the CI budget.
     - No clock: the kicks run once at each edge of ``blank``.
     - CI's printed wall and CPU time.
     - yes
   * - DR54
     - high
     - Hold capacitors reset to vss turn the pins' DC difference into a step at every pulse, 1.9 % of each pin's distance from vss.
     - Each hold capacitor is reset from its own plate through a thick-oxide NMOS of 28 to 70 MOhm (design notes, F111).
     - ``benches/artifact_apart.sp`` with the pins 10 mV apart at every corner (rows recovery_apart, tone_error_apart, injection_apart; the last is over its row at fast_hot and stands in ``signoff/pending``).
     - yes
   * - DR56
     - medium
     - The plan budgeted a held plate's charge at q/90 pF, 17 times too strict.
     - A plate is budgeted at q/1.58 nF and a pin at q/1.06 nF, the two sides' difference counted.
     - The injection rows and the pins' currents of the artifact bench (``pin_p_neg_pa`` and the others); the sampled-noise estimate takes a held plate's charge over 1.58 nF.
     - yes
   * - DR57
     - high
     - The pull-down cannot start the kick from vss: a PMOS with its well on vdd stops well above vss, so a kick of a volt leaves the gate too high at fast_hot.
     - A gate node of the series switches' own, with thick-oxide PMOS alone on it; the pull-down's own gate is kicked below vss first, so that the pull-down takes ``sw`` to 0.15 to 0.5 V, and the main 0.7 pF kick then takes it a volt lower (design notes, F110).
     - Rows kick_highest (blanking bench) and kick_highest_long (longest blank) at every corner, at most -0.4 V; the artifact bench prints ``kick_pulled_v`` and ``kick_highest_v``. The planted fault ``tests/faults/kick_wrong_edge.patch`` must fail kick_highest.
     - yes
   * - DR58
     - high
     - Nothing on the chip holds the tissue at vss, and 1 GOhm of faradaic path across each stimulation contact lifts the tissue and the pins toward ``vmid``.
     - A DC return outside the channel of at most about 8 MOhm and DC-blocked stimulation contacts, both conditions of use in the datasheet; the closed-loop bench models that return and 1 TOhm across each half of the load.
     - The closed-loop bench prints the tissue's level and ``ret`` between pulses (``tissue_mv``, ``ret_mv``) at every corner.
     - yes
   * - DR59
     - medium
     - A DC source in series with the electrode's capacitor alone leaves both pins at 0 V, so a pins-apart case would pass with a reset to vss.
     - The source sits between the tissue and the electrode with 1 GOhm across the electrode's 1 nF; the bench prints V(inp) - V(inn) and each hold node's distance from its plate, and one run starts the hold nodes at vss.
     - ``benches/artifact_apart.sp`` (``pins_apart_mv``, ``hold_p_mv``, ``hold_n_mv``) at every corner; ``benches/blank_powerup.sp`` from zero supply with the hold capacitors discharged at slow_cold (row injection_powerup).
     - yes
   * - DR60
     - medium
     - A hold-reset element from the pin cannot conduct at the pin's level, and after a power-up the first blanks with the pins apart would leave about 190 uV.
     - The element runs from the plate to its hold node, a thick-oxide NMOS biased from ``vbp`` in recording and driven fully on by ``por``.
     - ``benches/blank_powerup.sp`` at slow_cold (row injection_powerup).
     - yes
   * - DR61
     - low
     - A PMOS unit with its well on vdd fails as the kick capacitor.
     - Both kick capacitors are MIM (0.7 pF and 0.3 pF), which adds 637 um2 and leaves the channel at 171,048 of the 174,800 um2 that the kit recommends a chip.
     - The kicked gate's printed levels; the channel's DRC in ``signoff/kite_channel.toml``.
     - yes

The stimulator with its null was reviewed over its pulse benches and their mismatch samples before its core was drawn (DR71 to DR74), and the plan for drawing it was then read by hand calculation (DR75 to DR79).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 22 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Done
   * - DR71
     - high
     - The co-simulated sequencer's edges land off their ticks: the first anodic phase lasts 59.8 us against the cathodic phase's 60.0 us in every pulse bench.
     - The sequencer and its wrapper at a precision of 1 ns, so that the Icarus shim no longer runs a tick behind (design notes, F117); the pulse measure checks each phase and the gap against whole ticks within 20 ns, and the two phases against each other.
     - Tests of ``model/stim.py`` with a phase 0.2 us short, 0.2 us long, a gap off its ticks and phases of unequal length; every pulse bench's pulses pass the check, and the pulse bench prints ``cath_us``, ``gap_us`` and ``anod_us``.
     - yes
   * - DR72
     - high
     - stim_edges reads 2.56 and 2.60 us at the slow corners.
     - A 40u/1.75u pair and a 36u/0.875u top mirror in every amplifier, and 9.85 um Miller capacitors on the pump amplifier (design notes, F119).
     - Row stim_edges at every corner on the drawn core: 1.40, 1.90, 1.98 and 0.98 us at tt, slow_cold, slow_hot and fast_hot (clean-clone CI run of 8e9de5f).
     - yes
   * - DR73
     - high
     - The phases carry a current of one sign that the gap does not show.
     - Traced at full scale to the pump amplifier's gain, lower sourcing than sinking, and at fast_hot a part that does not scale with the code (design notes, F122); not mended. The pulse measure prints the net charge's three terms (``net_i0_pct``, ``net_plateaus_pct``, ``net_edges_pct``) and the net charge as a DC current (``net_current_na``).
     - Rows stim_dc_current and stim_dc_current_low (code 3) at every corner, and their samples at tt and fast_hot, 10 in CI and 30 in ``make stim-samples``: in the clean-clone CI run of 8e9de5f the nominal pulses hold (+23.6 and +23.1 nA at fast_hot, the most), and the samples do not (``signoff/pending``). The 30-sample record was not run on the drawn core.
     - no
   * - DR74
     - medium
     - The DAC bench's 32 pulses take about 1000 s a corner.
     - The DAC's steps read at DC: each code held 10 us in the cathodic phase into the load's resistance, at trtol 1 (design notes, F118).
     - Rows stim_dac_steps and stim_dac_monotonic, 0.14 to 0.34 LSB and monotonic at every corner; the bench took 279 to 342 s a corner on the drawn core against 1020 to 1227 s for its 32 pulses on the schematics (``make bench-times`` of the clean-clone CI runs of 8e9de5f and 160990c).
     - yes
   * - DR75
     - high
     - The plan's row for kite_stimnull was not its locked one.
     - ``signoff/kite_stimnull.toml`` runs the loop bench as ``stimnull_loop`` for the locked row and the pulse bench as ``stimnull_pulse`` for the project's row stimnull_i0, both on the drawn cell.
     - ``signoff run signoff/kite_stimnull.toml`` at four corners: stimnull_loops 62.4 to 63.9 deg and stimnull_i0 +0.10 to +0.84 uA (clean-clone CI run of 8e9de5f, SIGNOFF PASS).
     - yes
   * - DR76
     - high
     - A list include stops CI at its first step.
     - ``benches/gen_nodeset.py``, ``benches/gen_stim_nodeset.py`` and ``doc/tables.py`` read ``include`` as a path or a list and walk every included file; the stimulator's nodeset generator includes every stimulator cell through ``benches/stim_cells.inc``.
     - ``tests/test_includes.py``.
     - yes
   * - DR77
     - high
     - The loop bench breaks once kite_stimamp is drawn.
     - The bench's pump is ``xloop``; ``benches/gen_stim_loop.py`` takes the amplifier's eleven ports and moves each Miller capacitor's output plate behind the probe; the nodesets are written again, without the inner nodes that a drawn cell does not name (design notes, F121).
     - On the schematic with the capacitors moved the loops read 62.528 and 60.120 deg at tt and fast_hot, as before (``signoff sim``).
     - yes
   * - DR78
     - high
     - Magic extracts a device a finger.
     - The drawn amplifier and null are simulated from merged-finger netlists (the ``extracted`` key, ``make extracted``).
     - ``make devices``: 48 MOS devices in the merged amplifier against Magic's 131, 60 in the merged null against 177. ``make bench-times`` of the clean-clone CI run of 8e9de5f: every stimulator bench still ran about three times as long as on the schematics (the loop bench 1408 to 1729 s a corner against 216 to 239 s), and the train at tt ran past 30 minutes (design notes, F124). The check against Magic's own netlists on the loop bench at fast_hot is in the design notes (F119).
     - yes
   * - DR79
     - medium
     - The plan's levers cannot meet the edges, the margin and the power together.
     - Speed from the smaller pair and top mirror, settled on the schematic at 62.0 deg at fast_hot; on the drawn core the Miller capacitors are 9.85 um and the top mirror 36u/0.875u, for the power row (design notes, F119). The null port's range was not widened.
     - Rows stim_loops, stimamp_loops, stimnull_loops at fast_hot, stim_edges at the slow corners and stim_power; I0 before the null over 30 samples was not read.
     - partly

