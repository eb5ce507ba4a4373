cellname create timing_unit
load timing_unit -silent
source [file join [file dirname [info script]] common.tcl]

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - 0.13}] [expr {max($x1, $x2)}] [expr {$y + 0.13}]
}

proc tap_strip {kind x1 x2 yc} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 [expr {$yc - 0.205}] $x2 [expr {$yc + 0.205}]
    rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$yc - 0.125}] [expr {$x2 - 0.04}] [expr {$yc + 0.125}]
    rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
}

# one device of the kit's generator, placed by its diffusion
# gate "top" or "bottom" is the side of the gate contact; yd is the bottom of the diffusion
proc mos {name kind w l cx yd gate} {
    set xl [expr {$cx - $l / 2.0 - 0.29}]
    if {$kind eq "p"} {
        set x0 [expr {$xl - 0.18}]
        set y0 [expr {$gate eq "top" ? $yd - 0.31 : $yd - 0.50}]
    } else {
        set x0 $xl
        set y0 [expr {$gate eq "top" ? $yd - 0.13 : $yd - 0.44}]
    }
    global dry
    if {!$dry} {
        box [grid $x0]um [grid $y0]um [grid $x0]um [grid $y0]um
        if {$gate eq "top"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
        magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name w $w l $l nf 1 guard 0 {*}$contacts
        select clear
    }
    set reach [expr {$l / 2.0 + 0.145}]
    if {$gate eq "top"} {
        set ypad [expr {$yd + $w + 0.275}]
    } else {
        set ypad [expr {$yd - ($kind eq "p" ? 0.32 : 0.275)}]
    }
    return [dict create left [expr {$cx - $reach}] right [expr {$cx + $reach}] \
        bottom $yd top [expr {$yd + $w}] xl $xl xr [expr {$cx + $l / 2.0 + 0.29}] \
        pad $ypad]
}

# rows
# the pfets sit with their gate contacts down and the nfets with theirs up, both towards the
# channel between them. source and drain contacts leave the other way, to a rail or to a jog that
# reaches a spine in the gap beside the device. every spine and gate strap that enters the channel
# lies on a 0.8 um grid, offset by 0.4 um between the two rows, so no two of them ever meet
set pitch 0.8
set supply(p) vdda
set supply(n) vssa
set phase(p) 0.0
set phase(n) 0.4

proc on_grid {x kind} {
    global pitch phase
    set k [expr {ceil(($x - $phase($kind)) / $pitch - 1e-9)}]
    return [expr {$phase($kind) + $k * $pitch}]
}

# nets whose two drains face each other across a gap and go nowhere else
set bridged {in2_a in2_b pre_a sae_a}

proc place_row {kind x0 yref entries} {
    global supply bridged pitch devices verticals jogs at strap
    set edge $x0
    set before ""
    set n [llength $entries]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $entries $i] name w l lnet rnet gnet
        # the gap before this device holds a spine for each non-supply net that faces it
        set spines {}
        if {$before ne "" && $before eq $lnet && [lsearch $bridged $lnet] >= 0} {
            set spines {}
        } elseif {$before ne "" && $before eq $lnet && $lnet ne $supply($kind)} {
            set spines [list [list $lnet both]]
        } else {
            if {$before ne "" && $before ne $supply($kind)} {lappend spines [list $before prev]}
            if {$lnet ne $supply($kind)} {lappend spines [list $lnet next]}
        }
        set x [expr {$edge + 0.24}]
        set placed {}
        foreach spine $spines {
            set sx [on_grid $x $kind]
            lappend placed [list {*}$spine $sx]
            set x [expr {$sx + $pitch}]
        }
        set minleft [expr {$edge + ($i == 0 ? 0.0 : 0.64)}]
        if {[llength $placed] > 0} {
            set minleft [expr {max($minleft, [lindex $placed end 2] + 0.24)}]
        }
        if {[info exists at($name)]} {set minleft [expr {max($minleft, $at($name))}]}
        set half [expr {$l / 2.0 + 0.29}]
        if {$l < 1.9} {
            set cx [on_grid [expr {$minleft + $half}] $kind]
            set gx $cx
        } else {
            set cx [grid [expr {$minleft + $half}]]
            if {[info exists strap($name)] && $strap($name) eq "right"} {
                set gx [expr {[on_grid [expr {$cx + $l / 2.0 - 0.5}] $kind] - $pitch}]
            } else {
                set gx [on_grid [expr {$cx - $l / 2.0 + 0.5}] $kind]
            }
        }
        if {$kind eq "p"} {
            set dev [mos $name p $w $l $cx $yref bottom]
        } else {
            set dev [mos $name n $w $l $cx [expr {$yref - $w}] top]
        }
        dict set dev lnet $lnet
        dict set dev rnet $rnet
        dict set dev kind $kind
        dict set dev name $name
        lappend devices $dev
        lappend verticals [list $gx $gnet gate $kind [dict get $dev pad]]
        # spines of the gap and the jogs that reach them
        set prev [expr {$i > 0 ? [lindex $devices end-1] : ""}]
        foreach spine $placed {
            lassign $spine net side sx
            if {$side eq "prev" || $side eq "both"} {lappend jogs [list $prev right $sx]}
            if {$side eq "next" || $side eq "both"} {lappend jogs [list $dev left $sx]}
            switch $side {
                prev {set y0 [jog_y $prev]}
                next {set y0 [jog_y $dev]}
                both {
                    set y0 [expr {$kind eq "p" ? max([jog_y $prev], [jog_y $dev]) : min([jog_y $prev], [jog_y $dev])}]
                }
            }
            lappend verticals [list $sx $net spine $kind $y0]
        }
        if {[llength $spines] == 0 && $before ne "" && $before eq $lnet && $lnet ne $supply($kind)} {
            lappend jogs [list $prev right [dict get $dev left]]
        }
        set edge [dict get $dev xr]
        set before $rnet
        # the last device's right drain gets its own spine
        if {$i == $n - 1 && $rnet ne $supply($kind)} {
            set sx [on_grid [expr {$edge + 0.24}] $kind]
            lappend jogs [list $dev right $sx]
            lappend verticals [list $sx $rnet spine $kind [jog_y $dev]]
            set edge [expr {$sx + 0.13}]
        }
    }
    return $edge
}

# level of the jog from a drain, just past the diffusion on the side away from the channel
proc jog_y {dev} {
    if {[dict get $dev kind] eq "p"} {
        return [expr {[dict get $dev top] + 0.13}]
    }
    return [expr {[dict get $dev bottom] - 0.13}]
}

# pfets: name w l left right gate
# the two stages face each other about the middle of the row, each pull-up over its own stage
set prow {
    {xbias_switch 0.42 0.25 vdda rtop done}
    {xin2_pa 0.84 0.25 vdda in2_a x1}
    {xin2_pb 0.84 0.25 in2_a in2_b reset}
    {xin2_pc 0.84 0.25 in2_b x2 done}
    {xrestore2_p 0.42 4 vdda f2 out2}
    {xup2 0.42 8 out2 vdda x2}
    {xup1 0.42 8 vdda out1 x1}
    {xrestore1_p 0.42 4 f1 vdda out1}
    {xlatch_qbp 0.42 0.5 vdda qb q}
    {xlatch_qp 0.42 0.5 vdda q qb}
    {xin1_p 0.42 0.25 vdda x1 qb}
    {xpre_pa 0.42 8 vdda pre_a x1}
    {xpre_pb 0.42 8 pre_a pre_i sae}
    {xsae_pa 0.42 8 vdda sae_a qb}
    {xsae_pb 0.42 8 sae_a sae_i pre}
    {xpreb_p 0.42 0.25 vdda preb pre_i}
    {xpre_p 0.84 0.25 vdda pre preb}
    {xclkb_p 0.42 0.25 vdda clkb pre_i}
    {xclk_p 0.42 0.25 vdda clk clkb}
    {xsaeb_p 0.42 0.25 vdda saeb sae_i}
    {xsae_p 0.84 0.25 vdda sae saeb}
}
array set strap {xrestore2_p right xup2 right}

# nfets. the timing capacitors and the stage sources sit side by side under the pull-ups
set nrow {
    {xbias_park 0.42 0.15 vssa vbn done}
    {xin2_nc 0.42 0.15 vssa x2 done}
    {xin2_nb 0.42 0.15 x2 vssa reset}
    {xin2_na 0.42 4 vssa x2 x1}
    {xsnap2 0.42 0.15 vssa source2 f2}
    {xswitch2 0.42 0.15 source2 out2 x2}
    {xrestore2_n 1 2 vssa f2 out2}
    {xcap2 0.42 1 vssa vssa out2}
    {xcap1 0.42 1 vssa vssa out1}
    {xsource2 1.4 2 vssa source2 vbn}
    {xsource1 1.4 2 vssa source1 vbn}
    {xrestore1_n 1 2 f1 vssa out1}
    {xswitch1 0.42 0.15 out1 source1 x1}
    {xsnap1 0.42 0.15 source1 vssa f1}
    {xin1_n 0.42 4 vssa x1 qb}
    {xlatch_qbn 0.42 0.15 vssa qb q}
    {xset_latch 0.84 0.15 qb vssa f2}
    {xlatch_qn 0.42 0.15 vssa q qb}
    {xreset_latch 0.84 0.15 q vssa reset}
    {xfeedback_latch 0.84 0.15 vssa q f1}
    {xpre_na 0.42 0.15 vssa pre_i x1}
    {xpre_nb 0.42 0.15 pre_i vssa sae}
    {xsae_na 0.42 0.15 vssa sae_i qb}
    {xsae_nb 0.42 0.15 sae_i vssa pre}
    {xpreb_n 0.42 0.15 vssa preb pre_i}
    {xpre_n 0.42 0.15 vssa pre preb}
    {xclkb_n 0.42 0.15 vssa clkb pre_i}
    {xclk_n 0.42 0.15 vssa clk clkb}
    {xsaeb_n 0.42 0.15 vssa saeb sae_i}
    {xsae_n 0.42 0.15 vssa sae saeb}
}

# heights: bias resistor at the bottom, then the substrate rail, the nfets, the channel, the pfets
set y_bank 0.3
set y_ntop 10.9
set x_rows 2.2
set x_vbn 0.6
set x_rtop 1.2

proc find {name} {
    global devices
    foreach dev $devices {if {[dict get $dev name] eq $name} {return $dev}}
}

# first passes place nothing. they centre each group of nfets under its pfets, then find the
# spans of the channel's nets
set dry 1
foreach group {
    {xsnap2 xsnap1 xrestore2_p xrestore1_p}
    {xlatch_qbn xfeedback_latch xlatch_qbp xin1_p}
    {xpre_na xsae_nb xpre_pa xsae_pb}
    {xpreb_n xsae_n xpreb_p xsae_p}
} {
    lassign $group n1 n2 p1 p2
    set devices {}
    set verticals {}
    set jogs {}
    place_row p $x_rows 100.0 $prow
    set centre [expr {([dict get [find $p1] xl] + [dict get [find $p2] xr]) / 2.0}]
    set devices {}
    place_row n $x_rows $y_ntop $nrow
    set shift [expr {$centre - ([dict get [find $n1] xl] + [dict get [find $n2] xr]) / 2.0}]
    if {$shift > 0} {set at($n1) [grid [expr {[dict get [find $n1] xl] + $shift}]]}
}
set devices {}
set verticals {}
set jogs {}
place_row n $x_rows $y_ntop $nrow
place_row p $x_rows 100.0 $prow
foreach v $verticals {
    lassign $v x net
    if {![info exists span($net)]} {set span($net) [list $x $x]}
    lassign $span($net) a b
    set span($net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

# tracks, packed from the left. vbn and rtop come up the left edge on metal2 with vbn outside,
# so vbn takes the track above rtop's
lset span(vbn) 0 $x_vbn
lset span(rtop) 0 $x_rtop
set track(rtop) 0
set track(vbn) 1
set ends [list [lindex $span(rtop) 1] [lindex $span(vbn) 1]]
set order {}
foreach net [array names span] {lappend order [list $net {*}$span($net)]}
foreach item [lsort -real -index 1 $order] {
    lassign $item net a b
    if {[info exists track($net)]} continue
    set t 0
    while {$t < [llength $ends] && [lindex $ends $t] + 0.9 > $a} {incr t}
    if {$t == [llength $ends]} {lappend ends $b} else {lset ends $t $b}
    set track($net) $t
}
set tracks [llength $ends]
set y_chan [expr {$y_ntop + 0.39 + 0.14 + 0.13 + 0.25}]
set y_pbot [expr {$y_chan + 0.5 * ($tracks - 1) + 0.13 + 0.25 + 0.435}]
proc track_y {net} {
    global track y_chan
    return [expr {$y_chan + 0.5 * $track($net)}]
}

# devices
set dry 0
set devices {}
set verticals {}
set jogs {}
set n_end [place_row n $x_rows $y_ntop $nrow]
set p_end [place_row p $x_rows $y_pbot $prow]
set x_end [expr {max($n_end, $p_end) + 0.6}]

# rails with their taps
set y_vssa [expr {$y_ntop - 2.06}]
set y_vdda [expr {$y_pbot + 1.54}]
tap_strip p 0.2 [expr {$x_end - 0.2}] $y_vssa
rect m1 0.2 [expr {$y_vssa - 0.24}] [expr {$x_end - 0.2}] [expr {$y_vssa + 0.24}]
rect nwell 0.0 [expr {$y_pbot - 0.53}] $x_end [expr {$y_vdda + 0.6}]
tap_strip n 0.2 [expr {$x_end - 0.2}] $y_vdda
rect m1 0.2 [expr {$y_vdda - 0.24}] [expr {$x_end - 0.2}] [expr {$y_vdda + 0.24}]

# source and drain contacts: to the rail, or by a jog to their spine
foreach dev $devices {
    set kind [dict get $dev kind]
    foreach side {left right} net [list [dict get $dev lnet] [dict get $dev rnet]] {
        set x [dict get $dev $side]
        if {$net eq $supply($kind)} {
            if {$kind eq "p"} {
                rect m1 [expr {$x - 0.115}] [dict get $dev top] [expr {$x + 0.115}] $y_vdda
            } else {
                rect m1 [expr {$x - 0.115}] $y_vssa [expr {$x + 0.115}] [dict get $dev bottom]
            }
        }
    }
}
foreach jog $jogs {
    lassign $jog dev side sx
    set x [dict get $dev $side]
    set y [jog_y $dev]
    rect m1 [expr {min($x, $sx) - 0.13}] [expr {$y - 0.13}] [expr {max($x, $sx) + 0.13}] [expr {$y + 0.13}]
    if {[dict get $dev kind] eq "p"} {
        rect m1 [expr {$x - 0.115}] [dict get $dev top] [expr {$x + 0.115}] $y
    } else {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [dict get $dev bottom]
    }
}

# gate straps and spines down or up to their tracks, and the tracks
foreach v $verticals {
    lassign $v x net role kind y0
    set y [track_y $net]
    if {$kind eq "p"} {vline m1 $x $y0 [expr {$y - 0.16}]} else {vline m1 $x $y0 [expr {$y + 0.16}]}
    via1 $x $y
}
foreach net [array names span] {
    lassign $span($net) a b
    hline m2 [track_y $net] [expr {$a - 0.16}] [expr {$b + 0.16}]
}

# bias resistor, its segments side by side, turned to lie along the rows
# the generator draws them upright at a 0.83 um pitch with their contact heads 2.1 um long
set segments 10
set x_bank 12.8
box ${x_bank}um ${y_bank}um ${x_bank}um ${y_bank}um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xres w 0.35 l 66 nx $segments guard 0
select cell xres
rotate 90
set bank [box values]
select clear
set x_left [expr {[lindex $bank 0] + 1.08}]
set x_right [expr {[lindex $bank 2] - 1.08}]
proc segment_y {k} {
    global bank
    return [expr {[lindex $bank 1] + 0.175 + 0.83 * $k}]
}
# series chain from vbn at the lowest segment's left head to rtop at the highest one
for {set k 0} {$k < $segments - 1} {incr k} {
    set x [expr {$k % 2 == 0 ? $x_right : $x_left}]
    rect m1 [expr {$x - 0.5}] [expr {[segment_y $k] - 0.125}] [expr {$x + 0.5}] [expr {[segment_y [expr {$k + 1}]] + 0.125}]
}

# bias diode and the gate capacitance of vbn, beside the resistor and under the substrate rail
set y_bias 1.0
set decap [mos xbias_decap n 4 6 5.09 $y_bias bottom]
set diode [mos xbias_diode n 2 2 10.07 $y_bias bottom]
foreach x [list [dict get $decap left] [dict get $decap right] [dict get $diode left]] {
    rect m1 [expr {$x - 0.115}] [expr {$y_bias + 0.1}] [expr {$x + 0.115}] $y_vssa
}
set x_diode [expr {[dict get $diode xr] + 0.4}]
set xd [dict get $diode right]
set yt [expr {[dict get $diode top] + 0.13}]
rect m1 [expr {$xd - 0.115}] [dict get $diode top] [expr {$xd + 0.115}] $yt
hline m1 $yt $xd $x_diode
set y_bus [expr {$y_bias - 0.275}]
vline m1 $x_diode $yt $y_bus
hline m1 $y_bus $x_vbn [expr {$x_left + 0.5}]
vline m1 [expr {$x_left}] $y_bus [segment_y 0]
via1 $x_vbn $y_bus
vline m2 $x_vbn $y_bus [track_y vbn]
set y_rtop [segment_y [expr {$segments - 1}]]
set x_head [expr {$segments % 2 == 0 ? $x_left : $x_right}]
via1 $x_head $y_rtop
hline m2 $y_rtop $x_rtop $x_head
vline m2 $x_rtop $y_rtop [track_y rtop]

# ports, in the order of the subcircuit
proc pin {name layer x y index} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
}
set i 1
foreach net {reset done pre sae clk} {
    pin $net m2 [expr {[lindex $span($net) 0] + 0.05}] [track_y $net] $i
    incr i
}
pin vbn m2 $x_vbn [expr {$y_bus + 1.0}] 6
pin vdda m1 1.0 $y_vdda 7
pin vssa m1 1.0 $y_vssa 8

# inner nets probed by the timing and model benches
foreach net {f1 f2 out1 out2} {
    box [grid [lindex $span($net) 0]]um [grid [track_y $net]]um [grid [lindex $span($net) 0]]um [grid [track_y $net]]um
    label $net c m2
}

puts "layout: $tracks channel tracks, cell [format %.2f $x_end] um wide"
gds write $env(GDS_OUT)
quit -noprompt
