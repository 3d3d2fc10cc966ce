Design notes
============

These notes describe how the channel works and record every design failure met on the way, with its cause and fix. Every figure names the bench and corner that made it. "signoff run" means ``signoff run signoff/kite_lna.toml``. In the sections on operation and in F27, F32, F33 and F50 it simulates the extracted capacitor array, OTA and pseudo-resistor stacks and the schematics of the other cells with estimated wire loads, and from F58 on it simulates the extracted kite_bias and kite_vcm too; until F71 the routes between the drawn cells were estimated, and from F72 on it simulates the channel drawn whole, extracted flat with its routes. Figures of F18 to F31 come from such runs on the extracted capacitor array alone, and figures of F1 to F17 from the schematic with estimated wire loads. "Direct" means the project's bench deck run in ngspice on the kit's corner sections with the same cell netlists, at one corner, while a design change was tried.

Operation
---------

The OTA input pair (``xm1``, ``xm2``, 320u/2u in 32 fingers, well on the common source) runs in weak inversion at 2.5 uA a side. The NMOS mirror (``xm3``, ``xm4``, 50u/20u) and the second stage ``xm5`` (30u/20u, three of the mirror's five fingers) run at one current density of about 1 uA a square, so both pair drains sit within 6.8 mV of each other in every sample (``drain_diff_mv`` of the dc bench, signoff run) and the second stage keeps a saturation voltage of 0.13 V at tt and 0.16 V at fast_hot (``stage2_vdsat_mv``, dc bench, signoff run). Nine cap_cmim units of 24 um (7.9 pF) set the loop crossover near 13 kHz with 87 degrees of margin (loop bench, tt, signoff run).

The capacitor unit is 20 um square (about 615 fF), so C1 is 61.5 pF and C2 is one unit. The larger unit divides every current-noise term at the input nodes by 1.5 against the 400 fF unit it replaced, and costs about 0.25 dB of gain through the electrode's 1 nF.

The input nodes carry the pair's net gate current, about 18.5 pA each at tt, 8.7 pA at slow_cold and between -1.6 and +2.3 pA at fast_hot, where the source-side and drain-side tunnelling nearly cancel now that both inputs sit on vcm (``gate1_pa`` and ``gate2_pa``, dc bench, nominal in signoff sim and sample 1 of the signoff run). Four shunt units (PMOS w=0.5u l=40u, well on the input node) on each input sink it to ground. Both shunts share one gate, ``vsg``, so a change of ``vsg`` moves both inputs alike, and shunt admittances that load xp and xn alike cancel out of the transfer function above a few hertz, because they compete with C1 and not with C2. A two-way trim feeds each input from a drain-driven PMOS source, so it adds no conductance to either input. The xn source (``xtrn``) has its gate on ``vtrim`` and its source on ``vtop``, and the xp source (``xtrp``) has its source on ``vtrim`` and its gate on ``vbot``, so one sources more as the other turns off. Current pushed into xp acts as a sink on xn, because the centring loop then lowers ``vsg`` for both shunts. The rails come from vcm and not from vdd: a PMOS follower puts ``vtop`` one Vsg above vcm, and a stack of PMOS replicas of the trim devices sets ``vmid`` and ``vbot`` below it, so that each trim device carries about 1 pA at balance (0.9 and 1.2 pA at tt, 0.3 and 0.4 pA at slow_cold, 3.5 and 6.3 pA at fast_hot, ``trim_xn_pa`` and ``trim_xp_pa``). The servo output ``vshn`` reaches ``vtrim`` through a PMOS level shift, and a replica of that shift gives ``vbal``, the value of ``vshn`` at balance, because the balance would otherwise sit at the top of the servo amplifier's output range (F38).

Each pseudo-resistor element is two back-to-back PMOS devices (0.15u/8u) with their sources and well on a common node m, so the element is symmetric and follows a tanh law. An NMOS source follower (0.15u/4u) from m drives both gates, and it is sunk by an NMOS on ``vpr``. The followers of a stack take their drain current from a diode-connected PMOS one Vsg below vdd (``vfd``), because the gate-drain overlap of a follower with its drain on vdd tunnels a few tenths of a picoamp into m when hot. kite_bias closes a replica loop around 220 copies of one element half, which it forces to carry a finger of the 0.5 nA divider. The element is weak enough that its current at zero Vsg stays near the target at fast_hot, where the replica loop reaches the end of its range. Four elements give a lower edge of 4.1 Hz at tt, 1.4 Hz at slow_cold, 2.7 Hz at slow_hot and 13.3 Hz at fast_hot (ac bench, signoff run).

kite_servo holds two inverting integrators of one design, each a 5-transistor PMOS OTA with a tail of about 0.9 nA, inputs of 0.3u/4u, four pseudo-resistor elements from its input to the summing node, and a matched copy of the chain from vcm to the non-inverting input with 4 pF from that input to vcm. The trim loop integrates ``out`` - vcm into ``vshn`` with 6.1 pF, so it never sees the input common mode (F37). Its current reaches ``out`` through C2 and PRn, whose pole at the lower edge falls to the loop's crossover with fast devices at 0 C, so a 12.5 um MIM unit across the integrating chain, about 0.4 of C2, puts a zero at about 2.5 times that pole; the chain is made of PRn's own elements, so the zero follows the pole over the corners (F125). The same capacitor carries the tone to ``vshn``, 11.6 mV p-p at tt. The centring loop integrates xp - vcm into ``vsg`` with 7.95 pF, which holds its crossover under half of the xp node's own pole near 0.5 Hz (F126), and a copy of its four-element chain loads xn to vcm, so both inputs see the same admittance. Both filter capacitors on the outputs return to vcm, because the trim rails follow vcm and any ripple between ``vshn`` and them would move the trim current (F43). Over the 27 crossings of typical, slow and fast devices, 0, 27 and 70 C and 1.08, 1.2 and 1.32 V the trim loop crosses over at 0.50 to 8.6 Hz with at least 68.2 degrees of margin, and the centring loop at 0.11 to 0.57 Hz with at least 66.6 degrees (loop bench, ``signoff sim`` with ``--at`` on the extracted core). The trim loop's crossover spreads because its gain follows the trim's standing current. At the operating point xp sits within 1.4 mV of vcm and ``out`` within 1.4 mV of vcm at tt, slow_cold and slow_hot, and 6.4 and 5.7 mV below vcm at fast_hot, where the difference of each amplifier's input gate currents flows through its chains (F44). PRn carries at most 0.90 pA over 30 samples at fast_hot (``prn_pa``, dc bench, signoff run).

The power-on reset holds for about 0.7 ms after the supply ramp. While ``por`` is asserted, xp is tied to vcm, xn is tied to vcm through about 3 MOhm, the replica target of the pseudo-resistors is raised a hundredfold, the trim loop is held at ``vbal`` and the centring loop at ``vsh``, both amplifiers' inputs are tied to vcm so that their chains need not charge their capacitors, and the tap filter of kite_vcm is shorted. The trim rails are sunk from ``vbn`` and not from ``vpr``, because ``vpr`` rises a hundredfold while ``por`` is asserted (F41).

kite_blank sits between each pin and the electrode-side plate of its C1. In normal operation a thick-oxide series switch (sg13_hv_nmos, 4.4u/1u, 2.2 kOhm at fast_hot, dc bench, CI run of 088ec40) joins the pin to the plate, and each plate's hold capacitor (29 pF, 21 units) is reset to vss, the pins' DC level. While ``blank`` is high, the series switch is open, so the pin floats with the artifact, and the plate is on its hold capacitor. The plate then carries C1 in series with the hold capacitor to ground, about 20 pF, so the main loop's beta rises about threefold and its margin stays above 70 degrees (72.5 to 77.5 degrees, loop bench, CI run of 088ec40). When ``blank`` falls the hold switch opens, a dummy of the series switch's size on the plate releases its channel charge, and the series switch closes. Two NOR gates with long-channel inverters in their feedback give the phases about a nanosecond apart, so no two switches on one plate are on at once.

The pin and the plate form one island of charge, bounded by the electrode's 1 nF and by C1, which only the 1 TOhm bleed drains. Whatever charge a blank pulse takes off the island stays there as a step at the input, which the channel's lower edge removes from ``out`` over tens of milliseconds, and at 130 Hz the steps of successive pulses add. A plate switched to a fixed reference takes C1 times the pin's voltage at the rise of ``blank``, which is 5.8 % of the signal at that instant (C1 over C1 and the electrode's 1 nF). Through the hold capacitor it takes a third of that, C1 in series with the hold capacitor over the same sum (F53). The servo has no hold switch: the plates leave the pins, so neither ``out`` nor xp sees the artifact, and both loops see only the 192 us in which the tone is missing. The artifact bench prints the shift of both servo outputs against the reference after ten pulses (``servo_shift_uv``).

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
   * - Pseudo-resistor followers, both loops, trim rails
     - under 0.2 uA
   * - Total
     - 10.7 uW at 1.2 V (startup bench, tt, signoff run)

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

F37. Common mode at 50 Hz (design review DR28). A diagnostic copy of the rejection bench put a 0 V source in every branch of the DC network at xp and xn and read each branch's current at 50 Hz in the common-mode run (extracted core, schematic rest, nominal, signoff sim, not committed). The difference between the two inputs was 58 pS at tt and 74 pS at fast_hot, which gives the measured 49.4 and about 47 dB. The servo itself set almost all of it: its output moved by 0.36 V/V of the common mode, because it compared ``out`` with xn through a chain with a 16 Hz corner, and the trimmed xp unit then carried 57 pS (tt) and 75 pS (fast_hot) of the difference. The reference chain on xn added 12 and 22 pS, PRn against PRp 5 and 19 pS, and the shunts matched within 2 pS. A second diagnostic with the servo's reference on vcm instead of xn gave 67.2 dB at tt but 51.5 dB at fast_hot, where xp sat 46 mV below vcm and PRn then carried a DC current. The channel therefore compares ``out`` with vcm, centres xp with a second loop, and trims xn with drain-driven sources, which gives 70 dB or more at every corner.

F38. Two-way trim from one servo output, first attempt (DR31, DR35). ``vshn`` drove the gate of the xn source and the source of the xp source directly, with the balance ``vmid`` set by a PMOS replica stack from vcm. The channel's operating point then failed at slow_hot and slow_cold by gmin and source stepping, from zero and from nodesets of a tt state, and its transient fallback left ``out`` on a rail. Bisection with diagnostic copies showed that the channel converged without the xp source, and still failed with that source's drain moved to vcm. The cause was the range: ``vmid`` sat within 10 mV of the top of the servo amplifier's output range (its tail node, one input Vsg above vcm), so at the slow corners no operating point lay inside it. A PMOS level shift between ``vshn`` and the trim, with its replica giving ``vbal``, puts the balance inside the range, and the channel then converges by dynamic gmin stepping at 70 C at the slow corner.

F39. Two-way trim, other attempts. A complementary pair on xn (the PMOS source and an NMOS sink, both gated by ``vshn``, with a PMOS and NMOS replica stack) left the NMOS sink 93 mV of drain-source voltage at tt, 60 mV at slow_hot and none at fast_hot (replica stack alone, op, direct), where the replica NMOS needs only 32 mV of Vgs at 1 nA, and its operating point failed at the slow corners as in F38 (dc temperature sweep at the slow corner, direct). Driving the xp source through two matched PMOS followers, so that no current left the servo output, failed the same way, for the reason of F38.

F40. Follower drain on vdd in kite_vcm. With the tap filtered through a high-value element, 1.45 pA of the follower's gate-drain tunnelling flowed into its gate at fast_hot and put the gate 6.4 mV above the tap. A 270 kOhm rhigh resistor in the follower's drain drops 0.12 to 0.16 V, so that this current nearly cancels the leakage of the filter's switches.

F41. Reset loop railed. With the trim stack sunk from ``vpr``, the loop bench's main loop with ``por`` asserted gave a loop gain under 1e-3 in magnitude at every frequency and ``out`` 495 mV below vcm (loop bench, tt, signoff sim). ``vpr`` rises a hundredfold while ``por`` is asserted, so the stack's sinks outran ``xsrc``, ``vtop`` collapsed and the xp source conducted backwards out of xp. The stack is now sunk from ``vbn``, and the reset loop has 88 degrees or more (loop bench, signoff sim).

F42. Centring loop range at fast_hot. With the shunt units at l=10u, the centring amplifier's output needed to rise above its range at fast_hot, its gain collapsed, and xp sat 31 mV below vcm (schematic, op, direct). Shunt units of a quarter of that W/L (l=40u) need about 50 mV more Vsg for the same current and bring ``vsg`` inside the range. They carry the same current, so their shot noise is unchanged.

F43. PSRR at 10 Hz after the large reference capacitors. With the amplifiers' reference capacitors and output filter capacitors to vss, PSRR at 10 Hz fell to 35.4 dB at tt and 27.4 dB at fast_hot (rejection bench, signoff sim). A diagnostic read the trim rails at 10 Hz: ``vtop`` followed vcm at 0.51 V/V of the ripple, while ``vtrim`` followed the held servo output at 0.06 V/V, so the xn and xp sources moved in opposite senses. With the reference capacitor returned to the reference (vcm) and the output filter capacitors to vcm, the trim's contribution fell to a few mV/V and PSRR rose to 45.5 dB, set by vcm itself until the tap filter of F48 was merged. With it, PSRR at 10 Hz is 57.6 to 70.8 dB over the corners (fast_hot lowest).

F44. DC offsets of both loops at fast_hot (DR30). The integrating chain carries the gate current of the amplifier's inverting input, and the matched chain that of its non-inverting input. Their drains sit at different voltages (0.26 V on the diode side against 0.57 to 0.68 V at the output at fast_hot), so the two gate currents differ (+0.26 and -0.14 pA) and the difference drops across the chain. Three attempts were run at fast_hot (dc bench, extracted core, schematic rest, signoff sim):

- six-element chains, inputs of 0.5u/1u: xp 10.5 mV and ``out`` 11.0 mV below vcm, nominal;
- four-element chains, inputs of 0.3u/1u: 6.1 and 6.0 mV below vcm, nominal;
- four-element chains, inputs of 0.3u/4u, kept for the LFP band: 6.9 and 7.0 mV below vcm nominal, and over 30 samples xp -17.3 to +0.3 mV (14 outside +/-10 mV) and ``out`` -12.1 to -1.4 mV (4 outside).

The spread over the samples is the amplifiers' own offset. Wider inputs would match better but carry more gate current, and no fixed lift of the diode-side drain tracks the output, which moves from 0.2 V at slow_cold to 0.6 V at fast_hot. Both rows stand in ``signoff/pending``.

F45. Reset railed ``out`` through the summing-node precharge. Tying each amplifier's summing node to its input while ``por`` was asserted coupled the held output's slew (the centring loop's preset ``vsh`` settles during the reset) through the integrating capacitor into xp, about 0.8 nA, and ``out`` sat on the bottom rail under reset at tt. The summing node is now tied to the reference, and ``out`` is 20 to 48 mV from vcm at 1 ms at every corner (startup bench, signoff sim).

F46. Timestep too small in the startup bench, a fourth time. With the new input network the clean channel stalled at the electrode node at slow_cold with the 0.6 us step limit, 11.66 us into the ramp, where the beta multiplier starts and ``vbp`` falls by 0.25 V in about 0.1 us. Limits of 0.8, 1 and 2 us stalled at the same instant. With 0.5 us the clean channel and the planted start-up fault run at all four corners (``signoff sim`` with and without the fault's patch applied), and the fault's settle_us reads 1000 us at each.

F47. xnforce at slow_cold (xnforce bench, signoff sim and signoff run). With -20 pA forced into xn at slow_cold the operating point falls back to a transient one, because the trim must carry about 70 times its standing current there and ``vshn`` sits near the bottom of the servo's range, far from the nodesets. A level shift of half the density moved the balance up by about 40 mV and that case converged (2.1 mV), but the +20 pA case at slow_cold then fell back instead, and ``out`` at fast_hot moved 1.1 mV further from vcm. A walk of the forced current from zero in a DC sweep before the operating point did not help, because the sweep's first point failed the same way. The first shift is kept. In signoff sim seven of the eight cases were measured, but in the signoff run, with nodesets regenerated from their own last state, the +20 pA case at slow_cold fell back as well, so six are measured (-8.7 to +0.6 mV, 4.4 to 12.7 Hz). With the nodesets written again for kite_blank (F52), the +20 pA case at slow_cold converges (3.82 Hz, -0.11 mV) and only the -20 pA case falls back, so seven are measured (-8.8 to +0.6 mV, 3.8 to 12.7 Hz, CI runs of d2f625f and 088ec40). When the operating point of the -20 pA case fails outright, the deck still prints its figures as nan, so the datasheet tables mark it as not measured.

F48. Tap filter of kite_vcm. These were tried on the way to the kept filter (rejection bench and a diagnostic of vcm's own supply gain, extracted core, schematic rest, signoff sim):

- a cap_cmim written with ``m=22``: the nodeset sweep fell back to transient operating points at every temperature and wrote a broken nodeset file (vcm at 6 mV) without an error, because the sweep's check read only stdout, where ngspice does not print that note. The check now reads both streams.
- an NMOS-only short across the element (w=0.15u l=0.5u): at slow_cold it has only about 0.38 V of gate drive, so the filtered gate lagged the tap by 1.7 mV at the release of ``por`` and 2.75 mV afterwards. At l=0.13u the lag was 84 to 110 mV, because the short device has a higher threshold. A transmission gate is kept.
- an element at l=40u (about 10 GOhm): the corner was 1.1 Hz at fast_hot and vcm/vdd 0.053 at 10 Hz. It is l=60u now, 0.036 to 0.040 at 10 Hz.
- the divider as it was: the 2 nA that the filter's replica takes from the tap and the follower's lower drain voltage moved vcm by -5 to -6 mV. The lower segments are 300 um long now.

F49. PSRR at 10 Hz at fast_hot, third attempt. A diagnostic copy of the rejection bench at 10 Hz and fast_hot (signoff sim, not committed) read the trim's two rails against ``vtrim``: vtop - vtrim moved by -0.012 V/V of the ripple and vtrim - vbot by +0.025 V/V, so the two sources, at 3.5 and 6.3 pA, injected about 5 pA/V differentially, which accounts for the 0.12 V/V at ``out``. Both come from the small supply dependence of the bias currents through the followers and the replica. Current sources of 1.25u/20u instead of 0.5u/8u for the follower and the level shift gave 57.4 dB, no better, so the shorter sources are kept. With the faster loops of F50 the row reads 58.0 dB in the signoff run and stands in ``signoff/pending``.

F50. Servo drift under the tone at the slow corners. The tone shifts ``out``'s DC level by about -40 mV, because the first element of the trim loop's integrating chain sees the whole 400 mVpp swing and rectifies part of it (F14), and both loops then move to a new balance. With the loops of F44 the trim loop's output still moved by 72.6 uV at slow_cold and 106.5 uV at slow_hot over the 10 ms window after 750 ms of settling, against the servo_settled row's 50 uV (tran bench, signoff run of the merged design). The trajectories of a diagnostic copy of the bench at slow_hot showed ``vshn`` still rising by about 10 mV/s at 750 ms, with the slow part coming through the centring loop, which the xp source of the trim acts through. Three attempts at slow_hot (tran bench, signoff sim):

- the loops as they were: 97 uV;
- both integrating capacitors cut by about a third (9.1 to 6.1 pF and 6.8 to 4.6 pF), which lifts both crossovers by about 1.45 times and keeps at least 66.6 degrees: 67.6 uV;
- the same with 1 s of settling in the bench: 13.5 uV, and -11.2, 10.8 and 30.4 uV at tt, slow_cold and fast_hot.

The last is kept. The tran bench is the longest of the sign-off, and 1 s of settling adds about a third to it.

F51. Thin-oxide series switch. A sg13_lv_nmos of 1u/1u with its gate at 1.32 V passes 4.4 nA of gate current into its channel at fast_hot (op of the device alone, direct ngspice), which would flow into a pin whose only DC path is the 1 TOhm bleed. The series, hold and dummy devices are sg13_hv_nmos, whose model has no gate current, at 1 um length. A 4.4u/1u device gives 2.2 kOhm at fast_hot and 4.5 kOhm at slow_hot (dc bench, CI run of 088ec40), against 14 kOhm for the noise budget.

F52. Newton from the nodesets after kite_blank was added. With no nodesets for the new nodes, the ac bench's operating point at tt fell into gmin stepping and then source stepping (signoff sim). The nodesets were written again by ``benches/gen_nodeset.py``, and every bench's operating point converges by Newton again.

F53. Injection set by the signal at the rise of ``blank``. With each plate switched to vss during ``blank``, as first planned, the blanking bench read 5.24 uV at tt. In a first version of the artifact bench, with ten pulses of ``blank`` alone, the steps at the input ranged from -5.5 to +5.8 uV, and nine of the ten were within 1.1 uV of -5.8 % of the tone at that pulse's rise of ``blank``, C1 over C1 and the electrode's 1 nF (signoff sim, tt). The plate leaves the island holding C1 times the pin's voltage at that instant and comes back empty. Three attempts at tt (blanking bench and loop bench, schematic of kite_blank, signoff sim):

- plates on vss: injection 5.24 uV, main loop with ``blank`` high 86.5 degrees;
- plates on a hold capacitor of 29 pF reset to vss, one large cap_cmim: 0.98 uV, 75.1 degrees;
- the same with 14.5 pF: 0.43 uV, 67.8 degrees.

The 29 pF hold capacitor is kept, as 21 units of 30 um that the layout generator can draw. It reads 1.30, 1.61, 1.87 and 1.69 uV at tt, slow_cold, slow_hot and fast_hot, and the main loop with ``blank`` high keeps 72.5 degrees at fast_hot and 77.5 degrees at slow_cold (signoff sim). A smaller capacitor takes less charge but raises beta further.

F54. Length of the artifact bench. At a 2 us step limit one case of ten pulses took 5.3 minutes at tt (artifact bench, signoff sim), and four cases would have made the artifact bench the longest of the sign-off. At 5 us a case takes 2 to 2.5 minutes, and the step still falls to the edges of the pulses and of ``blank`` at their breakpoints. The blanking-alone case is a bench of its own with three pulses (``benches/blanking.sp``), so that the planted fault reruns a bench of about 1.5 minutes.

F55. Timestep too small in the startup bench, a fifth time. With kite_blank between the pins and the array, the clean channel stalled at the electrode node e1 at tt and slow_hot, 0.718 ms into the run, near the release of ``por`` (startup bench, CI run of d2f625f). The planted start-up fault then could not be told from the clean channel. At tt a 0.25 us, a 0.4 us and the 0.5 us limit with trtol=7 all ran, and a 1 pF wire load on each pin in place of 10 fF stalled as before. At the other corners the 0.25 us limit stalled at slow_cold (0.638 ms) and trtol=7 at slow_cold (11.75 us, as in F46). The 0.4 us limit runs the clean channel and the planted fault at all four corners (``signoff sim`` with and without the fault's patch applied), and the fault's settle_us reads 1000 us at each.

F56. Model bench without C1. Once kite_blank sat between the pins and the array, the model bench read C1 between each pin and its input node and found 0 F, and every model figure read nan at fast_hot (model bench, signoff sim). C1 now lies between each plate and its input node, and the model bench reads it there, with the series switch in series with the electrode.

F57. Datasheet tables after a failed xnforce case. In the CI run of 088ec40 the operating point of the -20 pA case at slow_cold failed outright instead of falling back to a transient, so the deck printed no figure at all, and ``make tables`` stopped on the missing figure. Presetting ``por_v`` before ``op`` made ngspice print the figures under plot prefixes (``op1.out_vcm_mv``), and ``make tables`` stopped on the fast_hot case in the CI run of 5effde2. The deck now keeps a flag that only a converged operating point with ``por`` released sets, and prints both figures as nan otherwise, so the table reads not measured for that case.

F58. Drawing kite_bias (``layout/kite_bias.tcl``, DRC and LVS of ``signoff run signoff/kite_bias.toml``). On devices under 0.5 um wide the generator's own vias and joined gate strips broke M1.b and M2.b, so every device is generated with Metal1 only and the script draws its vias, moved 0.55 um outward on single-finger devices. The generator's label centres sit half a grid step off and it leaves the last contact of a multi-finger device unlabelled, so unsnapped wires left slivers under 0.16 um (M1.a); coordinates are snapped and later contacts are stepped from the first. The generator's gate strip stops short of the last contact of a 20-finger row and is redrawn over the row. Jumper ends and lone via pads under the minimum area (M2.d, M3.d) get 0.4 um pads. A bottom-plate Via4 inside a MIM outline (MIM.i) now lands on the Metal5 bridge between units. The middle NMOS row was more than 20 um from a substrate tap (LU.b) and has a ring of its own. The vss label on the 0.16 um ring broke Pin.e and left the port unconnected (LVS: untied substrate), so it sits on the vss track. Magic extracts 0.44 pF from rep to repg, mostly the 220 replica fingers' area over their well. It was 0.65 pF at the minimum row pitch of 2.05 um, so the rows are 2.6 um apart, and 3.2 um gave almost nothing more (0.43 pF).

F59. Drawing kite_vcm (``layout/kite_vcm.tcl``, DRC and LVS of ``signoff run signoff/kite_vcm.toml``). A straight divider segment of 280 or 300 um does not fit a cell that the 30 pF filter sets at about 160 um, so each segment is two straight halves in series, all 13 strips side by side in one orientation. LVS merges the halves, and the extra pair of contact heads adds about 0.04 % to each segment, the same above and below the tap. The resistors' default head vias left Metal2 pads under the minimum area (M2.d) and are replaced by Metal1 links. The gate strips of the 0.5 um fingers stay on Metal1, because the generator's Metal2 strip came 0.15 um from the drain vias (M2.b). A via stack to Metal5 under the filter landed inside its vss bottom plate and shorted vcm to vss (LVS), so stacks under the MIM blocks stop at Metal4. The stub loop of xpm (25 fingers) stopped one finger short and left its last source open. xfsn sat 21 um from the ring (LU.b), so tie bars run beside every NMOS group. The filter's gate node couples 0.042 fF to ``por`` and 0.021 fF to ``porb`` (extracted).

F60. Zero reference current on the extracted kite_bias. The startup bench first added the reference diode's fingers with the sign of their listed drain. Magic extracted the two fingers of xm1 with drain and source exchanged, PSP reports ids by the operating drain and source, and the two terms cancelled, so iref read 0 and settle_us 0 at tt and slow_cold (bias_startup bench, ``signoff sim signoff/kite_bias.toml``). The bench adds the magnitudes of the picked fingers, because the diode and the injector conduct one way only, and reads 12.8 to 16.3 us (``signoff run signoff/kite_bias.toml``).

F61. Planted faults on the drawn kite_bias. Both faults patched the schematic of kite_bias alone, which the channel no longer simulates, so each now patches the drawing and the schematic alike. With the start-up fault the injector's gate sits on vbn, and the startup bench, which found the injector by its gate on kick, found no device and stopped at tt and fast_hot, which catches nothing. It finds the injector by its drain and source, and the fault reads settle_us 1000 us at tt and fast_hot (startup bench, ``signoff sim`` with the patch applied). The tenfold target could not be drawn without rerouting the divider array. xpd drawn with one row of 20 fingers in place of five raised the lower edge to 17.6 Hz at tt and 45.0 Hz at fast_hot, under the 50 Hz row, so that fault would not be caught (ac bench, ``signoff sim`` with the patch applied). The divider stack drawn 8 um long in place of 80 um gives 22.4 Hz at tt, 7.8 Hz at slow_cold and 68.5 Hz at fast_hot, and is the planted fault (``tests/faults/divider_short.patch``).

F62. xnforce at slow_cold once kite_bias changed. With xbst as ten 5 um fingers the +20 pA case at slow_cold fell back to a transient operating point (f_low read 713 Hz and was voided), and it did so with the schematic of kite_bias alone, with 50 fingers too, and with the drawn cell (xnforce bench, ``signoff sim`` at slow_cold). The -20 pA case at slow_cold had fallen back since F47. Newton from the unforced settled state was at the edge of converging for both signs. ``benches/gen_nodeset.py`` now continues the settled state at slow_cold with the current forced into xn, in ten steps of a DC sweep, and writes one nodeset file for each sign, which the xnforce deck selects by its ``iforce`` parameter. All eight cases now converge by Newton, within -8.7 to +2.3 mV and 3.9 to 12.7 Hz (xnforce bench, ``signoff sim`` at every corner), and the -20 pA case at slow_cold reads +2.34 mV and 3.88 Hz.

F63. Device count of the drawn cells. Magic extracts every finger as its own device: 98 MOS in the OTA, 384 in kite_bias and 159 in kite_vcm. kite_bias and kite_vcm are simulated in the channel from their netlists with the parallel fingers merged (``layout/merge_fingers.py``), 35 and 17 devices. Against Magic's own netlists of both cells the merged ones give the same gain, the lower edge within 0.3 %, noise within 0.01 %, the centring loop's margin within 0.2 degrees and the same start-up time at tt, slow_hot and fast_hot (ac, noise, loop and startup benches, ``signoff sim``).

F64. Merged OTA. The OTA's 98 fingers merged into 10 devices cut the loop bench from 31 s to about 20 s at tt, with the gain, the lower edge and f_high within 0.5 %. At slow_hot, however, the centring loop's margin fell from 66.6 to 64.3 degrees and its crossover from 0.342 to 0.311 Hz (loop bench, ``signoff sim``), while merging kite_bias and kite_vcm moved it by 0.2 degrees. The cause was not traced further. The OTA keeps Magic's own netlist, since the CI budget holds without the saving.

F65. Cost of the tran bench. At a 5 us step limit through its 1.01 s the tran bench took 658 s at tt, 749 s at slow_hot and 772 s at fast_hot when run alone (CPU time, ``signoff sim``), and about 31 minutes a corner in the CI run of fb3e4bf. Settling at a 20 us limit, with a PWL source on a node of its own putting corners every 5 us over the window, took 222 to 279 s, but ``vshn`` then moved by +29 uV over the window at tt against -7 uV at 5 us, and by +64 uV at slow_cold, past the +/-50 uV of servo_settled. A record of ``vshn`` at tt with a 10 us limit and the same window showed the cause. The corners cut the step to about 0.9 us over the window, the tone's rectified level changed with the step, and the mean of ``vshn`` fell by 32 uV over the 10 ms after rising by 12 uV over the 50 ms before. The switch of step also ramped ``out`` by up to 2 mV over the window, which leaked into the harmonics (THD 8 % high at fast_hot), so the harmonics are now fitted together with a level and a slope. One 10 us limit through the settling and the window reads -6.3 uV at tt and -15.5 to -15.8 uV at the other three corners, THD 0.1047 % at tt and 0.1532 % at fast_hot against 0.1068 % and 0.1435 % at 5 us, and the gain within 0.001 dB (tran bench, ``signoff sim``). The pulse benches run their tone at a 10 us limit with corners every 5 us from 20 us before each pulse to 300 us after it (the artifact bench 146 s against 211 s at tt). At 20 us their tone gain read 0.015 dB high. Their tone error and injection move with the step limit by more than 0.01 dB and 0.05 uV, as much as a 4.9 us limit in place of 5 us moves them (1.09 against 1.51 uV of injection at tt), so those two figures carry that much numerical spread.

F66. Pseudo-resistor bench at slow_cold. The bench biases one stack from the schematics of kite_bias and kite_vcm and started from zero. With both cells' schematics as they now stand (xbst in ten fingers, the capacitors in MIM units) its operating point fell back to a transient one at slow_cold, where the reference stayed in its zero-current state (vcm 1.0 mV, ``por`` asserted), and the row read no value (``signoff run signoff/kite_pseudores.toml`` in a clean-clone CI run of 5567662). Either new schematic alone converged beside the other's earlier version, and both together failed with xbst back at 100 fingers as well, so the zero state comes from Newton's path from zero and not from one change. ``benches/gen_nodeset.py`` now writes the channel's settled state of the bias, vcm and PRn nodes under the bench's names (``benches/nodeset_pseudores.inc``), and the bench reads 5.09, 2.15, 3.45 and 15.28 Hz at tt, slow_cold, slow_hot and fast_hot (``signoff sim``), as before the change.

F67. Numerical spread of the injection. Ten mismatch samples of the blanking bench at tt had read 1.19 to 3.25 uV of injection, one above the 3 uV row (design review, DR46). The spread was the simulator's, because the nominal circuit read +1.62, -2.06 and -2.10 uV at tran step limits of 10, 9.9 and 9.8 us, and without the tone the difference of two such runs wandered by up to 1.9 uV at the floating input nodes across the 10 us stretches between pulses, where the old windows lay, while it held within 0.1 uV inside the 5 us stretch around each pulse (blanking bench, tt, the ``signoff sim`` deck of a trial cell with ``mm_ok=0``, run directly). The 5 us stretch of ``benches/pulses.inc`` now runs from 110 us before each phase to 400 us after it, and the bench measures inside it. Five samples at tt and five at slow_hot then read 1.48 to 1.91 uV (``signoff sim signoff/kite_blank.toml blanking --samples 5``, with the OTA from its schematic), almost all of it the plate's share of the signal at the rise of ``blank``. The devices of kite_blank keep their sizes, because their mismatch moves the step by a few tenths of a microvolt.

F68. A second operating point at fast_hot. With the OTA taken from its schematic, the channel at fast_hot settles with xp 36 mV below vcm and ``vsg`` at the centring integrator's rail, and the centring loop has no crossover (loop bench of ``signoff/kite_servo.toml`` and dc bench of ``signoff/kite_inputdc.toml``, ``signoff sim``). Magic's netlist of the drawn OTA gives xp 6.9 mV below vcm, while a schematic split finger for finger as drawn still lands at -32 mV, so the channel has two DC solutions at fast_hot and Newton's path through the netlist picks one (dc deck at fast_hot, run directly). The schematic OTA also makes the operating point of ``signoff/kite_inputdc.toml`` fall back to a transient one at slow_cold. The configurations of kite_inputdc, kite_servo and kite_blank therefore list the drawn OTA beside their cell, which converges at every corner. Which state a power-up reaches at fast_hot is not known, because the power-up record has not been run on the present input network, and the item stands in ``signoff/pending``.

F69. Nodesets that drifted with each rebuild. ``benches/gen_nodeset.py`` started its temperature sweep from the nodesets it had written before, so every rebuild moved them by up to 0.3 mV and a clean clone ran from other nodesets than its tree. In the clean-clone CI run of ad8231b the operating points at slow_cold then fell back to transient ones in the channel's ac, noise and tran benches, in three of the 30 dc samples, in the dc bench of ``signoff/kite_inputdc.toml`` and in the OTA's loop bench. The sweep now starts from ``benches/nodeset_start.inc``, a fixed settled state that the generator never rewrites. From that run's nodesets Newton at slow_cold needed more than 1000 iterations in each of those decks, and gmin and source stepping failed after it, while with itl1 at 5000 every one converged (the decks of that run, run directly). The channel's configuration and that of kite_inputdc set itl1 to 5000 and the other cells' configurations 1000, raised from the default of 100, because 5000 costs the loop bench 50 s a run in its reset mode (147 against 97 CPU-seconds at tt, ``signoff sim``).

F70. CI over its budget with every cell drawn. The clean-clone CI run of 9e55385 was green but took 32.3 minutes of wall time and 210.4 CPU-minutes on 8 cores, against 30 and 120. The plain bench decks did not set ``num_threads``, so ngspice ran each on two threads for little gain (the artifact bench at tt took 505 CPU-seconds on two threads against 383 on one, its deck of that run, run directly). Every deck now sets ``num_threads=1``, the cells' own configurations keep itl1 at 1000, and the injection row of ``signoff/kite_blank.toml`` runs three mismatch samples at each of its two corners in place of five. The clean-clone CI runs of 9fbede5 and 8aca7b4 then took 29.1 and 23.7 minutes and 192.1 and 157.3 CPU-minutes, which still missed the 120 CPU-minutes, with the tran bench about a third of the total (F71).

F71. Merged OTA and kite_inputdc for the CI budget. A bench's cost per time step is almost all device evaluation, and the OTA's 98 fingers and kite_inputdc's 27 were 125 of the channel's 361 MOS devices. ``layout/merge_fingers.py`` merges them into 10 and 17 devices, which cut a 60 ms run of the tran bench's deck at tt from 60.4 to 40.4 s, and every configuration that holds the OTA, kite_inputdc, kite_bias or kite_vcm simulates it from its merged netlist, written by ``make extracted`` from ``layout/extract.toml`` because a configuration that gives a cell an ``extracted`` key cannot extract that cell. The tran bench runs both transients with the trapezoidal rule at a 20 us limit, which settles ``vshn`` where Gear's method does at 15 us with a quarter fewer time points, while Gear's method at 20 us left ``vshn`` still rising at 1 s and servo_settled at +44.4 uV at tt; servo_settled now reads -4.9 to +24.1 uV over the four corners (tran bench, ``signoff sim``). The loop bench gives Newton 100 iterations in the three operating points of its reset mode, where 5000 ran out before gmin stepping found each point (12.5 s a point at tt), and ``signoff/kite_servo.toml`` sets itl1 to 5000, because at 1000 its loop bench at slow_cold took 510 s through gmin stepping against 88 s. The clean-clone CI run of 7f4a13d was green in 19.3 minutes and 115.1 CPU-minutes, with every configuration but the channel's at SIGNOFF PASS and the channel's at SIGNOFF OPEN on the rows already pending. The merged netlists move the loops' picoamp balance at fast_hot, for a cause not traced, and the injection there reads 2.22 uV against 1.50 uV with Magic's netlists (blanking bench, ``signoff sim`` of copies of the configuration, never committed), so it carries about 0.8 uV of spread and the row holds with 0.78 uV of margin.

F72. The channel drawn whole, and the names on its flat netlist. ``layout/kite_lna.tcl`` places the eight drawn cells and joins them by straight routes, and ``signoff/kite_lna.toml`` lists kite_lna alone, so every row runs on the flat extraction with its routes, whose inner nets the sign-off names by their schematic path joined with underscores (xfb_xservo_sum). A first netlist of the project gave the nets their dotted paths back, the respelled nodesets met no node, and the ac bench at tt fell back to a transient operating point with ``por`` at 1.2 V and read 30.2 dB (``signoff sim``). ``layout/channel_netlist.py`` now keeps the sign-off's spelling, names each device by its leaf instance (xota_X12) and checks each cell's fingers against its schematic, the command benches respell names through ``model/names.py``, and the loop bench opens its three loops at the cells' ports on a copy of that netlist (``layout/loop_netlist.py``). Nodesets from the schematic's settled state then failed Newton at tt, so ``benches/gen_nodeset.py`` settles the flat netlist itself, from which Newton converges at tt, slow_cold and fast_hot in 1.5 to 2.2 s (the ac deck, run directly). On the flat extraction xp_vcm has one sample of 30 outside +/-10 mV at slow_hot and 12 at fast_hot against 9, out_vcm 3 at fast_hot against 2, and CMRR at 1 kHz reads 80.5 dB at slow_hot, 0.5 dB of margin (dc and rejection benches, CI run of 06de397).

F73. The model's blocks on the channel drawn whole. With kite_lna listed alone the model bench took its OTA, pseudo-resistor and kite_inputdc block runs from their schematics, and its noise then lay 6.92 % from the channel's ``.noise`` at fast_hot (0.19 % at tt; model bench, ``signoff run`` of the channel's configuration during design). The block runs now take a cell's merged extraction where ``make extracted`` writes one (the OTA and kite_inputdc), so the blocks are the drawn cells: 1.28 to 2.28 % over the four corners (model bench, CI run of 06de397).

F74. MIM beyond the kit's recommendation. The kit's DRC deck, which the sign-off runs with its recommended rules, found the channel drawn whole holding 201,519 um2 of MIM against MIM.gR, a recommended total of 174,800 um2 a chip. A thick-oxide sg13_hv_nmos gives 4.2 fF/um2 at 1.2 V of gate but 1.2 to 1.3 fF/um2 below 0.5 V (ac of one device, run directly), so the servo's floating capacitors and kite_blank's hold capacitors, which are reset to vss, stay MIM. kite_vcm's filter sits at the divider's tap, 0.7 V or more, where the device gives 3.30 to 3.94 fF/um2, so it is now 15 such units of 10 x 45 um, about 22 to 27 pF against the 30 pF of its 25 MIM units. The array's 66 dummy units are now strips 12 um across, so every active unit still faces MIM across the same 4 um gap. The channel holds 170,411 um2 and passes DRC, and in the CI run of 06de397 kite_vcm's vcm_headroom reads 197.4 to 372.7 mV and kite_caparray's array_gain 40.002 to 40.027 dB over 30 samples at each corner, both configurations ending SIGNOFF PASS, and the channel's PSRR at 10 Hz 68.1, 69.1, 68.3 and 58.2 dB at tt, slow_cold, slow_hot and fast_hot (rejection bench, extracted core).

F75. CI over its budget with the channel drawn whole. The clean-clone CI run of 0a7c7dd was green but took 21.9 minutes of wall time and 125.6 CPU-minutes, against 30 and 120, because the channel's configuration now extracts and checks the whole channel, ``signoff/kite_channel.toml`` adds DRC, LVS and 124 ac runs of it, and every fault of the channel's configuration draws and extracts the channel again. The artifact bench now runs its case with ``blank`` held low at tt alone, where it shows why the blanking mode exists, and the dc bench reads the flat channel's devices from its netlist in place of a listing run of ngspice (the same devices and figures at tt, ``signoff sim``). Each fault rebuilds only its patched cell and the channel (``make -W``). The clean-clone CI run of 06de397 took 18.8 minutes and 106.1 CPU-minutes.

F76. Thin-oxide pair in the stimulator's reference. kite_stimbias's first thin-oxide NMOS pair reached only about 60 mV of Vgs at fast_hot, and its current moved from 1.06 to 1.23 times its formula as cascodes were tried. The pair is now sg13_hv_nmos 80u/2u, which reads 1.05 to 1.09 times its formula at the four corners (stim_startup bench, ``signoff sim``).

F77. The DAC's vmid kicked by its switches. A code change moved vmid by 18 mV at tt, the charge of the 62 tree switches on the string's 0.75 MOhm. 1 pF from vmid to each rail cuts it to 0.5 mV and keeps vmid at vdd/2 through a supply step (stim_dacdc bench, tt, ``signoff sim``).

F78. The start-up pull-up of kite_stimbias left on. With its source on vb it stayed closed after start-up and drew up to 14 nA from vb at fast_hot. A series PMOS that the por timer opens now takes it off at least 10 us before ``por`` falls (stim_startup bench, fast_hot, direct).

F79. The stimulator on a bare 10 Ohm supply. With nothing at the supply pin the pulse bench stopped with a time step too small at a phase edge, and ran with 1 Ohm or 100 nF at the pin, which points at the input buffers' supply rejection. The benches keep 100 nF at the pin, which leaves a 60 us phase's dip as it is, and the bare case is the record of ``make stim-bare-supply`` (pulse bench, ``signoff sim`` at the four corners).

F80. The closed-loop bench's operating point. The channel with the stimulator beside it ran Newton's 5000 iterations and gmin stepping failed, although each converged alone, because the stimulator had no nodesets. The stimulator's nodesets (F86) mended it (the bench's deck cut to its operating point, direct).

F81. The sequencer in d_cosim. d_cosim cannot take back a time step, and a step cut back behind the sequencer's time voided the run with a time reversal. The sequencer runs at a precision of 1 us with its clock inside the wrapper, and every deck keeps its steps across the sequencer's edges at 0.5 us (``benches/stim_edges.inc``); a deck cannot run the sequencer twice, so the load bench's four cases are four pulses of one transient (pulse bench at tt, ``signoff sim``).


F82. Charge mismatch from the anodic phase's end. wake fell with the anodic phase, so its current stopped within a step while the cathodic one decayed through the gap, for +1.9 to +2.8 % at tt. wake now stays 3 ticks past the anodic phase and dis rises 2 ticks after it, so the pump drives both falls (pulse bench, ``signoff sim``).

F83. The load charged before the first pulse. Nothing held stim while the pump slept, so the operating point left the load at -0.17 V at tt and +0.45 V at slow_hot, where the anodic phase carried 56 uA against 190 (CI run of b854bd9). A keeper from stim to ret while the pump sleeps gives the load a DC path, and both phases then read 192.3 uA at slow_hot (pulse bench, ``signoff sim``).

F84. Time step too small at the sequencer's edges. The pulse, load, DAC and power benches stopped at some sequencer edge, a different one at each change, as a bridge's ramp began; no option or source change mended every run. With d_cosim's output delay at 0 an event comes at a time point already taken, and every sequencer bench ran at every corner (``signoff sim``).

F85. The loop bench's operating points. With the amplifiers awake each took Newton's 1000 iterations and about 50 s. The bench starts from nodesets of its own operating points (``benches/gen_stim_nodeset.py``) and takes about 10 s a corner (``signoff sim``).

F86. The closed-loop bench's transient. With the stimulator's nodesets its operating point converged in 39 s, but the transient stopped 1 us after dis rose at the channel's reltol of 1e-3, and at 3e-4 three pulses cost over 15 CPU-minutes. F89 mended the stop and the reference (closed-loop bench at tt, direct and ``signoff sim``).

F87. CI's CPU time moving with no change to the work. Three clean-clone runs of the same figures took 149.5, 148.2 and 124.5 CPU-minutes (dc878b0, 692e2a6 and 4488b19), about 20 % apart, and the stimulator explained about 5 of the 45 CPU-minutes of growth. The machine's load moves a run's cost (F91).

F88. Phase edges over 2 us. With 9 um Miller capacitors in the pump and 12 um in the buffers the slowest edge read 3.59 us at slow_hot. The input buffers were the limit; 8 um in the buffers and 4 um in the pump gave 0.80 to 1.49 us with every loop at least 66.5 deg (CI run of dc878b0). The amplifiers sized for 0.5 mV changed this trade (F94).

F89. The closed-loop bench's stop and its reference. At an abstol of 1 pA the transient stopped within the first microsecond on the stimulator's load current; it runs at 100 pA. A reference copy of the channel settled 3 mV apart at vshn and made Newton fail at the slow corners, so each pulse's reference is the channel's own record of the tone before its blank (``model/stim.py``), at about 3 CPU-minutes a corner (``signoff sim`` at every corner).

F90. The stimulator's wake in the recording. At wake the return buffer kicked ret by 50 mV and the pump answered with about 100 uA through the floating load, 5 us before blank, and recovery never ended (CI run of 294c0e1). A 400 um wake keeper, 13 Ohm at tt and 100 Ohm at slow_cold, now shorts stim to ret from the rise of en to the cathodic phase, behind 200 kOhm at each gate so that no bench stops at its edges; recovery 9.2 to 25.2 us at every corner (CI run of c2493e2).

F91. CI's CPU time. The clean-clone CI run of c2493e2 took 149.0 CPU-minutes, over 120, with kite_lna at 87.5; the run of d2e6601 on a later machine took 15.8 minutes and 95.4 CPU-minutes with the same figures, the tran bench at 157 s a corner against 318 s, so the machine, not the work, made the difference. The order of benches in a configuration does not set the order of the runs (CI run of 7511739).

F92. The DAC bench through the sequencer. It now runs 32 pulses through the sequencer, and its wrapper (``benches/stimdac_cosim.sv``) steps the code at each fall of cath. The wrapper's first form counted cath's step from unknown to low as a fall, which shifted every code by one; it counts only a fall from high now (``signoff sim`` at tt). The bench costs about 7 CPU-minutes a corner, almost all at the pulses' edges (CI run of d2e6601).

F93. The injection at the longest blank. The pulse benches now drive ``blank`` in the sequencer's order, 30 us before the cathodic phase for 235 us, and the long-blank bench (``benches/artifact_long.sp``) runs 127 us phases with a 31 us gap, ``blank`` high for 380 us. Its injection over ten pulses read 2.16, 1.95, 2.07 and 4.09 uV at tt, slow_cold, slow_hot and fast_hot against 3 uV (``signoff sim``). Each pulse's step follows the tone's phase at the rise of ``blank``, a single sinusoid with a residual under 0.2 uV, whose amplitude is 2.0 to 2.2 uV at tt, slow_cold and slow_hot at both lengths of ``blank``, but 2.3 uV at 235 us and 4.2 uV at 380 us at fast_hot. With the tone removed the longest blank leaves 0.08 to 0.14 uV at fast_hot, and with a step limit of 10 us or 5 us between pulses in place of 20 us its three first steps read within 0.4 uV of the same (three-pulse copies of the fast_hot deck, run directly). So the switches' charge is not the cause. The step is the share of the signal that the blank takes off the input, and at fast_hot it grows with the time that the plates are held. The path at ff, 70 C that couples the held plates to the signal over the blank has not been separated, and the row stands in ``signoff/pending``. The blanking bench's worst of three pulses samples three phases of the tone, so it reads the default blank's step up to about 0.1 uV under its amplitude.

F94. The stimulator's amplifier without chopping. The chopper switches are gone, each replaced by the connection it made with ``chop`` low, and the pump amplifier has a null port (``nulp``, ``nuln``): an NMOS pair on the main pair's drains, each leg degenerated by 236 kOhm of rppd, with a tail of two sink units. Its gm is 1/17.7 to 1/20.9 of the main pair's over the four corners, within 6 % over +/-70 mV of nulp - nuln (follower's slope, direct). The kit's mismatch sections give 3.9 mV um for sg13_lv_nmos and 2.0 mV um for sg13_lv_pmos (30 diode-connected devices of each of four sizes, direct), and a threshold step on each device of a follower gave its share of the offset: the top mirror (sensitivity 1.04), the pair (1.0), each bottom sink (0.06 to 0.13 a device) and the PMOS cascodes (0.12, because the top mirror sits 90 mV from triode). Sized for about 0.5 mV, the follower reads 0.45 mV sigma at tt and 0.46 mV at fast_hot over seeds 1 to 30, and the pump's code-0 current 20.8 uA sigma at tt, worst -47.4 uA (pulse bench from its sign-off deck with the mismatch sections, direct). The larger devices first took the loops' margins to 11 to 60 degrees at tt (stim_loop, ``signoff sim``). A top mirror sized for 0.16 mV (56/3 um) put a mirror pole near 3 MHz at pa, inside every crossover, and the pair's own gate capacitance cost the buffers up to 50 degrees; larger Miller capacitors alone brought the return buffer to 60 degrees only at nine times the area, which slowed the edges to 4.6 us (stim_pulse, tt). Three trades recover most of it: a 3 uA tail, which speeds the pair and the top mirror within the 2 uW row (1.93 uW at tt), a smaller top mirror (48/1.75 um, 0.23 mV of the offset), and the Miller capacitors moved to 13, 11 and 18 um for the buffers, the pump amplifier and the return buffer, with the vbn capacitor at 20 um. The loops then read 59.6, 60.5, 60.5 and 54.3 degrees at tt, slow_cold, slow_hot and fast_hot, and the edges 1.86, 2.51, 2.41 and 1.42 us, so two rows stay missed: the pump amplifier's capacitor sets both, and at 10 um the edges pass at tt while the pump into a short falls to 57 degrees. Moving the cascode gate down to saturate the top mirror cut the cascodes' share to 0.02 mV but took the buffer for V- to 24 degrees, so the near-triode top mirror stays. A pull-up that held the cascode gate at vdd while en is low cut the idle current from 10.1 to 6.6 nA at tt, but the load bench then stopped with a time step too small at slow_cold at the fall of wake after the open load, at 0.5/0.13 um and at 0.15/2 um alike, so it was left out.

F95. The null servo's first cut. The servo's sink bias took 20 to 26 us to wake with a diode equal to a sink and kicked the hold by 4 mV at tt, its pair's well on the tail put about 12 pF there and I0 swung to +165 uA at slow_hot, and the folding nodes rose to the tail before the sinks woke, so the servo started only 22 to 24 us in (settling bench of the cell with a stand-in pump, direct, every corner). The sink diode carries eight sinks' current, the well sits at vdd, two PMOS clamps hold the folding nodes, the enable switches sit at the mirrors' drains, and the residual from +/-43 uA is under 0.07 uA at every corner and -0.72 to +0.70 uA over 30 samples at tt (same bench).

F96. No operating point with the null beside the pump. The loop bench's operating point failed at slow_cold and tt, through gmin and source stepping, once the servo was in the pump (``make netlists``, the nodeset generator's runs). The hold floats while ``az`` is low, and asleep the servo's tail, folding nodes and mirror floated too. The hold is now reset to ``ret`` while ``en`` is low, the servo ties those nodes while asleep and is awake only with the wake keeper, the loop bench's copy holds the hold at ``ret`` through 1 TOhm, and the generator runs a failed operating point again from the nodesets that it wrote before; all six then converge (``make netlists``).

F97. The null's loop at 44 deg. The servo's integrator and the pump's current loop left the null's loop 44 deg at 50 kHz at tt, with the load shorted at 13 and 100 Ohm (loop bench, ``signoff sim``). 236 kOhm in series with the hold capacitor puts a zero near 90 kHz and keeps the loop gain under unity above it, and the loop reads 75 deg at 56 kHz (same bench). With the hold switch open no current flows in the resistor, so the hold keeps the capacitor's voltage.

F98. The stimulator's margin, edges and power after the null. With the amplifiers sized for 0.5 mV the least loop margin read 58.8 deg at tt and 54.3 deg at fast_hot (the return buffer into a short), the slowest edge 2.51 us at slow_cold and 2.41 us at slow_hot, and the power 2.003 uW at tt once the new order kept the amplifiers awake 171 ticks a pulse against 163 (loop, pulse and power benches, ``signoff sim`` at tt, and the amplifier's own runs at every corner, F94). The pump's Miller capacitor sets the edges against the margin: 10 um passed the tt edges at 57.5 deg, 14 um gave about 69 deg and 2.46 us. The cause is the top mirror, whose Vsg sets the output's quiescent current and keeps it in weak inversion, so that its matching comes only from gate area, which puts a pole at ``pa``. Three rows stand in ``signoff/pending``.

F99. The closed-loop recovery over mismatch samples. Over 5 samples at tt the recovery read 2765 us, a lower bound, in samples 1, 2 and 5 and 20 to 21 us in samples 3 and 4, with each pulse's net charge within -1.2 to +0.5 % (closed-loop bench, ``signoff sim``). Sample 1 with the stimulator never enabled and the channel's ``blank`` held low drifts 0.6 to 0.9 mV/ms at ``out`` from its operating point and leaves the 2 mV band within 2.7 ms without any pulse (its deck run directly), so the channel's own drift sets the figure, not the pulse. The bench solves its operating point at an abstol of 100 pA (F89), which leaves picoamp nodes of a mismatched channel off their DC level; at 1 pA the transient stopped at 67 us, and at 10 pA at the first rise of cath (sample 1's deck, direct). F108 mended it.

F100. The pulse bench at a 1 us step limit. The pulse bench's step limit went from 0.2 to 1 us for the sampled rows' cost, checked at tt alone, and at slow_cold the transient then stopped with a time step too small at node vdd at 249.8 us, as wake fell, which voided every row of the pulse bench there and made the null's planted fault look uncatchable (clean-clone CI run of 4271276). Back at 0.2 us it runs at slow_cold (``signoff sim``, full scale 198.9 uA, net charge -0.40 %, I0 0.13 uA).

F101. The loop bench beside the null at the slow and fast corners. In the clean-clone CI run of 4271276 the loop bench had not finished after 30 minutes at slow_cold, slow_hot and fast_hot: each of its operating points failed gmin and source stepping and fell back to a transient operating point, minutes each, from the nodesets that CI writes anew (``make -B netlists``). At tt it ran (least margin 58.8 deg, the null's loop 75 deg, the null's sampled noise estimated at 0.56 uA rms a pulse). The servo's off state and the floating hold (F96) are the likely cause and are not yet mended. The same run took 44.0 minutes of wall time and 245.2 CPU-minutes, over the 30 minutes, with kite_stim at 38.1 minutes and 149.2 CPU-minutes.

F102. The loop bench's operating points, mended. At slow_cold the generated nodesets came from a transient operating point that had stopped with the power-on reset's ramp half way (``por`` high), no DC state, so every operating point of the loop bench failed Newton there (F101). The generator now starts each point at gmin 1e-12 and then solves it at the configuration's options from that state with the latch settled, failing unless Newton converges; the floating hold sits on 1 GOhm to ``ret`` (1 TOhm left it 55 mV off at fast_hot), and the null's state is a parameter that its nodesets follow. The bench then ran in 57 to 131 s a corner (``signoff sim``).

F103. The null's planted fault voided its own row. With the servo's inputs swapped the cathodic phase flowed the wrong way, the pulse measure stopped on its sign, and stim_i0 gave no value, so the fault check saw no change from pass to fail (landing CI run of b91236a). Each phase's figures are now signed in its own direction: a wrong-way phase fails stim_function and I0 still reads, 252 uA with the fault at tt (``signoff sim`` on a patched copy).

F104. The stimulator amplifier's margins and edges. The top mirror sits 77 mV from vdd at tt, so its output conductance takes half the folded signal current, and the signal to the output NMOS runs through cascodes and a floating PMOS at 0.23 uA, whose poles cost the margin into a short. Sinks at two units with 8/0.5 um cascodes bring that path to 0.5 uA; an 80/3.5 um pair and a 64/1.75 um top mirror pay for it within the power row, with Miller capacitors of 13, 18 and 22 um. The loops then read 63.8, 62.7, 63.9 and 60.7 deg at tt, slow_cold, slow_hot and fast_hot, the power 1.98 uW, and the edges still 2.42 and 2.45 us at the slow corners, the pump's own closed loop after each fall (``signoff sim`` of the merged circuit).

.. list-table:: Stimulator amplifier attempts (loops from reduced copies of the loop deck, tt and fast_hot; the rest from signoff sim and the follower deck)
   :header-rows: 1

   * - Attempt
     - Change
     - Least margin, tt / fast_hot
     - Edges tt / slow_hot / slow_cold
     - Offset tt, power tt
   * - 0
     - F94 as it stood, capacitors 11, 13 and 18 um
     - 58.8 (return buffer) / 52.0 deg
     - 1.87 / 2.60 us, slow_cold stopped with a time step too small at the fall of wake
     - 0.45 mV, 2.00 uW
   * - 1
     - sinks at two units, cascodes 8/0.5 um, pair 80/3.5 um, capacitors 13, 16 and 22 um
     - 65.1 / 60.5 deg
     - 1.70 / 2.36 us
     - 0.51 mV, 2.07 uW
   * - 2
     - attempt 1 with the top mirror at 64/1.5 um (1.7 uA quiescent)
     - 64.7 / 60.5 deg
     - 1.67 / 2.29 / 2.28 us
     - 0.52 mV, 1.95 uW, but the loop bench's operating point for the null failed at tt
   * - 3
     - attempt 1 with the top mirror at 64/1.75 um, buffers at 18 um
     - 63.9 (loop bench) / 60.4 deg
     - 1.76 / 2.45 / 2.42 us
     - 0.49 mV, 1.98 uW

With the top mirror at 64/1.5 um the operating point of the loop bench's null case (az high, load 13 Ohm) failed at tt from the generated nodesets and from those of F94 alike, and at 64/1.25 um the follower's offset reached 0.55 mV, so the top mirror stays at 1.75 um. The amplifier draws 11 nA while en is low at tt, against 10.1 nA before, from the wider cascodes and sinks.

F105. I0 at fast_hot over mismatch. After F104, I0 reads +0.25 to +2.48 uA over 30 samples at fast_hot, 4 outside +/-2 uA, and +1.28 uA nominal against +0.33 uA at tt (make stim-samples, ``signoff sim``). The hold stays within 0.11 mV of ``ret`` and the load current at +0.01 uA while ``az`` is high, and cutting the wake keeper or the discharge switch changes nothing, so the null holds and nothing leaks. In the gap the cathodic phase's -33 mV on the load's 0.5 uF moves the pump amplifier's inputs 6.7 mV in common mode and 43 uV apart, 1.29 uA through Rs (pulse deck at fast_hot, direct, nodes saved). F109 halved it.

F106. The closed-loop drift (F99), three more attempts. Sample 1 at tt drifts +0.35 mV/ms at ``out`` even with every stimulator input tied low, blank tied low and the tone off, and the drift is the simulator's: +0.64 mV after 1 ms with 10 us steps, -0.95 mV with 1 us steps, -1.15 mV with trapezoidal integration (the deck run directly). Attempts: an operating point at 1 pA of abstol drifts the same; 1 pA throughout stops at 0.8 us on ``vload``'s branch through the electrode's 300 Ohm and 1 uF; a reltol of 1e-4 or 1e-5 finds no operating point by Newton, with the KLU solver too. Newton at reltol 1e-3 stops within about 0.5 mV at the channel's teraohm nodes, and each step's residue adds up. F108 mended it.

F107. The DAC bench at slow_hot after F104. At its 1 us step limit the transient stopped with a time step too small at node vdd at 1955.8 us, as wake fell after the 13th pulse, which voided stim_dac_steps and stim_dac_monotonic at slow_hot (clean-clone CI run of 30dd2c3). At 0.5 us it runs at every corner in 12 to 14 minutes each, four at once, and reads 0.15, 0.29, 0.29 and 0.34 LSB at tt, slow_cold, slow_hot and fast_hot (the CI decks run directly).

F108. The closed-loop drift, mended. Newton accepts a time step once each node moves less than reltol times its voltage from node 0, 0.5 mV at the channel's pseudo-resistor and trim nodes near 0.5 V, and their teraohms keep each step's residue. With the stimulator's inputs tied low and the tone off, sample 1 at tt moved ``out`` by +0.77, -1.40 and +1.41 mV over 1.4 ms at step limits of 10, 1 and 0.3 us, led by the sources of the feedback pseudo-resistor's elements (the deck run directly, every node saved). With the circuits' ground 0.45 V below node 0 the same three runs moved ``out`` by +0.16, -0.13 and +0.21 mV. The closed-loop bench now puts every circuit on a node ``vss`` at ``vss_level`` = -0.45 V, its nodesets moved by ``benches/shift_nodeset.py``, and writes every level from ``vss``. With the supply source and the bypass capacitor on ``vss`` as well, the first such run stopped with a time step too small at 1.25e-17 s on the ground source's branch, so the supply, the bypass capacitor and the other capacitors stay on node 0, which sees only a DC offset (sample 1's deck, direct). Its five samples at tt recover in 17.3 to 21.3 us (closed-loop bench, ``signoff sim`` at tt).

F109. I0 at fast_hot, a third attempt. At code 0 the pump amplifier's output stage runs at its quiescent 1.9 uA, and the Howland network is its DC load, about 10 kOhm from ``drive``, so the stage's gain into it is under one and the load's -33 mV in the gap leaves 43 uV at the pair (F105). R1 to R4 doubled, to 8, 32, 8 and 31.8 kOhm with Rs at 200 Ohm, halve that load: I0 at fast_hot reads 0.67 uA nominal against 1.28 uA, and 0.13 to 1.60 uA over the 10 samples that CI runs against 0.48 to 2.01 uA; at tt 0.05 uA against 0.33 uA. The fall's tail grows, while the output NMOS's gate returns to its quiescent level (both decks at slow_cold, nodes saved), and the slowest edge goes from 2.42 and 2.45 us to 2.56 and 2.60 us at slow_cold and slow_hot. The loops read 62.5, 62.7, 62.8 and 60.1 deg and the compliance error -0.06 to -0.17 % at tt, slow_cold, slow_hot and fast_hot (``signoff sim``, one bench at a time). Over 30 samples I0 then reads -0.97 to +0.87 uA at tt and +0.13 to +1.66 uA at fast_hot, every sample within the row, full scale 238.3 to 250.1 uA at tt, and the net charge -1.95 to +0.39 % and -1.30 to +2.12 %, two samples at fast_hot outside +/-2 % (make stim-samples).

F110. A pull-down that stops short of the kick. The plan had the series switches' gate pulled down to about |Vtp|, 0.4 to 0.5 V, and kicked a volt lower. A thick-oxide PMOS with its well on vdd stops higher, because the well sits 0.4 to 0.6 V above its source: 0.75 V after 0.5 us and 0.65 V after 30 us at slow_cold, 0.66 and 0.53 V at fast_hot. The kick then left the gate at -0.18 V at tt after a 10 ns delay and at -0.32 V at slow_cold after about a microsecond, above the -0.4 V row (the cell alone with its loads, the deck run directly). The pull-down's own gate ``pg`` is now a kicked node too: it is pulled to its stop, kicked about a volt below vss so that the pull-down takes the series gate to 0.35 to 0.5 V, and returned when the main kick lands. With delays of about a microsecond before each kick the gate sits at -0.55, -0.68, -0.81 and -1.10 V at slow_cold, slow_hot, tt and fast_hot on the cell's schematic, and -0.51 V at slow_cold in the channel drawn whole (artifact bench, ``signoff sim`` at slow_cold).

F111. The hold resets' memory. With each hold capacitor reset from its plate through 0.24 to 0.66 GOhm (7 to 19 ms with 29 pF), each blank leaves the hold node at the level that the plate had during it, and the next pulse, 7.7 ms later, still finds half of it. With the pins 10 mV apart the step then read 4.0 uV at tt, and after a power-up 4.2 and 4.7 uV at tt and slow_cold (pins-apart and power-up cases, kite_blank's schematic in the channel drawn whole, ``signoff sim``). At 55 to 140 MOhm the pins-apart case read 1.77, 1.87 and 2.49 uV at tt, slow_cold and slow_hot, and the power-up case 4.13 uV at slow_cold, where the channel's own settling moves the plates within a few milliseconds of the ramp. The resets now carry 28 to 70 MOhm (0.8 to 1.6 ms), which still loads the pins below a few hundred hertz only: the gain at 1 kHz reads 39.312, 39.193 and 39.342 dB at tt, slow_hot and fast_hot, unchanged, and the noise at fast_hot 4.74 uVrms against 4.68 uVrms before (ac and noise benches, the same netlist). The power-up case then reads 2.65 uV at slow_cold, and the pins-apart case 3.22 uV at fast_hot, over the row (both on the channel drawn whole, ``signoff sim``). That row stands in ``signoff/pending``.

F112. The kick's start read at the wrong edge. The blanking measure first took the series gate's level where the kick driver fell below 99 % of vdd. The pull-down's own fast edge dips the driver through the kick capacitor half a microsecond earlier, so it read 1.07 V at slow_cold, the level before the pull-down (artifact bench at slow_cold, ``signoff sim``). It now finds the driver's fall through half of vdd and takes the last point at 99 % before it, and its tests hold such a dip.

F113. The hold resets against the rejection over mismatch. With each plate loaded by its reset in series with its hold capacitor, the two resets' mismatch turns common mode into difference: at 28 to 70 MOhm, 2.4/4 um, CMRR over 30 samples reads 52.4 to 95.3 dB at 50 Hz and 58.4 to 83.4 dB at 1 kHz at tt, and 57.2 and 54.6 dB at the least at fast_hot, against 58.4 and 79.9 dB at the least before (``make rejection``). Two attempts, each with kite_blank's schematic in the channel drawn whole (``signoff sim``, ten samples at tt for the rejection): resets of 9.6/16 um with the hold capacitors at 14 units gave 58.7 and 70.7 dB at the least, and the pins-apart case 1.35 uV at tt and 3.16 uV at fast_hot, but the power-up case 9.6 uV, because the larger gate couples the release of ``por`` into each hold node; resets of 1.2/16 um at 0.3 to 0.8 GOhm with the hold capacitors at 14 units gave 58.2 and 76.8 dB, the pins-apart case 2.79 and 2.03 uV, and the power-up case with its pulses from 30 ms 6.8 uV, because at gigaohms the hold nodes lag the plates that the channel's own settling moves. At fast_hot the pins-apart step reads the same with the hold capacitor two thirds as large. It follows the tone's phase, as at the longest blank (F93), and the pins' 10 mV adds about -0.7 uV to every pulse there (-0.21 uV a pulse on average with the pins together, -0.92 uV apart, ten pulses, ``signoff sim``). The resets stay at 28 to 70 MOhm and 2.4/4 um, and both the rejection record and the pins-apart case at fast_hot stand in ``signoff/pending``. By this arithmetic, 80 dB at 1 kHz over 30 samples needs the resets matched to about 2 % at about 80 MOhm, some 300 um2 of gate each, with ``vq`` held through the release of ``por`` and a small switch beside each reset for the power-up, which is not built.

F114. The release of ``por`` in the reference current. The startup row read 612.9 to 728.6 us at the four corners against 200 us (clean-clone CI run of 54bde1b). The reference settles within 20 us, but at the release of ``por`` it dipped to 484 nA and rose to 574 nA, 13 % over its 507 nA, for a fraction of a microsecond at 728.4 us, because ``vbp``, the gate of every PMOS source in the channel, fell 12 mV with the edge of ``por`` (startup bench at tt, nodes saved). The extracted channel held 8.6 fF from ``por`` to ``vbp``, most of it where their two new routes ran side by side to kite_blank and inside the cell, where the two tracks were three pitches apart. A weaker switch in the reset bias, so that ``vq`` falls over a microsecond, left the figure as it was (728.63 us). Inside kite_blank ``por`` now runs first among the tracks and ``vbp`` last, beside the quiet ``vq``, and the two routes in the channel keep 24 um apart, which leaves 1.0 fF.

F115. The series gate at an operating point with ``blank`` high. With ``blank`` high at DC the pull-up is off and the pull-down's gate ``pg`` sits at its stop, so nothing holds ``sw``. The closed-loop bench, whose sequencer holds ``blank`` high in reset at the start, found no operating point by Newton, gmin or source stepping, nor a transient one, at tt, slow_cold and fast_hot and in three of its five samples, and the loop bench's run with ``blank`` high landed at slow_cold in a state with ``por`` asserted (clean-clone CI run of 54bde1b). A small keeper (0.5/1 um thick-oxide PMOS from ``sw`` to vss, its gate on ``s``) now holds ``sw`` near |Vtp| at such an operating point and is off once ``sw`` is kicked below vss. The closed-loop bench adds nodesets for the cell's phases with ``blank`` high and holds the plates, the hold nodes, the phases and both kicked gates through its operating point with ``.ic``, after which its five samples and four corners start (``signoff sim``). The loop bench's run with the plates on their hold capacitors cannot reach the kicked state at an operating point either. Held kicked with ``blank`` high, it landed with ``por`` asserted at slow_cold on kite_ota's and kite_servo's configurations, and with ``blank`` low and the hold switches' gate held high it converged on some configurations and not on others, one way or the other with every change of the cell (clean-clone CI runs of eb0f1f2 and 56ae135, ``signoff sim``). It now keeps ``blank`` low, so that the cell's phases stay at the nodesets', holds ``sw`` at -0.5 V and drives the hold resets fully on, as ``por`` does, which puts each plate on its hold capacitor through about 100 kOhm in place of the hold switch's 5 kOhm. That run reads 80.5 deg at slow_cold against 77.2 deg through the hold switch, so the blank mode's margin is about 3 deg high; it is not the least of the loops in any run. Without a kicked ``sw`` the run measured the main loop with the series switches on (106.6 deg at tt, kite_ota's configuration).

F116. The long-blank bench at slow_cold. With 0.3 V of artifact the long-blank bench at slow_cold stopped with a time step too small on the recording electrode's node, 1.7 us after the seventh rise of ``blank``, where the kick lands (clean-clone CI run of eb0f1f2, and ``signoff sim``); with the kick drivers slowed to about 30 ns it stopped at the tenth. At trtol 1, as in the power-up deck, it runs: recovery 34.9 us, injection 2.19 uV and the kicked gate at -0.51 V (``signoff sim`` at slow_cold). The closed-loop bench at fast_hot stopped the same way, on ``vdd`` at 4.40 ms, at the kick of its second pulse (clean-clone CI run of 160990c); it is not mended and stands in ``signoff/pending``.

F117. The sequencer's edges off their ticks. In every pulse bench the first anodic phase lasted 59.8 us against 60 us, with ``wake`` and ``dis`` 0.2 us early after it (DR71). The sequencer and its wrapper ran at a precision of 1 us, and the Icarus shim advances Icarus by whole units of precision, truncated: Icarus ran one tick behind ngspice, and each output, stamped earlier than the step that found it, took the time of the step's start, the time point before the tick. A deck of the sequencer and its bridges alone, with the pulse bench's time points and 0.2 us step limit, put the anodic fall at 246.805 us, and at 0.1 us at 246.955 us (the deck run directly). At a precision of 1 ns the same deck puts every edge 5 ns after its tick, the bridges' half ramp: cath at 107.005 and 167.005 us, anod at 187.005 and 247.005 us. The pulse measure now checks each phase's length and the gap against whole ticks within 20 ns, and the two phases against each other, and fails otherwise; its tests hold a phase 0.2 us short.

F118. The DAC's steps at DC. The DAC bench's 32 pulses took about 1000 to 1200 s a corner (clean-clone CI run of 160990c). An operating point a code, from the loop bench's nodesets, converged but with gmin stepping at each code, about 20 s a code; a DC sweep of the code, each bit a ramp of the swept level, found no first point and fell back to transient points. A transient that holds each code, through the level's buffers into the load's resistance, stopped with a time step too small about 2 us after ``wake`` at every trial (bits ramped over 1 us, stepped with 20 ns edges, with and without the 0.5 uF, the nodesets and the pulse benches' time points; ``signoff sim`` at tt). The pulse benches run at trtol 1, which ngspice sets where XSPICE devices are present, and the DAC bench has none: at trtol 1 it runs. It now counts the code down from 31 to 0 in the cathodic phase, each code held 10 us, and reads each code's current at the end of its hold (F107's runs read 0.15 to 0.34 LSB).

F119. The edges, DR79's lever. With the null taking the offsets, the pump amplifier's pair and top mirror were made smaller and its Miller capacitors with them, the top mirror at the same W/L so that the output's quiescent current stays. On the schematic, with the loop bench at fast_hot (least margin) and the pulse bench at slow_hot and slow_cold (slowest edge), from 60.1 deg and 2.60 and 2.56 us (``signoff sim``, one bench at a time):

.. list-table::
   :header-rows: 1

   * - Pair
     - Top mirror
     - Pump's Miller
     - Margin
     - Slowest edge
   * - 80u/3.5u
     - 32u/0.875u
     - 11 um
     - 60.4 deg
     - 2.17 us
   * - 40u/3.5u
     - 32u/0.875u
     - 11, 10, 9 um
     - 64.8, 62.0, 59.0 deg
     - 2.38, 2.16, 1.96 us
   * - 40u/3.5u
     - 24u/0.875u, 6 fingers
     - 10 um
     - 63.0 deg
     - 2.19 us
   * - 40u/2.5u
     - 32u/0.875u, or 24u/0.875u
     - 10, or 9.5 um
     - 63.0, or 62.6 deg
     - 2.09, or 2.02 us
   * - 40u/2u
     - 32u/0.875u, or 24u/0.875u
     - 9.5 um
     - 61.9, or 63.0 deg
     - 1.95, or 1.99 us
   * - 40u/1.75u
     - 32u/0.875u
     - 9.5 um
     - 62.0 deg
     - 1.93 and 1.85 us
   * - 40u/1.75u, drawn core
     - 32u/0.875u
     - 9.5, 9.75, 10 um
     - 59.7, 60.5, 61.4 deg
     - 1.93, 1.98, 2.03 us
   * - 40u/1.75u, drawn core
     - 36u/0.875u
     - 9.75, 9.85 um
     - 60.1, 60.4 deg
     - 1.96, 1.98 us

Each pair device is 70 um2 against 280 um2, about 0.46 mV where 0.23 mV was. Drawn alone, the amplifier left the least margin at 61.3 deg at fast_hot with 9.5 um (``signoff sim signoff/kite_stimamp.toml``), and with the network and the null drawn too it fell to 59.7 deg. The 32u/0.875u top mirror at the old W/L drew about 1.2 uA more with the four amplifiers awake (33.3 against 32.1 uA at code 0, tt, operating points of the loop bench's circuit), which took the power at code 0 to 2.014 uW on the schematic and 2.017 uW on the drawn core against 1.981 uW before. A mirror of 36u/0.875u lowers the output stage's quiescent current and reads 1.987 uW (40u/0.875u: 1.964 uW), and with 9.85 um Miller capacitors the drawn core keeps 0.4 deg and 0.02 us of margin (the last row; ``signoff sim signoff/kite_stim.toml`` on the drawn core, one bench at a time). Checked once against Magic's own netlists of the amplifier and the null (the configuration without their ``extracted`` keys), the loop bench at fast_hot reads 59.5 deg against 60.4 deg on the merged netlists, so merging reads that margin 0.9 deg high (``signoff sim``); it stands in ``signoff/pending``. The null port's range was not widened, and I0 before the null over 30 samples was not read.

F120. The drawn network's resistors read back as rhigh. LVS of kite_stimnet and kite_stimamp found rhigh in the layout where the schematics hold rppd (``signoff run signoff/kite_stimnet.toml --only drc,lvs``). ``layout/resistor_layers.py`` copied nSD and EXTBlock over every resistor body's pSD, and with nSD Magic reads a poly resistor back as rhigh. It now adds EXTBlock over every resistor and nSD only where the body lies in one of Magic's rhigh cells; kite_bias and kite_vcm pass LVS as before.

F121. Nodesets on a drawn cell's inner nodes. With the drawn amplifier, null and network the loop and closed-loop benches stopped at their first line with a .nodeset syntax error, on a MIM's inner node (``xloop.xbufn.xcbn.1``), on a resistor's thermal node and on the network's nodes between its series units, which LVS merges away (``signoff sim``). ngspice skips a nodeset on a node that does not exist only where its instance exists. The stimulator's nodeset generator now leaves out the kit's devices' own inner nodes and the network's inner nodes, and the ports of the amplifier's output stage (``gp``, ``gn``) carry the level's names.

F122. The phases' own current (DR73). At DC on the schematic, with the null's hold at ``ret``, the pump reads -244.36 uA in the cathodic phase and +243.05 uA in the anodic one at full scale into 1 kOhm, and +0.04 uA at code 0 (tt, operating points of the loop bench's circuit). The buffers' outputs put 12.316 and 12.323 mV across the network, 0.06 % apart, but the pump amplifier's input error moves from -1.7 uV at code 0 to -61 uV when it sinks (``drive`` at 0.31 V) and +120 uV when it sources (``drive`` at 0.89 V), magnitudes 62 uV apart, and the network turns 25 uA a millivolt of it into the load: the two phases' sum lies 1.4 uA below twice I0, -0.7 uA in each phase. The amplifier's gain is about 5000 sinking and 2400 sourcing. At fast_hot a part that does not scale with the code adds to it: the plateaus' term reads +0.30 % of a full-scale pulse and +10.7 % of a code-3 pulse, about 0.4 and 1.2 uA (drawn core, ``signoff sim``). It is not mended: the DC-current rows take both, and more gain in the pump amplifier's sourcing path is the lever left.

F123. The closed-loop bench with the stimulator's core drawn. With the drawn amplifier, network and null the bench stopped at tt with a time step too small on ``vdd`` at 4.40 ms, 1.6 us after the second pulse's rise of ``blank``, where the channel's kick lands, as it had at fast_hot with the stimulator's schematics (F116); with the stimulator's schematics it ran at tt (``signoff sim``). Its trtol was 0.3. At 1, the value that ngspice takes beside XSPICE devices, it runs: recovery 19.995 us, tone error -0.010 dB and the step 0.50 uV, against 19.995 us, -0.009 dB and 0.43 uV with the schematics at 0.3 (``signoff sim`` at tt).

F124. CI's time with the stimulator's core drawn. The drawn amplifier, null and network carry their wiring capacitance and the null's 76 resistor strips into every stimulator bench, and each such bench ran about three times as long as on the schematics: the loop bench about 25 minutes a corner, the load bench about 15, and the train at tt past the sign-off's 30 minutes a run, so that it stopped without a figure, with every configuration side by side on 8 cores (clean-clone CI run of 8e9de5f). Run alone at tt, the train had not finished after 45 CPU-minutes, so it now runs only as the record of ``make stim-train`` and CI leaves it out; the loop bench was given 60 minutes a run, which F130 made needless. The low-code rows add 24 pulse runs to the 24 of full scale, and the three cells' configurations run the loop and pulse benches again on their own cell.

F125. The trim loop with fast devices at 0 C. With fast devices at 0 C the trim loop kept 44.5 deg at 1.08 V and 52.0 deg at 1.32 V, crossing over at 6.7 and 8.3 Hz, and at 1.32 V the gain peaked 1.1 dB above its 1 kHz value at 15 to 20 Hz (loop bench at fast_hot with ``--at temp=0 --at vdd=1.08,1.32``, ``signoff sim`` on the extracted core of 086aba9). The trim current reaches ``out`` through C2 and PRn, so the loop is an integrator with a pole at the channel's lower edge, which falls at 0 C while the trim's standing current, and so the loop's gain, is high with fast devices; the sign-off's four corners hold no fast corner at 0 C. The rows all_loops_fast_cold and all_loops_slow_high_supply now hold the loop bench's least margin at those crossings. A capacitor across the trim amplifier's integrating chain puts a zero at the chain's resistance times it, and the chain is made of PRn's own four elements, so the zero follows the pole over the corners and the samples. Runs with each capacitor added to the extracted netlist (``signoff run`` and ``signoff sim``):

- One C2 unit (20 um) cancels the pole: at least 90.3 deg at every crossing, but without the pole's peaking the lower edge at tt rose from 4.09 to 6.08 Hz, over the 5 Hz stretch row, and at fast_hot from 11.8 to 19.8 Hz.
- Smaller units damp the loop less. At 11.55, 12, 14.14 and 16.33 um the margin at 1.08 V and 0 C read 64.8, 66.3, 73.7 and 81.4 deg, and the lower edge at tt 4.73, 4.79, 5.06 and 5.40 Hz.
- A sixth unit of the integrating capacitor, which lowers the crossover by a sixth, does not buy margin without lifting the edge: 14 um with six units read 73.8 deg and 5.07 Hz, against 73.7 deg and 5.06 Hz at 14.14 um with five.

The capacitor is 12.5 um, with its bottom plate on the summing node beside the integrating capacitor's. On the extracted core the loop keeps 68.2 deg at 1.08 V and 0 C and 69.7 deg at 1.32 V, and 66.2 to 77.4 deg over eight mismatch samples at 1.08 V and 0 C (loop bench, its deck on the kit's mismatch sections with seeds 1 to 8, direct); the lower edge reads 4.86 Hz at tt and 14.8 Hz at fast_hot (ac bench, signoff run). The tone now reaches ``vshn`` through the capacitor, 11.6 mV p-p at tt, so the tran bench takes the mean of ``vshn`` over the first and the last tone period of its window for servo_settled, where a point at each end read up to about 10 uV of the ripple.

F126. The centring loop with slow devices at 1.32 V. Run over typical, slow and fast devices at both ends of the supply and of the temperature range, the same core's centring loop kept 62.4 deg at 0 C and 55.8 deg at 70 C with slow devices at 1.32 V, crossing over at 0.35 and 0.33 Hz, and at least 64.4 deg elsewhere (loop bench, ``signoff sim`` with ``--at`` on the extracted core of 086aba9). Its loop is an integrator with one pole near 0.5 Hz there, which stays where it is with the trim loop opened at AC by a large capacitor on its trim side, so it is the xp node's own: the shunts' conductance against C1 in series with the electrode. Attempts, each with the change added to the extracted netlist (``signoff run``):

- Two elements in series with the integrating capacitor on the ``vsg`` side, a zero near twice the crossover that follows the chain: 72.7 deg at 70 C and 1.32 V. At slow_cold ``vsg`` sits at 0.2 V, where the elements' followers have no headroom, and nine of the 30 gain samples, the loop bench's blank case and the rejection bench fell back to a transient operating point there. A switch of 0.5/1 um from the elements' far end to ``vsh``, which set the capacitor while ``por`` was asserted, also took the nodeset generator's -20 pA sweep onto gmin stepping.
- The same elements on the summing node's side, with a switch across them while ``por`` is asserted: 68.7 deg, every operating point by Newton. The elements' leakage flows into the summing node, and xp - vcm over 30 samples read -4.5 to +11.8 mV at tt and -3.0 to +13.8 mV at slow_cold, CMRR at 1 kHz 79.98 dB at slow_hot, and the step of the power-up case 9.5 uV at slow_cold, against 2.5 uV with the elements shorted (its deck, direct).
- The integrating capacitor 1.5 times as large (six units, 6.8 pF): 63.8 deg at 70 C and 1.32 V, and 61.4 to 65.8 deg over eight samples, with servo_settled, CMRR and the power-up case as before.

The capacitor is seven units, 7.95 pF, which reads 66.6 deg at 70 C and 1.32 V and 65.3 to 69.1 deg over eight samples (loop bench, seeds 1 to 8, direct), and moves the crossover at slow_cold from 0.24 to 0.14 Hz. servo_settled reads -18.5 to +3.9 uV and the power-up case 2.5 uV at slow_cold, and the blanking bench's step at fast_hot 2.72 uV against 2.22 uV before, within its 3 uV (signoff run). The added capacitors move every later device's mismatch draw, so the 30 samples a corner are other draws than before: at fast_hot xp - vcm reads -28.4 to -1.0 mV (8 outside +/-10 mV) and ``out`` - vcm -11.0 to -0.05 mV (2 outside), against -16.2 to -1.5 mV (4) and -12.6 to +1.5 mV (5), with the nominal point unchanged. With a second draw (``--seed 2``) the netlists before and after the first capacitor read alike, a standard deviation of 4.19 and 4.63 mV on xp - vcm and 3.52 and 3.25 mV on ``out`` - vcm (dc bench at fast_hot, ``signoff sim``). The closed-loop bench's step at fast_hot, a stretch row, reads 4.47 uV against 2.69 uV before, 3.95 uV with the zero capacitor of F125 taken out of the extracted netlist and 4.38 uV with the centring capacitor at four units (its deck from the clean-clone CI run of 9baad36, direct), so both changes take part; it stands in ``signoff/pending``.

F127. Time steps at the kick after the loop changes. With the capacitors of F125 and F126 the artifact bench with the pins apart stopped with a time step too small on the recording electrode's node ``e1`` at a rise of ``blank`` at slow_hot and fast_hot, and then at slow_cold, and the long-blank bench at the tenth blank at fast_hot, where every run had gone through before (signoff run). A charge tolerance of 1e-16 at trtol 0.3 ran the pins-apart bench at three corners of four. With trtol 1, as the long-blank and closed-loop benches already had (F116, F123), and a charge tolerance of 1e-16, a hundredth of the default, both benches run at every corner (``signoff sim``): the pins-apart step reads 1.94 to 2.26 uV at tt, slow_cold and slow_hot and 3.86 uV at fast_hot, against 2.04 to 2.33 and 3.66 uV before, and the long blank's 2.46 to 2.68 uV and 5.20 uV, against 2.19 to 2.75 and 5.12 uV. A capacitance of 1 pF from each pin to vss in the bench's electrodes ran both failing runs too, but it would change every bench's electrode, so it is not used.

F128. Metal5 between the null's hold capacitor units. The hold capacitor's six MIM units in kite_stimnull lay 0.595 um apart on Metal5 in ten places, under the 0.6 um that M5.f asks beside plates wider than 10 um over a run of more than 10 um. ``mim_block`` stepped its units from an origin off the 5 nm grid, taken from a resistor terminal's centre, so that every other position rounded the other way. The kit's DRC deck, as the sign-off runs it, passes the cell, because it measures M5.f between separate shapes and the bridged plates form one. ``mim_block`` now snaps its origin first, and every gap is 0.6 um; the GDS of the other cells that use it (kite_blank, kite_vcm, kite_lna) are unchanged by XOR, and ``signoff run signoff/kite_stimnull.toml --only drc,lvs,pex`` passes, with stimnull_i0 at +0.35 uA at tt as before (``signoff sim``, extracted null). The moved units renumber the null's extracted devices, so every mismatch sample of a bench that holds the null draws anew: in the clean-clone CI run of efb5930 the closed-loop bench's five samples at tt all ran, where three had stopped at a kick of ``blank``, and the stimulator's sample rows read new spreads with the same nominal figures (``signoff/pending``).

F129. The load bench past its time-out. In the clean-clone CI run of efb5930 the stimulator's load bench ran past the sign-off's 30 minutes a run at every corner, so stim_compliance had no figure and kite_stim failed; it had taken about 15 minutes a corner in the run of 8e9de5f (F124). Run alone at tt it takes 24.8 CPU-minutes on the null of efb5930 and 24.7 on that of 8a953bb, with the same figures (``signoff sim``), and in the same CI run the loop bench took 1943 to 2385 s a corner and the DAC at DC 773 to 947 s, against 1420 to 1717 s and 287 to 349 s in the run of 9baad36, so the machine ran slower, not the bench. The load bench was given 60 minutes a run, as the loop bench had; with the solver change of F130 the loop bench no longer needs it, and the load bench, which stays on Sparse 1.3, now has 120 minutes (F130). In the next clean-clone CI run, of deb6304, the four long-blank runs and four of the closed-loop bench's five samples passed 30 minutes of wall time as well, at about 10 to 25 CPU-minutes each, with every configuration side by side and each run getting about half a core, so kite_lna and kite_stim were set to ``patience = 2``, which doubles every run's time-out; that run was stopped. kite_lna keeps it; kite_stim dropped it with F130.

F130. CI past the landing's time. The landing's CI run of 8035849 passed its 180 minutes, with kite_lna at 140.1 minutes and kite_stim unfinished; the clean-clone CI run of the same commit here took 163.8 minutes and 1111.9 CPU-minutes, kite_stim 690.7 of them. The stimulator's benches held most of it: the pulse bench's 48 runs summed 720 minutes of wall time, the loop bench took 2606 to 3136 s a corner and the load bench 1834 to 2140 s (``make bench-times``). Every deck ran on ngspice's default solver, Sparse 1.3, which is slow on the drawn core's matrix. With ``.options klu`` the pulse deck of that run at tt, cut to 60 us, took 20.7 CPU-seconds against 124.8 on Sparse 1.3, over the same 540 time points, with the load current within 10 pA and every node within 1.4 uV (ngspice, direct). The pulse, loop, DAC and power decks now set it. Run so at tt (the load deck directly, the rest with ``signoff sim``), and the pulse and loop benches at fast_hot as well, mismatch samples included, they read the figures of that CI run within 0.004 %-points of net charge, 0.006 nA of DC current, 0.0003 uA of I0 and 0.003 deg of margin, with the same rows outside their limits (kite_stim, and the null's, the network's and the amplifier's own pulse and loop benches at tt); a pulse run took 95 to 147 s of wall time, eight side by side, against 934 to 1726 s in that CI run, and a loop run 210 s against 3136 s at fast_hot. ngspice's noise analysis refuses KLU, so the loop bench switches to Sparse 1.3 for its noise run alone and back after it. The operating point with the hold open that follows the noise run took about 8 minutes on Sparse 1.3 and 86 s on KLU, with the null's gain 1.0574 against 1.0581 uA/mV at tt (the deck run directly); the loop runs at tt above ran it on Sparse 1.3, the one at fast_hot on KLU. The load bench stays on Sparse 1.3: on KLU it read the same figures at tt, slow_hot and fast_hot in 628 to 638 s of wall time, but at slow_cold it had not finished after the sign-off's 30 minutes in the clean-clone CI run of 5cea19f, and run alone it reached 1.0 ms of its 1.48 ms in 173 CPU-seconds and had not reached 1.1 ms after 7.5 CPU-minutes, in the pulse into the open load, where Sparse 1.3 goes through. The rest of kite_stim runs within the sign-off's own 30 minutes a run. That CI run took 73.3 minutes of wall time and 496.2 CPU-minutes, with separate runs of the load deck beside it over its last 20 minutes, with kite_stim at 59.2 minutes and 134.6 CPU-minutes against 158.5 and 690.7 in the run of 8035849, and kite_lna at 70.0 minutes and 291.1 CPU-minutes, the longest. The sign-off started kite_lna's benches in the order in which its rows first name them, so the closed-loop bench's nine runs began 36 minutes into it; its rows, the longest blank's and the pins-apart rows now come first among the project's rows of ``signoff/kite_lna.toml``. In the next clean-clone CI run, of 59f5444, which passed in 81.9 minutes of wall time and 590.6 CPU-minutes, the closed-loop runs began 18 minutes into kite_lna, which took 76.4 minutes and 304.3 CPU-minutes, and kite_stim 78.3 minutes and 214.9 CPU-minutes, in which the load bench's four runs on Sparse 1.3 began 26 minutes in and took 2606 to 2818 s each, near the 60 minutes that it then had. The load bench now has 120 minutes a run, and its row comes first among the project's rows of ``signoff/kite_stim.toml``, so that its runs begin with the locked rows' benches. The clean-clone CI run of 58ca172 then passed in 80.8 minutes of wall time and 582.5 CPU-minutes, with the same figures as the run of 59f5444 in every configuration's values.csv: kite_lna took 77.2 minutes and kite_stim 73.2, and the load bench's runs, begun at kite_stim's start beside every other configuration, took 3278 to 3610 s each, past the 60 minutes of before at fast_hot.

The channel's benches stay on Sparse 1.3. With KLU the channel's operating point lands elsewhere at the servo's high-impedance nodes: the tran deck's operating point at tt reads 0.430 V at ``vshn`` against 0.407 V on Sparse 1.3, and ``out`` 0.5006 V against 0.5010 V, and the long transients that start from it move with it: the tran bench's mean output 0.4311 V against 0.4408 V, the long-blank bench's step 3.78 uV against 2.67 uV at tt, the pins-apart bench's 5.27 uV against 3.86 uV at fast_hot, and the closed-loop bench's first sample at tt recovers in 2765 us against 21.0 us (the decks of the CI run of 8035849, run directly). With reltol at 1e-4, 1e-5 or 1e-6 the same operating point took 121 to 180 CPU-seconds by Newton on either solver and ended at ``out`` 0.094 to 0.099 V and ``vshn`` 0.139 to 0.149 V, far from the centred state near the decks' nodesets (with reltol 1e-7, vntol 1e-10 and abstol 1e-16 it had not ended after two CPU-minutes, and was stopped). So at the default reltol the operating point is where Newton stops near the nodesets, not a settled solution, and the channel's figures that start from it carry that spread; whether the far state is a second state of the circuit at DC or an effect of the shunts on every node is not known yet (pending ``channel_op_solver``).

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

Noise from 1.5 Hz to 200 Hz
---------------------------

The noise bench integrates the band of local field potentials from the same ``.noise`` and gives each block's part of it from a third sweep with per-device output. The target of this design is 20 uVrms at tt. Each step below was run with the noise bench at tt on the extracted core and the schematic rest (signoff sim), after the input network of F37 to F45 was in place.

.. list-table:: Input-referred noise from 1.5 Hz to 200 Hz at tt
   :header-rows: 1

   * - Step
     - Change
     - Band
     - What moved
   * - 0
     - the first channel (one servo on xn, its reference chain with 0.1 pF)
     - 27.0 uVrms
     - the servo's reference chain a third of the power (design review DR32)
   * - 1
     - the new input network, reference chains from vcm with 0.1 pF
     - 27.2 uVrms
     - the trim loop's reference chain 14.3 uVrms, the shunts 9.2 uVrms each, the pair 15.1 uVrms
   * - 2
     - reference capacitors of 1.9 pF to vcm, precharged while ``por`` is asserted
     - 22.6 uVrms
     - the servo's part fell from 16.4 to 8.2 uVrms
   * - 3
     - amplifier inputs of 0.3u/1u for the offsets of F44
     - 23.8 uVrms
     - the servo's part rose to 10.6 uVrms, mostly the inputs' flicker, which reaches the trim at a gain of one
   * - 4
     - inputs of 0.3u/4u, reference capacitors of 4 pF, the trim's standing current halved with the trim loop's capacitor
     - 19.6 uVrms
     - the servo's part 3.6 uVrms; the pair's gate current 13.6 uVrms and the input DC cell 11.7 uVrms are what remains
   * - 5
     - step 4 with the pair at 160u/4u a side (schematic, ``--schematic``, against 25.7 uVrms for the same design)
     - 31.1 uVrms
     - the narrower pair carried more gate current, so the shunts rose from 1.0 to 1.7 uVrms in the 200 Hz to 7 kHz band and the row at fast_hot read 5.91 uVrms; not kept

Step 4 is the design. At fast_hot the band is 42.6 uVrms, where the pair's gate current alone gives 36.2 uVrms.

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
- The tran bench's 1010 ms at a 5 us step limit takes about 14.5 minutes a corner on the extracted core with the four corners side by side (760 ms took about 10.5 minutes in the sign-off run). A 20 us limit for the settling, with a pulse on a node of its own marking a time point every 2.5 us in the window, halved that, but ``vshn`` then drifted by -127 uV over the window at tt against -0.8 uV with the 5 us limit (tran bench, tt, ``signoff sim`` and signoff run, before the shunt change of F35), so the bench keeps 5 us throughout. The KLU solver made the same bench's operating point fall back to a transient one and ran five times slower (12 ms record, tt, ``signoff sim``).
- PSP's terminal currents ``ide`` and ``ise`` include the junctions and the gate-induced parts, where ``ids`` is the channel alone. The dc bench reads the blanking devices' leakage into the pins and plates from them (``blank_leak_pa``).
- sg13_lv_nmos and sg13_hv_nmos share the PSP model under different cards (``sg13g2_lv_nmos_psp`` and ``sg13g2_hv_nmos_psp``), and the listing reader picks both.
- PSP reports ``ids`` of a PMOS as the current out of its listed drain. The dc bench's ``current_into`` read it with the NMOS sign until this design, so ``prn_pa`` now reads with the opposite sign to the earlier records (it is a +/-1 pA row, so its verdicts did not change).
- After a second analysis the vectors of the first one's plot are out of reach of ``let`` and ``meas``, and a line that names them voids the run (tran bench, the tone-off run before the tone, during design). The tran bench carries the tone-off figures to the tone's plot in control variables.
- ngspice ignores a nodeset on a node that does not exist, with a warning, so the nodesets carry both spellings of each inner net of a drawn cell.
- ``show`` cuts device names to 21 characters, so it cannot serve to print the operating point of devices found in a listing. The dc bench prints each device parameter with ``print``.
- The integrated noise vector of each device carries a trailing space in its name, so a ``let`` cannot reach it. Its parts (flicker, igs, igd, igig) have no such space.
- Where a deck and its post script print the same figure name, the sign-off kept the post's value in ``values.csv`` (tran bench, ``thd_pct``). A deck cannot overrule its post.
