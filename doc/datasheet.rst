kite-spike datasheet
====================

kite-spike is one neural recording channel for a closed-loop deep-brain stimulation implant, on IHP SG13G2 from a single 1.2 V supply. It takes the recording and the reference electrode directly, amplifies their difference by 40 dB over the action-potential band, and drives the input of the following ADC. A two-stage Miller OTA with a weak-inversion PMOS input pair sits in a cap_cmim feedback network with C1/C2 = 100. Bias-set PMOS pseudo-resistors across C2 set the lower edge, and matched shunts on one common gate carry the input pair's gate current. Two slow loops hold the DC levels: one centres xp on vcm through the shunts' gate, the other compares ``out`` with vcm and trims xn both ways with drain-driven sources, so the feedback pseudo-resistor carries no DC current. The common-mode reference is filtered from the supply. A digital input ``blank`` lets the channel record between the pulses of a stimulator beside it. The channel needs no external bias, reference or clock.

Every figure in this datasheet is marked with the netlist that made it and names its run:

- *extracted core*: the channel drawn whole (``layout/kite_lna.tcl``), its eight leaf cells (the capacitor array, the OTA, both pseudo-resistor stacks, kite_inputdc, kite_servo, the current reference kite_bias, the common-mode reference kite_vcm and kite_blank) and the routes between them extracted flat, with the parallel fingers merged within each cell;
- *extracted core, schematic rest*: in the records made earlier, the extracted capacitor array, OTA, pseudo-resistor stacks, kite_bias and kite_vcm, with the schematics of kite_inputdc, kite_servo and kite_blank and estimated wire loads; records made later on the eight extracted leaf cells, before the channel was drawn whole, had the routes between the cells estimated;
- *extracted cell*: a drawn cell alone, from its extracted layout;
- *model*: the Python model of ``model/channel.py``, with its terms fitted at the same corner (see `Model`_).

"signoff run" means ``signoff run signoff/kite_lna.toml``, the channel's sign-off, and the cells' own configurations where a cell is named. Unless a figure names another run, it comes from the CI run of 06de397 on a clean clone, and the row and model tables are generated from that run by ``make tables``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Type
     - Description
   * - inp
     - analog input
     - Recording electrode. The input is capacitive (C1 = 61 pF to the inner node xp, through a series switch of 2.2 to 4.5 kOhm, dc bench, signoff run), so the electrode needs no DC path. The channel sets its own input DC level.
   * - inn
     - analog input
     - Reference electrode, capacitive like inp (C1 = 61 pF to xn).
   * - blank
     - digital input
     - Blanking, active high, 1.2 V logic (vdd levels). Hold it low when no stimulator runs. See `Blanking`_.
   * - out
     - analog output
     - ``vcm + 92 (inp - inn)`` in band (39.3 dB at tt, ac bench, signoff run), for a load of up to 20 pF (the ADC's sampling capacitor). Its DC level is the internal common-mode reference vcm, within 1.4 mV at tt, slow_cold and slow_hot and 7 mV below it at fast_hot (``out_vcm_mv``, dc bench, nominal, signoff run).
   * - vdd
     - supply
     - 1.08 V to 1.32 V.
   * - vss
     - ground
     - Substrate and ground.

Integrating the channel
-----------------------

``make`` writes what an integrator takes: the channel's GDS (``build/layout/kite_lna.gds``), its abstract (``build/layout/kite_lna.lef``, Magic's ``lef write`` with each pin on its own metal and every other shape as obstruction), and the flat extracted netlist that the sign-off simulates (``build/extracted/kite_lna_merged.spice``), beside the SPICE of ``spice/``, the model and this datasheet. The channel is 1358.5 x 666.8 um (0.906 mm2). ``signoff/kite_channel.toml`` checks the GDS by the kit's DRC deck and by LVS as one cell, checks the LEF against it, and holds the gain row on the flat extraction.

.. list-table:: Pins at the channel's boundary (places in um from its lower left corner)
   :header-rows: 1

   * - Pin
     - Metal
     - Place
     - Connect to
   * - inp
     - TopMetal2, 2 x 2 um
     - x 1149.1 to 1151.1 on the north edge
     - the recording electrode, directly (the input is capacitive)
   * - inn
     - TopMetal2, 2 x 2 um
     - x 1149.1 to 1151.1 on the south edge
     - the reference electrode
   * - out
     - TopMetal2, 2 x 2 um
     - x 850.7 to 852.7 on the south edge
     - the ADC's input, at most 20 pF
   * - blank
     - Metal3, 0.3 x 0.3 um
     - y 513.4 to 513.7 on the east edge
     - the stimulator's sequencer, 1.2 V logic
   * - vdd
     - TopMetal2, 4 x 4 um
     - x 1351.1 to 1355.1 on the south edge
     - the 1.08 V to 1.32 V supply
   * - vss
     - TopMetal2, 4 x 4 um
     - x 1343.1 to 1347.1 on the south edge
     - ground

- Supply. ``vdd`` and ``vss`` enter at the south edge and reach every cell by metal: TopMetal1 tracks between ``out``'s route and the bias cells, a channel of TopMetal2 west of kite_servo, and lines north of the input routes, each 2 um wide, with a 4 um strap from each pin. Every cell's substrate ring is on ``vss``, and LVS of the whole channel finds no cell joined to its supply through the substrate alone. The channel draws 10.7 uW at tt (8.9 uA; see `Biasing and power`_), so even the longest line, about 2.5 mm of 2 um TopMetal1 to kite_servo, drops well under a millivolt. Give ``vdd`` a decoupled, quiet feed: a stimulator's dip on the supply reaches ``out`` through the PSRR of `Rejection`_.
- ``blank``. Drive it from 1.2 V logic that rises 10 us before a stimulation pulse's first phase and falls 40 us after its second, as `Blanking`_ describes, and hold it low when no stimulator runs. It sees the gates of an inverter (0.6u/0.13u PMOS and 0.3u/0.13u NMOS) and of two NOR gates.
- The tissue's DC level. The pins sit at vss, and the channel holds them there only through the electrodes' own faradaic paths. A DC return outside the channel must hold the tissue at vss through at most about 8 MOhm (a pulse generator's case, for example), and the stimulator's contacts must reach the tissue through DC-blocking capacitors, so that no DC flows through any contact. Without that return, 1 GOhm of faradaic path across each stimulation contact at ``vmid`` drives about 1.2 nA into the tissue and lifts it and the pins toward ``vmid``, where the series switches no longer conduct and the gain falls by about 32 dB.
- ``out``. The output stage is sized for the ADC's sampling capacitor of up to 20 pF; every row holds with that load.
- Routing over the channel. The LEF covers every metal layer of the channel with obstruction, and the input routes run on TopMetal2, so no other signal should be routed over the channel: 1 fF from a 1.2 V edge into xp is a step of 20 uV at the input.
- MIM area. The channel holds 173,468 um2 of MIM, against the kit's recommendation of at most 174,800 um2 a chip (its DRC rule MIM.gR, which the sign-off checks), so a chip with more channels than one must budget MIM beyond that recommendation or draw more of the value capacitors as MOS units, as kite_vcm's filter is (design notes, F74).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
   * - Supply
     - 1.08 V to 1.32 V, ramped from 0 V in 20 us to 1 ms
   * - Temperature
     - 0 C to 70 C
   * - Source
     - each electrode 10 kOhm in series with 1 nF
   * - Load on ``out``
     - 20 pF
   * - Signal
     - up to 4 mVpp at 1 kHz for THD under 1 %; see `Linearity`_ for larger inputs
   * - Corners of the sign-off
     - tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, worst-case resistors and capacitors), slow_hot (ss, 1.08 V, 70 C, worst case), fast_hot (ff, 1.32 V, 70 C, best case)

Biasing and power
-----------------

The channel biases itself. A beta multiplier with an rhigh resistor sets 0.5 uA at tt, and the OTA's tail (5 uA) and second stage (1.5 uA) are mirrored from it. An rhigh divider and an NMOS follower make the common-mode reference vcm, which sits below mid-supply so that the PMOS pair and its tail keep headroom at 1.08 V and 0 C. The divider's tap reaches the follower through a bias-set PMOS element of 8 to 15 GOhm and 22 to 27 pF of thick-oxide MOS units, a corner of about 0.4 to 0.8 Hz (the 30 pF MIM filter's 0.3 to 0.7 Hz scaled by the capacitance; design notes, F74), so vcm does not follow the supply in band. A replica loop in kite_bias sets the bias ``vpr`` of every pseudo-resistor element. The trim's rails are drawn from vcm by a PMOS follower and a replica stack, so that the supply does not reach the trim.

.. list-table:: Supply power after start-up (startup bench, last 200 us, extracted core, signoff run)
   :header-rows: 1

   * - Corner
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Supply
     - 1.2 V
     - 1.08 V
     - 1.08 V
     - 1.32 V
   * - Power
     - 10.7 uW
     - 6.3 uW
     - 9.3 uW
     - 20.4 uW
   * - Reference current
     - 0.51 uA
     - 0.33 uA
     - 0.49 uA
     - 0.89 uA

The specification holds power at 1.2 V and 27 C only (18 uW). At fast_hot the reference current follows the rhigh resistor's best case and temperature, so the channel draws 20.4 uW at 1.32 V.

Operating modes
---------------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Mode
     - What the channel does
   * - Power-on reset
     - Asserted from the supply ramp until about 0.7 ms after it, while the reference starts. ``por`` ties xp to vcm, ties xn to vcm through about 3 MOhm, raises the pseudo-resistor bias about a hundredfold, so that the inputs settle quickly, shorts the tap filter of vcm, holds the trim loop at ``vbal`` (its balance) and the centring loop at ``vsh``, and ties both loop amplifiers' inputs to vcm. The main loop stays closed through C2, and its margin in this mode is part of the all_loops row.
   * - Normal
     - ``por`` is released. The pseudo-resistors return to their design bias. The centring loop integrates xp - vcm into the shunts' common gate with a crossover of 0.11 to 0.57 Hz, and the trim loop integrates ``out`` - vcm into the trim with a crossover of 0.50 to 8.6 Hz (see `Loop stability`_), so xp and ``out`` sit on vcm and the feedback pseudo-resistor carries no DC current.
   * - Blanking
     - ``blank`` is high. Each C1's electrode-side plate leaves its pin and sits on a 29 pF hold capacitor, so the artifact on the electrodes reaches neither xp nor xn, and ``out`` holds its level. The pins float with the electrodes. When ``blank`` falls, each plate returns to its pin and ``out`` rejoins its trajectory. The main loop stays closed, and its margin in this mode is part of the all_loops row.

Only ``blank`` selects a mode, and it is honoured in normal operation. After every supply ramp the channel passes through power-on reset into normal operation by itself. After a 20 us ramp the reference settles within 20.0 us at every corner, and ``out`` is within 65 mV of vcm 1 ms after the ramp starts (``settle_us`` and ``out_vcm_mv``, startup bench, signoff run).

The loops then take seconds to settle. ``make powerup`` runs the channel for 3 s after a 1 ms ramp at slow_cold and fast_hot (record below, extracted core, made with kite_blank before its keeper and slower kick drivers, which do not act in recording). ``out`` stays within 10 mV of vcm from 488 ms at slow_cold and from 58 ms at fast_hot, and ends 4.06 and 5.81 mV below vcm. At fast_hot that is the state that the operating point finds, 5.65 mV below vcm, so the power-up reaches the drawn channel's own DC solution and not the second one of design notes F68. At slow_cold the trim loop's output still moves 56 uV over the last 10 ms, over the record's 50 uV band, so that corner has not fully settled by 3 s; the item stands in ``signoff/pending``.

Power-up record
~~~~~~~~~~~~~~~

.. include:: records/powerup.txt
   :literal:

Figures
-------

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

Each row of the specification and of the project is held at every corner by ``signoff run``. The tables give, for each corner, the figure nearest its limit over the mismatch samples or cases of that corner, the least margin over all corners, and whether the row is met. The project rows guard the input DC network and the rejection: ``xn_residual_f_low``, ``xn_residual_out``, ``prn_residual``, ``servo_crossover`` and ``servo_settled`` the trim loop, ``xp_vcm`` and ``out_vcm`` both loops' DC levels, ``psrr_10``, ``psrr_50``, ``psrr_1k``, ``cmrr_50`` and ``cmrr_1k`` the rejection bench, and ``recovery``, ``tone_error``, ``injection``, ``blank_series`` and ``blank_leak`` the blanking mode.

.. include:: datasheet_tables.rst

Rows of the project that are not met stand in ``signoff/pending`` with their figures and recorded attempts (clean-clone CI run of 9baad36, extracted core). PSRR at 10 Hz is 58.95 dB at fast_hot (design notes, F43, F48, F49). At fast_hot xp and ``out`` sit 6.4 and 5.7 mV below vcm, and beyond 10 mV in 8 and 2 of the 30 samples (F44, F126). At fast_hot the step that the longest blank leaves reads 5.20 uV and the pins-apart case's 3.86 uV, against 3 uV (see `Blanking`_), and the closed-loop bench's nominal run at tt stops with a time step too small at the first kick of ``blank``, while its five samples at tt run (clean-clone CI run of efb5930). The stretch row on noise (3.5 uVrms at tt) is missed at 3.99 uVrms. With a residual of +/-20 pA forced into xn, all eight cases converge by Newton and hold ``out`` within 7.2 mV of vcm and the lower edge under 16.8 Hz (design notes, F62).

Loop stability
~~~~~~~~~~~~~~

The channel holds five loops, each opened by Tian's two injections on the extracted core: the main loop in normal operation, with ``por`` asserted and with the plates on their hold capacitors, and the two slow loops of kite_servo. The trim loop's current reaches ``out`` through C2 and PRn, whose pole at the lower edge comes near its crossover with fast devices at 0 C, and a capacitor of about 0.4 C2 across its integrating chain, which is made of PRn's elements, puts a zero at about 2.5 times that pole at every corner. The centring loop's crossover is held under half of the xp node's own pole. The table gives each loop's crossover and least margin over the 27 crossings of typical, slow and fast devices at 0, 27 and 70 C and 1.08, 1.2 and 1.32 V (*extracted*, ``signoff sim signoff/kite_lna.toml loop --corner tt,slow_cold,fast_hot --at temp=0,27,70 --at vdd=1.08,1.2,1.32`` on 9baad36; each corner's passives and HBT follow its devices). The all_loops row holds the least margin at the four corners, and the rows all_loops_fast_cold and all_loops_slow_high_supply at fast devices and 0 C and at slow devices and 1.32 V, at both ends of the other range.

.. list-table::
   :header-rows: 1

   * - Loop
     - Crossover
     - Least margin
     - Where
   * - main
     - 9.0 to 20.1 kHz
     - 87.2 deg
     - fast, 0 C, 1.32 V
   * - main, ``por`` asserted
     - 8.8 to 19.8 kHz
     - 91.9 deg
     - fast, 70 C, 1.32 V
   * - main, plates on their hold capacitors
     - 23.4 to 50.1 kHz
     - 74.5 deg
     - fast, 27 C, 1.32 V
   * - trim
     - 0.50 to 8.6 Hz
     - 68.2 deg
     - fast, 0 C, 1.08 V
   * - centring
     - 0.11 to 0.57 Hz
     - 66.6 deg
     - slow, 70 C, 1.32 V

Over eight mismatch samples at the two slow loops' worst crossings the trim loop keeps 66.2 to 77.4 deg and the centring loop 65.3 to 69.1 deg (*extracted*, the loop bench's deck on the kit's mismatch sections with seeds 1 to 8, run directly); the loop rows are held at the nominal point.

Curves
~~~~~~

The curves are drawn by ``make curves`` from the raw files of one signoff run, extracted core, nominal at each corner (here the clean-clone CI run of 9baad36). The caption under each plot names its run.

.. image:: plots/gain.png
   :alt: Gain over frequency at every corner

.. image:: plots/noise_density.png
   :alt: Input-referred noise density at tt and fast_hot

.. image:: plots/thd_spectrum.png
   :alt: Output spectrum of the 4 mVpp 1 kHz tone at the worst THD corner

.. image:: plots/startup.png
   :alt: Reference current and out - vcm after a 20 us supply ramp at every corner

The THD spectrum is taken over the last ten periods of the tran bench's record, after 1 s of settling, which is the window of the THD row.

Noise, SNR and NEF
~~~~~~~~~~~~~~~~~~

Input-referred noise is integrated from 200 Hz to 7 kHz by ``.noise`` on the extracted core, with the electrode resistance noiseless. It is 3.96 uVrms at tt and 4.68 uVrms at fast_hot, where the pair's gate current peaks (noise bench, signoff run). At fast_hot one side of the pair contributes 1.89 uVrms of flicker noise, 2.18 uVrms of gate noise (shot noise of the gate current and induced gate noise) and 1.07 uVrms of thermal noise, the input shunts 0.42 uVrms together, the trim sources 0.53 uVrms and the two blanking series switches 0.77 uVrms.

Below the action-potential band, the noise bench integrates the same ``.noise`` from 1.5 Hz to 200 Hz, the band of local field potentials, and a third sweep gives each block's part of it. This band is a figure, not a row. The target of this design is 20 uVrms at tt.

.. list-table:: Input-referred noise from 1.5 Hz to 200 Hz, uVrms (noise bench, nominal, extracted core, signoff run)
   :header-rows: 1

   * - Part
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Total
     - 19.13
     - 9.94
     - 11.13
     - 43.79
   * - Pair, gate current and induced gate noise, both sides
     - 13.52
     - 6.15
     - 7.16
     - 37.35
   * - Pair, flicker, both sides
     - 4.21
     - 3.24
     - 3.95
     - 7.25
   * - kite_ota, all devices
     - 14.25
     - 7.06
     - 8.31
     - 38.19
   * - kite_inputdc (shunts, trim and its rails)
     - 10.92
     - 6.44
     - 6.39
     - 9.67
   * - kite_servo (both loops)
     - 3.57
     - 1.73
     - 2.28
     - 9.70
   * - Pseudo-resistors PRp and PRn
     - 2.44
     - 1.47
     - 2.01
     - 5.28
   * - kite_bias
     - 0.51
     - 0.34
     - 0.41
     - 1.39
   * - kite_vcm (MOS devices)
     - 0.22
     - 0.17
     - 0.22
     - 0.44

Below 200 Hz the shot noise of every current on the input nodes rises as 1/f squared, because it integrates on C1. The pair's gate current and the shunts that carry it to ground set the band, and the loops, which used to hold a third of its power through the servo's reference chain, now hold 5 % of it at most. The pair's area is a trade between the two bands: its flicker noise sets the 200 Hz to 7 kHz row at fast_hot, which leaves 0.32 uVrms of margin, and its gate current grows with its width. A narrower pair of the same area (160u/4u a side) carried more gate current and was worse in both bands (design notes, noise attempts). *A Microdevice in a Submicron CMOS for Closed-Loop Deep-Brain Stimulation (CLDBS)* (section 3.1 and Table 4) measured 6.48 uVrms from 1.5 Hz to 200 Hz with a 59 um / 0.52 um pair, about 20 times smaller in area, and C1 of 18.7 pF. The noise density from 1 Hz is in the curves above.

The SNR is that of an action potential of 200 uV peak against the rms noise of the band, ``20 log10(200 uV / vn)``. The noise efficiency factor follows equation (4) of *A Microdevice in a Submicron CMOS for Closed-Loop Deep-Brain Stimulation (CLDBS)*, section 4, ``NEF = vn sqrt(2 I / (pi Ut 4kT BW))``, with BW the noise band of 6.8 kHz and I the OTA's supply current (tail and second stage, without the bias cells), as that paper defines it. The model table above gives both figures from the transistors and from the model at each corner. At tt the SNR is 34.1 dB and the NEF 4.72 (transistors), against 34.3 dB and 4.61 (model), both from the model bench of the signoff run. With the whole channel's supply current in place of the OTA's, the NEF at tt is 5.51 (``nef_supply``, model bench, signoff run).

Rejection
~~~~~~~~~

The rejection bench (``benches/rejection.sp``) drives the channel through the same electrodes in three ac runs on one operating point: the source on the recording electrode alone, one source on both electrodes, and a ripple on vdd. CMRR is the differential gain over the common-mode gain at the same frequency, and PSRR the midband gain at 1 kHz over the gain from vdd to ``out``. Both are project rows of the sign-off at every corner, nominal, so that a stimulator on the same supply and its common-mode artifacts are covered.

.. list-table:: Rejection, dB (rejection bench, nominal, extracted core, signoff run)
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - PSRR at 10 Hz
     - at least 60
     - 68.1
     - 69.1
     - 68.3
     - 58.2
   * - PSRR at 50 Hz
     - at least 60
     - 72.5
     - 73.1
     - 70.8
     - 66.8
   * - PSRR at 1 kHz
     - at least 60
     - 72.9
     - 73.4
     - 71.0
     - 73.7
   * - CMRR at 50 Hz
     - at least 60
     - 79.8
     - 81.8
     - 80.4
     - 72.5
   * - CMRR at 1 kHz
     - at least 80
     - 82.1
     - 81.7
     - 80.5
     - 81.0

vcm reaches ``out`` with a gain of one in band, so the supply reaches ``out`` mostly through vcm, which the tap filter attenuates to 0.02 to 0.04 of the ripple. At fast_hot PSRR at 10 Hz misses 60 dB: the trim's rails follow vcm, but the bias currents' small dependence on vdd moves the trim's balance against them by about 2 % of the ripple, and at fast_hot the trim carries its highest standing current (design notes, F49). The item stands in ``signoff/pending``.

CMRR at 50 Hz was set by the old servo, which compared ``out`` with xn and so answered the input common mode through the trimmed xp shunt (design notes, F37). The trim loop now compares ``out`` with vcm, and the trim is drain-driven. At 1 kHz the two halves of the capacitor array are mirror images (``c1_diff_ff`` and ``x_parasitic_diff_ff`` of the array bench are 0 fF at every corner), and both inputs carry the same chain of the centring loop.

``make rejection`` runs the four corners, takes the corner with the lowest CMRR at 50 Hz as the worst, and runs 30 fixed-seed mismatch samples at tt and at that corner (record below, extracted core, made with kite_blank before its keeper and slower kick drivers, which do not act in recording). The worst corner is fast_hot. Nominally every corner meets the rejection rows. Over the samples CMRR at 50 Hz reads 52.4 to 95.3 dB at tt and 57.2 to 83.0 dB at fast_hot, CMRR at 1 kHz 58.4 to 83.4 dB and 54.6 to 85.7 dB, and PSRR at 10 Hz 55.8 to 60.0 dB at fast_hot. Before the hold resets, CMRR at 1 kHz read 79.9 dB at the least: each plate now carries its reset in series with its hold capacitor, and the two resets' mismatch turns common mode into difference (design notes, F113). These misses of the mismatch record stand in ``signoff/pending``.

.. include:: records/rejection.txt
   :literal:

Blanking
~~~~~~~~

``blank`` is driven by the stimulator's controller around each pulse. It must rise at least 10 us before the first phase and fall at least 40 us after the second, so that the electrodes' own charge has relaxed when the plates return to the pins. While it is high, the output holds the level it had, and the signal of that interval is lost.

.. list-table:: Timing of ``blank`` around one biphasic pulse, as the artifact bench drives it
   :header-rows: 1

   * - Event
     - Time
   * - ``blank`` rises (10 ns edge)
     - -30 us
   * - cathodic phase, 1 us edges
     - 0 to 61 us
   * - gap
     - 61 to 81 us
   * - anodic phase, 1 us edges
     - 81 to 142 us
   * - ``blank`` falls (10 ns edge)
     - 205 us
   * - next pulse at 130 Hz
     - 7692 us

The benches follow the stimulator's sequencer, which raises ``blank`` 30 us before the cathodic phase and drops it 65 us after the anodic phase, once its discharge has ended, so that ``blank`` is high for 235 us at the default 60 us phases and 20 us gap. At the longest pulse that the sequencer makes, 127 us phases with a 31 us gap, ``blank`` is high for 380 us.

Inside the channel the series switches' gate ``sw`` carries only thick-oxide devices: the two switches' gates, the diffusions of a PMOS pull-up and a PMOS pull-down in an n-well on vdd, and the top plate of a 0.7 pF MIM kick capacitor. At the rise of ``blank`` the pull-up lets go and the pull-down takes ``sw`` down. A PMOS pull-down with its well on vdd stops 0.6 to 0.7 V above vss, so its own gate ``pg`` is pulled down and then kicked below vss by a 0.3 pF MIM first, which lets the pull-down take ``sw`` to 0.15 to 0.5 V. About a microsecond later the kick capacitor's driver falls and takes ``sw`` a volt lower, to -0.5 V at slow_cold and -1.0 V at fast_hot, and only then does each plate's hold switch close. A pin that the artifact takes to -0.33 V then still sees its series switch well off. On the fall the hold switches open first, the dummies release their charge, the kick is undone, and the pull-up returns ``sw`` to vdd. A small keeper holds ``sw`` near |Vtp| at an operating point with ``blank`` high, which no DC solution can kick (design notes, F115). In recording every node of the cell sits between vss and vdd, and no clock runs.

Each hold capacitor is reset to a slow copy of its own plate, through a thick-oxide NMOS from the plate to the hold node biased at 28 to 70 MOhm (0.8 to 1.6 ms with 29 pF), and driven fully on while ``por`` is asserted, so that after a power-up each hold node starts at its plate. Its pin's DC level therefore leaves no step when the pins sit apart, as two contacts in tissue commonly do. The reset loads each pin with the hold capacitor only below a few hundred hertz, where 29 pF against the electrode's 1 nF costs about 0.2 dB, and the gain at 1 kHz does not move. Nothing touches xp or xn, so the servo needs no hold.

The artifact bench (``benches/artifact.sp``) drives ten such pulses through the electrode models (10 kOhm and 1 nF each): 0.3 V of common mode on both electrodes and 30 mV more on the recording one, with a 1 kHz tone of 200 uVpp throughout. These amplitudes are the project's assumption for sensing contacts beside the stimulating one. It starts from the operating point and runs three cases of the same circuit: the reference (tone alone, ``blank`` low), the full case (tone, artifact and ``blank``) and the artifact with ``blank`` held low. It prints the kicked gate's level where the kick starts (``kick_pulled_v``) and its highest level from the kick to the fall of ``blank`` (``kick_highest_v``), and each pin's current at the artifact's peak in both phases (``pin_p_pos_pa``, ``pin_p_neg_pa``, ``pin_n_pos_pa``, ``pin_n_neg_pa``, positive into the pin). Its pins-apart case (``benches/artifact_apart.sp``) puts a 10 mV source between the tissue and the recording electrode and 1 GOhm of faradaic path across that electrode's 1 nF, so that the pins sit 10 mV apart, and runs the reference, ``blank`` alone and the full case. It prints the pins' DC difference (``pins_apart_mv``) and each hold node's distance from its plate before each rise of ``blank`` (``hold_p_mv``, ``hold_n_mv``). The power-up case (``benches/blank_powerup.sp``) starts the same fixture from zero supply with the hold capacitors discharged, ramps the supply in 20 us, and blanks three pulses from 3 ms, once at slow_cold, where the resets conduct least while ``por`` is asserted. The blanking bench (``benches/blanking.sp``) runs the reference and ``blank`` alone for three pulses and prints the kicked gate's levels. The long-blank bench (``benches/artifact_long.sp``) runs ten pulses at the longest blank, 0.3 V of common mode, with the reference, ``blank`` alone and the full case. recovery_us is the time from the fall of ``blank`` until ``out`` stays within 2 mV of the reference, worst over the fifth to tenth pulse. injection_uv is the step that one pulse of ``blank`` leaves at the input, the mean difference from the reference from 100 us to 200 us after the fall against the 100 us before the rise, divided by the gain, worst over the bench's pulses. Both windows lie in the bench's 5 us stretch around the pulse, because at the 10 us step between pulses the difference of the two runs wanders by about a microvolt at the input (design notes, F67); the artifact benches run the tone between pulses at a 20 us step (F91). tone_error_db compares the tone over five periods from 1 ms after each fall with the reference's, worst over the fifth to tenth pulse.

.. list-table:: Blanking (nominal, extracted core, clean-clone CI run of 160990c; the sampled-noise estimate on the extracted blanking cell, the same run)
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - recovery_us, artifact at 0.3 V
     - at most 1000 us
     - 19.5
     - 27.6
     - 25.6
     - 14.9
   * - recovery_off_us, ``blank`` held low
     - printed
     - 7457
     - not run
     - not run
     - not run
   * - tone_error_db
     - within +/-0.5 dB
     - -0.006
     - -0.006
     - -0.005
     - -0.015
   * - kicked gate where the kick starts, V
     - printed
     - +0.36
     - +0.51
     - +0.38
     - +0.16
   * - kicked gate's highest over the blank, V
     - at most -0.4 V
     - -0.76
     - -0.51
     - -0.63
     - -1.04
   * - the same at the longest blank, V
     - at most -0.4 V
     - -0.76
     - -0.51
     - -0.63
     - -1.04
   * - recording pin's current, negative phase, pA
     - printed
     - -0.33
     - -0.18
     - -10.81
     - -10.82
   * - reference pin's current, negative phase, pA
     - printed
     - -0.15
     - -0.08
     - -3.98
     - -4.00
   * - recording pin's current, positive phase, pA
     - printed
     - +0.015
     - +0.014
     - +0.017
     - +0.015
   * - injection_uv, blanking bench, three pulses
     - at most 3 uV
     - 1.98
     - 2.05
     - 2.08
     - 2.22
   * - pins apart: V(inp) - V(inn), mV
     - printed
     - +9.94
     - +9.95
     - +9.94
     - +9.94
   * - pins apart: hold node from plate, recording side, mV
     - printed
     - +0.093
     - +0.113
     - +0.100
     - +0.089
   * - pins apart: hold node from plate, reference side, mV
     - printed
     - -0.006
     - +0.009
     - +0.006
     - -0.004
   * - pins apart: recovery_us
     - at most 1000 us
     - 19.9
     - 27.5
     - 23.9
     - 13.9
   * - pins apart: tone_error_db
     - within +/-0.5 dB
     - -0.006
     - -0.004
     - -0.005
     - -0.010
   * - pins apart: injection_uv, ten pulses
     - at most 3 uV
     - 2.32
     - 2.04
     - 2.33
     - 3.66
   * - power-up with the pins apart: injection_uv
     - at most 3 uV
     - not run
     - 2.72
     - not run
     - not run
   * - power-up: hold node from plate before the first pulse, recording side, mV
     - printed
     - not run
     - -0.272
     - not run
     - not run
   * - longest blank: recovery_us
     - at most 1000 us
     - 25.9
     - 34.9
     - 29.5
     - 15.9
   * - longest blank: injection_uv, ten pulses
     - at most 3 uV
     - 2.68
     - 2.19
     - 2.75
     - 5.12
   * - servo_shift_uv, after ten pulses
     - printed
     - +51.4
     - +30.8
     - +35.3
     - +76.0
   * - main loop margin with the plates on their hold capacitors, through the resets, deg
     - at least 60 (all_loops)
     - 77.8
     - 80.6
     - 80.8
     - 75.2
   * - series switch, kOhm
     - at most 14
     - 2.65
     - 3.88
     - 4.49
     - 2.21
   * - leakage into a pin or plate, pA
     - within +/-0.5
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - both series switches in the noise row, uVrms
     - printed
     - 0.79
     - 0.90
     - 1.09
     - 0.78
   * - sampled noise of one pulse at the input, uV (estimate)
     - printed
     - 0.34
     - 0.34
     - 0.39
     - 0.35
   * - a 130 Hz train of them, 200 Hz to 7 kHz, uVrms (estimate)
     - printed
     - 0.054
     - 0.057
     - 0.066
     - 0.047
   * - a 130 Hz train of them, 13 Hz to 30 Hz, uVrms (estimate)
     - printed
     - 0.017
     - 0.024
     - 0.034
     - 0.010

With ``blank`` held low, the artifact rails ``out`` and ``out`` is still more than 2 mV from its reference when the next pulse comes, so recovery_off_us reads the whole interval of 7500 us and is a lower bound. The bench runs that case at the nominal supply alone, tt among the corners, where it shows why the mode exists, and leaves it out at the other corners for its run time. With blanking, ``out`` is back within 2 mV in 14.9 to 27.6 us. The blanking devices touch only the pins and the plates, which sit at the pins' DC level of 0 V, so they drive no current into either at the operating point (``blank_leak_pa``).

.. image:: plots/artifact.png
   :alt: out around the sixth stimulation pulse at tt, with and without blanking

The step that a pulse leaves comes mostly from the signal, not from the switches' charge. The pin and the plate form one island of charge behind the electrode's 1 nF, and when the plate leaves the pin it takes its share of the signal present at that instant. A plate switched to a fixed reference would take 5.8 % of it. Through the 29 pF hold capacitor it takes a third of that, and because each hold capacitor is reset from its own plate, the charge that a pulse takes returns to the island through the reset within a few milliseconds instead of staying until the lower edge removes it (design notes, F53, F111). An input larger than the bench's tone at the rise of ``blank`` leaves a proportionally larger step. At fast_hot the held plates take more of the signal the longer ``blank`` is high (design notes, F93), so the step at the longest blank stays over the 3 uV row there, and with the pins 10 mV apart the default blank's step at fast_hot is just over it too; both stand in ``signoff/pending`` with their figures.

Each pulse of ``blank`` also samples the hold path's thermal noise onto the input. The blanking cell's own configuration estimates it from ``.noise`` of one hold node in each phase (``benches/blank_sampled.sp``, ``python3 -m model.blanking``): in recording the node holds kT over the hold capacitor, and with ``blank`` high kT times the hold capacitor in series with C1 over the hold capacitor squared, which gives both capacitances; each phase leaves its charge on the plate, a held plate's charge reaches the input over 1.58 nF (design review, DR56), and the two sides add in power. The estimate is about 0.34 uV a pulse at the input at tt, and a 130 Hz train of such steps, each returned by the resets with the recording density's time constant, gives about 0.05 uVrms from 200 Hz to 7 kHz and 0.02 uVrms from 13 Hz to 30 Hz (blank_sampled bench of ``signoff/kite_blank.toml``, ``signoff sim`` at tt, extracted blanking cell). These figures are estimates: ngspice has no periodic noise analysis, and its devices are silent in a transient.

The pins sit at vss, and while ``blank`` is high the kicked gate keeps each series switch off with its pin below vss, until the pin's own junction to the substrate conducts. ``make artifact-sweep`` runs the artifact bench with 0.1, 0.3, 0.5, 0.7 and 1.0 V of common mode, a tenth of it differential, at tt, slow_cold and fast_hot (``doc/records/artifact_sweep.txt``, extracted core). Up to 0.3 V of common mode with 30 mV differential ``out`` is back within 2 mV in 19.5, 28.6 and 13.9 us at tt, slow_cold and fast_hot, with the tone within 0.01 dB. From 0.5 V on, the pins' junctions conduct during the negative phase: ``out`` is left 2.3 to 4.9 mV from its reference after ten pulses at tt and slow_cold and does not come back within 2 mV before the next pulse, the run at fast_hot stopped with a time step too small, and from 0.7 V the tone is lost. Keep the artifact at the sensing contacts within 0.3 V of common mode.

.. include:: records/artifact_sweep.txt
   :literal:

``make long-train`` runs the artifact bench for 60 pulses at 130 Hz, 0.3 V of common mode with 30 mV differential, at slow_cold and slow_hot (``doc/records/long_train.txt``, extracted core). The offset that the ``blank`` pulses leave at ``out`` against the reference, over the 0.5 ms before the next pulse, is +0.51, -0.83 and -0.27 mV after 10, 30 and 60 pulses at slow_cold, and +0.17, +0.06 and -0.18 mV at slow_hot. The recovery of the last five pulses is 32.5 us at slow_cold and 24.5 us at slow_hot, and the tone stays within 0.01 dB. The record has no failure: the hold resets return each pulse's charge to its input within a few milliseconds, so the offsets no longer build up over the train as they did with the hold capacitors reset to vss (design notes, F67).

.. include:: records/long_train.txt
   :literal:

The planted fault ``tests/faults/blank_dummy_missing.patch`` leaves out the dummy on the inn plate. The injection row then fails at every corner (5.88, 4.63, 4.96 and 9.87 uV at tt, slow_cold, slow_hot and fast_hot, blanking bench). The planted fault ``tests/faults/kick_wrong_edge.patch`` wires the kick capacitor's driven plate to the kick phase instead of its driver, in the drawing and the schematic alike, so the series gate is pushed up at the rise of ``blank``: the kick_highest row then reads +0.81, +0.84, +0.79 and +0.77 V and fails at every corner (both from the sign-off's fault runs in the clean-clone CI run of 160990c).

Linearity
~~~~~~~~~

``make linearity`` runs the tran bench with inputs of 1 to 8 mVpp at tt and at the worst THD corner of the last sign-off run (fast_hot), after the bench's settling (record below, extracted core, schematic rest). The record was made on the earlier input network, with 750 ms of settling, and has not been run on the present one. THD stays under 1 % up to 6 mVpp at tt and 7 mVpp at fast_hot. Beyond that the second stage enters triode at the trough of the swing (``trough_margin_mv`` below zero), and THD reaches 1.76 % at 7 mVpp and 5.97 % at 8 mVpp at tt. Above 6 mVpp tt distorts more than fast_hot, so the worst corner at 4 mVpp is not the worst for larger inputs. The model is linear and gives no figure here.

.. include:: records/linearity.txt
   :literal:

Cross corners
~~~~~~~~~~~~~

The sign-off corners move both MOS types together. ``make cross-corners`` runs the dc, ac and tran benches with the kit's sf and fs MOS corners, at 1.08 V and 0 C with worst-case resistors and capacitors (record below, extracted core, run on the present network with kite_blank before its keeper and slower kick drivers, which do not act in recording). The gain holds at 39.22 dB, the upper edge at 9956 and 9924 Hz and THD at 0.118 and 0.098 % at sf_cold and fs_cold, and the tail keeps 192.0 mV of margin or more.

.. include:: records/cross_corners.txt
   :literal:

Gate currents over temperature at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate current of the input pair moves with the drain voltage and the temperature, and at fast_hot its source-side and drain-side parts nearly cancel near 70 C. ``make ff-sweep`` runs the dc bench at fast_hot from 0 C to 70 C (record below, extracted core, schematic rest, nominal, made before kite_blank was added). The two drains stay 4.6 to 5.8 mV apart, and the inputs' gate currents part by 1.1 to 2.5 pA, which the trim takes.

.. include:: records/ff_sweep.txt
   :literal:

Stimulator
----------

kite_stim drives charge-balanced biphasic current pulses between two stimulation contacts from the channel's 1.2 V supply. An improved Howland pump (k = R2/R1 = 4, Rs = 200 Ohm of rppd) sets the current to k (vdac - vmid)/Rs, 31 steps of about 7.8 uA at tt. The return ``ret`` is held at ``vmid`` by a buffer, the phase is set by swapping the pump's two input voltages at the inputs of two unity buffers, and the amplifiers, which are not chopped, are sized for about 0.5 mV of offset. A servo (kite_stimnull) nulls the pump's code-0 current at every pulse: while ``az`` is high, 18 us before the cathodic phase, it senses the current in Rs with the load shorted and drives a hold that sets the pump amplifier's null port against ``ret``. Its sequencer, ``rtl/kite_stimseq.sv``, runs from a 1 MHz clock and drives the channel's ``blank`` around every pulse. Its core is drawn: the amplifier (kite_stimamp, in all four places of the pump), the Howland network (kite_stimnet) and the null servo with its hold (kite_stimnull), each a Magic script of the kit's device generators, with the reference and the DAC on their schematics. The README gives every row of the drawn core at every corner; the closed-loop table below is from the stimulator's schematics, as its caption says.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Description
   * - stim
     - analog output
     - Stimulating contact, through a DC-blocking capacitor. The cathodic phase pulls current out of it. A keeper ties it to ``ret`` while ``en`` is low, so that the blocking capacitors discharge through the load between pulses, and a wide pair (13 Ohm at tt, 100 Ohm at slow_cold at mid-supply, schematic, from a direct operating point) shorts it to ``ret`` from the rise of ``en`` until the cathodic phase, so that the amplifiers' wake does not reach the tissue.
   * - ret
     - analog output
     - Return contact, held at ``vmid`` (vdd/2) by the return buffer while ``en`` is high and by a keeper while it is low.
   * - code0 to code4
     - digital inputs
     - Amplitude, LSB first, latched by the sequencer at the rise of ``blank``.
   * - cath, anod
     - digital inputs
     - Cathodic and anodic phase, never high together.
   * - dis
     - digital input
     - Shorts ``stim`` to ``ret`` after each pulse.
   * - en
     - digital input
     - The sequencer's ``wake``: enables the four amplifiers, which draw nothing while it is low, and resets the null's hold to ``ret`` while low. The sequencer raises it 2 us after ``blank``, 28 us before the cathodic phase, and lowers it 3 us after the anodic one, 2 us before ``dis`` rises.
   * - az
     - digital input
     - The null: while it is high the servo drives the hold until no current flows in Rs; it must fall before the cathodic phase. The sequencer holds it high from tick 10 to tick 28 of each pulse.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, shared with the channel.

Conditions of use: the stimulation contacts reach the tissue through DC-blocking capacitors, so that no DC flows through any contact, and the benches put a 100 nF bypass capacitor at the supply pin; with the 10 Ohm alone the pulse bench also runs at every corner (record of ``make stim-bare-supply``). Full scale into 1 kOhm and 0.5 uF reads 243.1 uA at tt and 193.6 to 288.5 uA over the corners, the net charge from the rise of ``cath`` to the rise of ``dis`` -1.04 to +0.58 %, and I0 after the null -0.25 to +0.67 uA (stim_pulse bench). Over the 10 mismatch samples that CI runs the net charge reads -1.47 to +0.15 % at tt and -0.94 to +1.42 % at fast_hot, and I0 -0.40 to +0.87 uA and +0.13 to +1.60 uA; over 30 samples I0 reads -0.97 to +0.87 uA and +0.13 to +1.66 uA and full scale 238.3 to 250.1 uA at tt, every sample within its row, and the net charge -1.95 to +0.39 % and -1.30 to +2.12 %, outside +/-2 % in two samples at fast_hot (record of ``make stim-samples``). The slowest phase edge is 1.31 to 2.60 us, over 2 us at the slow corners. Supply power at code 0 at 130 Hz is 1.981 uW at tt (stim_power bench). The four amplifiers' loops and the null's keep at least 60.1 deg at every corner, the null's loop 68.0 to 88.1 deg (stim_loop bench). The phase current at 1.2 kOhm stays within -0.17 to -0.06 % of that into a short, and the bridge's output conductance at full scale is 0.54 to 1.41 uS (stim_load bench). Each of the 32 codes gives 7.86 uA a step at tt, every step within 0.33 LSB of its ideal over the corners (stim_dac bench, at a 0.5 us step limit, design notes F107). After 20 full-scale pulses the load holds -0.108 mV at tt, and -0.277 to +0.366 mV at the other corners (stim_train bench, and the record of ``make stim-train``). The null's sampled noise is estimated at 0.41 to 0.49 uA rms a pulse (stim_loop bench, an estimate). Every figure here is *schematic*, from the clean-clone CI run of f3b1893, in which that configuration ended SIGNOFF OPEN. Its open items stand in ``signoff/pending``.

Beside the channel
~~~~~~~~~~~~~~~~~~

The closed-loop bench (``benches/closedloop.sp``, in ``signoff/kite_lna.toml``) runs kite_stim and the channel on one supply, 1.2 V through 10 Ohm with 100 nF at the pin, and one tissue: the stimulation load of 1 kOhm and two 1 uF DC-blocking capacitors with 1 TOhm across each, the channel's electrodes (10 kOhm and 1 nF each) tapped from the tissue resistance so that a full-scale phase puts about 100 mV of common mode and 10 mV of difference on them, and a return of 8 MOhm from the tissue to vss. The sequencer drives both the pump and ``blank``, two full-scale pulses 3 ms apart, with the 200 uVpp tone at 1 kHz on the recording electrode. Each pulse's reference is the channel's own tone over the period before its ``blank``, fitted and carried on. The bench's circuits sit on a ground of their own, 0.45 V below the simulator's node 0, so that Newton's relative tolerance at the channel's teraohm nodes no longer drifts ``out`` (design notes, F108). The table below is from the clean-clone CI run of f3b1893, stimulator on schematics and channel extracted, before the present blanking cell; the README gives the same figures from the clean-clone CI run of 160990c, in which the run at fast_hot stopped at the kick of its second pulse (design notes, F116).

.. list-table:: Beside the stimulator (closed-loop bench, CI run of f3b1893)
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - recovery, from the fall of ``blank`` until ``out`` stays within 2 mV of its tone, until the next pulse
     - printed at every corner; at most 1000 us over 5 samples at tt (project row)
     - 20.4 us; 17.3 to 21.3 us over 5 samples
     - 28.4 us
     - 25.3 us
     - 11.2 us
   * - tone error, 1.5 periods from 1 ms after the fall
     - within +/-0.5 dB (printed)
     - -0.003 dB
     - +0.006 dB
     - -0.003 dB
     - -0.029 dB
   * - step that one pulse leaves at the input, stimulation and blanking together
     - at most 3 uV (printed)
     - 1.10 uV; 0.52 to 4.61 uV over 5 samples
     - 1.76 uV
     - 1.16 uV
     - 2.31 uV
   * - worst net charge of the two pulses
     - printed
     - -0.46 %
     - -0.23 %
     - -0.68 %
     - +1.19 %
   * - dip of ``vdd`` during a pulse
     - printed
     - 3.04 mV
     - 2.44 mV
     - 2.45 mV
     - 3.71 mV
   * - ``ret`` against ``vmid`` between pulses
     - printed
     - -0.01 mV
     - -0.01 mV
     - -0.06 mV
     - -0.15 mV
   * - the tissue's level between pulses
     - printed
     - -0.01 mV
     - +0.00 mV
     - -0.05 mV
     - -0.17 mV

The five samples of the recovery row come back within 2 mV 17.3 to 21.3 us after the fall of ``blank``. Over them the step that a pulse leaves reads 0.52 to 4.61 uV, over 3 uV in sample 4, and each pulse's net charge lies within -1.13 to +0.57 %. Before the bench took its own ground, four of the five read about 2765 us, a lower bound, from the drift (CI run of cd4e7b0; design notes, F99, F106).

Model
-----

The Python model (``model/channel.py``) gives the gain, both edges, the input-referred noise, the SNR and the NEF from a small-signal network of the two inputs and the output:

- Each input has C1 in series with its electrode (10 kOhm and 1 nF) and its blanking series switch, whose resistance is ``1/gds`` at the channel's operating point and whose thermal noise ``4kTR`` the model counts, C2 with the pseudo-resistor conductance g to vcm (xp) or to ``out`` (xn), its own capacitance to ground, and the capacitance between the inputs. The OTA gives ``out = A (xp + vn - xn)`` with ``A(f) = A0 / ((1 + j f A0 / GBW)(1 + j f / p2))``, ``GBW = gm1 / (2 pi Cc)`` and ``p2 = gm5 / (2 pi CL)``.
- The gain and both edges are read from the model's response between 1 mHz and 1 MHz with the same edge search as the ac bench. The lower edge is close to ``g / (2 pi C2)``, and the upper edge close to ``beta GBW`` with ``beta = C2 / (C1 + C2 + Cin)``.
- The OTA's input noise ``vn`` is ``white + flicker / f^slope``. Each input also takes a current noise: ``2q`` times the sum of the magnitudes of the pair's four gate-current parts (source and drain side, channel and overlap, not the net), ``2q`` times each shunt's and trim source's channel current and source-side gate parts, and ``4kTg`` of the pseudo-resistor. Each source is referred to the electrode through the network's own transfer functions.

The model bench (``python3 -m model.bench``, a command bench of ``signoff/kite_lna.toml``) runs at every corner on the sign-off's own netlists:

1. the channel: its operating point, its ac response and ``.noise`` for the transistors' figures, the value of every capacitor on xp, xn, ``out``, the common source and the Miller node from the expanded netlist (the extracted parasitics included), and the per-device parts of its ``.noise`` from 200 Hz to 7 kHz;
2. the OTA alone, as a unity follower at the channel's input level and ``vbp``, loaded with 20 pF: its input-referred noise from 100 Hz to 10 kHz, fitted for ``white``, ``flicker`` and ``slope``, and its device operating point for gm1, gm5, A0, the gate-current parts and the gate capacitances;
3. the network cells alone at the channel's node voltages: each pseudo-resistor stack's conductance from an ac run at 1 mHz, and the shunts' currents.

Every parameter is written with the run that gave it (corner, seed, bench, deck and analysis) into ``params.txt`` in the run's folder and printed in the bench's log. The bench prints ``noise_error_pct``, the model's integrated noise against the transistors' in percent, for the row model_noise (at most 10 % at every corner). It fails when a simulation, a fit or a figure fails, and nothing is kept from one run to the next. It also prints its own noise from 1.5 Hz to 200 Hz (``model_lfp_uvrms``) beside the channel's (``lfp_uvrms``). That figure is not held to any limit: the model has no servo, no vcm and no flicker of the pseudo-resistors, and its OTA terms are fitted from 100 Hz up, so below 200 Hz it reads low (16.6 against 19.6 uVrms at tt, 8.8 against 10.5 uVrms at slow_cold, 9.8 against 11.6 uVrms at slow_hot, 34.8 against 44.3 uVrms at fast_hot).

The model agrees with the extracted transistors within 2.3 % on integrated noise at every corner, and its gate-current shot noise of one pair side is within 5 % of the ``igs`` and ``igd`` parts of ``.noise`` (model figures table, model bench, signoff run). The model leaves out the induced gate noise of the pair (the ``igig`` parts, 0.77 uVrms a side at tt) and the noise of vcm and the loops, and it lands 1.3 to 2.3 % low. It counts the blanking series switches' thermal noise, 0.75 uVrms at fast_hot against 0.77 uVrms in ``.noise``. It gives the upper edge 9 to 15 % high, because its OTA has no right-half-plane zero and no pole at the Miller node, and its lower edge leaves out the loops.

The model is linear. It gives no distortion and no DC levels, so the THD rows, the linearity record and the operating point come from the transistors alone.

The planted fault ``tests/faults/divider_short.patch`` draws the divider stack of kite_bias 8 um long instead of 80 um, in its layout and its schematic alike. The f_low row then fails at fast_hot (22.4, 7.8, 14.4 and 68.2 Hz at tt, slow_cold, slow_hot and fast_hot against 50 Hz, ac bench, the sign-off's fault run in the CI run of 06de397), and the model's lower edge moves with it (73.6 Hz at fast_hot, model bench, ``signoff sim`` with the patch applied), because the model reads the pseudo-resistor's conductance from its block run.

Layout
------

All eight leaf cells are drawn in Magic from the kit's device generators (``layout/*.tcl``, built by ``make layout``), and ``layout/kite_lna.tcl`` places them and joins them with straight routes into the channel drawn whole, which every row of the channel runs on, extracted flat with its routes. Magic extracts every finger as its own device, 862 in the channel, so ``layout/channel_netlist.py`` names each device by the leaf cell that holds it, merges the parallel fingers within each cell into one device of summed width (248 devices), and checks each cell's fingers against its schematic (``make extracted``); a configuration of one leaf cell simulates the OTA, kite_inputdc, kite_bias or kite_vcm from that cell's own merged netlist in the same way. The rhigh resistors are drawn with ``bar 0``, and the nSD and EXTBlock layers that Magic leaves out are added to the GDS by ``layout/resistor_layers.py``. The pictures are drawn by ``make plots`` from the GDS that ``make layout`` builds.

The floorplan is the one that the architecture sets out (The assembled channel): the capacitor array in the middle; the OTA, both pseudo-resistor stacks and kite_inputdc at the corridor west of it, where xp and xn arrive as mirror images from the array's north and south edges; kite_servo west of kite_inputdc, fed by a pair over it; kite_blank at the array's east edge between the pins and the plates; kite_bias and kite_vcm in the south-west corner. ``out`` runs 30 um south of the xn trunk and crosses it once. The routes move the rows below through their capacitances, which the model bench reads from the flat extraction at every corner (nominal, CI run of 06de397); the extraction's route capacitances do not move with the corners, and C1p's and C1n's units are alike. Capacitance from xn to ``out`` other than C2n's unit sits across C2 and costs 20 log(1 + C/615 fF) of gain; capacitance between xp and xn loads the input differentially; the difference between the C1p and C1n paths (units and routes, plate to input) and between the two inputs' capacitances to AC ground sets the common-mode gain at 1 kHz.

.. list-table:: The routes' capacitances, read by the model bench from the flat extraction, and the rows that they move (ac and rejection benches; nominal, the gain with 30 samples; extracted core, CI run of 06de397)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - xn to ``out``, besides C2n (fF)
     - 2.21
     - 2.21
     - 2.21
     - 2.21
   * - xp to xn (fF)
     - 27.9
     - 27.9
     - 27.9
     - 27.9
   * - C1p path less C1n path (fF)
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - xp less xn to AC ground (fF)
     - -0.84
     - -0.84
     - -0.84
     - -0.84
   * - gain at 1 kHz, channel (dB)
     - 39.30 to 39.32
     - 39.20 to 39.23
     - 39.18 to 39.20
     - 39.37 to 39.39
   * - gain at 1 kHz, ``signoff/kite_channel.toml`` (dB)
     - 39.30 to 39.32
     - 39.20 to 39.23
     - 39.18 to 39.20
     - 39.37 to 39.39
   * - CMRR at 1 kHz (dB)
     - 82.1
     - 81.7
     - 80.5
     - 81.0

.. image:: plots/kite_lna_layout.png
   :alt: the channel drawn whole, kite_lna


.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Matching
   * - kite_lna
     - 1358 x 667 um
     - the eight cells and the routes between them; xp and xn as mirror-image trunks from the array to the corridor, and as a pair that crosses once to kite_servo; ``out`` 30 um from xn, crossing it once
   * - kite_caparray
     - 548 x 301 um
     - 210 units of 20 um, the two halves mirror images with p and n exchanged: C1p and C1n in blocks on one centroid, C2p above C2n at the centre, a ring of 66 dummy strips 12 um across on vss, each with its inner edge where a full unit's would be
   * - kite_ota
     - 198 x 107 um
     - input pair as 16 sub-devices in two rows ABBAABBA and BAABBAAB with dummies, in one n-well on the common source, interdigitated mirror
   * - kite_pseudores
     - 33 x 64 um
     - four identical elements in one row, each pair in its own n-well on its midpoint
   * - kite_bias
     - 189 x 157 um
     - xm1 between two and two of the four xm2 copies in one row with dummies; xp1 beside xp2 and xcd beside xcs between dummies; the replica's 220 halves as eleven rows of 20 fingers in one n-well; xpd as five rows of 20 fingers beside xtgt and xchg; ``por`` and ``porb`` kept clear of the replica loop's nodes
   * - kite_vcm
     - 156 x 176 um
     - the six divider segments, each as two straight halves, and the drain resistor as 13 strips side by side in one orientation; xfr's 100 fingers as one array beside xfe; the filter as 15 thick-oxide NMOS units of 10 x 45 um in rows over substrate ties, with its gate node kept clear of ``por`` and ``porb``
   * - kite_inputdc
     - 106 x 118 um
     - xshp and xshn as four fingers each, interleaved xp xn xp xn, each finger in an n-well of its own on its input; xtrn and xtrp side by side in one orientation, with the replica stack beside them; xrstp and xrstn a mirror pair 8 um from the input buses
   * - kite_servo
     - 516 x 101 um
     - the twenty chain elements in one row and one orientation, the chain on xn beside the centring loop's chains; each integrator's pair, loads and lift as matched neighbours; ``por`` and ``porb`` in the top channel only; the capacitors as 29 MIM units, the trim loop's zero capacitor beside its integrating capacitor
   * - kite_blank
     - 462 x 178 um
     - the hold capacitors as two mirror-image blocks of 21 units of 30 um; the reset, hold, dummy and series switches of the two sides as mirror pairs about the axis; every phase line on the axis or as a mirrored pair, with ``sw`` alone on the axis 2 um from the next; the phase generator, the kick circuit and the element bias on the far side from the plates

.. image:: plots/kite_caparray_layout.png
   :alt: kite_caparray layout

.. image:: plots/kite_ota_layout.png
   :alt: kite_ota layout

.. image:: plots/kite_pseudores_layout.png
   :alt: kite_pseudores layout

.. image:: plots/kite_bias_layout.png
   :alt: kite_bias layout

.. image:: plots/kite_vcm_layout.png
   :alt: kite_vcm layout

.. image:: plots/kite_inputdc_layout.png
   :alt: kite_inputdc layout

.. image:: plots/kite_servo_layout.png
   :alt: kite_servo layout

.. image:: plots/kite_blank_layout.png
   :alt: kite_blank layout

Device sizes against the 65 nm design
-------------------------------------

*A Microdevice in a Submicron CMOS for Closed-Loop Deep-Brain Stimulation (CLDBS)* (Nordi et al., section 2.1, Table 1) gives the device sizes of its capacitive-feedback LNA in a 65 nm process at 1.2 V. Its text names M1 and M2 the input pair, M8n and M8p the resistor in series with Cc, and Mp1 and Mp2 the pseudo-resistors. The other roles below are read from the lengths that the devices share (M3, M4 and M6 at 14.9 um, M5, M7 and M9 at 2.22 um), and are not stated in the paper.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Device
     - 65 nm (Table 1)
     - kite-spike
     - What changed and why
   * - Input pair M1, M2
     - 59u/0.52u
     - ``xm1``, ``xm2``: PMOS 320u/2u in 32 fingers, well on the common source
     - The thin-oxide gate leaks tens of picoamps. The pair is sized for the smallest sum of its gate-current parts at ff 70 C with flicker noise, near 640 um2 a device (design notes, input pair sizing), and runs in weak inversion.
   * - Mirror load M3, M4
     - 25u/14.9u
     - ``xm3``, ``xm4``: NMOS 50u/20u in 5 fingers
     - Long for low flicker noise, and at one current density with the second stage, so that both pair drains sit at one voltage and the two gate currents match.
   * - Second stage M6
     - 12.5u/14.9u
     - ``xm5``: NMOS 30u/20u, three of the mirror's five fingers
     - A scaled copy of the mirror, which keeps its saturation voltage near 0.13 V so that ``out`` swings 200 mV below vcm at slow_hot (design notes, F18).
   * - Tail and current sources M5, M7, M9
     - 48u/2.22u, 12u/2.22u, 2u/2.22u
     - tail ten and loads three PMOS units of 2u/2u, mirrored from the reference's 2u/2u
     - Separate units, not multiplied copies, so that each draws its own mismatch. The reference is a beta multiplier on rhigh, flattened against process.
   * - Nulling resistor M8n, M8p
     - 1.55u/12u, 3.1u/12u
     - none
     - The second stage drives 20 pF and the loop's beta is 1/100, so the loop keeps 87 degrees of margin without a zero (loop bench, signoff run).
   * - Cc
     - 7.5 pF
     - nine cap_cmim units of 24 um, 7.9 pF
     - About the same. The kit's generator takes at most 30 um a side.
   * - C1
     - 18.7 pF
     - 100 cap_cmim units of 20 um, 61 pF
     - The gate shot noise at each input integrates on C1, so a larger C1 divides it, and the electrode's 1 nF in series costs less gain.
   * - C2
     - 0.18 pF
     - one unit, 0.61 pF
     - C1/C2 = 100 for 40 dB, with the C2 units at the centre of a common-centroid array.
   * - Pseudo-resistors Mp1, Mp2
     - 12u/0.6u
     - four elements of two PMOS 0.15u/8u, each gate set from its midpoint by an NMOS follower 0.15u/4u and a sink 0.3u/60u on ``vpr``
     - A diode-connected element cannot carry the gate current and rectifies the tone. A bias-set element follows a tanh law that holds its conductance over the corners, with no even harmonic.
   * - Input shunts, trim and loops
     - none
     - PMOS shunts of 2u/40u (4 fingers) on each input on one gate, drain-driven trim sources of 0.15u/60u on each input, and two loops of 0.9 nA each
     - The shunts carry the gate current at each input. The centring loop sets their common gate so that xp sits on vcm, and the trim loop feeds xn or xp so that the feedback pseudo-resistor carries no DC current.

The process is IHP SG13G2 with its 1.2 V sg13_lv devices, cap_cmim and rhigh, where the 65 nm design used its own kit. The supply is the same 1.2 V, but every row is held from 1.08 V to 1.32 V and from 0 C to 70 C with the kit's slow and fast corners, where the paper reports typical simulations and measurements. The electrode model (10 kOhm in series with 1 nF on each input) is part of every bench here.

What was not run
----------------

- No periodic or transient noise was run. The channel has no clock, so ``.noise`` gives its noise directly.
- The channel has no synthesised logic, so no digital flow was run. The blanking cell's phase generator is simulated at transistor level in every bench.
- The extraction is of capacitance only: no wire resistance and no inductance. The channel's supply lines and TopMetal routes are wide, and its currents are microamps.
- The rejection, cross-corner, linearity, power-up, ff sweep, long-train and artifact-sweep records are made by their make targets and are not run by CI. The linearity record takes its worst corner from the values of the CI run of the same design.
- The cross-corner, linearity and power-up records were made on the earlier input network (one servo comparing ``out`` with xn) and have not been run on the present one. The rejection and ff sweep records were run on the present input network before kite_blank was added, and not since.
- The blanking rows run on the nominal circuit at each corner in the channel's configuration. The injection row also runs with three mismatch samples at tt and at slow_hot on the drawn kite_blank (``signoff/kite_blank.toml``). No mismatch samples of the artifact bench were run.
- The artifact bench runs its case with ``blank`` held low at tt alone; the other corners run the reference and the blanked case.
- The artifact amplitudes are the project's assumption for sensing contacts beside the stimulating one. The closed-loop bench runs kite_stim beside the channel on one tissue model, with its drawn core from the CI run that the README names; the table above is from the stimulator's schematics.
