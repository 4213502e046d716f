* gomin_core stage, tank and coil for the model fit
* ==============================================================================
* stage.sp    Stage admittances, transconductance, tank and drain noise, on and off
* ==============================================================================
.include ../../spice/gomin.spice
.param vdd=1.2
.csparam vdd_dc={vdd}

* supply and reference; gomin_wake drives the cascode gate
Vdd    vdd    0      {vdd}
Iref   vdd    iref   100u

* copy of Cex, the MIM across the M1 gates, to set it apart from Cgs
.param cex_w=12.87e-6 cex_l=12.87e-6
Vcopy  copy   0      dc 0 ac 0
Xcex   copy   0      cap_cmim w={cex_w} l={cex_l}

* gate drive through 1 F, so the bias network still sets the DC
Vgate  drive  0      dc 0 ac 0
Cdrive drive  gate   1

* DC force for the cubic sweep, open until then
Vforce force  0      dc 0
Rforce force  gate   1e12

* port sources: gin, source and drain at AC ground unless driven
Vgin   gin    0      dc 0 ac 0
Vsrc   src    0      dc 0 ac 0
Vdrn   drn    0      dc {vdd} ac 0
Hsense sense  0      Vdrn 1

* test current into the stack node, off unless driven
Istack 0      xcore.xlna.stack dc 0 ac 0


Xcore  gin    src    drn    casc   iref   vfilt  gate   vdd    0      gomin_core

* The wake block stays on its nets with en high, because its switches load
* the gate and its cascode driver sets how well casc holds.
Ven    enp    0      {vdd}
Ren    enp    en     1k
Vbyp   byp    0      0
Xwake  en     byp    iref   casc   vfilt  gate   vbn    rfout  bon    bon_n  vdd    0      gomin_wake

* the buffer loads the tank in operation
Xbuf   drn    rfout  vbn    casc   vdd    0      gomin_buf
Cload  rfout  0      200f

* one 1 nH coil for the Q of the lumped coils
Vcoil  coil   0      dc 0 ac 0
XLq    coil   0      gomin_coil l=1n

.control
set num_threads=1
op
let gate_dc = v(gate)
let drain_dc_ma = -i(vdrn)*1e3
print gate_dc
print drain_dc_ma

* gate driven
alter @vgate[acmag] = 1
alter @vcopy[acmag] = 1
ac lin 1 2.44e9 2.44e9
let cex_copy_ff = imag(-i(vcopy))/(2*pi*2.44e9)*1e15
print cex_copy_ff
let gate_gate_re = real(-i(vgate))
let gate_gate_im = imag(-i(vgate))
let gate_gin_re = real(-i(vgin))
let gate_gin_im = imag(-i(vgin))
let gate_src_re = real(-i(vsrc))
let gate_src_im = imag(-i(vsrc))
let gate_drn_re = real(-i(vdrn))
let gate_drn_im = imag(-i(vdrn))
let gate_stack_re = real(v(xcore.xlna.stack))
let gate_stack_im = imag(v(xcore.xlna.stack))
print gate_gate_re gate_gate_im gate_gin_re gate_gin_im
print gate_src_re gate_src_im gate_drn_re gate_drn_im
print gate_stack_re gate_stack_im

* drain noise into the AC short, gate held
alter @vcopy[acmag] = 0
noise v(sense) vgate lin 1 2.44e9 2.44e9
setplot noise1
let drain_noise = onoise_spectrum
print drain_noise

* gin driven
alter @vgate[acmag] = 0
alter @vgin[acmag] = 1
ac lin 1 2.44e9 2.44e9
let gin_gin_re = real(-i(vgin))
let gin_gin_im = imag(-i(vgin))
let gin_gate_re = real(-i(vgate))
let gin_gate_im = imag(-i(vgate))
print gin_gin_re gin_gin_im gin_gate_re gin_gate_im

* source driven
alter @vgin[acmag] = 0
alter @vsrc[acmag] = 1
ac lin 1 2.44e9 2.44e9
let src_gate_re = real(-i(vgate))
let src_gate_im = imag(-i(vgate))
let src_src_re = real(-i(vsrc))
let src_src_im = imag(-i(vsrc))
let src_drn_re = real(-i(vdrn))
let src_drn_im = imag(-i(vdrn))
let src_stack_re = real(v(xcore.xlna.stack))
let src_stack_im = imag(v(xcore.xlna.stack))
print src_gate_re src_gate_im src_src_re src_src_im
print src_drn_re src_drn_im src_stack_re src_stack_im

* stack node driven by 1 A
alter @vsrc[acmag] = 0
alter @istack[acmag] = 1
ac lin 1 2.44e9 2.44e9
let stack_gate_re = real(-i(vgate))
let stack_gate_im = imag(-i(vgate))
let stack_src_re = real(-i(vsrc))
let stack_src_im = imag(-i(vsrc))
let stack_drn_re = real(-i(vdrn))
let stack_drn_im = imag(-i(vdrn))
let stack_stack_re = real(v(xcore.xlna.stack))
let stack_stack_im = imag(v(xcore.xlna.stack))
print stack_gate_re stack_gate_im stack_src_re stack_src_im
print stack_drn_re stack_drn_im stack_stack_re stack_stack_im

* drain driven
alter @istack[acmag] = 0
alter @vdrn[acmag] = 1
ac lin 1 2.44e9 2.44e9
let drn_drn_re = real(-i(vdrn))
let drn_drn_im = imag(-i(vdrn))
let drn_gate_re = real(-i(vgate))
let drn_gate_im = imag(-i(vgate))
let drn_src_re = real(-i(vsrc))
let drn_src_im = imag(-i(vsrc))
let drn_stack_re = real(v(xcore.xlna.stack))
let drn_stack_im = imag(v(xcore.xlna.stack))
print drn_drn_re drn_drn_im drn_gate_re drn_gate_im
print drn_src_re drn_src_im drn_stack_re drn_stack_im

* coil driven
alter @vdrn[acmag] = 0
alter @vcoil[acmag] = 1
ac lin 1 2.44e9 2.44e9
let coil_re = real(1/(-i(vcoil)))
let coil_im = imag(1/(-i(vcoil)))
print coil_re coil_im

* drain current against a forced gate, 60 mV about the bias point
alter @vcoil[acmag] = 0
alter @rforce[resistance] = 1e-3
let sweep_start = op1.gate_dc - 0.06
let sweep_stop = op1.gate_dc + 0.0601
dc vforce $&sweep_start $&sweep_stop 0.004
let drain_current = -i(vdrn)
set wr_singlescale
set wr_vecnames
wrdata stage_dc.txt v(gate) drain_current

* Stage current against the drain, gate back on its bias. M1's source
* current is read, because Vdrn also carries the tank resistor's.
alter @rforce[resistance] = 1e12
setplot op1
let drain_dc = v(drn)
print drain_dc
let drain_stop = v(vdd) + 0.8
dc vdrn 0.3 $&drain_stop 0.01
let stage_current = i(vsrc)
wrdata stage_drain.txt v(drn) stage_current

* Stage off, as in bypass: byp high takes the stage enable low and pulls the
* gate toward vss, while casc, the sink and the reference stay on. Each of
* gate, source and drain is driven in turn, the others held.
alter @vbyp[dc] = $&vdd_dc
op
let off_gate_dc = v(gate)
let off_drain_dc = v(drn)
let off_drain_ua = -i(vdrn)*1e6
print off_gate_dc off_drain_dc off_drain_ua
alter @vgate[acmag] = 1
ac lin 1 2.44e9 2.44e9
let off_gate_gate_re = real(-i(vgate))
let off_gate_gate_im = imag(-i(vgate))
let off_gate_src_re = real(-i(vsrc))
let off_gate_src_im = imag(-i(vsrc))
let off_gate_drn_re = real(-i(vdrn))
let off_gate_drn_im = imag(-i(vdrn))
print off_gate_gate_re off_gate_gate_im off_gate_src_re off_gate_src_im
print off_gate_drn_re off_gate_drn_im
alter @vgate[acmag] = 0
alter @vsrc[acmag] = 1
ac lin 1 2.44e9 2.44e9
let off_src_gate_re = real(-i(vgate))
let off_src_gate_im = imag(-i(vgate))
let off_src_src_re = real(-i(vsrc))
let off_src_src_im = imag(-i(vsrc))
let off_src_drn_re = real(-i(vdrn))
let off_src_drn_im = imag(-i(vdrn))
print off_src_gate_re off_src_gate_im off_src_src_re off_src_src_im
print off_src_drn_re off_src_drn_im
alter @vsrc[acmag] = 0
alter @vdrn[acmag] = 1
ac lin 1 2.44e9 2.44e9
let off_drn_gate_re = real(-i(vgate))
let off_drn_gate_im = imag(-i(vgate))
let off_drn_src_re = real(-i(vsrc))
let off_drn_src_im = imag(-i(vsrc))
let off_drn_drn_re = real(-i(vdrn))
let off_drn_drn_im = imag(-i(vdrn))
print off_drn_gate_re off_drn_gate_im off_drn_src_re off_drn_src_im
print off_drn_drn_re off_drn_drn_im
.endc
.end
