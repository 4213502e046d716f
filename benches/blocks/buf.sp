* gomin_buf gain into the mixer load
* ==============================================================================
* buf.sp    Follower gain into 200 fF at 2.44 GHz
* ==============================================================================
.include ../../spice/gomin.spice
.param vdd=1.2

* supply, cascode gate and reference
Vdd    vdd    0      {vdd}
Vcasc  casc   0      {vdd}
Iref   vdd    iref   100u

* core replica sets the sink gate, as through the closed vbn switch; the
* stage has its own supply so that supply_ma stays the buffer's and the bias'
Vstage stage  0      {vdd}
Xcore  0      0      stage  casc   iref   vfilt  gate   stage  0      gomin_core

* tank node at vdd, AC drive
Vin    in     0      dc {vdd} ac 1
Cload  out    0      200f

* test current into the output, off during the gain run
Iout   0      out    dc 0 ac 0

* DC hold on the output for the large-signal sweeps, open until then
Vhold  hold   0      dc 0
Rhold  hold   out    1e12

Xbuf   in     out    iref   casc   vdd    0      gomin_buf

.control
set num_threads=1
op
let out_v = v(out)
let supply_ma = -i(vdd)*1e3
print out_v
print supply_ma
ac lin 1 2.44e9 2.44e9
let gain = mag(v(out))
let buf_gain_db = db(v(out))
let gain_re = real(v(out))
let gain_im = imag(v(out))
print gain
print buf_gain_db
print gain_re gain_im

* output noise into the load, input held
noise v(out) vin lin 1 2.44e9 2.44e9
setplot noise1
let out_noise = onoise_spectrum
print out_noise

* output admittance with the load, input at AC ground
alter @vin[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 2.44e9 2.44e9
let out_admittance_re = real(1/v(out))
let out_admittance_im = imag(1/v(out))
print out_admittance_re out_admittance_im

* Follower current against its gate, output held at its level. The sweep
* starts 0.3 V below the output, where the follower is off, so the first
* point reads the sink alone and is taken off every other.
setplot op1
let follower_bias = v(in) - out_v
print follower_bias
let gate_start = out_v - 0.3
let gate_stop = v(vdd) + 0.9
let sink_stop = v(vdd)
alter @iout[acmag] = 0
alter @rhold[resistance] = 1e-3
alter @vhold[dc] = $&out_v
dc vin $&gate_start $&gate_stop 0.01
let follower_current = i(vhold) - i(vhold)[0]
let follower_vgs = v(in) - v(out)
set wr_singlescale
set wr_vecnames
wrdata buf_follower.txt follower_vgs follower_current

* sink current against the output, follower off
alter @vin[dc] = 0
setplot op1
dc vhold 0 $&sink_stop 0.01
let sink_current = -i(vhold)
wrdata buf_sink.txt v(out) sink_current
.endc
.end
