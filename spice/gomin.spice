* ==============================================================================
* gomin.spice    GOMIN macro with its leaves and coils
* ==============================================================================
.include gomin_coil.spice
.include gomin_core.spice
.include ../build/xschem/gomin_wake.spice
.include ../build/xschem/gomin_buf.spice
.include ../build/xschem/gomin_byp.spice
.include gomin_macro.spice
