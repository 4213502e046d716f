# ==============================================================================
# gomin_byp.tcl    Magic layout of the switched bypass
# ==============================================================================
# Run from an empty folder: magic -dnull -noconsole -rcfile <kit magicrc> THIS
# Every size is in um. Device cells come from the kit's generators.

load gomin_byp -silent
box values 0 0 0 0

source [file join [file dirname [info script]] shared draw.tcl]

# Via array from metal level lo to hi over one box, for paths in series with
# the RF signal, where a single 20 ohm cut would add to Rs or Rsh
proc via_stack {lo hi x1 y1 x2 y2} {
    set metal {0 metal1 metal2 metal3 metal4 metal5 metal6}
    set cut   {0 m2contact m3contact via3 via4 via5}
    for {set level $lo} {$level < $hi} {incr level} {
        set grow [expr {$level == 5 ? 0.5 : 0.06}]
        foreach layer [list [lindex $metal $level] [lindex $metal [expr {$level + 1}]]] {
            rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        }
        rect [lindex $cut $level] $x1 $y1 $x2 $y2
    }
}

# Horizontal rppd, turned a quarter from the generator's upright one
proc place_flat {name x y args} {
    place $name rppd 0 0 {*}$args
    select cell $name
    rotate 90
    move to $x $y
    select clear
}

set mos {l 0.13 guard 0 conn_gates 1 topc 0 botc 1 viagate 0}

# ------------------------------------------------------------------------------
# Resistor band: Rgsh, Rgsw and Rdc, west heads to the devices
# ------------------------------------------------------------------------------

set yrgsh 1.5
set yrgsw 2.9
set yrdc  4.3
place_flat res_gate_shunt  0.8 $yrgsh w 0.5 l 40 bar 0 guard 0
place_flat res_gate_series 1.8 $yrgsw w 0.5 l 40 bar 0 guard 0
place_flat res_hold        2.8 $yrdc  w 0.5 l 40 bar 0 guard 0

# ------------------------------------------------------------------------------
# Series switch Msw and Rs
# ------------------------------------------------------------------------------

# gin takes the middle strip, on Metal1 only, so that it carries one shared
# junction and no via column; b takes the two outer strips
set xsw 2.0
set ysw 9.0
place switch_series sg13_lv_nmos $xsw $ysw w 5 nf 2 viasrc 0 viadrn 100 {*}$mos

# gin up from the middle strip and west to the edge
rect metal1 [expr {$xsw + 0.53}] [expr {$ysw + 5.3}] [expr {$xsw + 0.79}] [expr {$ysw + 6.0}]
rect metal1 0.0 [expr {$ysw + 5.6}] [expr {$xsw + 0.79}] [expr {$ysw + 6.0}]

# b: outer strips down onto one Metal2 bar, on to Rs and the Rdc head
set xrs 4.5
set yrs 7.6
place res_series rppd $xrs $yrs w 4 l 1.04 bar 0 guard 0
foreach offset {0.05 1.07} {
    rect metal2 [expr {$xsw + $offset}] $yrs [expr {$xsw + $offset + 0.2}] [expr {$ysw + 0.5}]
}
rect metal2 [expr {$xsw + 0.05}] $yrs [expr {$xrs + 0.6}] [expr {$yrs + 0.4}]
rect metal2 2.85 [expr {$yrdc + 0.07}] 3.15 [expr {$yrs + 0.4}]

# gsw: gate bar down and west, then to the Rgsw head
rect metal1 [expr {$xsw + 0.15}] [expr {$ysw - 0.5}] [expr {$xsw + 0.5}] [expr {$ysw + 0.23}]
rect metal1 1.845 [expr {$ysw - 0.5}] [expr {$xsw + 0.5}] [expr {$ysw - 0.2}]
rect metal1 1.845 [expr {$yrgsw + 0.02}] 2.135 [expr {$ysw - 0.2}]

# A head reached on Metal1 keeps a Metal2 pad under the least area (M2.d), so
# the pad is grown away from the body
rect metal2 1.6 [expr {$yrgsw + 0.07}] 2.175 [expr {$yrgsw + 0.43}]

# c: Rs top head up to Metal5 and east to the Cc bottom plates
set ycap 7.0
set xcap 12.0
rect metal2 [expr {$xrs + 0.07}] [expr {$yrs + 1.525}] [expr {$xrs + 3.93}] [expr {$yrs + 4.4}]
via_stack 2 5 [expr {$xrs + 0.2}] [expr {$yrs + 1.9}] [expr {$xrs + 3.8}] [expr {$yrs + 4.3}]
rect metal5 [expr {$xrs + 0.1}] [expr {$yrs + 1.8}] [expr {$xcap + 0.5}] [expr {$yrs + 4.4}]

# ------------------------------------------------------------------------------
# Cc: four 20 um units, c on the Metal5 bottom plates, drn on the top plates
# ------------------------------------------------------------------------------

place cap_coupling cap_cmim $xcap $ycap w 20 l 20 nx 2 ny 2

# bottom plates of the two columns joined along their gap
rect metal5 [expr {$xcap + 21.0}] $ycap [expr {$xcap + 22.0}] [expr {$ycap + 43.6}]

# top plates joined through their tabs by a strip 1.8 um above them, because
# a gap under 1.64 um between TopMetal1 shapes is a notch (TM1.b)
rect metal6 [expr {$xcap + 0.8}] [expr {$ycap + 44.3}] [expr {$xcap + 42.2}] [expr {$ycap + 46.3}]
foreach x {22.6 44.4} {
    rect metal6 [expr {$x - 0.82}] [expr {$ycap + 43.5}] [expr {$x + 0.82}] [expr {$ycap + 44.4}]
}

# ------------------------------------------------------------------------------
# drn shunt: Mps and Rsh
# ------------------------------------------------------------------------------

# drn takes strips 1 and 3, d strips 0, 2 and 4
set xps 3.0
set yps 20.0
place switch_shunt sg13_lv_pmos $xps $yps w 10 nf 4 viasrc 0 viadrn 100 {*}$mos

# drn: strips up onto a Metal1 pad, then an array up to a TopMetal1 tab
foreach offset {0.84 1.86} {
    rect metal1 [expr {$xps + $offset}] [expr {$yps + 10.3}] [expr {$xps + $offset + 0.26}] [expr {$yps + 10.8}]
}
rect metal1 $xps [expr {$yps + 10.6}] [expr {$xps + 3.0}] [expr {$yps + 13.4}]
via_stack 1 5 [expr {$xps + 0.15}] [expr {$yps + 10.75}] [expr {$xps + 2.85}] [expr {$yps + 13.25}]
via_stack 5 6 [expr {$xps + 0.3}] [expr {$yps + 10.9}] [expr {$xps + 2.7}] [expr {$yps + 13.1}]
rect metal6 $xps [expr {$yps + 10.2}] [expr {$xcap + 1.5}] [expr {$yps + 13.6}]

# d: strips down onto a Metal2 bar and into the Rsh top head
set xsh 3.0
set ysh 16.2
place res_shunt rppd $xsh $ysh w 4 l 1.2 bar 0 guard 0
foreach offset {0.36 1.38 2.4} {
    rect metal2 [expr {$xps + $offset}] [expr {$yps - 1.0}] [expr {$xps + $offset + 0.2}] [expr {$yps + 0.5}]
}
rect metal2 [expr {$xps + 0.36}] [expr {$yps - 1.0}] [expr {$xps + 2.6}] [expr {$yps - 0.6}]
rect metal2 [expr {$xsh + 0.07}] [expr {$ysh + 1.685}] [expr {$xsh + 3.93}] [expr {$yps - 0.6}]

# gsh: gate bar west, up through Metal3 from the Rgsh head
rect metal1 [expr {$xps + 0.46}] [expr {$yps - 0.3}] [expr {$xps + 0.8}] [expr {$yps + 0.23}]
rect metal1 0.8 [expr {$yps - 0.3}] [expr {$xps + 0.8}] [expr {$yps + 0.0}]
vias 1 3 1.0 [expr {$yps - 0.15}] 0.3
vias 2 3 1.0 [expr {$yrgsh + 0.25}] 0.3
rect metal3 0.79 [expr {$yrgsh + 0.04}] 1.21 [expr {$yps + 0.06}]

# vdd: n-well tap beside Mps, down to the Rsh bottom head and west to the edge
rect nwell $xps [expr {$yps + 0.06}] [expr {$xps + 5.5}] [expr {$yps + 10.68}]
well_tap [expr {$xps + 4.2}] [expr {$yps + 0.8}] [expr {$xps + 4.8}] [expr {$yps + 9.9}]
rect metal1 [expr {$xps + 4.2}] [expr {$ysh + 0.045}] [expr {$xps + 4.8}] [expr {$yps + 0.8}]
rect metal1 0.0 [expr {$ysh + 0.045}] [expr {$xps + 4.8}] [expr {$ysh + 0.335}]

# ------------------------------------------------------------------------------
# Gate feeds: bon and bon_n side by side, each head strapped to its own
# ------------------------------------------------------------------------------

set xfeed_n 45.0
set xfeed   46.2
rect metal3 $xfeed_n 0.0 [expr {$xfeed_n + 0.4}] 3.6
rect metal3 $xfeed   0.0 [expr {$xfeed + 0.4}]   3.6

# Rgsh to bon_n
rect metal2 41.3 [expr {$yrgsh + 0.07}] [expr {$xfeed_n + 0.4}] [expr {$yrgsh + 0.43}]
vias 2 3 [expr {$xfeed_n + 0.2}] [expr {$yrgsh + 0.25}] 0.3

# Rgsw to bon
rect metal2 42.3 [expr {$yrgsw + 0.07}] [expr {$xfeed + 0.4}] [expr {$yrgsw + 0.43}]
vias 2 3 [expr {$xfeed + 0.2}] [expr {$yrgsw + 0.25}] 0.3

# ------------------------------------------------------------------------------
# Substrate tie along the south edge, the one ground, and the Rdc vss head
# ------------------------------------------------------------------------------

tie 0.0 0.0 56.0 0.6
rect metal1 43.325 0.0 43.615 [expr {$yrdc + 0.48}]
rect metal2 43.285 [expr {$yrdc + 0.07}] 43.9 [expr {$yrdc + 0.43}]

# ------------------------------------------------------------------------------
# Ports, in the order of the schematic
# ------------------------------------------------------------------------------

port_label gin   metal1 0.0 [expr {$ysw + 5.6}] 0.5 [expr {$ysw + 6.0}]
port_label drn   metal6 30.0 [expr {$ycap + 45.3}] 32.0 [expr {$ycap + 46.3}]
port_label bon   metal3 $xfeed   0.0 [expr {$xfeed + 0.4}]   0.5
port_label bon_n metal3 $xfeed_n 0.0 [expr {$xfeed_n + 0.4}] 0.5
port_label vdd   metal1 0.0 [expr {$ysh + 0.045}] 0.5 [expr {$ysh + 0.335}]
port_label vss   metal1 20.0 0.0 21.0 0.6

select top cell
gds write gomin_byp.gds
quit -noprompt
