* gomin_byp path loss in bypass
* ==============================================================================
* byp_path.sp    Drop from gin to drn with the bypass path closed
* ==============================================================================
.include ../../spice/gomin.spice
.param vdd=1.2

* KLU, because the sparse solver crawls on the extracted leaves; the deck
* holds no .noise, which KLU breaks
.options klu

* supply, reference, enable through 1 kohm and byp high
Vdd    vdd    0      {vdd}
Iref   vdd    iref   100u
Ven    enp    0      {vdd}
Ren    enp    en     1k
Vbyp   bypp   0      {vdd}
Rbyp   bypp   byp    1k

* 50 ohm port, so that gin sees the match's source through Lg, and the
* mixer load; drn carries Ld, the off stage and the buffer inside the macro
Vsrc   emf    0      dc 0 ac 1
Rsrc   emf    rfin   50
Cload  rfout  0      200f

X1     rfin   rfout  en     byp    iref   vdd    0      gomin

.control
set num_threads=1
op
ac lin 1 2.44e9 2.44e9
let path_loss_db = db(v(x1.gin)/v(x1.drn))
print path_loss_db
.endc
.end
