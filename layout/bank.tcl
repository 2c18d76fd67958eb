# ----------------------------------------------------------------------------
# bank.tcl             Layout of the floating Cp, mode switch and band bank
# ----------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       layout/bank.tcl   (run from build/bank; writes bank.mag and bank.gds there)
#
# Floor plan. The axis of symmetry is y = 0: d1 and g1 lie above it, d2 and
# g2 are their mirror images below. Each unit is a column, placed left to
# right as mode, d0..d3, g0..g3:
#
#        nb/nmode lines (metal1)      d1 or g1 bus (metal4, pin on metal5)
#        Ra  |  MIM array (top plate on metal4, bottom plate on metal3)
#        Ra  |  metal2 plate of the 'a' strips, via2 to the array
#   Rs --gate--[ switch, fingers across the axis ]---- vss spine (metal2)
#        Rb  |  metal2 plate of the 'b' strips, via2 to the array
#        Rb  |  MIM array
#        nb/band/mode lines (metal1)  d2 or g2 bus (metal4, pin on metal5)
#
# The switch sits on the axis, so that each of its source/drain strips is cut
# in half by it: even strips join the upper array, odd strips the lower one.
# Ra and Rb hold the two switch nodes at the inverted band bit; Rs feeds the
# switch gate from the band bit. The inverters sit in a short row of kit cells
# on the axis at the right end, with a tap cell on each side of each cell.
# Pins: d1 d2 g1 g2 on metal5, band0..3 mode vdd vss on metal4.

set kit "$::env(PDK_ROOT)/sky130A"
addpath $kit/libs.ref/sky130_fd_sc_hd/mag

drc off
snap internal
cellname rename (UNNAMED) bank
load bank -force
edit

# ----------------------------------------------------------------------------
# Drawing primitives (micrometres, on the 5 nm grid)
# ----------------------------------------------------------------------------
proc g {v} { return [format "%.3fum" [expr {round($v / 0.005) * 0.005}]] }
proc at {x1 y1 x2 y2} { box [g $x1] [g $y1] [g $x2] [g $y2] }
proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }
proc via {kind x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; sky130::${kind}_draw }
proc bbox_um {name} {
    select cell $name
    set b [box values]
    select clear
    return [lmap v $b { expr {$v * 0.005} }]
}
# Generate a device in a free spot far from the cell (Magic refuses a copy on
# top of an identical one); returns its half width and half height
set spot 0
proc gen {gen name params} {
    global spot
    incr spot
    at [expr {$spot * 100.0}] 1000 [expr {$spot * 100.0}] 1000
    magic::gencell sky130::$gen $name {*}$params
    lassign [bbox_um $name] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
}
# Move a generated device so that its bounding box is centred on (x, y)
proc put {name x y} {
    lassign [bbox_um $name] x1 y1 x2 y2
    select cell $name
    move e [g [expr {$x - ($x1 + $x2) / 2.0}]]
    move n [g [expr {$y - ($y1 + $y2) / 2.0}]]
    select clear
}
proc pin {layer name x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

# ----------------------------------------------------------------------------
# Sizes (cells/bank.sp gives the electrical reason for each)
# ----------------------------------------------------------------------------
# Each unit: kind, bit, finger width (um), fingers, MIM side (um), array
# columns and rows. Each unit's switch is 2 x 2^bit fingers of one width, so
# the units differ only in how often the finger repeats; fingers of about
# 30 um keep the widest switch (16 fingers) near the width of its two-column
# array, and the arrays stay within the height of the resistors beside them.
set units {
    {mode  -1  31.25  8  4.50  1 1}
    {d     0   31.84  2  4.46  1 1}
    {d     1   31.84  4  4.46  1 2}
    {d     2   31.84  8  4.46  1 4}
    {d     3   31.84  16 4.46  2 4}
    {g     0   27.08  2  4.10  1 1}
    {g     1   27.08  4  4.10  1 2}
    {g     2   27.08  8  4.10  1 4}
    {g     3   27.08  16 4.10  2 4}
}
# mode: 250 um switch grounds cpm (about 15 ohm); 4.50 um Cp; Ra is the short
#       midpoint bias (rcpm_len)
# d:    63.68 um of switch per unit (Q near 30 at 4 GHz), 4.46 um MIM units
# g:    54.16 um of switch per unit, 4.10 um MIM units, so that the gate
#       gain holds across the bands
set pitch   0.79        ;# finger pitch of the generated switch (l 0.5)
set r_len   49          ;# res_high_po_0p35 body, about 50 kohm
set rcpm_len 4.0        ;# midpoint bias of the mode column, about 5 kohm
set r_y     27.6        ;# centre of Ra above the axis (Rb mirrored)
set line_w  0.3         ;# metal1 control lines
set line_p  0.7
set top0    56.0        ;# first control line above the axis
set bus_y   60.0        ;# inner edge of the metal4 tank buses
set bus_h   2.4
set gap     1.5         ;# between columns

# Control lines: index above the axis and below it
set top_line  {nb0 0 nb1 1 nb2 2 nb3 3 nmode 4}
set bot_line  {nb0 0 nb1 1 nb2 2 nb3 3 band0 4 band1 5 band2 6 band3 7 mode 8}
proc line_y {side name} {
    global top_line bot_line top0 line_p
    if {$side > 0} { return [expr {$top0 + [dict get $top_line $name] * $line_p}] }
    return [expr {-$top0 - [dict get $bot_line $name] * $line_p}]
}
# A metal2 riser from (x, y0) to control line NAME, with a via1 at the line
proc riser {x y0 side name} {
    set y1 [line_y $side $name]
    if {$side > 0} { rect m2 [expr {$x-0.13}] $y0 [expr {$x+0.13}] [expr {$y1+0.13}] } \
    else           { rect m2 [expr {$x-0.13}] [expr {$y1-0.13}] [expr {$x+0.13}] $y0 }
    via via1 [expr {$x-0.13}] [expr {$y1-0.13}] [expr {$x+0.13}] [expr {$y1+0.13}]
}

# ----------------------------------------------------------------------------
# Unit columns
# ----------------------------------------------------------------------------
set x0 0.0
set span [dict create d {} g {}]
set spine_x0 {}
foreach u $units {
    lassign $u kind bit wf nf cw nx ny
    if {$kind eq "mode"} { set tag m } else { set tag $kind$bit }
    set hw [expr {$wf / 2.0}]

    # Generated devices, first out of the way to learn their sizes
    lassign [gen sky130_fd_pr__nfet_g5v0d10v5 xM$tag \
                 [list w $wf l 0.5 nf $nf guard 1 topc 1 botc 1]] Ws Hs
    lassign [gen sky130_fd_pr__cap_mim_m3_1 xC${tag}a \
                 [list w $cw l $cw nx $nx ny $ny bconnect 0 tconnect 1]] Wc Hc
    gen sky130_fd_pr__cap_mim_m3_1 xC${tag}b \
        [list w $cw l $cw nx $nx ny $ny bconnect 0 tconnect 1]
    lassign [gen sky130_fd_pr__res_high_po_0p35 xRs$tag [list l $r_len]] Wr Hr
    set ra_len [expr {$kind eq "mode" ? $rcpm_len : $r_len}]
    lassign [gen sky130_fd_pr__res_high_po_0p35 xRa$tag [list l $ra_len]] Wa Ha
    if {$kind ne "mode"} { gen sky130_fd_pr__res_high_po_0p35 xRb$tag [list l $r_len] }
    set rpad [expr {$Hr - 1.8575}]          ;# centre of a resistor's end pad
    set rpad_a [expr {$Ha - 1.8575}]

    # Columns: Rs, gate line, switch and arrays, Ra/Rb
    set Wh  [expr {max($Ws, $Wc)}]
    set xRs [expr {$x0 + $Wr}]
    set xg  [expr {$x0 + 2 * $Wr + 0.6}]
    set xc  [expr {$xg + 1.0 + $Wh}]
    set xR  [expr {$xc + $Wh + 0.9 + $Wr}]
    set x1  [expr {$xR + $Wr}]
    if {$spine_x0 eq {}} { set spine_x0 $x0 }
    if {$kind ne "mode"} { dict lappend span $kind $x0 $x1 } else { dict lappend span d $x0 $x1 }

    # Switch on the axis; strip i at xs(i), fingers between strips
    put xM$tag $xc 0
    set xs0 [expr {$xc - $nf * $pitch / 2.0}]
    set xsn [expr {$xc + $nf * $pitch / 2.0}]

    # Gate: both rows of poly contacts joined by metal1, out to Rs
    set yt [expr {$hw + 0.16}]
    set yu [expr {$hw + 0.39}]
    rect m1 [expr {$xRs - 0.125}] $yt [expr {$xsn - 0.165}] $yu
    rect m1 $xg [expr {-$yu}] [expr {$xsn - 0.165}] [expr {-$yt}]
    rect m1 $xg [expr {-$yu}] [expr {$xg + 0.3}] $yu
    set yRs [expr {($yt + $yu) / 2.0 - $rpad}]
    put xRs$tag $xRs $yRs
    set yb [expr {$yRs - $rpad}]
    via via1 [expr {$xRs - 0.13}] [expr {$yb - 0.6}] [expr {$xRs + 0.13}] [expr {$yb + 0.6}]
    riser $xRs $yb -1 [expr {$kind eq "mode" ? "mode" : "band$bit"}]

    # Substrate ring of the switch tied to the vss spine on both sides
    foreach xt [list [expr {$xc - $Ws + 0.33}] [expr {$xc + $Ws - 0.33}]] {
        rect li [expr {$xt - 0.085}] -0.35 [expr {$xt + 0.085}] 0.35
        via mcon [expr {$xt - 0.085}] -0.085 [expr {$xt + 0.085}] 0.085
        via via1 [expr {$xt - 0.13}] -0.13 [expr {$xt + 0.13}] 0.13
    }
    if {$kind eq "mode"} {
        # Odd strips are the grounded source: via1 onto the spine
        for {set i 1} {$i < $nf} {incr i 2} {
            set x [expr {$xs0 + $i * $pitch}]
            via via1 [expr {$x - 0.13}] -0.5 [expr {$x + 0.13}] 0.5
        }
    }

    # Both halves: side +1 above the axis (a strips, d1/g1), -1 below (b)
    foreach side {1 -1} half {a b} {
        set first [expr {$side > 0 || $kind eq "mode" ? 0 : 1}]
        for {set i $first} {$i <= $nf} {incr i 2} {
            set x [expr {$xs0 + $i * $pitch}]
            set ya [expr {$side * ($hw - 1.6)}]
            set yz [expr {$side * ($hw - 0.3)}]
            via via1 [expr {$x - 0.13}] [expr {min($ya, $yz)}] [expr {$x + 0.13}] [expr {max($ya, $yz)}]
        }
        # metal2 plate over the strips, via2 row above the switch
        set p1 [expr {$side * ($hw - 1.65)}]
        set p2 [expr {$side * ($Hs + 0.55)}]
        rect m2 [expr {$xs0 - 0.18}] [expr {min($p1, $p2)}] [expr {$xsn + 0.18}] [expr {max($p1, $p2)}]
        set v1 [expr {$side * ($Hs + 0.05)}]
        set v2 [expr {$side * ($Hs + 0.45)}]
        via via2 [expr {$xs0 - 0.13}] [expr {min($v1, $v2)}] [expr {$xsn + 0.13}] [expr {max($v1, $v2)}]
        # MIM array beyond the switch, bottom plates joined on metal3
        set yc [expr {$side * ($Hs + 0.6 + $Hc)}]
        put xC${tag}$half $xc $yc
        set e1 [expr {$side * $Hs}]
        set e2 [expr {$side * ($Hs + 0.6 + 2 * $Hc)}]
        rect m3 [expr {min($xs0 - 0.18, $xc - $Wc)}] [expr {min($e1, $e2)}] \
                [expr {max($xsn + 0.18, $xc + $Wc)}] [expr {max($e1, $e2)}]
        # Top plates: a metal4 riser over each column of the array, on the
        # line of the generator's top-plate straps, out to the tank bus
        set f2 [expr {$side * ($bus_y + 0.1)}]
        for {set j 0} {$j < $nx} {incr j} {
            set xk [expr {$xc + ($j - ($nx - 1) / 2.0) * ($cw + 3.06) - 0.73}]
            rect m4 [expr {$xk - 0.26}] [expr {min($yc, $f2)}] [expr {$xk + 0.26}] [expr {max($yc, $f2)}]
        }
        # Ra above, Rb below: near end to the switch node, far end to nb
        if {$kind eq "mode" && $side < 0} { continue }
        set r [expr {$side > 0 ? "xRa$tag" : "xRb$tag"}]
        put $r $xR [expr {$side * $r_y}]
        set pad [expr {$side > 0 ? $rpad_a : $rpad}]
        set yn [expr {$side * ($r_y - $pad)}]
        set yf [expr {$side * ($r_y + $pad)}]
        via via1 [expr {$xR - 0.13}] [expr {$yn - 0.6}] [expr {$xR + 0.13}] [expr {$yn + 0.6}]
        via via1 [expr {$xR - 0.13}] [expr {$yf - 0.6}] [expr {$xR + 0.13}] [expr {$yf + 0.6}]
        rect m2 [expr {$xR - 0.18}] [expr {min($yn, $p2)}] [expr {$xR + 0.18}] [expr {max($yn, $p2)}]
        set h1 [expr {$side * ($Hs + 0.05)}]
        rect m2 $xsn [expr {min($h1, $p2)}] [expr {$xR + 0.18}] [expr {max($h1, $p2)}]
        riser $xR $yf $side [expr {$kind eq "mode" ? "nmode" : "nb$bit"}]
    }
    set x0 [expr {$x1 + $gap}]
}
set x_end $x0

# ----------------------------------------------------------------------------
# Inverters: tap, inv, tap, ... on the axis, rails at y = -1.36 and +1.36
# ----------------------------------------------------------------------------
set xl [expr {$x_end + 2.0}]
set row_y -1.36
set bits {mode 0 1 2 3}
for {set j 0} {$j <= 5} {incr j} {
    at [expr {$xl + $j * 1.84}] $row_y [expr {$xl + $j * 1.84}] $row_y
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0
    if {$j == 5} break
    set xi [expr {$xl + 0.46 + $j * 1.84}]
    at $xi $row_y $xi $row_y
    getcell sky130_fd_sc_hd__inv_1 child 0 0
    set b [lindex $bits $j]
    set in  [expr {$b eq "mode" ? "mode"  : "band$b"}]
    set out [expr {$b eq "mode" ? "nmode" : "nb$b"}]
    # A: mcon on the input, metal1 into the tap cell on the left, riser down
    at [expr {$xi + 0.40}] [expr {$row_y + 1.11}] [expr {$xi + 0.57}] [expr {$row_y + 1.28}]
    sky130::mcon_draw vert
    rect m1 [expr {$xi - 0.41}] [expr {$row_y + 1.05}] [expr {$xi + 0.60}] [expr {$row_y + 1.34}]
    via via1 [expr {$xi - 0.36}] [expr {$row_y + 1.065}] [expr {$xi - 0.10}] [expr {$row_y + 1.325}]
    riser [expr {$xi - 0.23}] [expr {$row_y + 1.195}] -1 $in
    # Y: mcon and via1 on the output, risers to the lines above and below
    via mcon [expr {$xi + 0.85}] [expr {$row_y + 1.45}] [expr {$xi + 1.02}] [expr {$row_y + 1.62}]
    via via1 [expr {$xi + 0.805}] [expr {$row_y + 1.40}] [expr {$xi + 1.065}] [expr {$row_y + 1.66}]
    riser [expr {$xi + 0.935}] [expr {$row_y + 1.53}] 1 $out
    if {$b ne "mode"} { riser [expr {$xi + 0.935}] [expr {$row_y + 1.53}] -1 $out }
}
set xr [expr {$xl + 5 * 1.84 + 0.46}]

# vss spine along the axis, down to the ground rail left of the row
rect m2 $spine_x0 -0.3 [expr {$xl - 0.9}] 0.3
rect m2 [expr {$xl - 1.2}] -1.5 [expr {$xl - 0.9}] 0.3
rect m1 [expr {$xl - 1.35}] -1.6 $xl -1.12
via via1 [expr {$xl - 1.18}] -1.49 [expr {$xl - 0.92}] -1.23

# ----------------------------------------------------------------------------
# Control lines and pins
# ----------------------------------------------------------------------------
proc stack {x y name} {
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    pin metal4 $name [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
set xline_end [expr {$xr + 0.5}]
foreach {name j} $top_line {
    set y [line_y 1 $name]
    rect m1 $spine_x0 [expr {$y - $line_w / 2}] $xline_end [expr {$y + $line_w / 2}]
}
set xp [expr {$xr + 2.0}]
foreach {name j} $bot_line {
    set y [line_y -1 $name]
    set xe $xline_end
    if {![string match nb* $name]} {
        set xe [expr {$xp + ($j - 4) * 1.2 + 0.3}]
        stack [expr {$xe - 0.3}] $y $name
    }
    rect m1 $spine_x0 [expr {$y - $line_w / 2}] $xe [expr {$y + $line_w / 2}]
}
# Supplies from the rails of the row
rect m1 $xr 1.12 [expr {$xp + 0.3}] 1.60
stack $xp 1.36 vdd
rect m1 $xr -1.60 [expr {$xp + 1.5}] -1.12
stack [expr {$xp + 1.2}] -1.36 vss

# Tank buses on metal4 and pins on metal5
foreach {kind top bot} {d d1 d2 g g1 g2} {
    set xa [lindex [dict get $span $kind] 0]
    set xb [lindex [dict get $span $kind] end]
    set xm [expr {($xa + $xb) / 2.0}]
    foreach side {1 -1} pin [list $top $bot] {
        set b1 [expr {$side * $bus_y}]
        set b2 [expr {$side * ($bus_y + $bus_h)}]
        rect m4 $xa [expr {min($b1, $b2)}] $xb [expr {max($b1, $b2)}]
        set v1 [expr {$side * ($bus_y + 0.4)}]
        set v2 [expr {$side * ($bus_y + $bus_h - 0.4)}]
        via via4 [expr {$xm - 1.5}] [expr {min($v1, $v2)}] [expr {$xm + 1.5}] [expr {max($v1, $v2)}]
        pin metal5 $pin [expr {$xm - 1.5}] [expr {min($v1, $v2)}] [expr {$xm + 1.5}] [expr {max($v1, $v2)}]
    }
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
select top cell
port renumber
save bank
gds write bank.gds
quit -noprompt
