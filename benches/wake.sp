* gomin wake-up envelope of a -40 dBm tone
* ==============================================================================
* wake.sp    Envelope after enable, with short and long sleeps
* ==============================================================================
.include ../spice/gomin.spice
.param vdd=1.2

* enable and reference, rises at 0.2, 0.503, 0.823 and 1.323 us
.param t1=200n t2=500n t3=503n t4=803n t5=823n t6=1123n t7=1323n edge=100p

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
tran 10p 2.4u 0 20p
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(rfout) v(en)
.endc
.end
