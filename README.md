# kite-spike

kite-spike is a 1.2 V capacitive-feedback neural recording amplifier on IHP SG13G2. It is the first channel of the acquisition front end of a closed-loop deep-brain stimulation implant, ahead of its ADC. A two-stage Miller OTA with a weak-inversion PMOS input pair sits in a cap_cmim feedback network with C1/C2 = 100, so the channel gives 40 dB over the action-potential band. Bias-set PMOS pseudo-resistors across C2 set the lower edge, and matched shunts on one common gate carry the input pair's gate current. Two slow servo loops set the DC levels: a centring loop drives the shunts' common gate until xp sits on vcm, and a trim loop compares `out` with vcm and steers a drain-driven two-way trim on xn, so the feedback pseudo-resistor carries no DC current and neither input sees the common mode differently. The common-mode reference vcm is filtered from the supply, and the trim rails are drawn from vcm, so a stimulator's ripple on vdd reaches `out` only weakly.

Every block is hand-written ngspice SPICE on sg13_lv MOS, cap_cmim and rhigh. Three cells are drawn in Magic from the kit's device generators: the capacitor array, the OTA and the pseudo-resistor stack. The channel's rows run on the extracted layouts of these three cells and on the schematics of the other cells with estimated wire loads, and each drawn cell also has its own row on its extracted layout.

## Block diagram

```
            C1p (100 units)
  inp -------||------+-- xp -------------------------+-->| +            |
                     |                               |   |   kite_ota   |---+---- out (20 pF)
  vcm ----[C2p || PRp]   shunt (vsg), trim, reset ---+   |              |   |
            C1n (100 units)                              |              |   |
  inn -------||------+-- xn -------------------------+-->| -            |   |
                     |   shunt (vsg), trim, reset    +   +--------------+   |
                     +----[C2n || PRn]-------------------------------------+
  kite_servo:   trim loop, integrates out - vcm into vshn; centring loop, integrates xp - vcm into vsg
  kite_inputdc: shunts on vsg, two-way trim on vshn (into xn, or into xp and so out of xn), reset
  kite_bias:    beta multiplier, start-up, power-on reset (por), replica bias vpr
  kite_vcm:     rhigh divider, tap filter, NMOS follower (vcm), replica shunt gate (vsh, the centring loop's preset)
```

The midband output is `vcm + (C1/C2)(inp - inn)`. The recording electrode drives `inp` and the reference electrode drives `inn`.

## Cells

| Cell | Ports | File |
|---|---|---|
| kite_ota | inp inn out vbp vdd vss | `spice/kite_ota.sp` |
| kite_caparray | inp inn xp xn out vcm vss | `spice/kite_caparray.sp`, written by `spice/gen_caparray.py` |
| kite_pseudores | a b vpr vdd vss | `spice/kite_pseudores.sp` |
| kite_inputdc | xp xn vcm vsg vshn vbal vbp vbn por vdd vss | `spice/kite_inputdc.sp` |
| kite_servo | out xp xn vcm vsh vsg vshn vbal vpr por vdd vss | `spice/kite_servo.sp` |
| kite_bias | vbp vbn vpr por vdd vss | `spice/kite_bias.sp` |
| kite_vcm | vcm vsh vbn por vdd vss | `spice/kite_vcm.sp` |
| kite_feedback (level) | inp inn xp xn out vcm vsh vbp vbn vpr por vdd vss | `spice/kite_feedback.sp` |
| kite_lna (level) | inp inn out vdd vss | `spice/kite_lna.sp`, with the estimated wire loads of `spice/kite_wires.sp` |

The ports go beyond the cell table of the architecture where the design needs them. kite_pseudores has a `vss` port because each element sinks its level-shifter bias to ground. kite_servo holds both loops, takes `vpr` because its integrating resistors are made of the same bias-set elements, reads `xp`, `out` and `vcm`, and loads `xn` with a copy of the centring loop's chain so that both inputs see the same admittance. kite_inputdc takes `vbp` and `vbn` for its trim rails and returns `vbal`, the servo output at which the trim's two sides carry equal standing currents, which presets the trim loop while `por` is asserted. kite_vcm has a `por` port: the divider's tap reaches the follower through a bias-set PMOS element of 8 to 15 GOhm and 30 pF, a corner of 0.3 to 0.7 Hz, and a switch shorts the element while `por` is asserted because the filter would otherwise take seconds to settle. The design notes give the reasons.

## Layout

| Cell | Drawn size | Matching | Script |
|---|---|---|---|
| kite_caparray | 555 x 301 um | 276 units of 20 um on a 24 um pitch, the lower half the mirror image of the upper one with p and n exchanged: C1p and C1n each in four blocks of 5 x 5 units on one centroid, joined where their blocks meet at two corners on the axis, C2p above C2n in the centre column between dummies, a full ring of dummy units on vss | `layout/kite_caparray.tcl` |
| kite_ota | 198 x 107 um | input pair as 16 sub-devices in two rows ABBAABBA and BAABBAAB with dummies, in one n-well on cs; mirror fingers 3 4 4 3 3 4 3 4 4 3 with xm5 beside it; tail and load units in one row; Cc as nine 24 um units | `layout/kite_ota.tcl` |
| kite_pseudores | 33 x 64 um | four identical elements in one row, each pair in its own n-well on its midpoint | `layout/kite_pseudores.tcl` |

`make layout` writes the GDS of each cell under `build/layout`, and `make plots` writes the pictures below from it (generated files, committed).

![kite_caparray](doc/plots/kite_caparray_layout.png)

![kite_ota](doc/plots/kite_ota_layout.png)

![kite_pseudores](doc/plots/kite_pseudores_layout.png)

## Results

The table holds the figure of each row of the specification at the typical corner and at its worst corner, from `signoff run signoff/kite_lna.toml` ("run") on the extracted capacitor array, OTA and pseudo-resistor stacks and the schematics of the other cells with estimated wire loads, and from the cells' own configurations for the drawn rows. Every figure is read from `build/signoff/NAME/spec/values.csv` and the benches' post logs of that run.

| Row | Limit | tt | Worst corner | Netlist | Made by | Met |
|---|---|---|---|---|---|---|
| gain (30 mismatch samples a corner) | 39 to 41 dB | 39.28 to 39.32 dB | slow_hot 39.16 dB | extracted core, schematic rest | run, ac bench | yes |
| noise, 200 Hz to 7 kHz | at most 5 uVrms | 3.89 uVrms | fast_hot 4.61 uVrms | extracted core, schematic rest | run, noise bench | yes |
| f_high | at least 7 kHz | 14.2 kHz | slow_cold 9.92 kHz | extracted core, schematic rest | run, ac bench | yes |
| f_low | at most 50 Hz | 4.07 Hz | fast_hot 13.3 Hz | extracted core, schematic rest | run, ac bench | yes |
| thd, 4 mVpp at 1 kHz, after 750 ms of settling | at most 1 % | 0.110 % | fast_hot 0.159 % | extracted core, schematic rest | run, tran bench | yes |
| phase_margin | at least 60 deg | 87.1 deg | fast_hot 86.8 deg | extracted core, schematic rest | run, loop bench | yes |
| all_loops (main, reset, servo) | at least 60 deg | 71.2 deg | slow_cold 66.6 deg (servo) | extracted core, schematic rest | run, loop bench | yes |
| power, 1.2 V, 27 C | at most 18 uW | 10.6 uW | tt only | extracted core, schematic rest | run, startup bench | yes |
| startup, within 10 % | at most 200 us | 10.3 us | slow_cold 13.5 us | extracted core, schematic rest | run, startup bench | yes |
| function_tt | 39 to 41 dB | 39.28 dB | tt only | extracted core, schematic rest | run, tran bench | yes |
| function | 39 to 41 dB | 39.28 dB | slow_hot 39.16 dB | extracted core, schematic rest | run, tran bench | yes |
| model_noise (model against transistors, integrated noise) | at most 10 % | 2.15 % | tt 2.15 % | model, against extracted core, schematic rest | run, model bench | yes |
| noise_stretch | at most 3.5 uVrms | 3.89 uVrms | tt only | extracted core, schematic rest | run, noise bench | no (stretch) |
| f_low_stretch | at most 5 Hz | 4.07 Hz | tt only | extracted core, schematic rest | run, ac bench | yes (stretch) |
| prn_residual (project row, 30 samples) | -1 to 1 pA | 0.008 to 0.18 pA | fast_hot 0.90 pA | extracted core, schematic rest | run, dc bench | yes |
| servo_crossover (project row) | at least 0.3 Hz | 0.80 Hz | slow_hot 0.34 Hz | extracted core, schematic rest | run, loop bench | yes |
| servo_settled (project row) | -50 to 50 uV over the window | 2.6 uV | slow_hot 28.9 uV | extracted core, schematic rest | run, tran bench | yes |
| xn_residual_f_low (project row, +/-20 pA into xn) | at most 50 Hz | 3.4 and 12.2 Hz | fast_hot 31.9 Hz; slow_cold +20 pA not measured | extracted core, schematic rest | run, xnforce bench | no, slow_cold |
| xn_residual_out (project row) | -100 to 100 mV | -63 and -484 mV | slow_cold +523 mV (-20 pA); slow_cold +20 pA not measured | extracted core, schematic rest | run, xnforce bench | no, six of eight cases |
| ota_phase_margin (kite_ota alone) | at least 60 deg | 87.1 deg | fast_hot 86.8 deg | extracted OTA | `signoff run signoff/kite_ota.toml` | yes |
| array_gain (kite_caparray alone, 30 samples, both halves) | 39 to 41 dB | 40.007 to 40.025 dB | fast_hot 40.026 dB | extracted array | `signoff run signoff/kite_caparray.toml` | yes |
| pseudores_f_low (kite_pseudores alone) | at most 50 Hz | 5.08 Hz | fast_hot 15.2 Hz | extracted stack | `signoff run signoff/kite_pseudores.toml` | yes |

"Extracted core" is the extracted capacitor array, OTA and both pseudo-resistor stacks. Every operating point of the run converged by Newton except the xnforce case with +20 pA at slow_cold, which fell back to a transient one and is voided. The pair draws a net gate current of 13.5 to 24.6 pA out of each input at fast_hot in every mismatch sample of the run (`gate1_pa` and `gate2_pa` of the dc bench), so the shunts conduct at every corner. After the 750 ms of settling, the second stage stays saturated through the whole swing at every corner: the least of `out` less its saturation voltage over the THD window is 136.7 mV at tt, 56.6 at slow_cold, 28.4 at slow_hot and 150.1 at fast_hot (`trough_margin_mv` of the tran bench). Rows not met, and parts not built yet, are listed with their figures in `signoff/pending`.

## Model

The Python model (`model/channel.py`) gives the gain, both edges, the input-referred noise, the SNR of a 200 uV action potential and the NEF. The model bench (`python3 -m model.bench`) fits the OTA's thermal and flicker terms to a run of the OTA alone, reads the pseudo-resistor conductances and the shunt currents from runs of those cells, and reads every capacitor from the sign-off's netlist, all at the corner it runs. It writes each parameter with its run into `params.txt` and compares the model's noise with the channel's `.noise`. The figures below are from the model bench of the run named above, beside the transistors' own.

| Figure | tt, model | tt, transistors | fast_hot, model | fast_hot, transistors |
|---|---|---|---|---|
| input-referred noise, 200 Hz to 7 kHz | 3.80 uVrms | 3.89 uVrms | 4.52 uVrms | 4.61 uVrms |
| gain at 1 kHz | 39.32 dB | 39.30 dB | 39.36 dB | 39.36 dB |
| lower edge | 4.8 Hz | 4.1 Hz | 12.6 Hz | 13.3 Hz |
| upper edge | 15.8 kHz | 14.2 kHz | 25.3 kHz | 22.0 kHz |
| SNR of a 200 uV action potential | 34.4 dB | 34.2 dB | 32.9 dB | 32.7 dB |
| NEF (OTA current) | 4.53 | 4.63 | 6.24 | 6.36 |

The transistors' figures are the model bench's own ac and `.noise` runs of the channel at the same corner, nominal. The datasheet gives every corner.

## Datasheet

`doc/datasheet.rst` is the user guide to the channel: pins, operating conditions, power, the power-on reset and normal modes, the row tables at every corner with their margins, the curves, noise, SNR and NEF, common-mode and supply rejection, linearity, the cross corners, the model and the published 65 nm device sizes beside ours. Its curves are under `doc/plots` and its long records under `doc/records`.

The channel has no logic. The power-on reset and its switches are analog cells, so no digital flow (synthesis, place and route) is built for it.

## Using it

The project needs these tools on the PATH: ngspice 45 with the kit under `$PDK_ROOT` (`ihp-sg13g2`), Magic, Netgen and KLayout, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. `signoff` builds nothing. It runs the benches at every corner, holds each figure to the locked limits and prints a verdict whose last line is one of SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL or SIGNOFF ERROR. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | copies the locked limits, writes the capacitor array and the nodesets, builds the layouts and runs every bench at the typical corner through `signoff sim`, printing its figures and then the rows missed at that corner (`make CORNER=fast_hot` for another corner); it fails only where a bench could not run |
| `make layout` | writes the GDS of each drawn cell under `build/layout` from its Magic script |
| `make plots` | writes the layout pictures under `doc/plots` |
| `make tables` | writes the datasheet's row and model tables, `doc/datasheet_tables.rst`, from the runs of every configuration under `build/signoff` |
| `make curves` | writes the gain, noise density, THD spectrum and start-up curves under `doc/plots` from the run in `build/signoff/kite_lna/spec` (`make curves RUNS=FOLDER` for another run's spec folder) |
| `make rejection` | runs the rejection bench through `signoff sim signoff/kite_lna.toml rejection` at the four corners and with 30 mismatch samples at tt and the worst corner, three ngspice runs at a time (`JOBS=N`), and writes `doc/records/rejection.txt` |
| `make test` | runs the measurement tests with pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

The device operating point of the channel comes from the dc bench, `python3 -m model.dc`, which `signoff` runs as a command bench on the same netlists as the others. Because an extracted cell renumbers its devices, it lists the expanded netlist, picks the devices by their connections (the pair by its gates, the tail and the second stage by their drains and sources, PRn by its terminal on xn) and then prints their operating point. The noise bench picks the pair and the shunts for its noise parts in the same way.

`.ci/run` installs the packages that it uses, calls `make test`, and then writes the datasheet tables and curves from that run with `make tables curves`.

### Long records

Three records take longer than CI allows, so you run them by hand. Each runs `signoff sim` on `benches/records.toml`, which includes the channel's configuration and adds the cross corners and the power-up bench, and writes a table to `doc/records/`. A case that did not run or did not settle is a row of the table with its reason. `RECORD_JOBS` sets how many ngspice runs go at once (default 4).

| Command | What it does |
|---|---|
| `make powerup` | runs the channel for 3 s after a 1 ms supply ramp at slow_cold and fast_hot, and records when `out` comes within 10 mV of vcm and when the servo has settled (`doc/records/powerup.txt`) |
| `make cross-corners` | runs the dc, ac and tran benches at the cross corners sf_cold and fs_cold (`doc/records/cross_corners.txt`) |
| `make ff-sweep` | runs the dc bench at fast_hot from 0 C to 70 C in 10 C steps and records both pair drains and both gate currents (`doc/records/ff_sweep.txt`) |
| `make linearity` | runs the tran bench with inputs of 1 to 8 mVpp at tt and at the worst THD corner of the last sign-off run, read from `build/signoff/kite_lna/spec/values.csv` or from `VALUES=PATH` (`doc/records/linearity.txt`) |

The servo counts as settled once `vshn` moves by less than 50 uV over every later 10 ms, the bound of the servo_settled row. The tran bench takes its tone's peak from the parameter `tone_amp`, 2 mV unless a run sets it (`--at tone_amp=1m`).

## Documents

| Document | Contents |
|---|---|
| `doc/design_notes.rst` | the design, its operating point, the input pair sizing and every design failure met so far, with its cause and fix |
| `doc/design_review.rst` | the faults found in the plan before design, and the test or run that covers each |
| `doc/datasheet.rst` | the user guide and the figures of the channel, each marked schematic, extracted or model |
| `doc/records/` | the records of rejection, power-up, cross corners and linearity, too long for CI, each written by its make target with the command that made it |
