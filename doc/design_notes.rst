Design notes
============

These notes describe how the channel works and record every design failure met on the way, with its cause and fix. Every figure here comes from the schematic with estimated wire loads, and names the bench and corner that made it. A bench run means ``signoff sim signoff/kite_lna.toml BENCH --corner CORNER``.

Operation
---------

The OTA input pair (``xm1``, ``xm2``, 320u/2u in 32 fingers, well on the common source) runs in weak inversion at 2.5 uA a side. The NMOS mirror is long (7.5u/45u) for low flicker noise, and the second stage ``xm5`` is three of the mirror's five fingers, so both pair drains sit within 3 mV of each other (``drain_diff_mv`` of the ac bench at tt). An 8 pF cap_cmim sets the loop crossover near 12 kHz with 79 degrees of margin (loop bench, tt).

The input nodes carry the pair's gate current, about 51 pA each at tt (``gate1_pa``, ac bench). Six shunt units (PMOS w=0.5u l=5u, well on the input node) on each input sink it to ground. The xn shunt and half of the xp shunt have their gates on ``vsh``, which kite_vcm makes from a 200-unit replica carrying 10 pA a unit from vcm. The other half of the xp shunt (``xtrim``) has its gate on ``vshn`` from the servo. Shunt admittances that load xp and xn alike cancel out of the transfer function above a few hertz, because they compete with C1 and not with C2.

Each pseudo-resistor element is two back-to-back PMOS devices with their sources and well on a common node m, so the element current follows I_F tanh(V/2Ut) and the element is symmetric. An NMOS source follower from m drives both gates, so the gate-source voltage of the element follows m. The follower is sunk by an NMOS on ``vpr``. kite_bias closes a replica loop around a 220-unit copy of one element half, which it forces to carry a finger of the 0.5 nA divider, so every element saturates at about 2.3 pA by design (0.5 nA over 220 units). The NMOS follower's body effect is not replicated exactly, so the element current still rises at fast_hot. Four elements give a lower edge of 9.9 Hz at tt and 53.8 Hz at fast_hot (signoff run, ac bench).

The servo is an inverting integrator with vcm on its reference input: a 5-transistor PMOS OTA with a tail of about 0.9 nA, twelve small pseudo-resistor elements from ``out`` to the summing node and 21.6 pF of cap_cmim from ``vshn`` to the summing node. Moving ``vshn`` moves the xp shunt current, hence xp, and the amplifier moves xn with it. The xn shunt, whose gate is fixed, then changes its current until PRn carries no DC current. The servo crosses over at 1.5 Hz with 81 degrees of margin (loop bench, tt).

The power-on reset holds for about 0.7 ms after the supply ramp. While ``por`` is asserted, xp is tied to vcm, xn is tied to vcm through about 3 MOhm, the replica target of the pseudo-resistors is raised a hundredfold and the servo is held at ``vsh``. At 1 ms the output sits 0.4 mV from vcm (startup bench, tt).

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
     - 10.5 uW at 1.2 V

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

Tool and model notes
--------------------

- The kit's PSP build does not expose ``igsov`` and ``igdov``. Use ``igs - igcs`` and ``igd - igcd``.
- In the noise plots the core and edge flicker sources share one name, so a reader that sums the per-device vectors by name counts flicker twice. A vector named after the device alone is that device's total.
- A failing post script voids every figure of its run, so one unmeasurable figure hides the others of that run.
- ngspice's ``noise`` sweep by decades stops short of its end frequency. The noise bench sweeps 100 Hz to 10 kHz and integrates 200 Hz to 7 kHz.
