* gomin envelope of a -40 dBm tone across bypass switching
* ==============================================================================
* byp_switch.sp    Envelope after byp changes, a short step, byp across a sleep
* ==============================================================================
.include ../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu
.csparam supply={vdd}

* byp and en edges
.param t1=40n t2=350n t3=660n t4=675n t5=975n t6=980n t7=990n t8=1000n edge=100p

* supply and reference
Vdd    vdd    0      {vdd}
Iref   vdd    iref   100u

* en falls at 0.98 us for a 20 ns sleep
Ven    enp    0      pwl(0 {vdd} {t6} {vdd} {t6+edge} 0 {t8} 0 {t8+edge} {vdd})
Ren    enp    en     1k

* byp high from 40 to 350 ns, for a 15 ns step at 660 ns, and from 5 ns
* before en falls to the middle of the sleep. Vhold lifts byp for the first run.
Vhold  bypq   0      dc 0
Vstep  bypp   bypq   pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0
+                        {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0
+                        {t5} 0 {t5+edge} {vdd} {t7} {vdd} {t7+edge} 0)
Rbyp   bypp   byp    1k

* -40 dBm tone from a 50 ohm port, 6.325 mV EMF
Vsrc   src    0      sin(0 6.325m 2.44e9)
Rsrc   src    rfin   50
Cload  rfout  0      200f

Xdut   rfin   rfout  en     byp    iref   vdd    0      gomin

* Each mode's settled envelope comes from a run that starts at that mode's
* operating point, so it is known before any switching and cannot hide a slow
* drift of the judged intervals. The bypass run is a short first tran with
* byp held high. The amplifier's is the main run's first 40 ns, before byp
* first rises. gomin.envelope leaves out the first 10 ns of each, where the
* input and output networks still ring.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(en) v(byp)

* bypass operating point
alter @vhold[dc] = $&supply
tran 10p 40n 0 20p
wrdata byp_settled.txt v(rfout) v(en) v(byp)

* amplifier operating point, then the switching
alter @vhold[dc] = 0
tran 10p 1300n 0 20p
wrdata byp_switch.txt v(rfout) v(en) v(byp)
.endc
.end
