kite-spike stim_dacdc DAC taps at every code

* supply and code inputs, 0/vdd logic
vdd vdd 0 {vdd}
vc0 code0 0 dc 0 pulse(0 {vdd} 2u 10n 10n 1 2)
vc1 code1 0 dc 0 pulse(0 {vdd} 2u 10n 10n 1 2)
vc2 code2 0 dc 0 pulse(0 {vdd} 2u 10n 10n 1 2)
vc3 code3 0 dc 0 pulse(0 {vdd} 2u 10n 10n 1 2)
vc4 code4 0 dc 0 pulse(0 {vdd} 2u 10n 10n 1 2)

xdac code0 code1 code2 code3 code4 vmid vdac vdd 0 kite_stimdac

* gate load of the input buffer, and a test current for the source resistance
cload vdac 0 0.1p
itest 0 vdac dc 0

.options method=gear reltol=1e-4
.control
set num_threads=1
let vsupply = @vdd[dc]
let vtap = vector(32)
let vmids = vector(32)
let rout_kohm = vector(1)

* Step the code through every value
echo "stim_dacdc: operating points at codes 0 to 31"
let code = 0
while code < 32
  let level0 = vsupply*(code - 2*floor(code/2))
  let level1 = vsupply*(floor(code/2) - 2*floor(code/4))
  let level2 = vsupply*(floor(code/4) - 2*floor(code/8))
  let level3 = vsupply*(floor(code/8) - 2*floor(code/16))
  let level4 = vsupply*floor(code/16)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  op
  let vtap[code] = v(vdac)
  let vmids[code] = v(vmid)
  let code = code + 1
end

* Measure the source resistance of vdac at code 31 with 1 nA
alter itest dc = 1n
op
let rout_kohm[0] = (v(vdac) - vtap[31])/1n/1000
alter itest dc = 0

* Compare the steps with the endpoint line
* Keep the figures in the constants plot, so that they outlast the transient below.
setplot const
let vlsb = (vtap[31] - vtap[0])/31
let vlsb_uv = vlsb*1e6
let vlsb_ideal_uv = vsupply/3000*1e6
let vlsb_error_pct = 100*(vlsb_uv/vlsb_ideal_uv - 1)
let vmid_v = vmids[0]
let vmid_error_mv = 1000*(vmid_v - vsupply/2)
let vmid_shift_uv = 1e6*(vecmax(vmids) - vecmin(vmids))
let steps = vtap[1,31] - vtap[0,30]
let dnl_lsb = vecmax(abs(steps/vlsb - 1))
let index = vector(32)
let inl_lsb = vecmax(abs((vtap - vtap[0])/vlsb - index))
let monotonic = 1
if vecmin(steps) <= 0
  let monotonic = 0
end
print vmid_v vmid_error_mv vmid_shift_uv vlsb_uv vlsb_ideal_uv vlsb_error_pct dnl_lsb inl_lsb monotonic rout_kohm

* Settle vdac after a change from code 0 to 31 at 2 us
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
echo "stim_dacdc: code 0 to 31 at 2 us, 12 us transient"
save v(vdac)
tran 5n 12u 0 20n
let final = vtap[31]
let halflsb = vlsb/2
let error = abs(v(vdac) - final) - halflsb
let settle_time = -1
meas tran settle_time when error=0 cross=last
meas tran vdac_end find v(vdac) at=11.9u
let end_error_lsb = (vdac_end - final)/vlsb
print end_error_lsb
if settle_time > 2u & abs(end_error_lsb) < 0.5
  let settle_us = (settle_time - 2u)*1e6
  echo "settle_us = $&settle_us"
else
  echo "settle_us = nan"
end
.endc
.end
