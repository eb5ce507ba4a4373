proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pfet {l w} {
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p l $l
    dict set p w $w
    dict set p guard 0
    dict set p topc 0
    dict set p botc 0
    dict set p viagate 0
    return [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 {*}$p]
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc tap {diff cont x0 y0 x1 y1} {
    rect $diff $x0 $y0 $x1 $y1
    set cx0 [expr {$x0 + 0.12}]
    set cy0 [expr {$y0 + 0.12}]
    set cx1 [expr {$x1 - 0.12}]
    set cy1 [expr {$y1 - 0.12}]
    rect $cont $cx0 $cy0 $cx1 $cy1
    rect li [expr {$cx0 - 0.08}] [expr {$cy0 - 0.08}] [expr {$cx1 + 0.08}] [expr {$cy1 + 0.08}]
    rect mcon $cx0 $cy0 $cx1 $cy1
    rect m1 [expr {$cx0 - 0.06}] [expr {$cy0 - 0.06}] [expr {$cx1 + 0.06}] [expr {$cy1 + 0.06}]
}

# bit cell pitch, wells and device centres (um)
# the wells of one row sit 1.27 apart, the nwell spacing, and so do the rows
set width 6.6
set height 9.1
set couplewell {1.27 5.21}
set vddawell {6.48 9.1}
set xc 3.43
set yc 3.24
set xa 1.345
set xf [expr {$xa + 2.415}]
set yd 7.79
set xsl [expr {$xa - 0.27}]
set xbl [expr {$xf + 2.145}]
set xstrip [expr {$xc + 2.675}]
set ywordline 6.6
set xvdda 0.455
set xselect 2.4
set xvssa 4.0

set access [pfet 0.25 2]
set float [pfet 4 2]
set couple [pfet 3 5]

# devices, wells and taps, shared by the bit cell and the dummy
load otp_bit_base -silent
place $access $xa $yd
place $float $xf $yd
place $couple $xc $yc 90
rect nwell 0 [lindex $vddawell 0] $width [lindex $vddawell 1]
rect nwell 0 [lindex $couplewell 0] $width [lindex $couplewell 1]
tap nsubdiff nsubdiffcont 0.25 [expr {$yd - 0.8}] 0.66 [expr {$yd + 0.8}]
tap nsubdiff nsubdiffcont 0.25 1.6 0.66 4.6
tap psubdiff psubdiffcont 2.6 0.43 4.6 0.84
via1 $xvdda $yd
via1 $xvssa 0.635

# access gate contact
rect poly [expr {$xa - 0.125}] [expr {$yd - 1.2}] [expr {$xa + 0.125}] [expr {$yd - 1.0}]
rect poly [expr {$xa - 0.165}] [expr {$yd - 1.485}] [expr {$xa + 0.165}] [expr {$yd - 1.155}]
rect polycont [expr {$xa - 0.085}] [expr {$yd - 1.405}] [expr {$xa + 0.085}] [expr {$yd - 1.235}]
rect li [expr {$xa - 0.165}] [expr {$yd - 1.405}] [expr {$xa + 0.165}] [expr {$yd - 1.235}]
rect mcon [expr {$xa - 0.085}] [expr {$yd - 1.405}] [expr {$xa + 0.085}] [expr {$yd - 1.235}]

# floating gate from the float device round the coupling diffusion
rect poly 4.2 5.45 [expr {$xf + 2.0}] [expr {$yd - 1.0}]
rect poly 4.2 5.45 [expr {$xstrip + 0.4}] $ywordline
rect poly $xstrip [expr {$yc - 1.5}] [expr {$xstrip + 0.4}] $ywordline
rect poly [expr {$xc + 2.5}] [expr {$yc - 1.5}] [expr {$xstrip + 0.4}] [expr {$yc + 1.5}]

# wordline with the coupling source, drain and well
rect m1 0 [expr {$yc + 1.53}] $width $ywordline
rect m1 0.24 [expr {$yc - 1.76}] 0.67 [expr {$yc + 1.53}]
rect m1 0.24 [expr {$yc - 1.76}] [expr {$xc - 2.4}] [expr {$yc - 1.53}]

# bit cell: selectline and bitline joined to the column lines
load otp_bit -silent
place otp_bit_base 0 0
via1 $xsl $yd
rect m2 [expr {$xsl - 0.13}] [expr {$yd - 0.15}] $xselect [expr {$yd + 0.15}]
via1 $xbl $yd

# dummy: every terminal on vdda, so that LVS drops its devices as shorted
load otp_bit_dummy -silent
place otp_bit_base 0 0
rect m1 0.24 [expr {$yd - 0.2}] [expr {$xbl + 0.115}] [expr {$yd + 0.2}]
via1 $xvdda 5.73
rect polycont 4.5 5.9 4.67 6.07
rect li 4.42 5.9 4.75 6.07
rect mcon 4.5 5.9 4.67 6.07

# column: a dummy row at each end
load otp_column -silent
place otp_bit_dummy 0 0
for {set row 0} {$row < 16} {incr row} {
    place otp_bit 0 [expr {($row + 1) * $height}]
}
place otp_bit_dummy 0 [expr {17 * $height}]
set top [expr {18 * $height}]
foreach x [list $xvdda $xselect $xvssa $xbl] {
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $top
}

# ports in the schematic's order, and the floating gates for the benches
set index 0
foreach {name x} [list bl $xbl sl $xselect] {
    box values [expr {$x - 0.15}]um [expr {$top - 0.4}]um [expr {$x + 0.15}]um ${top}um
    label $name c metal2
    port make [incr index]
}
for {set row 0} {$row < 16} {incr row} {
    set y [expr {($row + 1) * $height}]
    rect m1 2.0 [expr {$y + 5.6}] 2.4 [expr {$y + 6.0}]
    label wl$row c metal1
    port make [incr index]
}
foreach {name x} [list vdda $xvdda vssa $xvssa] {
    box values [expr {$x - 0.15}]um [expr {$top - 0.4}]um [expr {$x + 0.15}]um ${top}um
    label $name c metal2
    port make [incr index]
}
for {set row 0} {$row < 16} {incr row} {
    set y [expr {($row + 1) * $height}]
    rect poly 4.8 [expr {$y + 5.6}] 5.2 [expr {$y + 6.0}]
    label fg$row c poly
}

gds write $env(GDS_OUT)
quit -noprompt
