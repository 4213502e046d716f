* gomin wake-up envelope of a -40 dBm tone
* ==============================================================================
* wake.sp    Envelope after enable, with short and long sleeps
* ==============================================================================
.include ../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu

* enable and reference, rises at 30, 333, 653 ns and 1.153 us. The run starts
* at the power-down operating point, so the first rise comes early, and it
* ends 1.01 us after the last, the least last interval that the post takes.
.param t1=30n t2=330n t3=333n t4=633n t5=653n t6=953n t7=1153n edge=100p

* Interface faults for the crossing runs, both off by default. iref_delay holds
* each rise of iref back behind en. vdd_ramp starts vdd at 0 V on the first
* rise of en and ramps it to full over that time, with en already high.
.param iref_delay=0 vdd_ramp=0

Vdd    vdd    0      pwl(0 {vdd_ramp > 0 ? 0 : vdd} {t1} {vdd_ramp > 0 ? 0 : vdd}
+                        {t1+max(vdd_ramp, edge)} {vdd})
Ven    enp    0      pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd}
+                        {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0
+                        {t7} 0 {t7+edge} {vdd})
Ren    enp    en     1k

* amplifier mode
Vbyp   byp    0      0
Iref   vdd    iref   pwl(0 0 {t1+iref_delay} 0 {t1+iref_delay+edge} 100u {t2} 100u {t2+edge} 0
+                        {t3+iref_delay} 0 {t3+iref_delay+edge} 100u {t4} 100u {t4+edge} 0
+                        {t5+iref_delay} 0 {t5+iref_delay+edge} 100u {t6} 100u {t6+edge} 0
+                        {t7+iref_delay} 0 {t7+iref_delay+edge} 100u)

* -40 dBm tone from a 50 ohm port, 6.325 mV EMF
Vsrc   src    0      sin(0 6.325m 2.44e9)
Rsrc   src    rfin   50
Cload  rfout  0      200f

Xdut   rfin   rfout  en     byp    iref   vdd    0      gomin

.control
set num_threads=1
save v(rfout) v(en)
tran 10p 2.165u 0 20p
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(rfout) v(en)
.endc
.end
