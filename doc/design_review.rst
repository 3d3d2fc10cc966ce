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
     - The servo trims a quarter of the xp shunt until ``out`` equals xn, so PRn carries no DC current. Its crossover lies between 0.3 Hz and the lower edge.
     - ``dc`` prints ``prn_pa``. ``tests/cases/xn_force.sp`` forces +/-20 pA into xn at every corner under the rows ``xn_residual_f_low`` and ``xn_residual_out``. ``loop`` prints ``servo_pm_deg`` inside ``min_pm_deg``.
     - yes
   * - DR12
     - high
     - The pair's drains sit at different voltages, and the gate current moves with the drain voltage.
     - The second-stage NMOS is a scaled copy of the mirror, finger for finger.
     - ``dc`` prints ``drain1_v``, ``drain2_v``, ``drain_diff_mv`` and both gate currents at every corner. The ff sweep from 0 C to 70 C is not written yet.
     - partly
   * - DR13
     - high
     - A reset switch from xn to ``out`` makes the OTA a unity-gain follower with negative margin.
     - No switch to ``out``. The xn reset goes to vcm through about 3 MOhm, so the main loop stays closed through C2 above about 1.3 kHz while ``por`` is asserted.
     - ``loop`` bench measures the main loop with ``por`` asserted (``reset_pm_deg``). ``startup`` prints ``out_vcm_mv``.
     - yes
   * - DR14
     - high
     - At slow_cold the output offset, the rectified tone and the swing leave ``out`` near 0 V.
     - The servo removes the offset. The tran bench settles 750 ms before its window.
     - ``tran`` prints ``out_min_v``, ``out_max_v`` and ``out_dc_v`` at every corner. A run with the tone off is not written yet.
     - partly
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
     - The net gate current flows out of the gates at every corner and in every gain sample (``gate1_pa`` and ``gate2_pa`` of the dc bench, 13.5 to 24.6 pA at fast_hot on the extracted core, signoff run), so the shunts always conduct. No source from vdd was added.
     - ``dc`` prints both gate currents in every sample; the xnforce rows force +/-20 pA into xn at every corner.
     - yes
   * - DR25
     - high
     - The THD window could close before the slow servo responds to the tone, so a drift that would later clip ``out`` stays unseen.
     - The servo's elements are symmetric. The tran bench settles for 750 ms, more than 5/(2 pi f_low) at every corner, and measures the servo output's change over its window.
     - Project row ``servo_settled`` (``tran.vshn_drift_uv``, within +/-50 uV over the 10 ms window), after 750 ms of settling.
     - yes
   * - DR26
     - medium
     - A servo with no bias input would have a leakage-set crossover that is hundreds of times slower at slow_cold, so ``out`` would stay off vcm for seconds after power-up.
     - The servo takes its tail and its integrating elements from ``vpr``, so its crossover follows the pseudo-resistor bias.
     - Project row ``servo_crossover``, at least 0.3 Hz at every corner.
     - yes
