Design notes
============

These notes describe how the channel works and record every design failure met on the way, with its cause and fix. Every figure names the bench and corner that made it. "signoff run" means ``signoff run signoff/kite_lna.toml``. In the sections on operation and in F27, F32 and F33 it simulates the extracted capacitor array, OTA and pseudo-resistor stacks and the schematics of the other cells with estimated wire loads. Figures of F18 to F31 come from such runs on the extracted capacitor array alone, and figures of F1 to F17 from the schematic with estimated wire loads. "Direct" means the project's bench deck run in ngspice on the kit's corner sections with the same cell netlists, at one corner, while a design change was tried.

Operation
---------

The OTA input pair (``xm1``, ``xm2``, 320u/2u in 32 fingers, well on the common source) runs in weak inversion at 2.5 uA a side. The NMOS mirror (``xm3``, ``xm4``, 50u/20u) and the second stage ``xm5`` (30u/20u, three of the mirror's five fingers) run at one current density of about 1 uA a square, so both pair drains sit within 6.8 mV of each other in every sample (``drain_diff_mv`` of the dc bench, signoff run) and the second stage keeps a saturation voltage of 0.13 V at tt and 0.16 V at fast_hot (``stage2_vdsat_mv``, dc bench, signoff run). Nine cap_cmim units of 24 um (7.9 pF) set the loop crossover near 13 kHz with 87 degrees of margin (loop bench, tt, signoff run).

The capacitor unit is 20 um square (about 615 fF), so C1 is 61.5 pF and C2 is one unit. The larger unit divides every current-noise term at the input nodes by 1.5 against the 400 fF unit it replaced, and costs about 0.25 dB of gain through the electrode's 1 nF.

The input nodes carry the pair's net gate current, 17.2 to 21.6 pA each at tt and 13.5 to 24.6 pA at fast_hot over the mismatch samples (``gate1_pa`` and ``gate2_pa``, dc bench, signoff run). The pair's drains sit at about 0.2 V, so the drain-side tunnelling current flows against the source-side one and the net is a fifth of what it was with the drains at 0.45 V. Four shunt units (PMOS w=0.5u l=10u, well on the input node) on each input sink it to ground. The xn shunt and three units of the xp shunt have their gates on ``vsh``, which kite_vcm makes from a 200-unit replica of w=0.5u l=5u carrying 10 pA a unit from vcm. The fourth unit of the xp shunt (``xtrim``) has its gate on ``vshn`` from the servo. Each input's shunt has a quarter of the W/L of eight replica units, so xp and xn settle closer to vcm than the replica alone would put them, and ``out``, which follows xn, keeps the second stage saturated at the trough of the swing (F35). Shunt admittances that load xp and xn alike cancel out of the transfer function above a few hertz, because they compete with C1 and not with C2.

Each pseudo-resistor element is two back-to-back PMOS devices (0.15u/8u) with their sources and well on a common node m, so the element is symmetric and follows a tanh law. An NMOS source follower (0.15u/4u) from m drives both gates, and it is sunk by an NMOS on ``vpr``. The followers of a stack take their drain current from a diode-connected PMOS one Vsg below vdd (``vfd``), because the gate-drain overlap of a follower with its drain on vdd tunnels a few tenths of a picoamp into m when hot. kite_bias closes a replica loop around 220 copies of one element half, which it forces to carry a finger of the 0.5 nA divider. The element is weak enough that its current at zero Vsg stays near the target at fast_hot, where the replica loop reaches the end of its range. Four elements give a lower edge of 4.1 Hz at tt, 1.4 Hz at slow_cold, 2.7 Hz at slow_hot and 13.3 Hz at fast_hot (ac bench, signoff run).

The servo is an inverting integrator with xn on its reference input: a 5-transistor PMOS OTA with a tail of about 0.9 nA, six pseudo-resistor elements from ``out`` to the summing node and 18.2 pF of cap_cmim from ``vshn`` to the summing node. A copy of the six-element chain feeds xn to the OTA's other input, so the leakage drop along the two chains cancels. Because ``out`` - xn is the voltage across PRn, the servo nulls the feedback pseudo-resistor's DC current itself, whatever the replica in kite_vcm leaves between xn and vcm. PRn carries at most 0.90 pA over the 30 samples at fast_hot and 0.18 pA at tt (``prn_pa``, dc bench, signoff run). A diode-connected PMOS (``xlift``) lifts the OTA's mirror diode by one Vsg, so both input drains sit near the output and the two input gate currents match. Moving ``vshn`` moves the xp shunt current, hence xp, and the amplifier moves xn with it. The xn shunt, whose gate is fixed, then changes its current until PRn carries no DC current. Because the trim moves xn as well as xp, and xn is the servo's reference, part of the loop is positive feedback, in proportion to the trimmed fraction of the shunt. A quarter is trimmed, which keeps the servo's margin at 66.6 degrees or more, with a crossover of 0.34 Hz (slow_hot) to 0.80 Hz (tt) (loop bench, signoff run).

The power-on reset holds for about 0.7 ms after the supply ramp. While ``por`` is asserted, xp is tied to vcm, xn is tied to vcm through about 3 MOhm, the replica target of the pseudo-resistors is raised a hundredfold and the servo is held at ``vsh``.

Operating point
---------------

.. list-table:: Supply current at tt (startup bench over its last 200 us, and the ac bench's operating point)
   :header-rows: 1

   * - Branch
     - Current
   * - OTA tail and second stage
     - 6.5 uA
   * - kite_bias (beta multiplier, vbn branch, dividers, replica loop)
     - 1.5 uA
   * - kite_vcm (divider, follower, replica)
     - 0.7 uA
   * - Pseudo-resistor followers, servo
     - under 0.1 uA
   * - Total
     - 10.6 uW at 1.2 V (startup bench, tt, signoff run)

Input pair sizing
-----------------

The thin-oxide pair leaks through its gate. The four parts of the gate current were read from one pair device at 2.5 uA, gate at 0.45 V, source and well on the common source and drain at the mirror voltage, with ``show all`` (``igsov`` and ``igdov`` are not exposed by the kit's build, so they were taken as ``igs - igcs`` and ``igd - igcd``). The gate shot noise in PSP is 2q times the sum of the magnitudes, so the table ranks the candidates by that sum. Currents are in pA, noise in uVrms from 200 Hz to 7 kHz.

.. list-table:: Gate current parts, one device, tt / fast_hot (OTA block bench, schematic)
   :header-rows: 1

   * - Geometry
     - igcs
     - igsov
     - igcd
     - igdov
     - Sum
     - Shot noise a side
     - Flicker a device
   * - 400u/1u, ng=40
     - 1.7 / 3.3
     - 44.8 / 146.3
     - 1.7 / 3.3
     - 4.2 / 5.8
     - 52 / 159
     - 1.14 / 1.98
     - 2.17 / 2.25
   * - 600u/1u, ng=60
     - 1.7 / 3.3
     - 62.9 / 199.4
     - 1.7 / 3.3
     - 6.3 / 8.8
     - 73 / 215
     - 1.34 / 2.30
     - 1.78 / 1.84
   * - 400u/2u, ng=40
     - 6.3 / 12.6
     - 48.7 / 165.5
     - 6.3 / 12.5
     - 4.2 / 5.8
     - 66 / 196
     - 1.27 / 2.20
     - 1.54 / 1.59
   * - 300u/2u, ng=30
     - 6.3 / 12.6
     - 38.3 / 132.0
     - 6.3 / 12.6
     - 3.1 / 4.4
     - 54 / 162
     - 1.15 / 1.99
     - 1.78 / 1.84
   * - 320u/2u, ng=32 (chosen)
     - 6.3 / 12.6
     - 40.4 / 138.8
     - 6.3 / 12.6
     - 3.4 / 4.7
     - 56 / 169
     - 1.18 / 2.04
     - 1.72 / 1.78

The source overlap part dominates and scales with the width, so L = 2 um is the better choice. The fast_hot noise of the whole OTA was flat from 600 to 800 um2 a device, and 640 um2 sits in that range. The mirror width sets the pair's drain voltage, and 7.5u/45u gave the smallest sum at fast_hot (169 pA, against 195 pA for 10u/45u and 223 pA for 5u/45u).

Noise at tt is 4.50 uVrms (signoff run, noise bench). The per-device ``.noise`` contributions of the noise bench at tt, read before the last servo change at 4.48 uVrms in all, give about 3.7 uVrms to the pair, 2.1 uVrms to the shunts, 0.9 uVrms to the mirror and about 1 uVrms to everything else. The kit sets the thermal noise factor of sg13_lv_pmos to 1.85, so the pair's thermal floor alone is about 2 uVrms at a 5 uA tail.

Design failures
---------------

Each entry gives what was seen, its cause and the fix.

F1. Picoamp sinks on thin-oxide NMOS. A w=0.5u l=5u sg13_lv_nmos already sinks 66 pA at zero gate voltage at tt, and a w=0.3u l=60u device 203 pA at fast_hot, so no gate voltage on vpr gave a 2 pA sink. Picoamp bias currents were dropped. The elements now take a nanoamp follower current, and the replica loop in kite_bias sets the follower's level shift so that the element current is right at every corner.

F2. Diode-referenced level shifter. The first element drew its gate bias through a diode-connected PMOS from its own midpoint, which pulls the bias current out of the signal node, and a PMOS shifter pair with the replica at a different level was off by a factor of 20 at the slow corner. The NMOS follower draws no current from the midpoint, and the replica sits within a Vgs of the amplifier inputs.

F3. Beta multiplier VR 40 to 60 % above Ut ln K. The drain sensitivity of the lv pair is large even at L = 8 um, and the K side's drain sat 0.6 V above the unit side's. Matched NMOS cascodes (``xcd``, ``xcs``) hold both drains at one level, which leaves VR 13 % above Ut ln K (startup bench, tt, ``iref_formula_ratio`` = 1.13).

F4. Start-up pull-up too strong. With its source on vdd the pull-up drew 120 nA at tt. Its source now sits on vbp, and the injector is a stack of two narrow devices, so it carries 20 pA after start-up (startup bench, tt).

F5. Timestep too small at the release of por. The release edge stalls the transient at the electrode node. A 1 pF decoupling capacitor in kite_bias and ``method=gear reltol=1e-4 trtol=0.3`` in the startup bench fix it at all four corners (``trtol=1`` still stalled at slow_cold). The tran bench uses ``method=gear trtol=0.3`` without the tighter reltol, because ``reltol=1e-4`` stops its operating point from converging. A slower por output stage made the stall appear at tt, so the output stage stays fast.

F6. Operating point with the default gmin. The default gmin of 1 pS injects picoamps into the input nodes, and the operating point inside the ac analysis fell back to a transient one and left the reference in a wrong state, so the gain read -84 dB (ac bench, tt). The configuration sets ``gmin=1e-15``, ``rshunt=1e15`` (0.5 fA at 0.5 V on each node) and ``itl2=1000`` for every simulation. A bench that finds ``por`` still asserted after its operating point prints nan for its figures.

F7. Servo output that follows ``out``. The first servo was a non-inverting integrator with ``out`` on its reference input, so its output followed ``out`` in band. Through the shunt that made a 1.1 nS feedback conductance across C2, and the lower edge moved to 430 Hz (ac bench, tt). The servo is now inverting with vcm on its reference input, which keeps ``vshn`` quiet in band, and it trims the xp shunt instead of the xn shunt to get the sign right.

F8. Degenerated transconductor as servo. A gm-C servo whose pair was degenerated by pseudo-resistor stacks had an output conductance larger than its transconductance, so its DC gain was below 1 and ``out`` railed at 1.1 V. It was replaced by the Miller integrator of F7.

F9. Leakage along the integrating resistor. Six kite_pseudores stacks in the servo collected about 0.15 pA of gate leakage an element, which built a 76 mV drop along the chain with no signal current and an output offset of 45 mV. The servo now uses twelve elements with a tenth of the device area (``kite_servo_element``), which leaves 0.2 mV across the chain (the servo alone on ideal sources at slow_cold).

F10. Servo noise on the shunt gate. The servo OTA runs at 0.2 nA, and its noise reached the trimmed shunt gate and added 2.4 uVrms at the input. A 9.6 pF capacitor from ``vshn`` to ground ends the integrator's bandwidth near 50 Hz, and noise at tt fell from 5.15 to 4.54 uVrms (noise bench, tt).

F11. Output dead after power-up. With only xp reset, xn started near 0 V, ``out`` railed, and the saturated pseudo-resistor charged the 41 pF on xn at 8 V/s, so ``out`` was still at 1.2 V after 1 ms and would have taken seconds. A reset of xn to vcm through about 3 MOhm keeps the main loop closed through C2 while xn settles, and ``por`` now holds for about 0.7 ms. ``out`` was 6 mV from vcm at 1 ms after this change (startup bench, tt).

F12. Boost held past por. Holding the raised pseudo-resistor bias for 0.5 ms past the release of ``por`` let the servo, whose tail and resistor follow the same bias, wind ``vshn`` up by 0.14 V, and its slow trip inverter drew 1.5 uA of shoot-through. The hold was removed and ``por`` itself was lengthened.

F13. Trim range for a residual of 20 pA. With one of six xp shunt units on the servo, 20 pA forced into xn left ``out`` 322 mV below vcm, because one unit carries only 8.5 pA at tt. Half of the xp shunt is now trimmed, and the servo resistor was lengthened from four to twelve elements to keep its crossover at 1.5 Hz. The offset with +/-20 pA is now -25 and -29 mV (xnforce bench, tt, after the servo change of F15).

F14. Second harmonic from the follower's body effect. The NMOS follower has its body on vss, so the element's gate-source voltage rises with the midpoint by about 0.17 of its movement, and the element conductance grows about e-fold for 0.2 V of common mode. Under the 400 mVpp tone this gives 0.42 % of second harmonic, 0.53 % THD, and a DC drift of ``out`` of about 60 mV over 30 ms (tran bench, tt). This is still open.

F15. Servo dead when hot. The servo OTA's 1u/4u NMOS mirror leaked 220 pA at slow_hot and 2.2 nA at fast_hot at zero Vgs, against a tail of 0.12 to 0.38 nA, and the gate of the series switch tunnelled up to 1.7 nA into its output. ``vshn`` sat near ground, the trimmed shunt pulled xp down and the channel railed, which was the only DC solution there. The loads are now copies of the element sink (0.3u/60u) and the tail is four units (about 0.9 nA at tt). At tt this also raised the servo gain from about 5, and ``out`` moved from 57 mV to 17 mV below vcm (ac bench, tt).

F16. Operating point at slow_cold. At 0 C the Newton iteration of gmin stepping blows up at the common node of the first feedback element next to xn (``xfb.xprn.xe1.m``), because leakage no longer bounds that node during the iteration. The correct state exists, and a temperature sweep from 70 C down to 0 C reaches it for every mismatch sample, but ngspice rebuilds the circuit for every analysis and cannot hand that state to ``ac``. ``itl2=1000`` lets the hot corners and tt converge in every sample. At slow_cold the nominal ac run and about half of the samples still fall back to a transient operating point. Where ``por`` is still asserted the benches print nan. Where it is released, other nodes can still be unsettled (the nominal slow_cold ac run reads a lower edge of 284 Hz), and the sign-off prints a note for every bench whose operating point came from the fallback. This is still open and listed in ``signoff/pending``.

F17. A voided figure catches no fault. With the planted start-up fault, the startup measurement printed ``settle_us = nan`` and exited non-zero, and the sign-off counted that as a run that gave no value rather than a failed row, so the fault was not caught. A start-up that never settles, ends more than 25 % off its formula or leaves the injector above 10 nA is now reported as not settled within the record (``settle_us`` equal to the record length, 1000 us), which fails the 200 us limit.

F18. Second stage in triode at the trough of the swing (design review DR16). The 4.5u/45u second stage ran in strong inversion with a saturation voltage of 0.27 to 0.37 V, so the 400 mVpp output put it in triode at every trough and THD reached 3.3 % at slow_hot. The mirror and the second stage now run at one current density of about 1 uA a square (50u/20u and 30u/20u), which keeps the saturation voltage at 0.13 V at tt and 0.16 V at fast_hot and leaves a trough margin of 172 mV at tt (``trough_margin_mv``, tran bench, schematic, direct). Two denser options were tried first: 50u/10u and 30u/10u (saturation voltage 0.12 V at tt, mirror noise 1.8 to 2.2 uVrms) and 25u/10u and 15u/10u (0.13 V, 1.9 to 2.4 uVrms). The 20 um length halves the mirror's flicker contribution at the same density.

F19. Servo offset against PRn. The servo held ``out`` on vcm, but PRn carries no DC current only when ``out`` equals xn, and xn sits wherever the replica in kite_vcm puts the shunt balance. At fast_hot that left ``out`` 54 mV below vcm and PRn carrying 6.5 pA. The servo's reference input is now xn, which is as quiet in band as vcm.

F20. Leakage along the element stacks. The element follower (0.5u/4u, drain on vdd) tunnelled 0.57 pA into m at fast_hot through its gate-drain overlap, which built a 49 mV drop along the servo's twelve-element chain and moved ``out`` by as much. A follower of 0.15u/4u fed from a diode one Vsg below vdd (``vfd``) cuts this to 0.27 pA. A follower of 0.15u/1u leaked more, not less.

F21. Replica loop out of range at fast_hot. With the 1u/4u element devices, the replica's source sat at 59 mV and its gate above its source, because the element current at zero Vsg already exceeded the 2.3 pA target at ff 70 C. PRp carried 11 pA and the lower edge was 53.8 Hz. The element devices are now 0.15u/8u, and the 220 replica halves are drawn finger for finger (w=33u, ng=220). The lower edge fell to 10.1 Hz at fast_hot and 3.4 Hz at tt (ac bench, schematic, direct). The loop still reaches the end of its range at fast_hot, where the element runs at about 1.1 times its target.

F22. Matched chain on the servo reference. A copy of the twelve-element integrating resistor from xn to the servo's non-inverting input cancelled the leakage drop at tt and slow_hot (``out`` within 1 mV of xn), but at fast_hot the two input gate currents differed by 0.4 pA, which drops 40 mV across 400 GOhm, and before the nodesets of F25 the channel's operating point needed source stepping (90 s at tt). Cascoding the servo inputs from vss to equalise their drains failed, because the output-side cascode has no headroom under an output near 0.5 V. The lifted mirror diode (``xlift``) equalises the drains instead, and with six elements (F29) and the nodesets the matched chain is kept: it halves PRn's current at fast_hot (0.70 to 0.43 pA nominal, ac bench, direct).

F23. Narrow servo inputs. Servo input devices of 0.15u/1u and 0.3u/1u cut the gate current, but the channel's operating point then fell back to a transient one at tt and slow_hot. The inputs stay 0.5u/1u.

F24. Replica current in kite_vcm. With the net gate current at a fifth of its former value, xp settles 11 to 78 mV below vcm. A replica current of 0.4 nA (2 pA a unit) centred xp at tt, but the operating point at tt then needed source stepping, and 600 replica units at 2 nA made slow_hot fall back to a transient operating point. kite_vcm keeps its 200 units at 2 nA, and the servo, which now senses xn, makes the offset harmless to PRn. ``out`` follows xn, so it sits up to 140 mV below vcm at fast_hot (``out_v`` and ``vcm_v``, ac bench).

F25. Operating point at slow_cold (design review DR17). Every bench and every mismatch sample fell back to a transient operating point at slow_cold, and so did 2 of 30 gain samples at tt. These did not help: nodesets of 0.39 V on xp, xn, ``out``, ``vshn`` and the element nodes alone, gmin and rshunt from 1e-13 to 1e-18, 50 and 200 gmin steps, 50 source steps, pivtol and pivrel, abstol of 1e-14 and 1e-16, the KLU solver, and a servo of six elements. The input network alone, with ``out`` driven by a source, converged with ideal capacitors or four large cap_cmim devices and failed with the 200 separate units. The channel without its servo converged with ideal capacitors and failed with the units, and with its servo it failed either way, so no single cell was the cause. A temperature sweep from 70 C down to 0 C at the slow corner stays on the settled state at every step. ``benches/gen_nodeset.py`` runs that sweep and writes the state at 0 C as nodesets for the 115 circuit nodes of the channel (device-internal nodes and the capacitor units' own nodes left out), and the ac, noise, tran, loop and xnforce benches include them. Newton then converges at every corner and in every mismatch sample of the sign-off run, in about a second and mostly without gmin stepping. The one exception is the xnforce case with +20 pA at slow_cold, whose state lies far from the nodesets because the servo cannot take that residual (F29). Nodesets on the picoamp nodes alone (74 nodes) were not enough. The generator runs in ``make netlists`` and in CI, so the nodesets follow every circuit change.

F26. Noise parts in the noise bench. ngspice names each device's input-referred noise total with a trailing space, so a ``let`` cannot reach it, and the input-referred channel part (``idid``) of each device holds the output-referred total. The output-referred parts are consistent (their sum in power equals the device total), so the noise bench runs a second sweep from 200 Hz to 7.5 kHz with per-device output and refers each part to the input with that sweep's own gain. It prints ``pair_flicker_uv``, ``pair_gate_uv``, ``pair_thermal_uv`` for one pair device and ``shunts_uv`` for the three shunts.

F27. Device probes in drawn cells. The extracted netlist renumbers the devices (the pair's 32 fingers a side become single devices in Magic's order, and a symmetric device may have its drain and source swapped), so a probe such as the PRn current at its first element or the pair's gate current could not reach a drawn cell, and the channel first kept kite_pseudores and kite_ota as schematics. Inner nets survive under their extracted spelling (``xe1/g`` becomes ``xe1_g``), but the sign-off does not rewrite the nodesets, and it rewrites a probed inner net only in a bench that instantiates the drawn cell itself. The device figures now come from the ``dc`` command bench (``model/dc.py``), which lists the expanded netlist with ``listing e``, picks the devices by their connections (the pair by its gate on xp or xn, the tail and the second stage by the nets on their drain and source in either order, PRn by its terminal on xn) and prints their operating point in a second run. The noise bench's post picks the pair side and the shunts in the same way from the per-device contributions, the tran bench reads the second stage's saturation voltage from a copy of one finger driven with the stage's gate and drain voltages (its ``trough_margin_mv`` is now the least of ``out`` less that voltage over the window, where it used to take the saturation voltage at the end of the record), and the xnforce bench reads ``out`` and vcm from an operating point before its ``ac``. The nodesets give each inner net of a drawn cell in both spellings. The channel's rows now run on all three drawn cells.

F28. Servo drift under the tone (second plan review, THD window). The tran bench reads ``vshn`` at the start and end of its window, and the project row ``servo_settled`` holds the change within 50 uV. With 20 ms of settling it moved by -364 uV at tt, -183 uV at fast_hot and -56 uV at slow_hot in the 10 ms window (signoff run), so the servo had not settled under the tone. A shooting step was tried at tt: two 10 ms runs with ``vshn`` preset by ``.ic`` at the operating point and 2 mV above it, then a run from the interpolated value. The preset operating point fell back to a transient one, and the last run stopped with a timestep too small at the electrode node. The bench now settles for 750 ms, more than 5/(2 pi f_low) at every corner (0.72 s at slow_cold), and the servo then moves by less than 14 uV over the window. Settled, ``out`` sits 33 mV lower at slow_hot than 20 ms after the tone starts (``out_dc_v`` 0.316 V against 0.349 V), because the pseudo-resistors rectify part of the tone (F14), and its trough reaches 12 mV under the second stage's saturation voltage there (``trough_margin_mv``). THD rises from 0.15 % to 0.30 % at slow_hot and stays at 0.13 to 0.14 % at the other corners (tran bench, signoff run).

F29. Servo margin and PRn current at fast_hot. With twelve servo elements and a third of the xp shunt trimmed, PRn carried 1.1 to 3.0 pA at fast_hot over the mismatch samples (signoff run), because the leakage along the chain set an offset of 27 to 122 mV between ``out`` and xn. Six elements cut PRn to 0.3 to 0.7 pA at fast_hot (ac bench, nominal and samples 3 and 7, direct), but the servo's margin at slow_cold fell to 58.8 degrees, where its crossover (0.56 Hz) sits only a factor of two under the lower edge (1.2 Hz). Trimming a quarter of an eight-unit shunt and raising the integrating capacitor to 21.6 pF gives 65.2 degrees at slow_cold with a crossover of 0.34 Hz at slow_hot (loop bench, direct). Trimming half of the shunt would cover the +/-20 pA of the xnforce case, but its margin was 57 degrees at tt, so the xnforce rows stay unmet.

F30. Timestep too small in the startup bench again. With the six-element servo and its matched chain, the planted start-up fault stalled at the electrode node at slow_hot, so the fault's row errored instead of failing and the fault was not caught. A step limit of 0.25 us then stalled the clean channel at slow_cold. ``trtol=1`` with a 0.5 us step limit runs the clean channel and the faulty one at all four corners (startup bench, ``signoff sim`` with and without the fault's patch applied).

F31. Replica current in kite_vcm, again. With the nodesets in place, the replica's current was cut to 0.5 nA (2.5 pA a unit) to lift the shunt balance, and so ``out``, towards vcm. ``out`` - vcm improved by 9 to 19 mV, but the servo's crossover at slow_hot fell to 0.26 Hz and PRn reached 1.04 pA in one fast_hot sample (signoff run), so the change was reverted.

F32. Operating point of one slow_cold sample on the extracted core. Extracted, the pair's 32 fingers a side each draw their own mismatch. In slow_cold sample 28, Newton did not converge from the nodesets within the default 100 iterations, gmin and source stepping then failed, and the ac and dc operating points fell back to a transient one (gain 36.6 dB, signoff run). With ``itl1=1000`` Newton converges from the nodesets in that sample (op, direct), and the configuration now sets it for every simulation.

F33. Timestep too small in the startup bench, a third time. On the extracted core the clean channel stalled at the electrode node at slow_cold with the 0.5 us step limit (at 0.64 ms), and with a 0.4 us limit during the supply ramp. With the shunts of F35, a 1 us limit then stalled the planted start-up fault at slow_cold. The stall does not follow the limit in order: of 0.6, 0.7, 0.8, 1.2, 1.5 and 2 us, only 0.6 and 2 us ran the clean channel and the fault at all four corners, with the same figures (``signoff sim`` with and without the fault's patch applied). The bench uses 0.6 us, which also ran all eight cases before the shunt change. The cause in the circuit was not found.

F34. Trim range for a residual of 20 pA, third attempt. To take +20 pA at xn, xn and so xp must rise, and the fixed part of the xp shunt then sinks more while the trim can at most turn off. The trimmed fraction must therefore be at least 20 pA / (I + 20 pA), where I is the current of the xp shunt: 25.2, 11.3, 11.2 and 23.4 pA at tt, slow_cold, slow_hot and fast_hot, which asks for 0.44 to 0.64 (operating point, extracted array, schematic rest, nominal, direct). Three variants were run with ``signoff sim`` at the four corners, nominal, on the extracted array and the schematic rest:

- Half of the shunt trimmed with the integrating capacitor doubled to 43.2 pF, with and without the filter capacitor doubled: ``out`` - vcm with +20 pA was -29, -414 (saturated) and -216 mV at tt, slow_hot and fast_hot, and slow_cold fell back to a transient operating point. The servo's margin was 58.2 degrees at tt and 53.5 at slow_cold.
- Three quarters trimmed with 64.8 pF: +20 pA was taken at every corner but fast_hot (-103 mV), but the servo's margin fell to 46.5, 40.7 and 50.9 degrees at tt, slow_cold and slow_hot, and its crossover to 0.2995 Hz at slow_hot.

The larger capacitor restores the crossover but not the phase, because part of the servo loop does not pass through it. A fit of the loop gain to one path that scales with the trim's transconductance over Cint and one that scales with the transconductance alone, of opposite sign, predicts every variant's margin within 1 degree. The second path is most likely xn reaching ``vshn`` through the servo's non-inverting input, which xcref does not filter near 1 Hz. This was not confirmed by a separate run. With -20 pA, ``out`` - vcm was the same within 25 mV in every variant (+307 to +331 mV at slow_cold, -212 at slow_hot, -119 at fast_hot), because xn settles where the xn shunt carries the gate current less 20 pA, and the trim does not set that. The quarter trim is kept, and both xnforce rows stay unmet. A balanced integrator, with the reference side's capacitor equal to Cint, and a change on the xn side are the remaining levers, neither of them tried.

F35. Second stage in triode at the trough at slow_hot. On the extracted core ``out`` settled at 0.306 V at slow_hot under the tone, and at the trough it fell 22.9 mV under the second stage's saturation voltage of 0.149 V (``trough_margin_mv``, tran bench, signoff run), with THD at 0.41 %. The saturation voltage of a stage at about 1 uA a square cannot fall much further when hot, so ``out`` must sit higher. ``out`` follows xn, which settles where the xn shunt sinks the pair's gate current, 50 to 90 mV below vcm with eight units of w=0.5u l=5u. Three attempts were run with ``signoff sim`` on the extracted core, nominal:

- Shunts at half width and twice the length on both inputs, a quarter of the W/L with a quarter still trimmed: xp, xn and ``out`` rose by 34 to 49 mV, and at slow_hot the margin became +24.1 mV and THD 0.141 %. The servo's crossover at slow_hot fell to 0.287 Hz, because the net gate current falls as the gates rise.
- The same with the integrating capacitor cut from 21.6 to 18.2 pF: at slow_hot the margin was +28.4 mV, THD 0.136 % and the crossover 0.339 Hz, the servo kept 66.6 degrees at slow_cold, and noise at fast_hot fell to 4.61 uVrms, because the shunts carry less current at the same W x L. This change is kept.
- Shunts at half width and the old length with 18.2 pF: the margin at slow_hot was only +5.8 mV.

The kept change costs the xnforce case with +20 pA at slow_cold its operating point, which now falls back to a transient one. The channel was already pinned to the bottom rail there, with a gain of -15 dB. It also moves ``out`` - vcm with -20 pA at slow_hot from +43 to +189 mV.

F36. ``out`` settles off vcm after power-up. The power-up record runs the channel for 3 s after a 1 ms supply ramp and asks for ``out`` within 10 mV of vcm once the servo has settled. The servo settles after 2.0 s at slow_cold and 0.43 s at fast_hot, but ``out`` ends 23.4 and 61.7 mV below vcm (``make powerup``, extracted core, schematic rest). The servo nulls ``out`` - xn, the voltage across PRn, and xn settles where the xn shunt sinks the pair's gate current, below vcm (F19, F24). The offset is that of the operating point (19.3 and 60.7 mV below vcm, dc bench), not of an unfinished power-up. No fix was tried. The item stands in ``signoff/pending``.

Noise attempts
--------------

Each attempt was run with the noise bench at tt and fast_hot on the schematic, directly on the netlists of the attempt. The parts are from the per-device ``.noise`` contributions.

.. list-table:: Input-referred noise from 200 Hz to 7 kHz
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - fast_hot
     - What moved
   * - 0
     - the first channel (400 fF unit, pair 320u/2u, mirror 7.5u/45u)
     - 4.50 uVrms
     - 7.26 uVrms
     - shunts 4.70, each pair device 3.51, servo 1.76 uVrms at fast_hot (design review DR18)
   * - 1
     - unit raised to 615 fF
     - not run
     - 5.50 uVrms
     - pair 4.12, shunts 3.19, servo 1.20, mirror 0.81 uVrms
   * - 2
     - attempt 1 with the pair at 160u/4u (same area, narrower)
     - 4.33 uVrms
     - 6.24 uVrms
     - gate current rose to 247 pA a device at fast_hot, so the lever does not hold on this kit
   * - 3
     - attempt 1 with the pair at 120u/6u
     - 4.86 uVrms
     - 7.71 uVrms
     - gate current 403 pA a device at fast_hot
   * - 4
     - attempt 1 with the mirror and second stage at 1 uA a square (F18)
     - 4.02 uVrms
     - 5.04 uVrms
     - shunts 1.22 uVrms, because the net gate current fell to 23 pA, but each pair device rose to 3.29 uVrms (flicker 1.88, drain-side gate current 1.73, source-side 1.62, thermal 1.08)

The channel as it stands (attempt 4 with the servo and shunt changes of F19 to F29) gave 3.98 uVrms at tt and 4.96 uVrms at fast_hot on the extracted array and the schematic rest (noise bench, signoff run). On the extracted core, with the shunts of F35, it gives 3.89 uVrms at tt and 4.61 uVrms at fast_hot (noise bench, signoff run). At fast_hot one side of the pair holds 1.89 uVrms of flicker, 2.13 uVrms of gate-current shot noise and 1.07 uVrms of thermal noise, and the three shunts 1.02 uVrms (``pair_flicker_uv``, ``pair_gate_uv``, ``pair_thermal_uv``, ``shunts_uv``). The drawn pair is 32 separate fingers a side, which carry less gate current than the schematic's one 32-finger device (21.6 against 26.1 pA a side at tt, dc bench, nominal, ``signoff sim`` with and without ``--schematic``), and that took 0.3 uVrms off at fast_hot before the shunt change.

The pair's gate-current parts add up the same whether the drain-side current cancels the source-side one (the shunts then carry little) or not (the shunts carry the sum), because the shot noise of each part and of the shunt current add in power. Each pair device holds about 3.2 uVrms at fast_hot whatever its shape at 640 um2, so two devices already give 4.6 uVrms, and the remaining terms must stay under 2 uVrms for the total to pass 5 uVrms.

Tool and model notes
--------------------

- The kit's PSP build does not expose ``igsov`` and ``igdov``. Use ``igs - igcs`` and ``igd - igcd``.
- PSP reports its charges, capacitances and gate-current parts by the operating source and drain. An extracted pair finger with its drain on the common source prints the same ``cgs``, ``cgd`` and ``igs`` as its neighbour (model bench, ``ota.log``).
- The pair's induced gate noise (the ``igig`` parts of ``.noise``) is as large as its gate-current shot noise in band: 0.77 against 0.86 uVrms a side at tt (model bench, signoff run). The model leaves it out and still lands within 2.2 % of the transistors, 1.2 to 2.2 % low.
- In the noise plots the core and edge flicker sources share one name, so a reader that sums the per-device vectors by name counts flicker twice. A vector named after the device alone is that device's total.
- A failing post script voids every figure of its run, so one unmeasurable figure hides the others of that run.
- ngspice's ``noise`` sweep by decades stops short of its end frequency. The noise bench sweeps 100 Hz to 10 kHz and integrates 200 Hz to 7 kHz.
- The kit's sg13_lv_pmos reports ``vds`` and ``vgs`` as source minus drain and source minus gate.
- The ac plot holds no DC node voltages. The dc bench prints the operating point, and the xnforce bench runs ``op`` before its ``ac``.
- The tran bench's 760 ms at a 5 us step limit takes about 18 minutes a corner on the extracted core. A 20 us limit for the settling, with a pulse on a node of its own marking a time point every 2.5 us in the window, halved that, but ``vshn`` then drifted by -127 uV over the window at tt against -0.8 uV with the 5 us limit (tran bench, tt, ``signoff sim`` and signoff run, before the shunt change of F35), so the bench keeps 5 us throughout. The KLU solver made the same bench's operating point fall back to a transient one and ran five times slower (12 ms record, tt, ``signoff sim``).
- ngspice ignores a nodeset on a node that does not exist, with a warning, so the nodesets carry both spellings of each inner net of a drawn cell.
- ``show`` cuts device names to 21 characters, so it cannot serve to print the operating point of devices found in a listing. The dc bench prints each device parameter with ``print``.
- The integrated noise vector of each device carries a trailing space in its name, so a ``let`` cannot reach it. Its parts (flicker, igs, igd, igig) have no such space.
- Where a deck and its post script print the same figure name, the sign-off kept the post's value in ``values.csv`` (tran bench, ``thd_pct``). A deck cannot overrule its post.
