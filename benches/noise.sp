kite-spike input-referred noise
.include $ROOT/spice/kite_feedback.sp
.include $ROOT/spice/kite_wires.sp
.include $ROOT/benches/channel.inc

* supply
vdd vdd 0 {vdd}

* source
vsrc src 0 dc 0 ac 1

.control
op

* void the figures when por is still asserted, the mark of an operating point that fell back to a transient
if v(por) > v(vdd)/2
  echo "irn_uvrms = nan"
end

* noise from 200 Hz to 7 kHz, referred to the electrode source
noise v(out) vsrc dec 50 100 10k
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
