kite-spike stimulator, phase current at each code from 0 to 31
.include $ROOT/spice/kite_stim.sp

* One long cathodic phase into 1 kOhm without its capacitor, with the code counting up every 20 us, so that
* each code's current settles on the same load. Through the sequencer, one pulse a code would take 32 pulses of
* the pulse bench's cost. wake rises at 5 us, cath at 10 us, and the count starts at 30 us
* (benches/stimdac_count.sv).
.param step=20u start=30u
vsup supply 0 {vdd}
rsup supply vdd 10
cbypass vdd 0 100n

* the code counter in d_cosim, its outputs through bridges into the level's buffers
* Its events, as the sequencer's, come at time points that ngspice has taken, which spared the transient
* the stops at the edges of PWL and pulse sources (design notes, F84).
vhold hold 0 0
abridge [hold] [d_hold] logic_in
acount [d_hold] [d_c4 d_c3 d_c2 d_c1 d_c0 d_wake d_cath] null counter
aout [d_c4 d_c3 d_c2 d_c1 d_c0 d_wake d_cath] [c4 c3 c2 c1 c0 wake cath] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
.model counter d_cosim delay=0 simulation="ivlng" sim_args=["$ROOT/build/rtl/stimdac_count.vvp"]
vanod anod 0 0
vdis dis 0 0
xstim stim ret c0 c1 c2 c3 c4 cath anod dis wake vdd 0 kite_stim
vload stim lp 0
rload lp ret 1k

.csparam step={step}
.csparam start={start}
* abstol at 100 pA: at 1 pA the transient stopped with a time step too small at a step of the code at tt
* (design notes, F90)
.options method=gear reltol=1e-4 abstol=1e-10
.control
set num_threads=1
save i(vload)
let stop = start + 32*step
tran 0.1u $&stop 0 0.5u

* each code's current 1 us before the next code
let big = 1e308
let nanvalue = big*big - big*big
let current = vector(32)
let code = 0
repeat 32
  let at = start + (code + 1)*step - 1u
  let reading = nanvalue
  meas tran reading find i(vload) at=$&at
  let current[code] = -reading
  let code = code + 1
end

* steps against the line from code 0 to code 31
let lsb = (current[31] - current[0])/31
let steps = (current[1,31] - current[0,30])/lsb
let line = current[0] + lsb*vector(32)
let dnl_lsb = vecmax(abs(steps - 1))
let inl_lsb = vecmax(abs((current - line)/lsb))
let monotonic = 1
if vecmin(steps) <= 0
  let monotonic = 0
end
let lsb_ua = 1e6*lsb
let zero_ua = 1e6*current[0]
let full_ua = 1e6*current[31]

* a current that could not be read voids every figure
if vecmin(current) <> vecmin(current)
  let dnl_lsb = nanvalue
  let inl_lsb = nanvalue
  let monotonic = nanvalue
end
echo "lsb_ua = $&lsb_ua"
echo "zero_ua = $&zero_ua"
echo "full_ua = $&full_ua"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "monotonic = $&monotonic"
.endc
.end
