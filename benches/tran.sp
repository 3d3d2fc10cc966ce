kite-spike 4 mVpp tone at 1 kHz
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_wires.sp
.include $ROOT/benches/channel.inc

* supply
vdd vdd 0 {vdd}

* tone, 2 mV peak
vsrc src 0 dc 0 sin(0 2m 1k)

.options method=gear trtol=0.3
.control
op
* void the figures when por is still asserted, the mark of an operating point that fell back to a transient
if v(por) > v(vdd)/2
  echo "gain_db = nan"
  echo "thd_pct = nan"
end

save v(out) v(src)

* 20 ms of settling, then the 10 ms window
tran 5u 30m 0 5u
write tran.raw v(out) v(src)
.endc
.end
