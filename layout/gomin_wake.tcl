# ==============================================================================
# gomin_wake.tcl    Magic layout of the wake-up and power-down block
# ==============================================================================
# Run from an empty folder: magic -dnull -noconsole -rcfile <kit magicrc> THIS
# Every size is in um. Device cells come from the kit's generators.

load gomin_wake -silent
box values 0 0 0 0

source [file join [file dirname [info script]] shared draw.tcl]

# ------------------------------------------------------------------------------
# Local primitives
# ------------------------------------------------------------------------------

proc vline {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hline {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# One cut between metal level and level + 1, 0.3 um pads on both
proc cut {level x y} {
    set metal {0 metal1 metal2 metal3 metal4 metal5}
    set via   {0 via1 via2 via3 via4}
    foreach layer [list [lindex $metal $level] [lindex $metal [expr {$level + 1}]]] {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect [lindex $via $level] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stacked cuts from metal3 to metal5, with pads large enough for the
# minimum area of a metal4 island
proc riser_end {x y} {
    cut 3 $x $y
    cut 4 $x $y
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc riser {x y1 y2} {
    riser_end $x $y1
    riser_end $x $y2
    vline metal5 $x $y1 $y2 0.4
}

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# A generated transistor placed by the lower left of its diffusion, with the
# gate contact on side (top or bottom). class holds a letter for each strip,
# c for one that leaves on metal2, which gets vias. The offsets below are the
# generator's.
proc transistor {name type xd y w nf l side class} {
    global dev
    set pmos   [string match *pmos $type]
    set pitch  [expr {$l + 0.38}]
    set dev($name,pitch) $pitch
    set dev($name,x0)    [expr {$xd + 0.15}]
    set dev($name,xd2)   [expr {$xd + 0.3 + $pitch * $nf}]
    set dev($name,side)  $side
    set top [expr {$side eq "top"}]
    if {$pmos} {
        set dy   [expr {$top ? 0.31 : 0.37}]
        set gate [expr {$top ? $w + 0.66 : 0.02}]
    } else {
        set dy   [expr {$top ? 0.18 : 0.37}]
        set gate [expr {$top ? $w + 0.53 : 0.02}]
    }
    set dev($name,d1) [expr {$y + $dy}]
    set dev($name,d2) [expr {$y + $dy + $w}]
    set dev($name,gy) [expr {$y + $gate}]
    set viadrn 0
    set viasrc 0
    for {set k 0} {$k <= $nf} {incr k} {
        if {[lindex $class $k] eq "c"} {
            if {$k % 2} { set viasrc 100 } else { set viadrn 100 }
        }
    }
    place $name $type [expr {$xd - ($pmos ? 0.31 : 0.0)}] $y w $w nf $nf l $l \
        topc $top botc [expr {!$top}] guard 0 conn_gates 1 \
        viasrc $viasrc viadrn $viadrn viagate 0
}

# Snake resistor of an odd number of stripes at 1.2 um pitch, one head under
# stripe 0 and one over the last stripe. The kit's snake leaves 0.13 um of
# bare poly between the last stripe and its head, so the body is painted on
# to meet it. Magic then extracts nx l + 0.7 (nx - 1) + 0.73 um.
#
# The kit draws a snake relative to the box, and draws it again into the
# shared cell when a second snake of the same size is generated. Every snake
# is therefore generated at one spot off the block and then moved, so that a
# second drawing lands on the first.
proc snake {name x y l nx} {
    global res_gap
    box values 0 -100 0 -100
    magic::gencell sg13g2::rppd $name w 0.5 l $l nx $nx snake 1 bar 0 guard 0 \
        vias 0 res_spacing $res_gap
    select cell $name
    move to $x $y
    select clear
    set xhead [expr {$x + 0.5 + ($nx - 1) * (0.5 + $res_gap)}]
    set ytop  [expr {$y + $l + 1.26}]
    rect pres [expr {$xhead - 0.5}] [expr {$ytop - 0.43}] $xhead [expr {$ytop - 0.3}]
}

proc snake_length {length nx} {
    return [expr {round(($length - 0.7 * ($nx - 1) - 0.73) / $nx * 100.0) / 100.0}]
}

proc sx {name k} {
    global dev
    return [expr {$dev($name,x0) + $dev($name,pitch) * $k}]
}

# Left edge for the next device, gap beyond the diffusion of name
proc next {name gap} {
    global dev
    return [expr {$dev($name,xd2) + $gap}]
}

# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------

# South: pull switches over their tie, their gate lines
set ysouth_tie {0.0 0.6}
set ypull      1.0
set south_line(en_n)  2.65
set south_line(sen_n) 3.2

# Pull resistors, stripes at 1.2 um pitch so that their EXTBlock keeps its
# spacing
set yfield 3.8
set res_gap 0.7
set res_pitch [expr {0.5 + $res_gap}]
set lpull [snake_length 584 31]
set xrpv  43.62
set xfield_end [expr {$xrpv + 0.5 + 30 * $res_pitch + 0.3}]

# Bias buses running west to the ports. gate is M1's gate, an RF node, so
# its bus keeps 1 um from its neighbours.
set ybus [expr {$yfield + $lpull + 1.26 + 0.8}]
foreach {net step} {vbn 0.8 iref 1.4 gate 1.4 vfilt 0.0} {
    set bus($net) $ybus
    set ybus [expr {$ybus + $step}]
}

# Fast-charge switches, their gate lines. The p fingers stay at 12 um,
# because the kit's PMOS model loses a fifth of its current per um at 16 um.
set wswitch 12
set yswitch [expr {$bus(vfilt) + 0.6}]
set yline [expr {$yswitch + $wswitch + 1.2}]
foreach net {fc_n fc en_n enb} {
    set line($net) $yline
    set yline [expr {$yline + 0.55}]
}

# Logic: tie, NMOS row, channel, PMOS row, well tie
set wlogic 8
set ylogic_tie [list [expr {$yline + 0.25}] [expr {$yline + 0.85}]]
set ynmos_top  [expr {[lindex $ylogic_tie 1] + $wlogic + 1.3}]
set ytrack0    [expr {$ynmos_top + 0.6}]
set pitch_track 0.55
set tracks {en en_n byp enb casc sen sen_n ts det det2 fcx fc_n fc bon_n bon rfout vdd vss}
set index 0
foreach net $tracks {
    set track($net) [expr {$ytrack0 + $pitch_track * $index}]
    incr index
}
set ystack [expr {$track([lindex $tracks end]) + 0.65}]
set ypmos  [expr {$ystack + 0.45}]
set yvdd_tap [list [expr {$ypmos + $wlogic + 1.22}] [expr {$ypmos + $wlogic + 1.82}]]

# ------------------------------------------------------------------------------
# Channel connections
# ------------------------------------------------------------------------------

# Every net of the channel runs on one metal3 track. NMOS pins rise to it on
# metal2, PMOS pins come down on metal4 from a stack below the PMOS row, so
# the two rows never meet on one layer.
proc note_span {net x} {
    global span
    if {![info exists span($net)]} { set span($net) [list $x $x] }
    lassign $span($net) lo hi
    set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

proc nchan {x y net} {
    global track
    vline metal2 $x $y [expr {$track($net) + 0.15}]
    cut 2 $x $track($net)
    note_span $net $x
}

proc pchan {x y net {width 0.2}} {
    global track ystack
    vline metal2 $x $y [expr {$ystack - 0.15}] $width
    cut 2 $x $ystack
    cut 3 $x $ystack
    rect metal3 [expr {$x - 0.15}] [expr {$ystack - 0.25}] [expr {$x + 0.15}] [expr {$ystack + 0.25}]
    vline metal4 $x $ystack $track($net)
    cut 3 $x $track($net)
    note_span $net $x
}

# Logic transistor: channel strips and gate to their tracks, rail strips to
# the rail, the *_mid strips to a strap on the far side
proc logic {name type xd w nf l gate roles} {
    global dev strap ynmos_top ypmos ylogic_tie yvdd_tap
    set pmos [string match *pmos $type]
    set rail [expr {$pmos ? "vdd" : "vss"}]
    set class {}
    foreach net $roles {
        if {$net eq $rail} {
            lappend class r
        } elseif {[string match *_mid $net]} {
            lappend class f
        } else {
            lappend class c
        }
    }
    if {$pmos} {
        transistor $name $type $xd $ypmos $w $nf $l bottom $class
    } else {
        transistor $name $type $xd [expr {$ynmos_top - $w - 0.55}] $w $nf $l top $class
    }
    set gatex {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [sx $name $k]
        set net [lindex $roles $k]
        switch [lindex $class $k] {
            c {
                if {$pmos} {
                    pchan $x [expr {$dev($name,d1) + 0.3}] $net
                } else {
                    nchan $x [expr {$dev($name,d2) - 0.3}] $net
                }
            }
            r {
                if {$pmos} {
                    vline metal1 $x [expr {$dev($name,d2) - 0.2}] [expr {[lindex $yvdd_tap 0] + 0.1}] 0.26
                } else {
                    vline metal1 $x [expr {$dev($name,d1) + 0.2}] [expr {[lindex $ylogic_tie 1] - 0.1}] 0.26
                }
                if {$gatex eq ""} { set gatex $x }
            }
            f {
                lappend strap($net) $name $k
                if {$gatex eq ""} { set gatex $x }
            }
        }
    }
    cut 1 $gatex $dev($name,gy)
    if {$pmos} {
        pchan $gatex $dev($name,gy) $gate 0.3
    } else {
        nchan $gatex $dev($name,gy) $gate
    }
}

# ------------------------------------------------------------------------------
# Logic rows: enable, casc driver, stage enable, one-shot, drivers, bypass
# ------------------------------------------------------------------------------

# Each cell is one PMOS group over one NMOS group
set cells {
    {{Mi1p 6 1 0.13 en {en_n vdd}}}
    {{Mi1n 2 1 0.13 en {en_n vss}}}
    {{Mi2p 2 1 0.18 en_n {enb vdd}}}
    {{Mi2n 1 1 0.13 en_n {enb vss}}}
    {{Mcp 4 2 0.18 en_n {casc vdd casc}}}
    {{Mcn 2 1 0.13 en_n {casc vss}}}
    {{Msp1 4 1 0.18 byp {vdd sen_mid}} {Msp2 4 1 0.18 en_n {sen_mid sen}}}
    {{Msn1 1 1 0.18 en_n {sen vss}} {Msn2 1 1 0.18 byp {vss sen}}}
    {{Msip 6 1 0.13 sen {sen_n vdd}}}
    {{Msin 2 1 0.13 sen {sen_n vss}}}
    {}
    {{Mrst 8 3 0.13 sen_n {ts vss ts vss}}}
    {{Md1p 1 1 0.13 ts {det vdd}}}
    {{Md1n 0.5 1 0.13 ts {det vss}}}
    {{Md2p 1 1 0.18 det {det2 vdd}}}
    {{Md2n 0.5 1 0.13 det {det2 vss}}}
    {{Mo1p 2 1 0.13 sen_n {vdd nor_mid}} {Mo2p 2 1 0.13 det2 {nor_mid fcx}}}
    {{Mo1n 0.5 1 0.13 sen_n {fcx vss}} {Mo2n 0.5 1 0.13 det2 {vss fcx}}}
    {{Mdnp 8 2 0.18 fcx {fc_n vdd fc_n}}}
    {{Mdnn 8 1 0.13 fcx {fc_n vss}}}
    {{Mdfp 8 1 0.18 fc_n {fc vdd}}}
    {{Mdfn 8 2 0.13 fc_n {fc vss fc}}}
    {{Mbp1 1 1 0.18 enb {bon_n vdd}} {Mbp2 1 1 0.18 byp {vdd bon_n}}}
    {{Mbn1 4 1 0.13 enb {bon_n nand_mid}} {Mbn2 4 1 0.13 byp {nand_mid vss}}}
    {{Mbip 4 1 0.13 bon_n {bon vdd}}}
    {{Mbin 1 1 0.18 bon_n {bon vss}}}
}

set gap_device 0.36
set gap_cell   0.9
set xcell 0.8
foreach {pgroup ngroup} $cells {
    set xp $xcell
    set xn $xcell
    foreach device $pgroup {
        lassign $device name w nf l gate roles
        logic $name sg13_lv_pmos $xp $w $nf $l $gate $roles
        set xp [expr {$dev($name,xd2) + $gap_device}]
    }
    foreach device $ngroup {
        lassign $device name w nf l gate roles
        logic $name sg13_lv_nmos $xn $w $nf $l $gate $roles
        set xn [expr {$dev($name,xd2) + $gap_device}]
    }
    set xcell [expr {max($xp, $xn) - $gap_device + $gap_cell}]
}
set xlogic_end $xcell

# Series nodes: strap the two strips on the far side of the row
foreach net [array names strap] {
    lassign $strap($net) name1 k1 name2 k2
    set x1 [sx $name1 $k1]
    set x2 [sx $name2 $k2]
    if {$dev($name1,side) eq "bottom"} {
        set y [expr {$dev($name1,d2) + 0.4}]
        vline metal1 $x1 [expr {$dev($name1,d2) - 0.2}] [expr {$y + 0.13}] 0.26
        vline metal1 $x2 [expr {$dev($name2,d2) - 0.2}] [expr {$y + 0.13}] 0.26
    } else {
        set y [expr {$dev($name1,d1) - 0.4}]
        vline metal1 $x1 [expr {$dev($name1,d1) + 0.2}] [expr {$y - 0.13}] 0.26
        vline metal1 $x2 [expr {$dev($name2,d1) + 0.2}] [expr {$y - 0.13}] 0.26
    }
    hline metal1 [expr {$x1 - 0.13}] [expr {$x2 + 0.13}] $y 0.26
}

# ------------------------------------------------------------------------------
# rfout hold: the one device that sits in its own guard ring
# ------------------------------------------------------------------------------

set xhold [expr {$xlogic_end + 1.0}]

# The ring is drawn tall, so that the pSD over the gate keeps its enclosure
place Mpu sg13_lv_pmos $xhold $ypmos w 0.5 nf 1 l 0.13 topc 0 botc 1 guard 1 \
    set_y_to_guard 1.2 conn_gates 1 viasrc 0 viadrn 0 viagate 0

# Gate contact out through the bottom of the ring, strips out through its
# top, where the source also meets the ring
set xg      [expr {$xhold + 1.225}]
set xdrain  [expr {$xhold + 0.97}]
set xsource [expr {$xhold + 1.48}]
set yout    [expr {$ypmos + 4.77}]
rect metal1 [expr {$xg - 0.15}] [expr {$ypmos + 1.05}] [expr {$xg + 0.15}] [expr {$ypmos + 1.89}]
cut 1 $xg [expr {$ypmos + 1.2}]
pchan $xg [expr {$ypmos + 1.2}] enb
foreach x [list $xdrain $xsource] {
    cut 1 $x [expr {$ypmos + 2.28}]
    vline metal2 $x [expr {$ypmos + 2.28}] $yout
    cut 2 $x $yout
}
cut 1 $xsource [expr {$ypmos + 3.91}]
foreach {x xside net} [list $xdrain [expr {$xhold - 0.5}] rfout $xsource [expr {$xhold + 2.95}] vdd] {
    hline metal3 $x $xside $yout
    cut 3 $xside $yout
    vline metal4 $xside $yout $track($net)
    cut 3 $xside $track($net)
    note_span $net $xside
}
set xlogic_east [expr {$xhold + 4.0}]
set xtime [expr {$xlogic_east + 1.0}]
set xcap  [expr {$xtime + 0.5 + 8 * $res_pitch + 3.0}]
set xeast [expr {max($xcap + 27.0, $xfield_end)}]

# Supply taps for the hold: vdd rail down on metal4, vss tie up on metal2
set xsupply [expr {$xhold + 3.6}]
note_span vdd [expr {$xhold + 2.95}]
note_span vss [expr {$xhold + 2.95}]
cut 1 $xsupply [expr {[lindex $yvdd_tap 0] + 0.3}]
pchan $xsupply [expr {[lindex $yvdd_tap 0] + 0.3}] vdd
cut 1 $xsupply [expr {[lindex $ylogic_tie 0] + 0.3}]
nchan $xsupply [expr {[lindex $ylogic_tie 0] + 0.3}] vss

# ------------------------------------------------------------------------------
# Logic rails, wells and ties
# ------------------------------------------------------------------------------

tie 0.0 [lindex $ylogic_tie 0] $xeast [lindex $ylogic_tie 1]
well_tap 0.6 [lindex $yvdd_tap 0] [expr {$xlogic_end - 0.5}] [lindex $yvdd_tap 1]
rect nwell 0.3 [expr {$ypmos + 0.06}] $xlogic_end [expr {[lindex $yvdd_tap 1] + 0.3}]
rect metal1 [expr {$xlogic_end - 0.5}] [lindex $yvdd_tap 0] [expr {$xsupply + 0.3}] [lindex $yvdd_tap 1]

# ------------------------------------------------------------------------------
# Fast-charge switches and the vbn switch, over the bias buses
# ------------------------------------------------------------------------------

# Switch transistor: strips down to their buses, the gate up to its line at
# the given fingers. In the wide p devices the odd strips stay on metal1 and
# meet on a bar under the row, because metal2 on both nets of alternate strips
# put about 20 fF more on M1's gate, which moved the input match.
proc passgate {name type xd w nf l gate roles fingers} {
    global dev bus line yswitch
    set pmos [string match *pmos $type]
    set y [expr {$pmos ? $yswitch : $yswitch + 0.13}]
    set collect [expr {$pmos && $nf > 2}]
    set class {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend class [expr {$collect && $k % 2 ? "r" : "c"}]
    }
    transistor $name $type $xd $y $w $nf $l top $class
    set ybar [expr {$dev($name,d1) - 0.45}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $roles $k]
        set x [sx $name $k]
        if {[lindex $class $k] eq "c"} {
            vline metal2 $x [expr {$dev($name,d1) + 0.3}] [expr {$bus($net) - 0.15}]
            cut 2 $x $bus($net)
            note_span bus_$net $x
        } else {
            vline metal1 $x [expr {$dev($name,d1) + 0.2}] $ybar 0.26
            if {$k % 8 == 1} {
                cut 1 $x $ybar
                vline metal2 $x $ybar [expr {$bus($net) - 0.15}] 0.3
                cut 2 $x $bus($net)
                note_span bus_$net $x
            }
        }
    }
    if {$collect} {
        hline metal1 [sx $name 1] [sx $name [expr {$nf % 2 ? $nf : $nf - 1}]] $ybar 0.26
    }
    foreach finger $fingers {
        set x [expr {[sx $name $finger] + $dev($name,pitch) / 2.0}]
        cut 1 $x $dev($name,gy)
        vline metal2 $x $dev($name,gy) [expr {$line($gate) + 0.15}]
        cut 2 $x $line($gate)
        note_span line_$gate $x
    }
}

proc alternate {nf even odd} {
    set roles {}
    for {set k 0} {$k <= $nf} {incr k} { lappend roles [expr {$k % 2 ? $odd : $even}] }
    return $roles
}

# Iref well tie: a strip of the well's height, down to the iref bus
proc iref_tap {x} {
    global yswitch bus wswitch
    well_tap $x [expr {$yswitch + 0.31}] [expr {$x + 0.5}] [expr {$yswitch + $wswitch + 0.31}]
    cut 1 [expr {$x + 0.25}] [expr {$yswitch + 0.6}]
    vline metal2 [expr {$x + 0.25}] [expr {$yswitch + 0.6}] [expr {$bus(iref) - 0.15}]
    cut 2 [expr {$x + 0.25}] $bus(iref)
}

# The Rf pair on vfilt: n dummy and n half, then in the iref well the p dummy
# and the p switch. The Rb pair on gate mirrors it, p switch and p dummy, then
# the n half and n dummy. fc and fc_n run over all eight.
set mosp sg13_lv_pmos
set mosn sg13_lv_nmos
passgate Mxfn $mosn 0.6 2 1 0.13 fc_n {vfilt vfilt} {0}
passgate Msfn $mosn [next Mxfn 0.36] 2 1 0.13 fc {iref vfilt} {0}
iref_tap 3.3
passgate Mxfp $mosp 4.1 11.875 8 0.13 fc [lrepeat 9 vfilt] {2 5}
passgate Msfp $mosp [next Mxfp 0.36] 12 8 0.13 fc_n [alternate 8 vfilt iref] {2 5}
set xtap [next Msfp 0.3]
iref_tap $xtap
passgate Msbp $mosp [expr {$xtap + 0.8}] 12 8 0.13 fc_n [alternate 8 vfilt gate] {2 5}
passgate Mxgp $mosp [next Msbp 0.36] 11.25 4 0.13 fc [lrepeat 5 gate] {1}
set xtap [next Mxgp 0.3]
iref_tap $xtap
set xwell_end [expr {$xtap + 0.8}]
rect nwell 3.0 $yswitch $xwell_end [expr {$yswitch + $wswitch + 0.62}]
passgate Msbn $mosn [expr {$xwell_end + 0.4}] 2 1 0.13 fc {vfilt gate} {0}
passgate Mxgn $mosn [next Msbn 0.36] 1 1 0.13 fc_n {gate gate} {0}

# vbn switch in a second iref well
set xtap [next Mxgn 0.7]
iref_tap $xtap
passgate Mvp $mosp [expr {$xtap + 0.8}] 8 1 0.13 en_n {vbn iref} {0}
set xwell_end [next Mvp 0.3]
rect nwell [expr {$xtap - 0.3}] $yswitch $xwell_end [expr {$yswitch + $wswitch + 0.62}]
passgate Mvn $mosn [expr {$xwell_end + 0.4}] 4 1 0.13 enb {iref vbn} {0}
foreach net {vfilt gate iref} {
    note_span bus_$net 0.0
}

# ------------------------------------------------------------------------------
# Power-down pulls: resistors over their switches
# ------------------------------------------------------------------------------

# Pull resistor, its bus net from the top of the last stripe, its switch
# under the bottom of the first
proc pull {name switch x stripes length bias gate} {
    global yfield ypull ysouth_tie bus south_line dev res_pitch
    if {$stripes == 1} {
        place $name rppd $x $yfield w 0.5 l $length bar 0 guard 0 vias 0
        set ytop [expr {$yfield + $length + 0.71}]
    } else {
        snake $name $x $yfield $length $stripes
        set ytop [expr {$yfield + $length + 1.11}]
    }
    set ybottom [expr {$yfield + 0.15}]
    set xswitch [expr {$x + 0.25}]
    set xbus    [expr {$x + 0.25 + $res_pitch * ($stripes - 1)}]
    cut 1 $xbus $ytop
    vline metal2 $xbus $ytop [expr {$bus($bias) - 0.15}]
    cut 2 $xbus $bus($bias)
    note_span bus_$bias $xbus

    transistor $switch sg13_lv_nmos [expr {$xswitch - 0.15}] $ypull 0.5 1 0.13 top {c r}
    set xdrain [sx $switch 0]
    set xsource [sx $switch 1]
    vline metal2 $xdrain [expr {$dev($switch,d2) - 0.3}] $ybottom
    cut 1 $xdrain $ybottom
    vline metal1 $xsource [expr {$dev($switch,d1) + 0.2}] [expr {[lindex $ysouth_tie 1] - 0.1}] 0.26
    cut 1 $xsource $dev($switch,gy)
    vline metal2 $xsource $dev($switch,gy) [expr {$south_line($gate) + 0.15}]
    cut 2 $xsource $south_line($gate)
    note_span south_$gate $xsource
}

# The bus ends land where no switch strip of another net comes down, the
# vfilt one on a strip of Mxfp. Rpi keeps 0.9 um from Rpf, because the
# SalBlock around the shorter Rpf's head leaves a notch at 0.7 um.
pull Rpg Mpg 0.8   1  3.9                   gate  sen_n
pull Rpf Mpf 2.62  3  [snake_length 46.4 3] vfilt en_n
pull Rpi Mpi 6.42  31 $lpull                iref  en_n
pull Rpv Mpv $xrpv 31 $lpull                vbn   en_n

tie 0.0 [lindex $ysouth_tie 0] $xfield_end [lindex $ysouth_tie 1]

# Bias buses, vbn to its port on the east edge, the others to the west
note_span bus_vbn $xeast
foreach net {vbn iref gate vfilt} {
    lassign $span(bus_$net) lo hi
    hline metal3 [expr {max($lo - 0.2, 0.0)}] [expr {min($hi + 0.2, $xeast)}] $bus($net) 0.4
    unset span(bus_$net)
}

# The south tie joins the logic tie along the west edge
cut 1 0.25 0.3
vline metal2 0.25 0.3 [expr {[lindex $ylogic_tie 0] + 0.3}]
cut 1 0.25 [expr {[lindex $ylogic_tie 0] + 0.3}]

# ------------------------------------------------------------------------------
# One-shot timing: Rtime beside Ctime, east of the logic
# ------------------------------------------------------------------------------

set ytime [expr {[lindex $ylogic_tie 1] + 0.6}]
set ltime [snake_length 240 9]
snake Rtime $xtime $ytime $ltime 9
set ybottom [expr {$ytime + 0.15}]
set ytop    [expr {$ytime + $ltime + 1.11}]

# ts at the bottom of stripe 0, sen at the top of stripe 8
set xts [expr {$xtime + 0.25}]
cut 1 $xts $ybottom
nchan $xts $ybottom ts
set xsen [expr {$xtime + 0.25 + $res_pitch * 8}]
cut 1 $xsen $ytop
vline metal2 $xsen $ytop [expr {$track(sen) - 0.15}]
cut 2 $xsen $track(sen)
note_span sen $xsen

# Ctime: ts on the top plate through a stack west of it, vss on the bottom
# plate through a stack to the logic tie below it
place Ctime cap_cmim $xcap [lindex $ylogic_tie 0] w 25.8 l 25.8
set xstack [expr {$xcap - 1.5}]
vias 3 6 $xstack $track(ts)
rect metal6 [expr {$xstack - 0.9}] [expr {$track(ts) - 0.9}] [expr {$xcap + 3.0}] [expr {$track(ts) + 0.9}]
note_span ts $xstack
vias 1 5 [expr {$xcap + 13.5}] [expr {[lindex $ylogic_tie 0] + 0.3}] 0.3

# ------------------------------------------------------------------------------
# Risers between the channel and the switch and pull lines
# ------------------------------------------------------------------------------

proc gap_after {name} {
    global dev gap_cell
    return [expr {$dev($name,xd2) + $gap_cell / 2.0}]
}

foreach {net after} {fc_n Mdnp fc Mdfp en_n Mi2p enb Mbip} {
    set x [gap_after $after]
    riser $x $line($net) $track($net)
    note_span $net $x
    note_span line_$net $x
}
foreach net {fc_n fc en_n enb} {
    lassign $span(line_$net) lo hi
    hline metal3 [expr {$lo - 0.15}] [expr {$hi + 0.15}] $line($net)
    unset span(line_$net)
}
foreach {net after} {en_n Mcp sen_n Msip} {
    set x [gap_after $after]
    riser $x $south_line($net) $track($net)
    note_span $net $x
    note_span south_$net $x
    lassign $span(south_$net) lo hi
    hline metal3 [expr {$lo - 0.15}] [expr {$hi + 0.15}] $south_line($net)
    unset span(south_$net)
}

# ------------------------------------------------------------------------------
# Channel tracks, ports to the edges
# ------------------------------------------------------------------------------

foreach net {en byp casc} { note_span $net 0.0 }
foreach net {rfout bon bon_n} { note_span $net $xeast }
foreach net [array names span] {
    lassign $span($net) lo hi
    hline metal3 [expr {$lo - 0.15}] [expr {$hi + 0.15}] $track($net)
}

# Inner nets that benches probe
foreach {net x y} [list fc 10.0 $line(fc) fc_n 10.0 $line(fc_n) ts [expr {$xstack + 2.0}] $track(ts)] {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c [expr {$net eq "ts" ? "metal6" : "metal3"}]
}

# ------------------------------------------------------------------------------
# Ports, in the order of the schematic
# ------------------------------------------------------------------------------

set ytie [lindex $ylogic_tie 0]
port_label en    metal3 0.0 [expr {$track(en) - 0.15}] 0.5 [expr {$track(en) + 0.15}]
port_label byp   metal3 0.0 [expr {$track(byp) - 0.15}] 0.5 [expr {$track(byp) + 0.15}]
port_label iref  metal3 0.0 [expr {$bus(iref) - 0.2}] 0.5 [expr {$bus(iref) + 0.2}]
port_label casc  metal3 0.0 [expr {$track(casc) - 0.15}] 0.5 [expr {$track(casc) + 0.15}]
port_label vfilt metal3 0.0 [expr {$bus(vfilt) - 0.2}] 0.5 [expr {$bus(vfilt) + 0.2}]
port_label gate  metal3 0.0 [expr {$bus(gate) - 0.2}] 0.5 [expr {$bus(gate) + 0.2}]
port_label vbn   metal3 [expr {$xeast - 0.5}] [expr {$bus(vbn) - 0.2}] $xeast [expr {$bus(vbn) + 0.2}]
port_label rfout metal3 [expr {$xeast - 0.5}] [expr {$track(rfout) - 0.15}] $xeast [expr {$track(rfout) + 0.15}]
port_label bon   metal3 [expr {$xeast - 0.5}] [expr {$track(bon) - 0.15}] $xeast [expr {$track(bon) + 0.15}]
port_label bon_n metal3 [expr {$xeast - 0.5}] [expr {$track(bon_n) - 0.15}] $xeast [expr {$track(bon_n) + 0.15}]
port_label vdd   metal1 1.0 [lindex $yvdd_tap 0] 2.0 [lindex $yvdd_tap 1]
port_label vss   metal1 1.0 $ytie 2.0 [lindex $ylogic_tie 1]

puts "xlogic_end $xlogic_end xhold $xhold xtime $xtime xcap $xcap xeast $xeast top [lindex $yvdd_tap 1]"

select top cell
gds write gomin_wake.gds
quit -noprompt
