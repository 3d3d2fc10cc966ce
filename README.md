# kite-spike

kite-spike is a 1.2 V capacitive-feedback neural recording amplifier on IHP SG13G2, the first channel of the acquisition front end of a closed-loop deep-brain stimulation implant, ahead of its ADC. A two-stage Miller OTA with a weak-inversion PMOS input pair sits in a cap_cmim feedback network with C1/C2 = 100, so the channel gives 40 dB over the action-potential band. Bias-set PMOS pseudo-resistors across C2 set the lower edge, and two slow servo loops hold xp and `out` on the common-mode reference vcm, which is filtered from the supply. While the digital input `blank` is high, each C1's electrode-side plate is switched from its pin to a hold capacitor, so the artifact of a stimulator beside the channel stays off the inputs, and `out` is back on its trajectory within tens of microseconds after `blank` falls. Beside the channel, the stimulator kite_stim drives charge-balanced biphasic current pulses from the same supply, and its sequencer drives `blank` around every pulse.

Every block is hand-written ngspice SPICE on sg13_lv MOS, cap_cmim, rhigh and rppd, with thick-oxide sg13_hv switches for blanking. The channel's eight leaf cells are drawn in Magic and joined into the channel drawn whole, and every row of the channel runs on its flat extraction with the routes (the extracted core). The stimulator's core is drawn too: its amplifier, which serves all four places of the pump, its Howland network and its null servo with the hold, and every row of the stimulator runs on their extraction beside the schematics of its reference and DAC. `make` delivers what an integrator takes: the channel's GDS and its LEF under `build/layout`, its extracted netlist under `build/extracted`, beside the SPICE, the model and the datasheet.

## Block diagram

```
       xsp         C1p (100 units)
  inp --/ --+ ep ---||------+-- xp -------------------------+-->| +            |
            |               |                               |   |   kite_ota   |---+---- out (20 pF)
     xrp+hold vcm[C2p || PRp]   shunt (vsg), trim, reset ---+   |              |   |
       xsn         C1n (100 units)                              |              |   |
  inn --/ --+ en ---||------+-- xn -------------------------+-->| -            |   |
            |               |   shunt (vsg), trim, reset    +   +--------------+   |
     xrn+hold               +----[C2n || PRn]-------------------------------------+
  kite_servo:   trim loop, integrates out - vcm into vshn; centring loop, integrates xp - vcm into vsg
  kite_inputdc: shunts on vsg, two-way trim on vshn (into xn, or into xp and so out of xn), reset
  kite_bias:    beta multiplier, start-up, power-on reset (por), replica bias vpr
  kite_vcm:     rhigh divider, tap filter, NMOS follower (vcm), replica shunt gate (vsh, the centring loop's preset)
  kite_blank:   series switches xsp/xsn on a gate sw of their own (vdd while blank is low, kicked below vss
                while it is high), hold switches xrp/xrn to a 29 pF hold capacitor each, hold resets
                xqp/xqn from each plate (28 to 70 MOhm, fully on under por), dummies, phases in order from blank
```

The midband output is `vcm + (C1/C2)(inp - inn)`. The recording electrode drives `inp` and the reference electrode drives `inn`. The design notes describe how each block works.

An improved Howland current pump in kite_stim drives the pulses between two DC-blocked stimulation contacts, `stim` and `ret`, with 31 steps of about 8 uA from a 5-bit DAC. The return `ret` is held at `vmid`, half the supply, by a buffer that sinks and sources the whole pulse current, so neither contact is ever switched to a rail and the tissue sees no common-mode step. The current changes sign by swapping the pump's two input voltages at the inputs of two buffers, so both phases use the same resistors and no switch carries their current. While `az` is high, 18 us before each cathodic phase, with the wake keeper shorting the load and both pump inputs at `vmid`, the servo kite_stimnull senses the current in Rs and drives a 7.6 pF hold that sets the pump amplifier's null port against `ret`. The hold opens when `az` falls and keeps the correction through the pulse. A sequencer in synthesisable SystemVerilog (`rtl/kite_stimseq.sv`) times each pulse from a 1 MHz clock.

```
                       vdac ---+--[swap]-- V+ buffer --- R3 ---+---- R4 ----+
  code0..4 --> kite_stimdac    |                               |            |
               (vmid string)   +--[swap]-- V- buffer --- R1 ---|--+         |
                       vmid ---+                               |  |         |
                                                           +---+--+---+     |
                                                           | pump amp |-- Rs +---- stim
                                                           +-null-----+  |   |
                                                              |  R2 -----+   +--[dis]--+
                                           kite_stimnull: hold against ret, senses Rs while az is high
                                                                              load      |
                       vmid --- return buffer -------------------------------- ret ----+
  kite_stimbias: beta multiplier on rppd (vb), start-up, por
  kite_stimseq:  blank, wake, az, cath, gap, anod, dis, code; latches amp, width, gap and period at the rise of blank
```

## Results

The table holds the figure of each row of the specification at the typical corner and at its worst corner, from `signoff run signoff/kite_lna.toml` ("run", the CI run of 9baad36 on a clean clone) on the extracted core, and from the cells' own configurations for the drawn rows. Every figure is read from `build/signoff/NAME/spec/values.csv` and the benches' post logs of that run.

| Row | Limit | tt | Worst corner | Netlist | Made by | Met |
|---|---|---|---|---|---|---|
| gain (30 mismatch samples a corner) | 39 to 41 dB | 39.28 to 39.32 dB | slow_hot 39.16 dB | extracted core | run, ac bench | yes |
| noise, 200 Hz to 7 kHz | at most 5 uVrms | 3.99 uVrms | fast_hot 4.75 uVrms | extracted core | run, noise bench | yes |
| f_high | at least 7 kHz | 14135 Hz | slow_cold 9796 Hz | extracted core | run, ac bench | yes |
| f_low | at most 50 Hz | 4.86 Hz | fast_hot 14.76 Hz | extracted core | run, ac bench | yes |
| thd, 4 mVpp at 1 kHz, after 1 s of settling | at most 1 % | 0.116 % | fast_hot 0.154 % | extracted core | run, tran bench | yes |
| phase_margin | at least 60 deg | 87.74 deg | fast_hot 87.50 deg | extracted core | run, loop bench | yes |
| all_loops (main, reset, trim, centring, main with `blank` high) | at least 60 deg | 77.49 deg | slow_hot 73.85 deg | extracted core | run, loop bench | yes |
| all_loops_fast_cold, fast devices at 0 C, 1.08 and 1.32 V (project row) | at least 60 deg | not run | fast_hot at 0 C, 1.08 V 68.24 deg | extracted core | run, loop bench | yes |
| all_loops_slow_high_supply, slow devices at 1.32 V, 0 and 70 C (project row) | at least 60 deg | not run | slow_hot at 1.32 V 66.58 deg | extracted core | run, loop bench | yes |
| power, 1.2 V, 27 C | at most 18 uW | 10.71 uW | tt only | extracted core | run, startup bench | yes |
| startup, within 10 % | at most 200 us | 13.42 us | slow_cold 19.81 us | extracted core | run, startup bench | yes |
| function_tt | 39 to 41 dB | 39.28 dB | tt only | extracted core | run, tran bench | yes |
| function | 39 to 41 dB | 39.28 dB | slow_hot 39.17 dB | extracted core | run, tran bench | yes |
| model_noise (model against transistors) | at most 10 % | 2.93 % | fast_hot 3.18 % | model, against extracted core | run, model bench | yes |
| noise_stretch | at most 3.5 uVrms | 3.99 uVrms | tt only | extracted core | run, noise bench | no (stretch) |
| f_low_stretch | at most 5 Hz | 4.86 Hz | tt only | extracted core | run, ac bench | yes (stretch) |
| prn_residual (project row, 30 samples) | -1 to 1 pA | 0.00707 to 0.254 pA | fast_hot 0.895 pA | extracted core | run, dc bench | yes |
| servo_crossover, trim loop (project row) | at least 0.3 Hz | 1.61 Hz | slow_cold 0.496 Hz | extracted core | run, loop bench | yes |
| servo_settled (project row) | -50 to 50 uV | -18.5 uV | tt -18.5 uV | extracted core | run, tran bench | yes |
| xn_residual_f_low (project row, +/-20 pA into xn) | at most 50 Hz | 8.37 to 8.45 Hz | fast_hot 16.72 Hz | extracted core | run, xnforce bench | yes |
| xn_residual_out (project row) | -100 to 100 mV | -1.87 to 0.445 mV | fast_hot -7.18 mV | extracted core | run, xnforce bench | yes |
| psrr_10 (project row) | at least 60 dB | 68.01 dB | fast_hot 58.95 dB | extracted core | run, rejection bench | no |
| psrr_50 (project row) | at least 60 dB | 72.53 dB | fast_hot 66.56 dB | extracted core | run, rejection bench | yes |
| psrr_1k (project row) | at least 60 dB | 72.89 dB | slow_hot 70.97 dB | extracted core | run, rejection bench | yes |
| cmrr_50 (project row) | at least 60 dB | 79.93 dB | fast_hot 72.27 dB | extracted core | run, rejection bench | yes |
| cmrr_1k (project row) | at least 80 dB | 82.14 dB | slow_hot 80.46 dB | extracted core | run, rejection bench | yes |
| xp_vcm (project row, 30 samples) | -10 to 10 mV | -3.77 to 6.52 mV | fast_hot -28.39 mV | extracted core | run, dc bench | no |
| out_vcm (project row, 30 samples) | -10 to 10 mV | -5.67 to 4.60 mV | fast_hot -10.98 mV | extracted core | run, dc bench | no |
| recovery (project row) | at most 1000 us | 19.50 us | slow_cold 27.50 us | extracted core | run, artifact bench | yes |
| tone_error (project row) | -0.5 to 0.5 dB | -0.0064 dB | fast_hot -0.0086 dB | extracted core | run, artifact bench | yes |
| recovery_long, longest blank (project row) | at most 1000 us | 23.90 us | slow_cold 35.90 us | extracted core | run, artifact_long bench | yes |
| tone_error_long, longest blank (project row) | -0.5 to 0.5 dB | -0.0067 dB | fast_hot 0.0120 dB | extracted core | run, artifact_long bench | yes |
| injection_long, longest blank (project row) | at most 3 uV | 2.67 uV | fast_hot 5.20 uV | extracted core | run, artifact_long bench | no |
| recovery_apart, pins 10 mV apart (project row) | at most 1000 us | 19.50 us | slow_cold 27.60 us | extracted core | run, artifact_apart bench | yes |
| tone_error_apart, pins 10 mV apart (project row) | -0.5 to 0.5 dB | -0.0094 dB | fast_hot 0.0095 dB | extracted core | run, artifact_apart bench | yes |
| injection_apart, pins 10 mV apart, ten pulses (project row) | at most 3 uV | 2.26 uV | fast_hot 3.86 uV | extracted core | run, artifact_apart bench | no |
| injection_powerup, after a power-up with the pins apart (project row, slow_cold) | at most 3 uV | not run | slow_cold 2.52 uV | extracted core | run, blank_powerup bench | yes |
| kick_highest, the kicked series gate over each blank (project row) | -1.9 to -0.4 V | -0.756 V | slow_cold -0.507 V | extracted core | run, blanking bench | yes |
| kick_highest_long, the same at the longest blank (project row) | -1.9 to -0.4 V | -0.755 V | slow_cold -0.505 V | extracted core | run, artifact_long bench | yes |
| closedloop_recovery, beside kite_stim (project row, 5 samples at tt) | at most 1000 us | 18.0 to 21.0 us over 5 samples | tt sample 1 21.0 us | extracted core, stimulator's drawn core | run of efb5930, closedloop bench | yes |
| injection (project row) | at most 3 uV | 1.92 uV | fast_hot 2.72 uV | extracted core | run, blanking bench | yes |
| blank_leak (project row) | -0.5 to 0.5 pA | 0 pA | tt 0 pA | extracted core | run, dc bench | yes |
| blank_series (project row) | at most 14 kOhm | 2.65 kOhm | slow_hot 4.49 kOhm | extracted core | run, dc bench | yes |
| channel_gain (the channel drawn whole, 30 samples) | 39 to 41 dB | 39.28 to 39.32 dB | slow_hot 39.16 dB | extracted core | `signoff run signoff/kite_channel.toml` | yes |
| ota_phase_margin (kite_ota alone) | at least 60 deg | 87.59 deg | fast_hot 87.35 deg | extracted OTA | `signoff run signoff/kite_ota.toml` | yes |
| array_gain (kite_caparray alone, 30 samples, both halves) | 39 to 41 dB | 40.00 to 40.03 dB | fast_hot 40.03 dB | extracted array | `signoff run signoff/kite_caparray.toml` | yes |
| pseudores_f_low (kite_pseudores alone) | at most 50 Hz | 5.07 Hz | fast_hot 15.27 Hz | extracted stack | `signoff run signoff/kite_pseudores.toml` | yes |
| bias_startup (kite_bias alone) | at most 200 us | 12.76 us | slow_hot 16.13 us | extracted bias | `signoff run signoff/kite_bias.toml` | yes |
| vcm_headroom (kite_vcm alone) | at least 0 mV | 273.2 mV | slow_hot 197.4 mV | extracted vcm | `signoff run signoff/kite_vcm.toml` | yes |
| inputdc_f_low (kite_inputdc beside the drawn OTA) | at most 50 Hz | 4.87 Hz | fast_hot 14.74 Hz | extracted input DC network and OTA | `signoff run signoff/kite_inputdc.toml` | yes |
| prn_residual (project row, kite_inputdc beside the drawn OTA) | -1 to 1 pA | -0.104 pA | tt -0.104 pA | extracted input DC network and OTA | `signoff run signoff/kite_inputdc.toml` | yes |
| servo_phase_margin (kite_servo beside the drawn OTA) | at least 60 deg | 77.32 deg | slow_hot 73.95 deg | extracted servo and OTA | `signoff run signoff/kite_servo.toml` | yes |
| blank_noise (kite_blank beside the drawn OTA) | at most 5 uVrms | 3.97 uVrms | fast_hot 4.74 uVrms | extracted blanking cell and OTA | `signoff run signoff/kite_blank.toml` | yes |
| injection (project row, kite_blank beside the drawn OTA, 3 samples at tt and slow_hot) | at most 3 uV | 1.52 to 2.47 uV | tt 2.47 uV | extracted blanking cell and OTA | `signoff run signoff/kite_blank.toml` | yes |
| sampled_noise, one blank pulse at the input, an estimate (stretch row, kite_blank beside the drawn OTA) | at most 0.5 uV | 0.343 uV | slow_hot 0.386 uV | extracted blanking cell and OTA | `signoff run signoff/kite_blank.toml` | yes (stretch) |

"Extracted core" is the channel drawn whole, extracted flat with the routes between its cells and the parallel fingers merged within each cell (see Layout below). Every operating point of the run converged, by Newton except the three of the loop bench's reset mode and those of the model bench's OTA block runs, which gmin stepping found. With blanking, ten artifact pulses at 130 Hz (0.3 V common mode, 30 mV differential) leave `out` within 2 mV of its undisturbed trajectory 13.9 to 27.5 us after `blank` falls, against more than 7.4 ms with `blank` held low (artifact bench; that case runs at tt alone), and 14.9 to 27.6 us with the pins' DC levels 10 mV apart (artifact_apart bench). The step that each pulse leaves is 1.92 to 2.72 uV at the input (blanking bench), almost all of it the plate's share of the signal at the rise of `blank` (design notes, F67); with the pins apart it reads 1.94 to 2.26 uV and 3.86 uV at fast_hot, over the 3 uV row, and after a power-up with the hold capacitors discharged 2.52 uV at slow_cold. The kicked series gate stays at -0.51 V at slow_cold and lower at the other corners over every blank. The noise from 1.5 Hz to 200 Hz, a figure and not a row, is 19.7 uVrms at tt, 10.2 uVrms at slow_cold, 11.4 uVrms at slow_hot and 45.2 uVrms at fast_hot (`lfp_uvrms` of the noise bench), against a target of 20 uVrms at tt. Rows not met, and parts not built yet, are listed with their figures in `signoff/pending`. The datasheet gives every row at every corner with its margin, and the curves.

### Stimulator results

The stimulator's core is drawn: kite_stimamp, which serves all four places of the pump, kite_stimnet, the Howland network, and kite_stimnull, the null servo with its hold, each a Magic script of the kit's device generators (layout below). Every row of `signoff/kite_stim.toml` runs on their extraction, the amplifier and the null from their merged-finger netlists, beside the schematics of kite_stimbias and kite_stimdac and the levels kite_stimpump and kite_stim. Each drawn cell has its own configuration with its locked row on that cell alone.

| Cell | Size | Area | Configuration | Locked row |
|---|---|---|---|---|
| kite_stimamp | 274 x 70 um | 19,078 um2 | `signoff/kite_stimamp.toml` | stimamp_loops, at least 60 deg |
| kite_stimnet | 63 x 94 um | 5,935.5 um2 | `signoff/kite_stimnet.toml` | stimnet_function, 186 to 310 uA |
| kite_stimnull | 184 x 222 um | 40,900 um2 | `signoff/kite_stimnull.toml` | stimnull_loops, at least 60 deg |

![kite_stimamp](doc/plots/kite_stimamp_layout.png)

![kite_stimnet](doc/plots/kite_stimnet_layout.png)

![kite_stimnull](doc/plots/kite_stimnull_layout.png)

The table holds each row of the stimulator's configurations at every corner from the clean-clone CI run of 58ca172 on the drawn core, read from `build/signoff/NAME/spec/values.csv` and the benches' post logs. In that run every stimulator bench but the load bench solved on KLU, and they read the figures of the run of efb5930, on Sparse 1.3, to the digits shown (design notes, F130); the runs of 8e9de5f and 9baad36 read the same nominal figures. The sample rows' spreads are those of the null as it is drawn now (F128). In that run kite_stimamp, kite_stimnet and kite_stimnull ended SIGNOFF PASS, with the planted layout fault (one R4 unit left out) caught by LVS.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Bench | Met |
|---|---|---|---|---|---|---|---|
| stimamp_loops, the drawn amplifier in all four places (kite_stimamp) | at least 60 deg | 62.9 deg | 63.5 deg | 63.1 deg | 61.9 deg | stimamp_loop | yes |
| stimnet_function, full scale with the drawn network (kite_stimnet) | 186 to 310 uA | 243.0 uA | 198.8 uA | 193.5 uA | 287.9 uA | stimnet_pulse | yes |
| stimnull_loops, the drawn null and hold (kite_stimnull) | at least 60 deg | 63.5 deg | 63.9 deg | 63.6 deg | 62.4 deg | stimnull_loop | yes |
| stimnull_i0, I0 on the drawn null (project row, kite_stimnull) | -2 to 2 uA | +0.35 uA | +0.10 uA | +0.18 uA | +0.84 uA | stimnull_pulse | yes |
| stim_function_tt, full scale into 1 kOhm and 0.5 uF | 235.6 to 260.4 uA | 243.0 uA | | | | stim_pulse | yes |
| stim_function | 186 to 310 uA | 243.0 uA | 198.8 uA | 193.5 uA | 288.0 uA | stim_pulse | yes |
| stim_function_samples, 10 samples (project row) | 235.6 to 260.4 uA | 238.4 to 246.1 uA | | | | stim_pulse | yes |
| stim_net_charge, rise of cath to rise of dis (project row) | -2 to 2 % | -0.39 % | -0.51 % | -0.47 % | +1.06 % | stim_pulse | yes |
| stim_net_charge_samples, 10 samples (project row) | -2 to 2 % | -1.86 to +0.68 % | | | -1.28 to +2.11 % (3 outside) | stim_pulse | no |
| stim_dc_current, full scale, net charge times 130 Hz (project row) | -25 to 25 nA | -7.5 nA | -7.9 nA | -7.1 nA | +23.6 nA | stim_pulse | yes |
| stim_dc_current_samples, 10 samples (project row) | -25 to 25 nA | -36.0 to +12.6 nA (1 outside) | | | -29.3 to +46.7 nA (6 outside) | stim_pulse | no |
| stim_dc_current_low, code 3 (project row) | -25 to 25 nA | +0.5 nA | -1.0 nA | +1.4 nA | +23.1 nA | stim_pulse | yes |
| stim_dc_current_low_samples, code 3, 10 samples (project row) | -25 to 25 nA | -19.1 to +17.7 nA | | | -2.8 to +42.9 nA (5 outside) | stim_pulse | no |
| stim_i0, I0 after the null (project row) | -2 to 2 uA | +0.35 uA | +0.09 uA | +0.18 uA | +0.85 uA | stim_pulse | yes |
| stim_i0_samples, 10 samples (project row) | -2 to 2 uA | -0.64 to +1.42 uA | | | -0.35 to +1.84 uA | stim_pulse | yes |
| stim_loops, the four amplifiers and the null | at least 60 deg | 61.7 deg | 62.6 deg | 62.2 deg | 60.4 deg | stim_loop | yes |
| stim_startup | at most 200 us | 20.5 us | 26.8 us | 23.0 us | 20.7 us | stim_startup | yes |
| stimseq_bench (no corners) | 0 failures | 0 | | | | stimseq | yes |
| stim_compliance, 1.2 kOhm against 0 Ohm (project row) | -3 to 3 % | -0.07 % | -0.09 % | -0.09 % | -0.18 % | stim_load | yes |
| stim_residual, after the last of 20 pulses (record's row) | -50 to 50 mV | not measured: the run passed 30 minutes | (record, schematics) | (record, schematics) | (record, schematics) | stim_train, `make stim-train` | no figure |
| stim_dac_steps, each code held at DC (project row) | at most 0.5 LSB | 0.14 LSB | 0.18 LSB | 0.21 LSB | 0.34 LSB | stim_dac | yes |
| stim_dac_monotonic (project row) | monotonic | yes | yes | yes | yes | stim_dac | yes |
| stim_edges (project row) | at most 2 us | 1.40 us | 1.90 us | 1.98 us | 0.98 us | stim_pulse | yes |
| stim_power, code 0 at 130 Hz | at most 2 uW | 1.987 uW | | | | stim_power | yes |
| stim_disable_lead (project row) | at least 1 us | 2.00 us | 2.00 us | 2.00 us | 2.00 us | stim_pulse | yes |

The edges came back within 2 us from a smaller pair (40u/1.75u) and top mirror (36u/0.875u) in every amplifier and 9.85 um Miller capacitors on the pump amplifier, which leave 0.4 deg of margin at fast_hot and 0.02 us at slow_hot on the drawn core (design notes, F119). Every pulse bench's phases and gap now lie on the sequencer's ticks, which the pulse measure checks within 20 ns: the anodic phase lasts its full 60 us, where the sequencer's edges landed 0.2 us early before (F117), and that alone adds +0.33 % to every net charge. The pulse bench splits each pulse's net charge into I0 over the window (`net_i0_pct`), the plateaus' sum beyond I0 (`net_plateaus_pct`) and the edges (`net_edges_pct`). The plateaus carry a current of their own, traced to the pump amplifier's gain, about 2400 sourcing against 5000 sinking, and at fast_hot a part that does not scale with the code (F122); it is not taken out, and with I0 it takes the DC current of the samples at fast_hot, and at tt in one sample, outside +/-25 nA. The null's loop keeps 82.2 to 94.9 deg. The DAC's steps are read with each code held 10 us in the cathodic phase into the load's resistance (F118). The datasheet gives the bridge's output conductance (Stimulator); it reads 0.57 to 1.48 uS in this run.


### Beside the channel

The closed-loop bench (`benches/closedloop.sp`, in `signoff/kite_lna.toml`) runs kite_stim and the channel on one supply and one tissue, with the sequencer driving the pump and `blank` in its new order, two full-scale pulses 3 ms apart under the 1 kHz tone. Its circuits sit on a ground of their own, 0.45 V below the simulator's node 0, which ends its numerical drift (design notes, F108). The datasheet describes the bench's supply and tissue (Stimulator, Beside the channel). From the clean-clone CI run of efb5930, with the stimulator's core drawn and the channel extracted (its nominal run at tt stopped with a time step too small at the first kick of `blank`, design notes F123, in `signoff/pending` as closedloop_tt; its five samples at tt ran):

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| recovery until the next pulse (printed at every corner) | stopped | 28.0 us | 25.0 us | 12.0 us |
| recovery over 5 mismatch samples (project row at tt, at most 1000 us) | 18.0 to 21.0 us | | | |
| tone error (printed, within +/-0.5 dB) | stopped | -0.005 dB | -0.006 dB | +0.009 dB |
| step that one pulse leaves at the input (printed, 3 uV) | stopped | 1.05 uV | 0.83 uV | 4.50 uV |
| worst net charge of the two pulses | stopped | -0.50 % | -0.47 % | +1.06 % |
| dip of `vdd` during a pulse | stopped | 2.44 mV | 2.45 mV | 3.71 mV |
| `ret` against `vmid`, and the tissue, between pulses | stopped | -0.01, -0.05 mV | -0.06, -0.04 mV | -0.06, +0.03 mV |

The run at fast_hot, which stopped at the kick of its second pulse on the stimulator's schematics (F116), runs at trtol 1. Over the five samples at tt the step that a pulse leaves reads -1.22, +0.60, -3.57, -1.08 and +2.29 uV, the third over 3 uV, and each pulse's worst net charge -0.33, +0.18, +0.59, +0.62 and -1.86 % (printed figures of the same run). The step at fast_hot read 2.69 uV before the servo changes of design notes F125 and F126.

### Tools and sign-off

The project needs these tools on the PATH: ngspice 45 with the kit under `$PDK_ROOT` (`ihp-sg13g2`) and its d_cosim library for Icarus (`ivlng`), Icarus Verilog 13, Magic, Netgen and KLayout, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command. `signoff` builds nothing. It runs the benches at every corner, holds each figure to the locked limits and prints a verdict whose last line is one of SIGNOFF PASS, SIGNOFF OPEN, SIGNOFF PARTIAL, SIGNOFF FAIL or SIGNOFF ERROR. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | copies the locked limits, writes the capacitor array and the nodesets, builds the layouts and runs every bench at the typical corner through `signoff sim`, printing its figures and then the rows missed at that corner (`make CORNER=fast_hot` for another corner); it fails only where a bench could not run |
| `make rtl` | compiles the sequencer with its bench-only d_cosim wrapper (`benches/stimseq_cosim.sv`, which holds the 1 MHz clock) into `build/rtl/stimseq_cosim.vvp`, which the stimulator's pulse decks load |
| `make layout` | writes the GDS of each drawn cell under `build/layout` from its Magic script, and the channel drawn whole with its LEF (`build/layout/kite_lna.gds`, `kite_lna.lef`) |
| `make extracted` | writes under `build/extracted` the extracted netlists of the OTA, kite_inputdc, kite_bias, kite_vcm, kite_stimamp and kite_stimnull with their parallel fingers merged, the channel drawn whole extracted flat (`kite_lna_merged.spice`, the netlist that the channel's sign-off simulates) and its copy with the loops opened for the loop bench |
| `make devices` | prints the MOS device count of every netlist that the last `make signoff` simulated |
| `make plots` | writes the layout pictures under `doc/plots` |
| `make tables` | writes the datasheet's row and model tables, `doc/datasheet_tables.rst`, from the runs of every configuration under `build/signoff` |
| `make curves` | writes the gain, noise density, THD spectrum, start-up and artifact curves under `doc/plots` from the run in `build/signoff/kite_lna/spec` (`make curves RUNS=FOLDER` for another run's spec folder) |
| `make rejection` | runs the rejection bench through `signoff sim signoff/kite_lna.toml rejection` at the four corners and with 30 mismatch samples at tt and the worst corner, three ngspice runs at a time (`JOBS=N`), and writes `doc/records/rejection.txt` |
| `make bench-times` | prints the wall time of every bench run of the last `make signoff` |
| `make test` | runs the measurement tests with pytest, then `signoff run` on each configuration in `signoff/`, all side by side, then prints each run's log and `signoff/pending` |

`.ci/run` installs the packages that it uses, calls `make test`, prints the device counts, writes the datasheet tables and curves from that run with `make tables curves`, and ends its log with its wall time and CPU time.

The clean-clone CI run of 58ca172 took 80.8 minutes of wall time and 582.5 CPU-minutes on 8 cores, as its log prints: kite_lna 77.2 minutes and kite_stim 73.2 beside it. Every stimulator bench but the load bench solves on KLU; the load bench and the channel's benches solve on Sparse 1.3 (design notes, F130), and the load bench's four runs, the longest of the run, took 3278 to 3610 s each. The train bench runs only as a record (F124). It ended with kite_stim and kite_lna at SIGNOFF OPEN and every other configuration at SIGNOFF PASS; every failing row is on the pending list. The four loop-bench runs of the rows all_loops_fast_cold and all_loops_slow_high_supply took 61 to 581 s each. CPU-minutes move by more than a factor of 2 between machines and plan the work.

### Long records

These records take longer than CI allows, or are not needed by it, so you run them by hand. Each runs `signoff sim` on `benches/records.toml`, which includes the channel's configuration and adds the cross corners and the power-up bench, and writes a table to `doc/records/`. A case that did not run or did not settle is a row of the table with its reason. `RECORD_JOBS` sets how many ngspice runs go at once (default 4). The power-up, cross-corner and linearity records in `doc/records` were made on the earlier input network and have not been run on the present one. The rejection and ff sweep records were made on the present input network before kite_blank was added.

| Command | What it does |
|---|---|
| `make powerup` | runs the channel for 3 s after a 1 ms supply ramp at slow_cold and fast_hot, and records when `out` comes within 10 mV of vcm and when the servo has settled (`doc/records/powerup.txt`) |
| `make cross-corners` | runs the dc, ac and tran benches at the cross corners sf_cold and fs_cold (`doc/records/cross_corners.txt`) |
| `make ff-sweep` | runs the dc bench at fast_hot from 0 C to 70 C in 10 C steps and records both pair drains and both gate currents (`doc/records/ff_sweep.txt`) |
| `make linearity` | runs the tran bench with inputs of 1 to 8 mVpp at tt and at the worst THD corner of the last sign-off run, read from `build/signoff/kite_lna/spec/values.csv` or from `VALUES=PATH` (`doc/records/linearity.txt`) |

The trim loop counts as settled once `vshn` moves by less than 50 uV over every later 10 ms, the bound of the servo_settled row. The tran bench takes its tone's peak from the parameter `tone_amp`, 2 mV unless a run sets it (`--at tone_amp=1m`).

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
| kite_blank | inp inn ep en blank por vbp vdd vss | `spice/kite_blank.sp` |
| kite_feedback (level) | inp inn xp xn out vcm vsh vbp vbn vpr por blank vdd vss | `spice/kite_feedback.sp` |
| kite_lna (the channel, drawn whole) | inp inn out blank vdd vss | `spice/kite_lna.sp`, `layout/kite_lna.tcl` |

The ports go beyond the cell table of the architecture where the design needs them: `vss` of kite_pseudores, `vpr` and the inputs that kite_servo reads and loads, `vbp`, `vbn` and `vbal` of kite_inputdc, `por` of kite_vcm, because a switch shorts its tap filter's element while `por` is asserted, and `por` and `vbp` of kite_blank, whose hold resets are driven fully on while `por` is asserted and biased from `vbp` after it. The design notes give the reasons (Operation). kite_blank sits between the pins and the capacitor array, whose `inp` and `inn` ports are the plates `ep` and `en`.

The channel has no synthesised logic. The power-on reset and its switches are analog cells, and the blanking cell's phase generator is a transistor-level chain of NOR gates and inverters, whose delays of a nanosecond to about a microsecond set the switches' and the kicks' order. No digital flow (synthesis, place and route) is built for it.

### Stimulator cells

| Cell | Ports | File |
|---|---|---|
| kite_stimbias | vb por vdd vss | `spice/kite_stimbias.sp` |
| kite_stimamp (drawn) | inp inn out en nulp nuln gp gn vb vdd vss | `spice/kite_stimamp.sp`, `layout/kite_stimamp.tcl` |
| kite_stimdac | code0 code1 code2 code3 code4 vmid vdac vdd vss | `spice/kite_stimdac.sp` |
| kite_stimnet (drawn) | drive stim vminus vplus pos neg vss | `spice/kite_stimnet.sp`, `layout/kite_stimnet.tcl` |
| kite_stimnull (drawn) | drive stim hold ret az en vb vdd vss | `spice/kite_stimnull.sp`, `layout/kite_stimnull.tcl` |
| kite_stimpump (level) | stim ret vmid vdac cath anod dis en az vb vdd vss | `spice/kite_stimpump.sp` |

kite_stimamp serves all four places of the pump: the two input buffers, the pump amplifier and the return buffer. Its two Miller capacitors, from `out` to the output stage's gates `gp` and `gn`, sit beside each instance in kite_stimpump (18, 18, 9.85 and 22 um a side), with the pump's switches, keepers and the hold reset, so that kite_stimpump is a level of the drawn leaf cells. The DAC's resistor string, from vdd to vss, is also the stimulator's `vmid` divider, so kite_stimdac has no `vb` and kite_stimpump no divider of its own. The full-scale current is k (vdac - vmid)/Rs with k = R2/R1 = 4 and Rs = 200 Ohm of rppd, and Vlsb is vdd/3000, so full scale follows vdd over rppd's absolute value.

The sequencer's outputs reach kite_stim through a transistor buffer on every logic input. `wake` keeps the four amplifiers on for 3 us after the anodic phase, so that the pump drives both phases' currents back to zero alike. While `wake` is low the amplifiers draw no current, one keeper holds `ret` at `vmid` and another ties `stim` to `ret`, so that the load's DC-blocking capacitance has a DC path between pulses. From the rise of `wake` until the cathodic phase a wide pair (400 um) shorts `stim` to `ret`, timed by a latch that the cathodic phase sets, so that the amplifiers' wake and the null's current drive that pair and not the tissue (design notes, F90). The servo is awake only while that pair is on, and its hold is reset to `ret` while `wake` is low, so that each pulse's null starts from no correction. While `por` of kite_stimbias is asserted the amplifiers stay off and the discharge switch stays on. The datasheet gives the pair's resistance and describes each input (Stimulator).

## Layout

| Cell | Drawn size | Matching | Script |
|---|---|---|---|
| kite_caparray | 548 x 301 um | 210 units of 20 um on a 24 um pitch, the lower half the mirror image of the upper one with p and n exchanged: C1p and C1n each in four blocks of 5 x 5 units on one centroid, joined where their blocks meet at two corners on the axis, C2p above C2n in the centre column between dummies, and a ring of 66 dummy strips 12 um across on vss, each with its inner edge where a full unit's would be, so that every active unit faces MIM across the same 4 um gap | `layout/kite_caparray.tcl` |
| kite_ota | 198 x 107 um | input pair as 16 sub-devices in two rows ABBAABBA and BAABBAAB with dummies, in one n-well on cs; mirror fingers 3 4 4 3 3 4 3 4 4 3 with xm5 beside it; tail and load units in one row; Cc as nine 24 um units | `layout/kite_ota.tcl` |
| kite_pseudores | 33 x 64 um | four identical elements in one row, each pair in its own n-well on its midpoint | `layout/kite_pseudores.tcl` |
| kite_bias | 189 x 157 um | xm1 between two and two of the four xm2 copies in one row with dummies at both ends; xp1 beside xp2 and xcd beside xcs, each pair between dummies; xrep's 220 halves as eleven rows of 20 fingers of 0.15u/8u in one n-well; xpd as five rows of 20 fingers above xtgt and xchg; rhigh drawn with `bar 0`, nSD and EXTBlock added to the GDS; xrepc and xcap as four MIM units each | `layout/kite_bias.tcl` |
| kite_vcm | 156 x 176 um | the six divider segments, each as two straight halves, and xrd as 13 strips side by side in one orientation; xfr's 100 fingers as one array beside xfe; the filter as 15 thick-oxide NMOS units of 10 x 45 um in rows over substrate ties, between the devices and the divider, with its gate node kept clear of `por` and `porb`; xcd as four MIM units | `layout/kite_vcm.tcl` |
| kite_inputdc | 106 x 118 um | xshp and xshn as four fingers each, interleaved xp xn xp xn from the bottom, every finger in an n-well of its own on its input; xtrn and xtrp side by side in one orientation in the vtop and vtrim wells, whose widths match so that the xp and xn routes are mirror images, with the replica stack beside them; xrstp and xrstn a mirror pair outside the substrate ties, 8 um from the input buses | `layout/kite_inputdc.tcl` |
| kite_servo | 516 x 101 um | all twenty chain elements in one row and one orientation: the chain on xn beside the centring loop's integrating and reference chains, then the trim loop's; each integrator's pair, loads and lift as matched neighbours in their own wells; `por` and `porb` only in the top channel; its seven capacitors as 29 MIM units of 12.5 to 30 um, the centring loop's left of the row and the trim loop's right of it, with the trim loop's zero capacitor beside its integrating capacitor's bottom plates | `layout/kite_servo.tcl` |
| kite_blank | 462 x 178 um | the two hold capacitors as two mirror-image blocks of 21 units of 30 um; from the axis outward the reset, hold, dummy and series switch of each side as mirror pairs; `sw` rises alone on the axis and `rd`, `r` and `vq` as mirrored pairs; the kick circuit (its four thick-oxide PMOS in a well of their own on vdd, between the 0.3 pF and 0.7 pF MIM kick capacitors), the reset bias and the phase generator below the blocks, on the far side from the plates | `layout/kite_blank.tcl` |
| kite_stimamp | 274 x 70 um | the pair xm1/xm2 as 16 fingers of 5u/1.75u in one diffusion, xm1 xm1 xm2 xm2 xm2 xm2 xm1 xm1 twice, with a dummy at each end; the top mirror over it in the same order, 16 fingers of 4.5u/0.875u between dummies; the sinks as 53 unit fingers of 2u/4u in one row symmetric about xr; the null port's devices and their rppd legs side by side in one orientation; no `en` or `enb` track across the pair, the mirror or `pa` | `layout/kite_stimamp.tcl` |
| kite_stimnet | 63 x 94 um | 106 units of 1 kOhm rppd in six rows of 20 in one orientation, with a dummy at each row's end (14 in all): R2 and R4's series units as a checkerboard in four rows, R1 and R3 as a checkerboard in two 4 x 2 blocks, Rs, the V+ buffer's load and one R4 unit at the centre; each unit's head, vias and strap alike | `layout/kite_stimnet.tcl` |
| kite_stimnull | 184 x 222 um | xp1/xp2 as six rows of two 6-finger groups, alternating xp1 xp2 and xp2 xp1, between dummies; the sink sections in one row, xsa and xsb alternating about xnd's two halves; the hold switch with its dummies beside the six 29 um hold capacitor units, the hold route between `ret` lines under a `ret` plate, away from every logic line | `layout/kite_stimnull.tcl` |

### The channel drawn whole

`layout/kite_lna.tcl` reads the eight cells' GDS, places them and draws the routes between them as straight wires and via stacks, with no router. The datasheet gives the floorplan (Layout). Where the pair of input routes reaches kite_servo, xn crosses xp once on TopMetal1, because kite_servo takes xn above xp. `out` stays south of the xn trunk, 30 um from it, and crosses it once, at the OTA, where the OTA's `vss` crosses it too; the OTA's `vbp` and `vdd` cross the xp trunk at the mirror places. vcm reaches the array from the north, 40 um from the xp trunk, and `por` and `blank` run beside neither input. `por` and `vbp` reach kite_blank's far side on Metal3 below the south tracks, and each crosses the `inn` and `out` pin routes once, at a right angle four levels below their TopMetal2. The channel is 1358 x 667 um (0.906 mm2; all pins touch its boundary), checked by DRC and LVS as one cell in `signoff/kite_channel.toml`, which also checks the LEF that `make layout` writes and holds the gain row on the flat extraction. It holds 173,468 um2 of MIM, within the kit's recommended total of 174,800 um2 a chip that its DRC deck checks, because kite_vcm's filter is drawn as thick-oxide MOS units and the array's dummy ring as strips (design notes, F74). Capacitance from xn to `out` other than C2n's unit, which sits across C2, reads 2.21 fF at every corner, against the 13 fF that would take the gain at slow_hot below 39 dB (model bench, nominal, extracted core, CI run of 06de397), and the datasheet gives the routes' other capacitances (Layout).

![kite_lna](doc/plots/kite_lna_layout.png)

### Leaf cells

`make layout` writes the GDS of each cell under `build/layout`, and `make plots` writes the pictures below from it (generated files, committed). Magic extracts every finger of a device as its own device, so the OTA (98 fingers), kite_inputdc (27), kite_bias (384) and kite_vcm (174) would multiply the cost of every bench. `make extracted` merges their parallel fingers (`layout/merge_fingers.py`), and every configuration that simulates one of these cells alone simulates its merged netlist (its `extracted` key; design notes, F63, F71). The stimulator's drawn amplifier (131 fingers into 48 devices) and null (177 into 60) are merged the same way, and its network is simulated from Magic's own netlist. In their own configurations kite_servo and kite_blank, which hold few parallel fingers, are simulated from Magic's own netlists. The configurations of kite_inputdc, kite_servo and kite_blank list the drawn OTA beside their cell, because with the OTA's schematic the channel's operating point lands in a second state at fast_hot (design notes, F68).

![kite_caparray](doc/plots/kite_caparray_layout.png)

![kite_ota](doc/plots/kite_ota_layout.png)

![kite_pseudores](doc/plots/kite_pseudores_layout.png)

![kite_bias](doc/plots/kite_bias_layout.png)

![kite_vcm](doc/plots/kite_vcm_layout.png)

![kite_inputdc](doc/plots/kite_inputdc_layout.png)

![kite_servo](doc/plots/kite_servo_layout.png)

![kite_blank](doc/plots/kite_blank_layout.png)

## Model and benches

The Python model (`model/channel.py`) gives the gain, both edges, the input-referred noise, the SNR of a 200 uV action potential and the NEF. The model bench (`python3 -m model.bench`) fits the model's terms to runs of the OTA and the network cells at the corner it runs, writes each parameter with its run into `params.txt` and compares the model's noise with the channel's `.noise` (row model_noise). Below 200 Hz the model reads 16.4 uVrms against the transistors' 19.7 uVrms at tt and 34.6 against 45.3 uVrms at fast_hot (model bench of the run named under Results). The datasheet gives the model's equations and its figures beside the transistors' at every corner (Model).

The device operating point of the channel comes from the dc bench, `python3 -m model.dc`, which `signoff` runs as a command bench on the same netlists as the others. Because an extracted cell renumbers its devices, it picks the devices by their connections and then prints their operating point, and the noise bench picks the pair and the shunts for its noise parts in the same way (design notes, F27). The startup bench, `python3 -m model.startup`, picks the reference diode and the start-up injector of kite_bias before it runs the supply ramp. The ac, noise and rejection benches read `por` at the gate of a probe device of their own (`benches/por_probe.inc`). On the channel drawn whole the sign-off names each inner net by its schematic path joined with underscores (xlna.xfb_xservo_sum for xlna.xfb.xservo.sum) and respells the plain decks' probes and nodesets to match; the command benches respell what they write and read back in the same way (`model/names.py`), and `benches/gen_nodeset.py` takes the nodesets from the settled state of that flat netlist itself (design notes, F72).

## Documents

| Document | Contents |
|---|---|
| Datasheet (`doc/datasheet.rst`) | the user guide and the figures of the channel and the stimulator, each marked schematic, extracted or model, with its curves under `doc/plots` and its long records under `doc/records` |
| Design notes (`doc/design_notes.rst`) | the design, its operating point, the input pair sizing and every design failure met so far, with its cause and fix |
| Design review (`doc/design_review.rst`) | the faults found in the plan before design, and the test or run that covers each |
| `doc/records/` | the records of rejection, power-up, cross corners and linearity, too long for CI, each written by its make target with the command that made it |
