kite-spike ac response and operating point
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
* response from 1 mHz
save v(out) v(src)
ac dec 20 1m 1Meg
write ac.raw v(out) v(src)

* reset state, the mark of an operating point that fell back to a transient one
* The device operating point is the dc bench's, because an extracted cell renumbers its devices.
let por_v = @n.xporprobe.nsg13_lv_nmos[vgs]
print por_v

* void the figures when por is still asserted, the mark of an operating point that fell back to a transient
if por_v > 0.5
  echo "gain_db = nan"
  echo "f_high_hz = nan"
  echo "f_low_hz = nan"
  echo "prn_pa = nan"
end
.endc
.end
