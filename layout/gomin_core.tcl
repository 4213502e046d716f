# ==============================================================================
# gomin_core.tcl    Magic layout of the stage and bias mirror core
# ==============================================================================
# Run from an empty folder: magic -dnull -noconsole -rcfile <kit magicrc> THIS
# Every size is in um. Device cells come from the kit's generators.

load gomin_core -silent
box values 0 0 0 0

source [file join [file dirname [info script]] shared draw.tcl]

# ------------------------------------------------------------------------------
# Transistor row: dummy, M1 half, replica, M1 half, dummy
# ------------------------------------------------------------------------------

# M1 units share their source and drain diffusions; even strips are src,
# odd strips are the stack node, so each stack strip serves two fingers.
set gap    1.0
lassign [row_x 0.0 $gap 0.81 15.6 1.32 15.6 0.81] xdl xa xr xb xdr
set rowtop [expr {$xdr + 0.81}]

set mos {l 0.13 guard 0 conn_gates 1 viasrc 0}
place dummy_left  sg13_lv_nmos $xdl 0 w 8 nf 1  topc 0 botc 1 viadrn 0 viagate 0 {*}$mos
place m1_left     sg13_lv_nmos $xa  0 w 8 nf 30 topc 0 botc 1 viadrn 100 {*}$mos
place m1_replica  sg13_lv_nmos $xr  0 w 8 nf 2  topc 0 botc 1 viadrn 100 {*}$mos
place m1_right    sg13_lv_nmos $xb  0 w 8 nf 30 topc 0 botc 1 viadrn 100 {*}$mos
place dummy_right sg13_lv_nmos $xdr 0 w 8 nf 1  topc 0 botc 1 viadrn 0 viagate 0 {*}$mos

# Cascode halves over the M1 halves, replica cascode over the replica
set yc  10.0
set xca [expr {$xa + 7.8 - 4.23}]
set xcb [expr {$xb + 7.8 - 4.23}]
set xcr [expr {$xr + 0.66 - 1.17}]
place m2_left    sg13_lv_nmos $xca $yc w 4 nf 16 topc 1 botc 0 viadrn 100 {*}$mos
place m2_replica sg13_lv_nmos $xcr $yc w 4 nf 4  topc 1 botc 0 viadrn 100 {*}$mos
place m2_right   sg13_lv_nmos $xcb $yc w 4 nf 16 topc 1 botc 0 viadrn 100 {*}$mos

# ------------------------------------------------------------------------------
# Stack node: odd M1 strips up, odd cascode strips down, onto one short bus
# ------------------------------------------------------------------------------

foreach {x0 xc} [list $xa $xca $xb $xcb] {
    rect metal1 [expr {[strip $x0 1] - 0.13}] 8.85 [expr {[strip $x0 29] + 0.13}] 9.65
    for {set k 1} {$k < 30} {incr k 2} {
        rect metal1 [expr {[strip $x0 $k] - 0.13}] 8.2 [expr {[strip $x0 $k] + 0.13}] 9.0
    }
    for {set k 1} {$k < 16} {incr k 2} {
        rect metal1 [expr {[strip $xc $k] - 0.13}] 9.5 [expr {[strip $xc $k] + 0.13}] [expr {$yc + 0.3}]
    }
}

# The two halves of the stack node meet over the replica on metal2
rect metal2 [expr {[strip $xa 27]}] 8.85 [expr {[strip $xb 3]}] 9.65
vias 1 2 [expr {[strip $xa 28]}] 9.25 0.3
vias 1 2 [expr {[strip $xb 2]}] 9.25 0.3

# Replica drain: middle M1r strip up, odd replica cascode strips down
rect metal1 [expr {[strip $xcr 1] - 0.13}] 8.85 [expr {[strip $xcr 3] + 0.13}] 9.65
rect metal1 [expr {[strip $xr 1] - 0.13}] 8.2 [expr {[strip $xr 1] + 0.13}] 9.0
foreach k {1 3} {
    rect metal1 [expr {[strip $xcr $k] - 0.13}] 9.5 [expr {[strip $xcr $k] + 0.13}] [expr {$yc + 0.3}]
}

# ------------------------------------------------------------------------------
# Source, drain, cascode gate and M1 gate
# ------------------------------------------------------------------------------

# src on metal2 across each half, joined on metal3 past the replica and east
rect metal2 [expr {$xa + 0.05}] 1.5 [expr {$xa + 15.55}] 2.1
rect metal2 [expr {$xb + 0.05}] 1.5 [expr {$xb + 15.55}] 2.1
rect metal3 [expr {$xa + 14.0}] 1.5 44.5 2.1
vias 2 3 [expr {$xa + 14.5}] 1.8 0.3
vias 2 3 [expr {$xb + 1.0}] 1.8 0.3
vias 2 3 [expr {$xb + 14.5}] 1.8 0.3

# drn on metal2 across each cascode half, joined on metal3 and east
rect metal2 [expr {$xca + 0.05}] 11.0 [expr {$xca + 8.41}] 11.6
rect metal2 [expr {$xcb + 0.05}] 11.0 [expr {$xcb + 8.41}] 11.6
rect metal3 [expr {$xca + 7.0}] 11.0 44.5 11.6
vias 2 3 [expr {$xca + 7.6}] 11.3 0.3
vias 2 3 [expr {$xcb + 0.9}] 11.3 0.3
vias 2 3 [expr {$xcb + 7.6}] 11.3 0.3

# casc: one metal1 bar over the three cascode gate bars
rect metal1 [expr {$xca + 0.15}] 14.295 [expr {$xcb + 8.31}] 14.8

# M1 gate: metal3 stubs from each half's gate bar to a bus below the row
rect metal3 -6.5 -1.5 [expr {$xdr + 0.81}] -0.9
foreach x0 [list $xa $xb] {
    rect metal2 [expr {$x0 + 0.15}] -0.35 [expr {$x0 + 15.45}] 0.25
    foreach offset {3.0 12.5} {
        set x [expr {$x0 + $offset}]
        vias 2 3 $x -0.05 0.3
        rect metal3 [expr {$x - 0.25}] -1.5 [expr {$x + 0.25}] 0.25
    }
}

# ------------------------------------------------------------------------------
# Replica: iref from its cascode drains to its gate, sources to vss
# ------------------------------------------------------------------------------

set xiref [expr {$xr + 0.25}]
rect metal2 [expr {$xcr + 0.05}] 12.6 [expr {$xcr + 2.29}] 13.2
vias 2 4 $xiref 12.9 0.3
rect metal2 [expr {$xr + 0.15}] -0.35 [expr {$xr + 1.17}] 0.25
vias 2 4 $xiref -0.05 0.3
rect metal4 [expr {$xiref - 0.2}] -0.35 [expr {$xiref + 0.2}] 13.2

set xvss [expr {$xr + 1.1}]
rect metal2 [expr {$xr + 0.05}] 5.5 [expr {$xr + 1.27}] 6.1
vias 2 4 $xvss 5.8 0.3
rect metal4 [expr {$xvss - 0.2}] -3.5 [expr {$xvss + 0.2}] 6.1
vias 1 4 $xvss -3.2 0.3

# Dummies: drain, source and gate shorted to the tie ring
foreach x0 [list $xdl $xdr] {
    rect metal1 [expr {$x0 + 0.02}] -2.9 [expr {$x0 + 0.79}] 8.3
}

# ------------------------------------------------------------------------------
# Substrate tie ring around every N+ region, the one ground
# ------------------------------------------------------------------------------

tie_ring -2.0 -3.5 40.1 16.2

# ------------------------------------------------------------------------------
# MIM capacitors: MIM over metal5, top plate on TopMetal1
# ------------------------------------------------------------------------------

# Cb, gin on the top plates, gate on the bottom plates
place cap_block cap_cmim -4.0 -56.0 w 22.335 l 22.335 nx 2 ny 2
rect metal5 -4.0 -8.4 53.0 -6.4
rect metal6 -4.0 -59.3 43.68 -57.6
foreach x {7.77 31.91} {
    rect metal6 [expr {$x - 0.82}] -57.7 [expr {$x + 0.82}] -55.9
}
vias 3 5 3.0 -7.4 0.4
rect metal3 2.7 -7.4 3.3 -0.9

# Cex, gate on the top plate, src on the bottom plate
place cap_source cap_cmim 46.0 0.0 w 12.87 l 12.87
rect metal5 44.0 1.0 46.3 2.6
vias 3 5 44.6 1.8 0.4
rect metal6 50.0 -8.4 51.8 1.5
vias 5 6 50.9 -7.4

# Ctank, drn on the top plate, vss on the bottom plate
place cap_tank cap_cmim 46.0 18.0 w 21.35 l 21.35
vias 3 6 43.5 11.6
rect metal6 42.6 10.8 44.4 50.6
rect metal6 42.6 18.6 48.0 20.4
rect metal5 39.3 29.0 46.3 30.6

# Ccasc, casc on the top plates, vss on the bottom plates down the east side
place cap_casc cap_cmim -1.0 19.0 w 18.25 l 18.25 nx 2 ny 2
rect metal6 -1.0 16.7 38.5 18.4
foreach x {8.725 28.775} {
    rect metal6 [expr {$x - 0.82}] 18.3 [expr {$x + 0.82}] 19.1
}
rect metal2 [expr {$xca + 0.15}] 14.3 [expr {$xcb + 8.31}] 14.8
vias 2 6 12.9 14.55 0.3
rect metal6 12.0 14.0 13.8 16.8
rect metal5 -1.0 58.7 40.3 60.7
rect metal5 39.3 15.0 40.3 60.7
vias 1 5 39.8 15.6 0.3

# Rp, drn at its top head, vdd at its bottom head
place res_tank rppd 41.6 42.0 w 3 l 6.36 bar 0 guard 0
vias 2 6 43.5 49.4 0.3

# ------------------------------------------------------------------------------
# Bias filter: Rf from iref to vfilt, Rb from vfilt to gate, Cf on vfilt
# ------------------------------------------------------------------------------

# Rf is turned over so that its iref head faces the replica
place res_filter rppd -9.5 -0.6 w 1 l 77 bar 0 guard 0
select cell res_filter
upsidedown
move to -9.5 -0.6
select clear
place res_gate rppd -6.5 -1.6 w 1 l 64 bar 0 guard 0

# iref on metal4 from the replica to the Rf head
rect metal4 -9.4 -0.35 $xiref 0.25
vias 2 4 -9.0 -0.41 0.3

# gate bus to the Rb head
vias 2 3 -6.0 -1.41 0.3

# vfilt from the Rb and Rf heads to the Cf top plates
vias 2 3 -6.0 63.07 0.3
vias 2 3 -9.0 77.07 0.3
rect metal3 -6.3 62.9 -5.7 82.6
rect metal3 -9.3 76.77 -5.7 77.37
vias 3 6 -5.7 82.65

place cap_filter cap_cmim -46.0 45.0 w 15.8 l 15.8 nx 2 ny 2
rect metal6 -46.0 81.8 -4.8 83.5
foreach x {-37.5 -19.9} {
    rect metal6 [expr {$x - 0.82}] 80.1 [expr {$x + 0.82}] 81.9
}
rect metal5 -46.0 43.0 -0.5 45.5

# ------------------------------------------------------------------------------
# Ports, in the order of the schematic
# ------------------------------------------------------------------------------

port_label gin   metal6 0.0 -59.3 2.0 -57.6
port_label src   metal3 43.5 1.5 44.5 2.1
port_label drn   metal3 40.5 11.0 41.5 11.6
port_label casc  metal1 20.0 14.3 21.0 14.8
port_label iref  metal4 -8.0 -0.35 -7.0 0.25
port_label vfilt metal3 -6.3 70.0 -5.7 71.0
port_label gate  metal3 -5.0 -1.5 -4.0 -0.9
port_label vdd   metal2 41.7 42.01 44.5 42.37
port_label vss   metal1 0.0 -3.5 1.0 -2.9

select top cell
gds write gomin_core.gds
quit -noprompt
