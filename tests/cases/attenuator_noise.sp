* matched 9.54 dB attenuator for the noise post script
* ==============================================================================
* attenuator_noise.sp    Matched 50 ohm T pad, loss 9, noiseless ends
* ==============================================================================

* source and load noiseless, so only the pad makes noise
Vsrc   src  0    dc 0 ac 1
Rsrc   src  in   50    noisy=0
Rload  out  0    50    noisy=0

* T pad, voltage ratio 3
R1     in   mid  25
R2     mid  0    37.5
R3     mid  out  25

.control
set num_threads=1
if $?celsius
  option temp=$celsius
end
noise v(out) Vsrc lin 5 2.40e9 2.48e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata attenuator_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
