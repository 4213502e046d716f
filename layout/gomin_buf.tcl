# ==============================================================================
# gomin_buf.tcl    Magic layout of the source-follower buffer
# ==============================================================================
# Run from an empty folder: magic -dnull -noconsole -rcfile <kit magicrc> THIS
# Every size is in um. Device cells come from the kit's generators.

load gomin_buf -silent
box values 0 0 0 0

source [file join [file dirname [info script]] shared draw.tcl]

# ------------------------------------------------------------------------------
# Sink row: dummy, 25 sink units, Mbd, 25 sink units, dummy
# ------------------------------------------------------------------------------

# Even strips of a half are out, odd strips are tail. The halves share one
# orientation, so their centroid is Mbd's.
set gap  1.0
lassign [row_x 0.0 $gap 0.81 13.05 0.81 13.05 0.81] xdl xa xm xb xdr

set mos {l 0.13 guard 0 conn_gates 1 viasrc 0 viagate 0 topc 1 botc 0}
place dummy_left  sg13_lv_nmos $xdl 0 w 2 nf 1  viadrn 0   {*}$mos
place sink_left   sg13_lv_nmos $xa  0 w 2 nf 25 viadrn 0   {*}$mos
place sink_diode  sg13_lv_nmos $xm  0 w 2 nf 1  viadrn 0   {*}$mos
place sink_right  sg13_lv_nmos $xb  0 w 2 nf 25 viadrn 0   {*}$mos
place dummy_right sg13_lv_nmos $xdr 0 w 2 nf 1  viadrn 0   {*}$mos

# vbs: one bar over the three gate bars, Mbd's drain strap up into it
rect metal1 [expr {$xa + 0.15}] 2.32 [expr {$xb + 12.9}] 2.72
rect metal1 [expr {[strip $xm 0] - 0.13}] 2.0 [expr {[strip $xm 0] + 0.13}] 2.4

# out: even strips up across the vbs bar onto one metal2 bus, east to the
# edge. Each strip takes one via at its end and no metal2 along it, because
# metal2 over the strips adds to out's load beside the tail strips.
foreach x0 [list $xa $xb] {
    for {set k 0} {$k <= 24} {incr k 2} {
        vias 1 2 [strip $x0 $k] 1.9 0.2
        rect metal2 [expr {[strip $x0 $k] - 0.1}] 1.9 [expr {[strip $x0 $k] + 0.1}] 3.2
    }
}
rect metal2 [expr {[strip $xa 0] - 0.1}] 2.95 34.5 3.45

# tail: odd strips and Mbd's source down onto one bar
foreach x0 [list $xa $xb] {
    for {set k 1} {$k <= 25} {incr k 2} {
        rect metal1 [expr {[strip $x0 $k] - 0.13}] -0.6 [expr {[strip $x0 $k] + 0.13}] 0.4
    }
}
rect metal1 [expr {[strip $xm 1] - 0.13}] -0.6 [expr {[strip $xm 1] + 0.13}] 0.4
rect metal1 $xa -0.95 [expr {$xb + 13.05}] -0.45

# Dummies: drain, source and gate shorted to the tie ring
rect metal1 -1.5 0.25 [expr {$xdl + 0.79}] 2.48
rect metal1 [expr {$xdr + 0.02}] 0.25 33.9 2.48

# ------------------------------------------------------------------------------
# Follower over the out bus
# ------------------------------------------------------------------------------

# Odd strips are out, even strips vdd; in is the gate bar along the top
set xf 10.0
set yf 5.0
place follower sg13_lv_nmos $xf $yf w 4 nf 24 l 0.13 guard 0 conn_gates 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 100

for {set k 1} {$k <= 23} {incr k 2} {
    vias 1 2 [strip $xf $k] [expr {$yf + 0.45}] 0.2
    rect metal2 [expr {[strip $xf $k] - 0.1}] 3.2 [expr {[strip $xf $k] + 0.1}] [expr {$yf + 0.45}]
}

# vdd: even strips down onto a metal1 bar under the follower
for {set k 0} {$k <= 24} {incr k 2} {
    rect metal1 [expr {[strip $xf $k] - 0.13}] 4.2 [expr {[strip $xf $k] + 0.13}] [expr {$yf + 0.4}]
}
rect metal1 2.0 3.95 [expr {[strip $xf 24] + 0.13}] 4.55
vias 1 3 2.4 4.25 0.3

# in: gate bar north to the edge
set xin [expr {$xf + 6.27}]
rect metal2 [expr {$xin - 0.3}] [expr {$yf + 4.3}] [expr {$xin + 0.3}] 12.9

# ------------------------------------------------------------------------------
# Footer under the sink's sources, Mbn beside it
# ------------------------------------------------------------------------------

# Odd strips are tail, even strips vss; casc is the gate bar along the bottom.
# The footer and Mbn keep the schematic's 8 um fingers, because a narrower
# finger moves Mbn's threshold and with it the sink's current.
set yfoot -9.8
set xfa [expr {$xa + 4.335}]
set xfb [expr {$xb + 4.335}]
set foot {w 8 nf 8 l 0.13 guard 0 conn_gates 1 topc 0 botc 1 viasrc 0 viadrn 100 viagate 0}
place footer_left  sg13_lv_nmos $xfa $yfoot {*}$foot
place footer_right sg13_lv_nmos $xfb $yfoot {*}$foot

foreach x0 [list $xfa $xfb] {
    for {set k 1} {$k <= 7} {incr k 2} {
        rect metal1 [expr {[strip $x0 $k] - 0.13}] -1.6 [expr {[strip $x0 $k] + 0.13}] -0.8
    }
}

# vss: even strips on one metal2 bar, down to the ring and east to it
rect metal2 $xfa -6.0 34.5 -5.4
vias 1 2 34.2 -5.7 0.3
foreach x {13.4 19.1} {
    rect metal2 [expr {$x - 0.3}] -11.6 [expr {$x + 0.3}] -5.4
    vias 1 2 $x -11.3 0.3
}

# casc: one metal1 bar under both gate bars, metal2 south to the edge
rect metal1 [expr {$xfa + 0.15}] -10.05 [expr {$xfb + 4.23}] [expr {$yfoot + 0.23}]
set xcasc 16.2
vias 1 2 $xcasc -9.8 0.3
rect metal2 [expr {$xcasc - 0.3}] -41.6 [expr {$xcasc + 0.3}] -9.8

# Mbn: strip 0 mirror, strip 1 tail
set xn 1.9
place mirror_input sg13_lv_nmos $xn $yfoot w 8 nf 1 l 0.13 guard 0 conn_gates 0 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
rect metal1 [expr {[strip $xn 1] - 0.13}] -1.6 [expr {[strip $xn 1] + 0.13}] -0.8
vias 1 2 [strip $xn 0] -5.7 0.2

# vbn: Mbn gate bar down to metal2, west to the Cvbn run
rect metal1 2.14 -10.55 2.46 [expr {$yfoot + 0.23}]
vias 1 2 2.3 -10.4 0.2
rect metal2 -9.3 -10.7 2.46 -10.1

# ------------------------------------------------------------------------------
# Substrate tie ring around every N+ region, the one ground
# ------------------------------------------------------------------------------

tie_ring -2.1 -11.6 34.5 11.0

# ------------------------------------------------------------------------------
# P mirror: Mbp, Mbq and Mvbs in one well, west of the ring
# ------------------------------------------------------------------------------

# The mirror pair is L 0.5 um, so its strips sit at a 0.88 um pitch. Mbq is
# raised until its gate bar lines up with Mbp's.
proc long_strip {x0 k} { return [expr {$x0 + 0.46 + 0.88 * $k}] }

set xp -10.0
set xq -6.6
set yq  2.4
set pmos {nf 2 l 0.5 guard 0 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0}
place mirror_diode  sg13_lv_pmos $xp $yq w 13   {*}$pmos
place mirror_output sg13_lv_pmos $xq $yq w 13   {*}$pmos
rect nwell -10.3 -3.6 -3.0 17.9
well_tap -10.0 16.9 -3.9 17.5

# mirror: Mbp drain up into the gate bars, metal2 down the west side to Mbn
rect metal1 [expr {[long_strip $xp 1] - 0.13}] 15.5 [expr {[long_strip $xp 1] + 0.13}] 15.9
rect metal1 -10.6 15.85 [long_strip $xq 2] 16.25
vias 1 2 -10.44 16.05 0.2
rect metal2 -10.6 -5.86 -10.28 16.21
rect metal2 -10.6 -5.86 [strip $xn 0] -5.54

# vdd: source strips and the well tie on metal3, to the follower and north
foreach x0 [list $xp $xq] {
    foreach k {0 2} {
        vias 2 3 [long_strip $x0 $k] 3.9 0.2
    }
}
rect metal3 [expr {[long_strip $xp 0] - 0.16}] 3.74 2.7 4.55
vias 1 3 -6.0 17.2 0.3
rect metal3 -6.3 3.74 -5.7 17.5

# vbs: Mbq drain down to metal2, east under the row into the vbs bar
rect metal1 [expr {[long_strip $xq 1] - 0.13}] -0.6 [expr {[long_strip $xq 1] + 0.13}] 2.9
vias 1 2 [long_strip $xq 1] -0.44 0.2
rect metal2 [expr {[long_strip $xq 1] - 0.16}] -0.6 1.46 -0.28
rect metal2 1.14 -0.6 1.46 2.68
rect metal1 1.09 2.32 [expr {$xa + 0.3}] 2.72
vias 1 2 1.3 2.52 0.3

# Mvbs under the pair: strip 0 vbs, strip 1 vss, gate bar at the bottom
set xv -5.2
set yv -3.0
place vbs_clamp sg13_lv_pmos $xv $yv w 1 nf 1 l 0.13 guard 0 conn_gates 1 \
    topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
vias 1 2 [pstrip $xv 0] -2.0 0.2
rect metal2 [expr {[pstrip $xv 0] - 0.1}] -2.16 [expr {[pstrip $xv 0] + 0.1}] -0.28
rect metal1 [expr {[pstrip $xv 1] - 0.13}] -2.3 -1.8 -1.9

# casc: Mvbs gate bar down on metal4, east to the casc line
set xg [expr {$xv + 0.715}]
rect metal1 [expr {$xg - 0.16}] -3.5 [expr {$xg + 0.16}] [expr {$yv + 0.23}]
vias 1 4 $xg -3.35 0.3
rect metal4 [expr {$xg - 0.16}] -13.16 [expr {$xg + 0.16}] -3.19
rect metal4 [expr {$xg - 0.16}] -13.16 $xcasc -12.84
vias 2 4 $xcasc -13.0 0.3

# ------------------------------------------------------------------------------
# MIM capacitors: MIM over metal5, top plate on TopMetal1
# ------------------------------------------------------------------------------

# Cvbs under the footer, vbs on the top plate from the west
place cap_sink cap_cmim 3.0 -41.0 w 25.8 l 25.8
vias 3 5 0.3 -16.0 0.3
vias 5 6 0.3 -16.0
rect metal6 -0.6 -16.9 4.5 -15.1
rect metal3 0.0 -16.0 0.6 -0.44
vias 2 3 0.3 -0.44 0.2

# Cvbs bottom plate up to the ring
rect metal5 26.5 -14.1 29.5 -11.0
vias 1 5 28.0 -11.3 0.3

# Cvbn, four units, vbn on the top plates from the east
place cap_bias cap_cmim -57.0 -39.6 w 21.6 l 21.6 nx 2 ny 2
rect metal6 -57.0 7.8 -10.8 9.5
foreach x {-45.6 -22.2} {
    rect metal6 [expr {$x - 0.82}] 7.1 [expr {$x + 0.82}] 7.9
}
rect metal6 -12.0 -28.9 -8.1 -27.1
vias 5 6 -9.0 -28.0
vias 3 5 -9.0 -28.0 0.3
vias 2 3 -9.0 -10.4 0.3
rect metal3 -9.3 -41.6 -8.7 -10.1

# vss: bottom plates of both capacitors joined along the south edge
rect metal5 -57.0 -41.6 3.5 -40.5
foreach x {-45.6 -22.2} {
    rect metal5 [expr {$x - 0.5}] -40.6 [expr {$x + 0.5}] -39.6
}

# ------------------------------------------------------------------------------
# Ports, in the order of the schematic
# ------------------------------------------------------------------------------

port_label in   metal2 [expr {$xin - 0.3}] 12.3 [expr {$xin + 0.3}] 12.9
port_label out  metal2 33.9 2.95 34.5 3.45
port_label vbn  metal3 -9.3 -41.6 -8.7 -41.0
port_label casc metal2 [expr {$xcasc - 0.3}] -41.6 [expr {$xcasc + 0.3}] -41.0
port_label vdd  metal3 -6.3 16.9 -5.7 17.5
port_label vss  metal5 -30.0 -41.6 -28.0 -40.5

select top cell
gds write gomin_buf.gds
quit -noprompt
