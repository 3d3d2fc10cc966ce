kite-spike input-referred noise
* leaf cells, for a configuration that lists one cell alone
.include $ROOT/benches/cells.inc
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_lna.sp
.include $ROOT/benches/channel.inc

* settled state of the channel, so that Newton starts near it
.include $ROOT/benches/nodeset.inc
.include $ROOT/benches/por_probe.inc

* supply
vdd vdd 0 {vdd}

* source
vsrc src 0 dc 0 ac 1

.control
set num_threads=1
* noise from 0.1 Hz, referred to the electrode source, for both the 200 Hz to 7 kHz and the 1.5 Hz to 200 Hz bands
noise v(out) vsrc dec 50 0.1 10k
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum

* parts of one pair side and the shunts, from the per-device contributions of a second sweep
* The post picks the devices by their connections in the expanded listing, because an extracted cell
* renumbers its devices. It refers each output part to the input with the sweep's own gain, because
* ngspice names each device's input-referred total with a trailing space and mislabels its channel part.
noise v(out) vsrc dec 30 200 7.5k 1
setplot noise4
print all > noise_parts.txt
listing e > listing.txt

* each block's part of the 1.5 Hz to 200 Hz band, from a third sweep
noise v(out) vsrc dec 30 1.5 200 1
setplot noise6
print all > noise_parts_lfp.txt

* void the figure when por is still asserted, the mark of an operating point that fell back to a transient
let por_v = @n.xporprobe.nsg13_lv_nmos[vgs]
print por_v
if por_v > 0.5
  echo "irn_uvrms = nan"
end
.endc
.end
