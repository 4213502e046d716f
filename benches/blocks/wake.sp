* gomin_wake fast-charge pulse, settling and short sleeps
* ==============================================================================
* wake.sp    One-shot pulse, bias settling and re-arm after sleeps
* ==============================================================================
.include ../../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu
.param itest=0

* The injection is a step of under 1 mV on a 0.5 V node, so the default
* reltol of 1e-3 hides it: at tt that run read 1.2 mV more on vfilt than 1e-5.
.options reltol=1e-5

* supply
Vdd    vdd    0      {vdd}

* enable through 1 kohm with 100 ps edges: first interval, 1 ns sleep,
* 10 ns sleep, long sleep holding a 1 ns glitch, then a 1.1 us last interval.
* The dc values of en and iref serve the operating points of the switch test.
Ven    enp    0      dc {vdd} pwl(0 0 50n 0 50.1n {vdd} 400n {vdd} 400.1n 0 401n 0 401.1n {vdd}
+                        750n {vdd} 750.1n 0 760n 0 760.1n {vdd} 1100n {vdd} 1100.1n 0
+                        1250n 0 1250.1n {vdd} 1251n {vdd} 1251.1n 0 1500n 0 1500.1n {vdd})
Ren    enp    en     1k

* amplifier mode
Vbyp   byp    0      0

* reference follows en
Iref   vdd    iref   dc 100u pwl(0 0 50n 0 50.1n 100u 400n 100u 400.1n 0 401n 0 401.1n 100u
+                        750n 100u 750.1n 0 760n 0 760.1n 100u 1100n 100u 1100.1n 0
+                        1250n 0 1250.1n 100u 1251n 100u 1251.1n 0 1500n 0 1500.1n 100u)

* quiet 50 ohm port and the mixer load
Rsrc   rfin   0      50
Cload  rfout  0      200f

X1     rfin   rfout  en     byp    iref   vdd    0      gomin

* switch test, open in the main run: a small current drawn from gate
Itest  x1.gate  0        dc {itest} pwl(0 0 60n 0 61n {itest})
Igac   0        x1.gate  dc 0 ac 0
Ivac   0        x1.vfilt dc 0 ac 0

.control
set num_threads=1
save v(vdd) v(en) v(iref) v(x1.xwake.fc) v(x1.xwake.ts) v(x1.vfilt) v(x1.gate) v(x1.casc) v(x1.vbn) v(rfout)
tran 0.1n 2600n 0 0.5n

let half = v(vdd)[0]/2
let tenth = v(vdd)[0]/10
let ninety = 0.9*v(vdd)[0]
let dvfilt = v(x1.vfilt) - v(iref)
let dgate = v(x1.gate) - v(iref)

* pulse end after each rising en
meas tran fc_s   trig v(en) val=$&half rise=1 td=40n    targ v(x1.xwake.fc) val=$&half fall=1 td=40n
meas tran fc1_s  trig v(en) val=$&half rise=1 td=400.5n targ v(x1.xwake.fc) val=$&half fall=1 td=400.5n
meas tran fc10_s trig v(en) val=$&half rise=1 td=755n   targ v(x1.xwake.fc) val=$&half fall=1 td=755n
meas tran fcg_s  trig v(en) val=$&half rise=1 td=1200n  targ v(x1.xwake.fc) val=$&half fall=1 td=1200n
meas tran fcl_s  trig v(en) val=$&half rise=1 td=1400n  targ v(x1.xwake.fc) val=$&half fall=1 td=1400n

* The fall of fc is read 2 ns before its midpoint, while every switch still
* conducts. The injection is the step from there to 5 ns after fc is low.
meas tran t_mid  when v(x1.xwake.fc)=$&half fall=1 td=40n
meas tran t_mid_last when v(x1.xwake.fc)=$&half fall=1 td=1400n
meas tran t_low  when v(x1.xwake.fc)=$&tenth fall=1 td=40n
let t_fall = t_mid - 2n
let t_fall_last = t_mid_last - 2n
let t_late = t_low + 5n
meas tran dvfilt_v  find dvfilt at=$&t_fall
meas tran dgate_v   find dgate  at=$&t_fall
meas tran dvfilt5_v find dvfilt at=$&t_late
meas tran dgate5_v  find dgate  at=$&t_late
meas tran dgatel_v  find dgate  at=$&t_fall_last

* slow residue, end of the first interval against the end of the last
meas tran vfilt_first find v(x1.vfilt) at=399n
meas tran gate_first  find v(x1.gate)  at=399n
meas tran vfilt_final find v(x1.vfilt) at=2599n
meas tran gate_final  find v(x1.gate)  at=2599n
meas tran sink_first  find v(x1.vbn) at=399n
meas tran sink_final  find v(x1.vbn) at=2599n
meas tran rfout_first find v(rfout) at=399n
meas tran rfout_final find v(rfout) at=2599n

* power-down pulls, gate and vfilt to 1/e after the fall at 1100 ns
meas tran gate_off  find v(x1.gate)  at=1100n
meas tran vfilt_off find v(x1.vfilt) at=1100n
let gate_e = gate_off/exp(1)
let vfilt_e = vfilt_off/exp(1)
meas tran gate_pull_s  trig v(en) val=$&half fall=1 td=1050n targ v(x1.gate)  val=$&gate_e  fall=1 td=1050n
meas tran vfilt_pull_s trig v(en) val=$&half fall=1 td=1050n targ v(x1.vfilt) val=$&vfilt_e fall=1 td=1050n

* casc rise, casc at the fall of fc against its final value, timing node reset
meas tran casc_s  trig v(en) val=$&half rise=1 td=40n  targ v(x1.casc) val=$&ninety rise=1 td=40n
meas tran casc_at_fc_v      find v(x1.casc) at=$&t_fall
meas tran casc_at_fc_last_v find v(x1.casc) at=$&t_fall_last
meas tran casc_final_v      find v(x1.casc) at=2599n
meas tran reset_s trig v(en) val=$&half fall=1 td=300n targ v(x1.xwake.ts) val=$&tenth fall=1 td=300n

let fc_ns = fc_s*1e9
let fc1_ns = fc1_s*1e9
let fc10_ns = fc10_s*1e9
let fc_glitch_ns = fcg_s*1e9
let fc_last_ns = fcl_s*1e9
let vfilt_at_fall_mv = dvfilt_v*1e3
let gate_at_fall_mv = dgate_v*1e3
let vfilt_inject_mv = (dvfilt5_v - dvfilt_v)*1e3
let gate_inject_mv = (dgate5_v - dgate_v)*1e3
let gate_at_fall_last_mv = dgatel_v*1e3
let vfilt_residue_mv = (vfilt_first - vfilt_final)*1e3
let gate_residue_mv = (gate_first - gate_final)*1e3
let sink_residue_mv = (sink_first - sink_final)*1e3
let rfout_residue_mv = (rfout_first - rfout_final)*1e3
let casc_ns = casc_s*1e9
let casc_residue_mv = (casc_at_fc_v - casc_final_v)*1e3
let casc_residue_last_mv = (casc_at_fc_last_v - casc_final_v)*1e3
let reset_ns = reset_s*1e9
let gate_pull_ns = gate_pull_s*1e9
let vfilt_pull_ns = vfilt_pull_s*1e9
print fc_ns
print fc1_ns
print fc10_ns
print fc_glitch_ns
print fc_last_ns
print vfilt_at_fall_mv
print gate_at_fall_mv
print vfilt_inject_mv
print gate_inject_mv
print gate_at_fall_last_mv
print vfilt_residue_mv
print gate_residue_mv
print gate_final
print sink_residue_mv
print rfout_residue_mv
print casc_ns
print casc_at_fc_v
print casc_residue_mv
print casc_residue_last_mv
print reset_ns
print gate_pull_ns
print vfilt_pull_ns

* ------------------------------------------------------------------------------
* Switch resistance and load
* ------------------------------------------------------------------------------

* Both switches carry the test current near the end of the first pulse, with
* every node at its final bias. Runs at +2 uA and -2 uA cancel the settling.
let t_test = t_mid - 3n
set t_test = "$&t_test"

alterparam itest=2u
reset
tran 0.1n 230n 0 0.5n
let drop_f = v(iref) - v(x1.vfilt)
let drop_b = v(x1.vfilt) - v(x1.gate)
meas tran drop_f_plus find drop_f at=$t_test
meas tran drop_b_plus find drop_b at=$t_test
set drop_f_plus = "$&drop_f_plus"
set drop_b_plus = "$&drop_b_plus"

alterparam itest=-2u
reset
tran 0.1n 230n 0 0.5n
let drop_f = v(iref) - v(x1.vfilt)
let drop_b = v(x1.vfilt) - v(x1.gate)
meas tran drop_f_minus find drop_f at=$t_test
meas tran drop_b_minus find drop_b at=$t_test
set drop_f_minus = "$&drop_f_minus"
set drop_b_minus = "$&drop_b_minus"

* Rf and Rb from operating points with en high, where fc is low
alterparam itest=1u
reset
op
let rf_plus = v(iref) - v(x1.vfilt)
let rb_plus = v(x1.vfilt) - v(x1.gate)
set rf_plus = "$&rf_plus"
set rb_plus = "$&rb_plus"
alterparam itest=-1u
reset
op
let rf_minus = v(iref) - v(x1.vfilt)
let rb_minus = v(x1.vfilt) - v(x1.gate)
set rf_minus = "$&rf_minus"
set rb_minus = "$&rb_minus"

* Load capacitance at 100 MHz, where Rf and Rb carry under 3% of the current
alterparam itest=0
reset
alter igac acmag=1
ac lin 1 100meg 100meg
let c_gate = imag(1/v(x1.gate))/(2*pi*100e6)
set c_gate = "$&c_gate"
alter igac acmag=0
alter ivac acmag=1
ac lin 1 100meg 100meg
let c_vfilt = imag(1/v(x1.vfilt))/(2*pi*100e6)
set c_vfilt = "$&c_vfilt"

* R_on is the measured drop less the filter resistor in parallel. The load is
* all that the pulse charges, vfilt and gate together, for both switches.
let rf_ohm = (($rf_plus) - ($rf_minus))/2u
let rb_ohm = (($rb_plus) - ($rb_minus))/2u
let drop_f_ohm = (($drop_f_plus) - ($drop_f_minus))/4u
let drop_b_ohm = (($drop_b_plus) - ($drop_b_minus))/4u
let rf_switch_ohm = drop_f_ohm*rf_ohm/(rf_ohm - drop_f_ohm)
let rb_switch_ohm = drop_b_ohm*rb_ohm/(rb_ohm - drop_b_ohm)
let load_pf = (($c_gate) + ($c_vfilt))*1e12
let rf_switch_rc_ns = rf_switch_ohm*load_pf*1e-3
let rb_switch_rc_ns = rb_switch_ohm*load_pf*1e-3
print rf_ohm
print rb_ohm
print rf_switch_ohm
print rb_switch_ohm
print load_pf
print rf_switch_rc_ns
print rb_switch_rc_ns
.endc
.end
