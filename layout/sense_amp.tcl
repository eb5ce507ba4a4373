# the kit's sram macros hold a cell of this name on magic's search path, so the cell is
# created in memory before it is loaded, never read from there
cellname create sense_amp
load sense_amp -silent
source [file join [file dirname [info script]] common.tcl]

# device pads
# cx is the gate centre and db the bottom of the diffusion. the generator places the bounding
# box, which for a pfet is its n-well, 0.18 um round the diffusion and the gate contact
proc geometry {kind w l cx db gate} {
    set reach [expr {$kind eq "n" ? 0.275 : 0.32}]
    set half [expr {$l / 2.0 + 0.145}]
    set pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set yg [expr {$gate eq "top" ? $db + $w + $reach : $db - $reach}]
    return [dict create left [expr {$cx - $half}] right [expr {$cx + $half}] \
        bottom $db top [expr {$db + $w}] gate $yg \
        gate1 [expr {$cx - $pad}] gate2 [expr {$cx + $pad}] cx $cx]
}

proc device {name kind w l cx db gate} {
    if {$kind eq "n"} {
        set well 0.0
        set below [expr {$gate eq "top" ? 0.13 : 0.44}]
    } else {
        set well 0.18
        set below [expr {$gate eq "top" ? 0.31 : 0.50}]
    }
    set x1 [grid [expr {$cx - $l / 2.0 - 0.29 - $well}]]
    set y1 [grid [expr {$db - $below}]]
    box ${x1}um ${y1}um ${x1}um ${y1}um
    if {$gate eq "top"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name w $w l $l nf 1 guard 0 {*}$contacts
    select cell $name
    set placed [box values]
    if {abs([lindex $placed 0] - $x1) > 0.001 || abs([lindex $placed 1] - $y1) > 0.001} {
        puts "layout: $name placed at $placed, expected $x1 $y1"
    }
    select clear
    return [geometry $kind $w $l $cx $db $gate]
}

# vias
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stub {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

proc trunk {x y1 y2} {
    rect m3 [expr {$x - 0.19}] [expr {min($y1, $y2) - 0.165}] [expr {$x + 0.19}] [expr {max($y1, $y2) + 0.165}]
    via2 $x $y1
    via2 $x $y2
}

# taps
proc tap_rail {kind x1 x2 yc} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 [expr {$yc - 0.205}] $x2 [expr {$yc + 0.205}]
    rect $cont [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$yc - 0.125}] [expr {$x2 - 0.04}] [expr {$yc + 0.125}]
    rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
}

# channel routing
# a point is an x and the end of the pad it comes from, or no y where a trunk or port lands
proc connect {channel net x {y ""}} {
    global points
    lappend points($channel,$net) [list $x $y]
}

proc pack {channel {first {}}} {
    global points track
    set spans {}
    foreach key [array names points $channel,*] {
        set xs {}
        foreach point $points($key) {lappend xs [lindex $point 0]}
        lappend spans [list $key [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set spans [lsort -real -index 1 $spans]
    set ordered {}
    foreach net $first {
        set i [lsearch -index 0 $spans $channel,$net]
        lappend ordered [lindex $spans $i]
        set spans [lreplace $spans $i $i]
    }
    set taken {}
    foreach span [concat $ordered $spans] {
        lassign $span key x1 x2
        for {set index 0} {$index < [llength $taken]} {incr index} {
            set free 1
            foreach used [lindex $taken $index] {
                if {$x1 < [lindex $used 1] + 1.0 && [lindex $used 0] < $x2 + 1.0} {set free 0}
            }
            if {$free} break
        }
        if {$index == [llength $taken]} {lappend taken {}}
        lset taken $index [concat [lindex $taken $index] [list [list $x1 $x2]]]
        set track($key) $index
    }
    return [llength $taken]
}

proc track_y {channel net} {
    global track ys
    return [lindex $ys($channel) $track($channel,$net)]
}

proc route {channel} {
    global points
    foreach key [array names points $channel,*] {
        set net [lindex [split $key ,] 1]
        set y [track_y $channel $net]
        set xs {}
        foreach point $points($key) {
            lassign $point x ypad
            lappend xs $x
            if {$ypad ne ""} {
                stub $x $ypad $y
                via1 $x $y
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}

set width 56.2

# finger widths of the pfet mirror, diode and mirror
set w_pd 1.75
set w_pm 1.2

# mirror rows
# two fingers a device, ordered dummy, diode, mirror, mirror, diode, dummy, with the drains
# towards the row centre. the diode drains join the gate bar in place
set roles {dummy diode mirror mirror diode dummy}

proc mirror_x {l} {
    global width
    set span [expr {$l + 0.58}]
    set gap 0.34
    set start [expr {($width - 6 * $span - 5 * $gap) / 2.0}]
    set xs {}
    for {set i 0} {$i < 6} {incr i} {lappend xs [expr {$start + $span / 2.0 + $i * ($span + $gap)}]}
    return $xs
}

proc mirror_row {prefix kind w_diode w_mirror l edge gate channel mirror rail} {
    global roles
    set fingers {}
    set i 0
    foreach cx [mirror_x $l] {
        set w [expr {[lindex $roles $i] eq "mirror" ? $w_mirror : $w_diode}]
        set db [expr {$gate eq "top" ? $edge - $w : $edge}]
        lappend fingers [device ${prefix}$i $kind $w $l $cx $db $gate]
        incr i
    }
    # the diffusion edges on the gate side line up; out is the direction of the other pads' stubs
    set near $edge
    set out [expr {$gate eq "top" ? -1 : 1}]
    for {set i 0} {$i < 6} {incr i} {
        set finger [lindex $fingers $i]
        set role [lindex $roles $i]
        set yg [dict get $finger gate]
        if {$i < 3} {set drain right; set source left} else {set drain left; set source right}
        set xd [dict get $finger $drain]
        set xs [dict get $finger $source]
        switch $role {
            mirror {
                connect $channel $mirror $xd $near
                stub $xs $near $rail
            }
            diode {
                stub $xd [expr {$near + $out * 0.1}] [expr {$yg - $out * 0.115}]
                stub $xs $near $rail
            }
            dummy {
                stub $xd $near $rail
                stub $xs $near $rail
                stub $xs [expr {$near + $out * 0.1}] $yg
                set x1 [expr {min($xs, [dict get $finger cx]) - 0.13}]
                set x2 [expr {max($xs, [dict get $finger cx]) + 0.13}]
                rect m1 $x1 [expr {$yg - 0.115}] $x2 [expr {$yg + 0.115}]
            }
        }
    }
    set first [lindex $fingers 1]
    set last [lindex $fingers 4]
    set yg [dict get $first gate]
    rect m1 [dict get $first gate1] [expr {$yg - 0.115}] [dict get $last gate2] [expr {$yg + 0.115}]
    return $fingers
}

# logic row
# nfets left, pfets right in one well, the dec devices between them and the inverters that
# switch with the phases at the two ends
set logic {
    xno    n 0.42 0.15 dout  vssa  qb
    xnq    n 0.42 0.15 qb    vssa  q
    xparkq n 0.42 0.15 q     vssa  done
    xhold  n 1    1    vssa  vssa  q
    xtn    n 0.42 0.15 decb  q     sae
    xnsi   n 0.42 0.15 saeb  vssa  sae
    xni    n 0.42 0.15 preb  vssa  pre
    xndump n 0.42 0.15 vdda  dm    saeb
    xne    n 0.42 0.15 dm    dec   sae
    xnd1   n 0.42 1    vssa  decb  dec
    xpd1   p 0.42 0.15 decb  vdda  dec
    xpre   p 0.42 0.15 vdda  dec   preb
    xpe    p 0.42 0.15 dec   pe    saeb
    xtp    p 0.42 0.15 q     decb  saeb
    xpi    p 0.42 0.25 preb  vdda  pre
    xpsi   p 0.42 0.15 saeb  vdda  sae
    xpq    p 0.42 0.15 qb    vdda  q
    xpo    p 0.84 0.25 dout  vdda  qb
}

set x 2.0
set previous n
set logic_x {}
foreach {name kind w l left right gate} $logic {
    if {$kind ne $previous} {
        set x [expr {$x + 0.6}]
        set well_x1 [expr {$x - 0.4}]
        set previous $kind
    }
    set span [expr {$l + 0.58}]
    lappend logic_x [expr {$x + $span / 2.0}]
    set x [expr {$x + $span + 0.6}]
}
set tap_x [expr {$x + 0.2}]
set well_x2 [expr {$tap_x + 0.6}]

# long trunks
set x_dm 13.2
set x_pe 21.0
set x_pg 37.0
set x_vdda 29.5

# logic pads, relative to the row until it is placed
set index 0
foreach {name kind w l left right gate} $logic {
    set pads [geometry $kind $w $l [lindex $logic_x $index] 0 top]
    foreach net [list $left $right] side {left right} {
        if {$net ne "vssa"} {connect c3 $net [dict get $pads $side] [list + $w]}
    }
    if {$gate ne "dec"} {
        connect c4 $gate [dict get $pads cx] [list + [expr {[dict get $pads gate] - 0.115}]]
    }
    set logic_pads($name) $pads
    incr index
}
connect c3 vdda $tap_x [list + 0.42]
connect c3 dm $x_dm
connect c1 xnm $x_dm
connect c2 xnrm $x_pg
connect c3 pe $x_pe
connect c5 xpm $x_pe
connect c3 vdda $x_vdda
connect c3 dout $width
foreach net {done sae pre} {connect c4 $net 0}

# dec stays out of the gate channel, on an m1 bar over its two gates and a riser to the c3
# track nearest the row. vdda takes the next track
set dec_x1 [dict get $logic_pads(xnd1) gate1]
set dec_x2 [dict get $logic_pads(xpd1) gate2]
set dec_riser [expr {([dict get $logic_pads(xnd1) right] + [dict get $logic_pads(xpd1) left]) / 2.0}]
connect c3 dec $dec_riser [list + [expr {[dict get $logic_pads(xpd1) gate] + 0.07}]]

# trunks between the logic channels
set trunks [list $x_dm $x_pe $x_pg $x_vdda $dec_riser]
foreach net {q qb saeb preb} {
    set xs {}
    foreach point [concat $points(c3,$net) $points(c4,$net)] {lappend xs [lindex $point 0]}
    set xs [lsort -real $xs]
    set centre [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    for {set step 0} {$step < 200} {incr step} {
        set candidate [expr {$centre + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.2}]
        set free 1
        foreach other $trunks {
            if {abs($other - $candidate) < 0.8} {set free 0}
        }
        if {$free} break
    }
    lappend trunks $candidate
    set trunk_x($net) $candidate
    connect c3 $net $candidate
    connect c4 $net $candidate
}

set count(c3) [pack c3 {dec vdda}]
foreach channel {c1 c2 c4 c5} {set count($channel) [pack $channel]}

# heights, from the bottom
set y_rail0 0.3
set ys(c1) {1.2}
set db_a 1.8
set y_rail1 4.8
set ys(c2) {5.7}
set db_b 6.3
set y_rail2 9.3
set ys(c3) {}
set db_l [expr {10.2 + ($count(c3) - 1) * 0.6 + 0.7}]
for {set k 0} {$k < $count(c3)} {incr k} {lappend ys(c3) [expr {$db_l - 0.7 - $k * 0.6}]}
set ys(c4) {}
for {set k 0} {$k < $count(c4)} {incr k} {lappend ys(c4) [expr {$db_l + 2.0 + $k * 0.6}]}
set yg_p [expr {[lindex $ys(c4) end] + 0.7}]
set db_p [expr {$yg_p + 0.32}]
set ys(c5) [list [expr {$db_p + max($w_pd, $w_pm) + 0.6}]]
set y_rail3 [expr {[lindex $ys(c5) end] + 0.8}]
set height [expr {$y_rail3 + 0.4}]

foreach key [array names points] {
    set resolved {}
    foreach point $points($key) {
        lassign $point xp yp
        if {[llength $yp] == 2} {set yp [expr {$db_l + [lindex $yp 1]}]}
        lappend resolved [list $xp $yp]
    }
    set points($key) $resolved
}

# devices
set row_a [mirror_row xa n 2 2 8 [expr {$db_a + 2}] top c1 xnm $y_rail0]
set row_b [mirror_row xb n 2 2 8 [expr {$db_b + 2}] top c2 xnrm $y_rail1]
set row_p [mirror_row xp p $w_pd $w_pm 7 $db_p bottom c5 xpm $y_rail3]

set index 0
foreach {name kind w l left right gate} $logic {
    set dev [device $name $kind $w $l [lindex $logic_x $index] $db_l top]
    foreach net [list $left $right] side {left right} {
        if {$net eq "vssa"} {stub [dict get $dev $side] [dict get $dev top] $y_rail2}
    }
    incr index
}

# dec bar
set dec_y [expr {$db_l + [dict get $logic_pads(xpd1) gate]}]
rect m1 $dec_x1 [expr {$dec_y - 0.16}] $dec_x2 [expr {$dec_y + 0.07}]

# logic well and tap
rect nsd [expr {$tap_x - 0.205}] $db_l [expr {$tap_x + 0.205}] [expr {$db_l + 0.42}]
rect nsc [expr {$tap_x - 0.085}] [expr {$db_l + 0.125}] [expr {$tap_x + 0.085}] [expr {$db_l + 0.295}]
rect li [expr {$tap_x - 0.085}] [expr {$db_l + 0.045}] [expr {$tap_x + 0.085}] [expr {$db_l + 0.375}]
rect mcon [expr {$tap_x - 0.085}] [expr {$db_l + 0.125}] [expr {$tap_x + 0.085}] [expr {$db_l + 0.295}]
rect nwell $well_x1 [expr {$db_l - 0.4}] $well_x2 [expr {$db_l + 1.4}]

# channels and trunks
foreach channel {c1 c2 c3 c4 c5} {route $channel}
trunk $x_dm [track_y c1 xnm] [track_y c3 dm]
trunk $x_pe [track_y c5 xpm] [track_y c3 pe]
trunk $x_pg [track_y c2 xnrm] $yg_p
via1 $x_pg $yg_p
trunk $x_vdda [track_y c3 vdda] $y_rail3
via1 $x_vdda $y_rail3
foreach net [array names trunk_x] {trunk $trunk_x($net) [track_y c3 $net] [track_y c4 $net]}

# supply rails
tap_rail p 0.3 [expr {$width - 0.3}] $y_rail0
tap_rail p 0.3 [expr {$width - 0.3}] $y_rail1
tap_rail p 0.3 [expr {$width - 0.3}] $y_rail2
tap_rail n 0.3 [expr {$width - 0.3}] $y_rail3
foreach yc [list $y_rail0 $y_rail1 $y_rail2 $y_rail3] {
    rect m1 0 [expr {$yc - 0.3}] $width [expr {$yc + 0.3}]
}
rect m1 0 0 0.5 [expr {$y_rail2 + 0.3}]
rect m1 [expr {$width - 0.5}] 0 $width [expr {$y_rail2 + 0.3}]
rect nwell 0 [expr {$db_p - 0.7}] $width $height

# inputs to the left edge
foreach row [list $row_a $row_b] net {sin sref} {
    set finger [lindex $row 1]
    set yg [dict get $finger gate]
    set xv [expr {[dict get $finger cx] - 3.0}]
    via1 $xv $yg
    rect m2 0 [expr {$yg - 0.13}] $xv [expr {$yg + 0.13}]
    set bar_y($net) $yg
}

# ports
pin sin m2 0 [expr {$bar_y(sin) - 0.13}] 0.3 [expr {$bar_y(sin) + 0.13}] 1
pin sref m2 0 [expr {$bar_y(sref) - 0.13}] 0.3 [expr {$bar_y(sref) + 0.13}] 2
foreach net {pre sae done} index {3 4 5} {
    set y [track_y c4 $net]
    pin $net m2 0 [expr {$y - 0.13}] 0.3 [expr {$y + 0.13}] $index
}
set y [track_y c3 dout]
pin dout m2 [expr {$width - 0.3}] [expr {$y - 0.13}] $width [expr {$y + 0.13}] 6
pin vdda m1 0 [expr {$y_rail3 - 0.3}] 0.6 [expr {$y_rail3 + 0.3}] 7
pin vssa m1 0 [expr {$y_rail0 - 0.3}] 0.6 [expr {$y_rail0 + 0.3}] 8

puts "layout: sense_amp [format %.2f $width] x [format %.2f $height] um, channels c3 $count(c3) c4 $count(c4)"

gds write $env(GDS_OUT)
quit -noprompt
