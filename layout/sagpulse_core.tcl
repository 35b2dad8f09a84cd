# sagpulse_core layout, run by magic -dnull -noconsole with the kit's magicrc.
# Usage: magic ... layout/sagpulse_core.tcl OUTDIR

set out [lindex $argv end]
if {![file isdirectory $out]} {set out build/layout}
set out [file normalize $out]

drc off
cellname create sagpulse_core
load sagpulse_core
snap internal

# HELPERS
set SEG {}
proc q {v} {return [expr {round($v * 200.0) / 200.0}]}

proc r {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc cut {layer x y {h 0.2}} {
    r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack of cuts from metal a up to metal b at one point
# The kit's TopVia1 cuts sit 0.22 um inside the contact, so TopMetal1 is widened
# around them to reach the 0.42 um enclosure.
proc stack {x y a b {h 0.2}} {
    for {set k $a} {$k < $b} {incr k} {
        if {$k < 5} {
            cut via$k $x $y $h
        } elseif {$k == 5} {
            cut via5 $x $y 0.85
            cut metal6 $x $y 1.1
        } else {
            cut via6 $x $y 1.0
        }
    }
}

# Via stack over a rectangle, metal a up to metal b
proc plate {x1 y1 x2 y2 a b} {
    for {set k $a} {$k < $b} {incr k} {
        r via$k $x1 $y1 $x2 $y2
        if {$k == 5} {r metal6 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]}
    }
}

# MOS placed by its diffusion: lower left corner (xd, yd). The gate side faces the
# routing channel; even columns reach the far side on metal2 strips (terminal T),
# odd columns are joined by a metal3 bar over the diffusion (terminal O), and the
# gates by a metal1 and metal2 bar on the gate side (terminal G).
proc mos {name type w l nf xd yd side {tw 0.5}} {
    global D
    set p [expr {$l + 0.38}]
    set nw [expr {$type eq "p" ? 0.31 : 0.0}]
    if {$side eq "bot"} {
        set c {topc 0 botc 1}
        set yb [expr {$yd - 0.37}]
        set s -1
    } else {
        set c {topc 1 botc 0}
        set yb [expr {$yd - ($type eq "p" ? 0.31 : 0.18)}]
        set s 1
    }
    box values [q [expr {$xd - $nw}]]um [q $yb]um [q [expr {$xd - $nw}]]um [q $yb]um
    set dev [expr {$type eq "p" ? "sg13g2::sg13_lv_pmos" : "sg13g2::sg13_lv_nmos"}]
    magic::gencell $dev $name w $w l $l nf $nf viagate 0 conn_gates 1 {*}$c
    set x0 [expr {$xd + 0.15}]
    set xn [expr {$x0 + $nf * $p}]
    set lo [expr {$yd + 0.03}]
    set hi [expr {$yd + $w - 0.03}]
    if {$s > 0} {set ge [expr {$yd + $w}]; set fe $yd} else {set ge $yd; set fe [expr {$yd + $w}]}

    # gate bar
    set g1 [expr {$ge + $s * 0.14}]
    set g2 [expr {$ge + $s * 0.74}]
    set g3 [expr {$ge + $s * 0.25}]
    r metal1 [expr {$x0 - 0.9}] [expr {min($g1,$g2)}] [expr {$xn - 0.1}] [expr {max($g1,$g2)}]
    r via1 [expr {$x0 - 0.9}] [expr {min($g3,$g2)}] [expr {$xn - 0.1}] [expr {max($g3,$g2)}]

    # far-side bar and strips
    set t1 [expr {$fe - $s * 0.4}]
    set t2 [expr {$fe - $s * (0.4 + $tw)}]
    r metal2 [expr {$x0 - 0.1}] [expr {min($t1,$t2)}] [expr {$xn + 0.9}] [expr {max($t1,$t2)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $p}]
        if {$i % 2 == 0} {
            r metal2 [expr {$x - 0.1}] [expr {min($lo,$t1)}] [expr {$x + 0.1}] [expr {max($hi,$t1)}]
        } else {
            r via2 [expr {$x - 0.1}] [expr {$lo + 0.05}] [expr {$x + 0.1}] [expr {$hi - 0.05}]
            # narrow fingers: widen the metal2 stub to its minimum area
            if {$w < 0.8} {r metal2 [expr {$x - 0.17}] $lo [expr {$x + 0.17}] $hi}
        }
    }

    # bar over the diffusion
    r metal3 [expr {$x0 - 0.1}] $lo [expr {$xn + 0.1}] $hi
    set D($name) [list $x0 $xn $s [expr {($g3 + $g2) / 2.0}] [expr {($t1 + $t2) / 2.0}] \
        [expr {($lo + $hi) / 2.0}] $ge $fe $lo $hi]
}

proc dget {name key} {
    global D
    set k [lsearch {x0 xn s gy ty oy ge fe lo hi} $key]
    return [lindex $D($name) $k]
}

# Channel tracks on metal4; every drop records its x so that the track spans them.
# Drops run on metal3, or on metal5 (hi) for the row above the channel, so that the
# two rows never meet on one layer.
proc drop {name term y net {x ""} {hi 0}} {
    global D
    foreach {x0 xn s gy ty oy} $D($name) break
    switch $term {
        G {set xv [expr {$x0 - 0.6}]; set y0 $gy; cut via2 $xv $y0}
        T {set xv [expr {$xn + 0.6}]; set y0 $ty; cut via2 $xv $y0}
        F {set xv $x; set y0 $ty; cut via2 $xv $y0}
        O {if {$x eq ""} {set xv [expr {($x0 + $xn) / 2.0}]} else {set xv $x}; set y0 $oy}
    }
    wire $xv $y0 $y $net $hi
}

# Supply and source nets (WIDE) land on two cuts side by side, because a single cut
# of 9 to 20 ohm in the reference's source paths adds to RS.
set WIDE {}
proc via {layer x y net} {
    if {$net in $::WIDE} {
        r $layer [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
    } else {
        cut $layer $x $y
    }
}

proc wire {x y0 y net {hi 0}} {
    global SPAN SEG
    set a [expr {min($y0,$y)}]
    set b [expr {max($y0,$y)}]
    foreach seg $SEG {
        foreach {sx sa sb sn sh} $seg break
        if {$sn ne $net && $sh == $hi && abs($sx - $x) < 0.55 && $a < $sb + 0.5 && $sa < $b + 0.5} {
            puts "CLASH $net at $x $a $b with $sn at $sx $sa $sb"
        }
    }
    lappend SEG [list $x $a $b $net $hi]
    set layer [expr {$hi ? "metal5" : "metal3"}]
    r $layer [expr {$x - 0.15}] [expr {$a - 0.15}] [expr {$x + 0.15}] [expr {$b + 0.15}]
    if {$hi} {
        via via3 $x $y0 $net
        via via4 $x $y0 $net
        via via4 $x $y $net
    } else {
        via via3 $x $y $net
    }
    lappend SPAN($net,$y) $x
}

proc tracks {{h 0.25}} {
    global SPAN
    foreach k [array names SPAN] {
        set y [lindex [split $k ,] 1]
        set xs [lsort -real $SPAN($k)]
        r metal4 [expr {[lindex $xs 0] - 0.45}] [expr {$y - $h}] [expr {[lindex $xs end] + 0.45}] [expr {$y + $h}]
    }
    array unset SPAN
}

# Taps keep 0.1 um of diffusion around the contact strip
proc ptap {x1 y1 x2 y2} {
    r psd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    r psc $x1 $y1 $x2 $y2
}
proc ntap {x1 y1 x2 y2} {
    r nsd [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    r nsc $x1 $y1 $x2 $y2
}

# Resistor placed by its body centre; pads are metal2 at yc +- (l/2 + 0.24)
proc res {name w l xc yc} {
    global R
    box values [q [expr {$xc - $w / 2.0 - 0.56}]]um [q [expr {$yc - $l / 2.0 - 0.99}]]um \
        [q [expr {$xc - $w / 2.0 - 0.56}]]um [q [expr {$yc - $l / 2.0 - 0.99}]]um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    set R($name) [list $xc [expr {$yc + $l / 2.0 + 0.24}] [expr {$yc - $l / 2.0 - 0.24}]]
}

# MIM placed by its lower left metal5 corner; returns the top plate rectangle
# The generator stops at 30 um, so a larger MIM is four equal quarters with one top plate.
proc mim {name s x y} {
    if {$s <= 30} {
        box values [q $x]um [q $y]um [q $x]um [q $y]um
        magic::gencell sg13g2::cap_cmim $name w $s l $s
        return [list [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + $s + 0.4}] [expr {$y + $s + 0.4}]]
    }
    set h [expr {$s / 2.0}]
    set p [expr {$h + 1.2}]
    foreach {i j} {0 0 1 0 0 1 1 1} {
        box values [q [expr {$x + $i * $p}]]um [q [expr {$y + $j * $p}]]um [q [expr {$x + $i * $p}]]um [q [expr {$y + $j * $p}]]um
        magic::gencell sg13g2::cap_cmim ${name}_$i$j w $h l $h
    }
    r metal6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 2 * $p - 0.8}] [expr {$y + 2 * $p - 0.8}]
    return [list [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 2 * $p - 0.8}] [expr {$y + 2 * $p - 0.8}]]
}

proc pin {name layer x1 y1 x2 y2 dir} {
    r $layer $x1 $y1 $x2 $y2
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
    port use signal
    port class $dir
}

# Dummy with gate, drain and source joined on its bar over the diffusion
proc dummy {name} {
    foreach {x0 xn s gy ty oy} [set ::D($name)] break
    cut via2 [expr {$x0 - 0.6}] $gy
    r metal3 [expr {$x0 - 0.75}] [expr {min($gy,$oy) - 0.15}] [expr {$x0 - 0.45}] [expr {max($gy,$oy) + 0.15}]
    r metal3 [expr {$x0 - 0.75}] [expr {$oy - 0.15}] $x0 [expr {$oy + 0.15}]
    cut via2 [expr {$xn + 0.6}] $ty
    r metal3 [expr {$xn + 0.45}] [expr {min($ty,$oy) - 0.15}] [expr {$xn + 0.75}] [expr {max($ty,$oy) + 0.15}]
    r metal3 $xn [expr {$oy - 0.15}] [expr {$xn + 0.75}] [expr {$oy + 0.15}]
}

proc width {nf l} {return [expr {$nf * ($l + 0.38) + 0.3}]}

# ==== LNA ====
mos xm1 n 2 0.13 100 44 12 bot 1.0
mos xm2 n 2 0.13 50 56.75 15.8 top 1.0

# g1 is a bar under M1 on metal2 to metal4, kept 1.2 um from the src plate and off
# metal5 under the src pin, to hold down its capacitance to src. The bar is only as tall as
# the gate contacts need, which takes back about as much capacitance as Ckick adds to g1.
r metal2 43.25 9.6 95.05 11.75
plate 43.25 9.7 95.05 10.8 2 4
plate 43.25 8.1 45.5 10.8 4 5
r metal5 39 8 45.5 10.8
# Rb grew upwards to 10 k, so its g1 pad stays on the bar
res xrb 0.5 19 41.5 25.25
set rb $R(xrb)
stack [lindex $rb 0] [lindex $rb 2] 2 5
r metal5 41.1 8 41.9 [expr {[lindex $rb 2] + 0.3}]

# KICK COMPENSATION
# Ckick sits above the g1 bar with its top plate on g1, and its bottom plate feeds the two halves
# of Rkick, which stand between Ckick and the cg drop of M2. core_en_b comes from the channel on
# metal5 at y 47, below the bias rows.
set ckick [mim xckick 4.85 43.6 17.0]
r metal6 40.6 8.0 42.24 22.25
r metal6 40.6 18.4 [expr {[lindex $ckick 0] + 0.5}] 22.25
res xrkick1 0.5 19.25 51.0 29.0
res xrkick2 0.5 19.25 54.0 29.0
set rk1 $R(xrkick1)
set rk2 $R(xrkick2)
stack 51.0 [lindex $rk1 2] 2 5
r metal5 48.5 [expr {[lindex $rk1 2] - 0.35}] 51.35 [expr {[lindex $rk1 2] + 0.35}]
r metal2 50.85 [expr {[lindex $rk1 1] - 0.15}] 54.15 [expr {[lindex $rk1 1] + 0.15}]
r metal2 53.85 [expr {[lindex $rk2 2] - 0.15}] 55.65 [expr {[lindex $rk2 2] + 0.15}]
cut via2 55.5 [lindex $rk2 2]
r metal3 55.35 [expr {[lindex $rk2 2] - 0.15}] 55.65 47.15
lappend SEG [list 55.5 [lindex $rk2 2] 47 core_en_b 0]
cut via3 55.5 47
cut via4 55.5 47
r metal5 55.3 46.7 159.1 47.3

# src: bar over M1 up to TopMetal1, out at the bottom edge
plate 44.15 12.15 95.15 13.85 3 5
r metal5 44.15 12.1 95.15 13.9
plate 44.5 12.2 94.8 13.8 5 6
pin src metal6 44 0 95.3 2 bidirectional
r metal6 44 12 95.3 13.9
foreach xs {58 78 91.8} {r metal6 $xs 0 [expr {$xs + 3.5}] 13.9}

# d2: bar over M2 up to TopMetal1, to RL and to Cc
plate 56.85 15.95 82.45 17.65 3 5
r metal5 56.85 15.9 82.45 17.7
plate 57.2 16 82.1 17.6 5 6
r metal6 56.75 15.9 82.55 17.7
res xrl 10 1 69.65 22
set rl $R(xrl)
r metal6 64 15.9 99.5 21.9
r metal2 64.7 [expr {[lindex $rl 2] - 0.35}] 74.6 [expr {[lindex $rl 2] + 0.35}]
plate 65 [expr {[lindex $rl 2] - 0.3}] 74.3 [expr {[lindex $rl 2] + 0.3}] 2 5
r metal5 65 [expr {[lindex $rl 2] - 0.35}] 74.3 [expr {[lindex $rl 2] + 0.35}]
cut via5 69.65 [lindex $rl 2] 0.4

# ld: top pad of RL, metal4 to the left edge above Cin
plate 65 [expr {[lindex $rl 1] - 0.15}] 74.3 [expr {[lindex $rl 1] + 0.15}] 2 4
r metal4 65 [expr {[lindex $rl 1] - 0.3}] 74.3 [expr {[lindex $rl 1] + 0.3}]
r metal4 62 [expr {[lindex $rl 1] - 0.3}] 65 46
pin ld metal4 62 43.5 65 46 bidirectional

# Cpk: d2 to vss under the d2 plate, its bottom plate down to the row tap past the src plate
set cpk [mim xcpk 5.7 88.0 15.0]
r metal5 94.5 15.0 96.6 16.5
r metal5 95.6 6.0 96.6 16.5

# ==== INPUT CAPACITOR BANK ====
# Every MIM has its top plate on g1, joined on TopMetal1, so no bottom plate sits on g1.
# The switches sit above their MIMs, so x12 and x1 reach the bottom plates on short Metal5 tabs.
set c1 [mim xc1 27.65 7.8 4.0]
set cfix [mim xcfix 14.55 -9.85 4.0]
set c12 [mim xc12 13.1 -8.0 21.65]
r metal6 4.8 6.0 8.9 18.0
r metal6 5.2 23.0 8.9 31.5
r metal6 35.5 8.0 42.1 10.8
stack 41.0 9.4 5 6

# lna_in: a TopMetal1 spine on the left and a bar over the switches
r metal6 -14.6 1.4 -12.4 44.5
r metal6 -14.6 42.3 18.1 44.5
pin lna_in metal6 -14.6 16 -12.4 30 bidirectional
r metal5 -14.8 8.0 -9.5 17.0
stack -13.5 12.5 5 6

# Switches, x on the metal3 bar over the diffusion and lna_in on the far metal2 bar
mos xsw12 n 2 0.13 15 -8.0 39.0 bot 1.0
mos xsw1 n 2 0.13 20 12.0 37.2 bot 1.0
foreach {name tab} {xsw12 35.6 xsw1 32.5} {
    set x0 [dget $name x0]
    set xn [dget $name xn]
    plate $x0 [expr {[dget $name lo] + 0.07}] $xn [expr {[dget $name hi] - 0.07}] 3 5
    r metal5 $x0 $tab $xn [dget $name hi]
}
foreach {xs name} {-3.5 xsw12 17.0 xsw1} {
    r metal2 [expr {$xs - 1.0}] [expr {[dget $name fe] + 0.4}] [expr {$xs + 1.0}] 44.5
    stack $xs 43.4 2 6
}
ptap -16.0 43.0 23.0 43.4
stack 5.0 43.2 1 4
r metal4 4.5 43.0 5.5 47.25

# Bleeders RP12, RP1 and gate resistors RG12, RG1 in one column, with their top pads in line
foreach {name xc} {xrg12 -23.6 xrp1 -21.2 xrp12 -18.8} {
    res $name 0.5 38.5 $xc 22.0
}
set top_pad [lindex $R(xrp12) 1]
set bottom_pad [lindex $R(xrp12) 2]
res xrg1 0.5 9.6 -26.0 [expr {$top_pad - 4.8 - 0.24}]

# RP12: x12 at the top, lna_in at the bottom
cut via2 -18.8 $top_pad
r metal3 -18.95 39.85 -18.65 [expr {$top_pad + 0.15}]
r metal3 -18.95 39.85 -7.0 40.15
r metal2 -18.8 [expr {$bottom_pad - 0.15}] -13.3 [expr {$bottom_pad + 0.15}]
stack -13.5 $bottom_pad 2 6

# RP1: lna_in at the top, x1 at the bottom along the lower edge into C1
stack -21.2 $top_pad 2 4
r metal4 -21.35 [expr {$top_pad - 0.15}] -13.3 [expr {$top_pad + 0.15}]
stack -13.5 $top_pad 4 6
cut via2 -21.2 $bottom_pad
r metal3 -21.35 0.85 -21.05 [expr {$bottom_pad + 0.15}]
r metal3 -21.35 0.85 10.15 1.15
stack 10.0 1.0 3 5
r metal5 9.0 0.5 11.0 4.6

# RG12 and RG1: the gates at the top, on12 and on1 at the bottom
r metal2 -23.75 38.35 -23.45 [expr {$top_pad + 0.15}]
r metal2 -23.75 38.35 [expr {[dget xsw12 x0] - 0.8}] 38.65
r metal2 -26.15 36.55 -25.85 [expr {$top_pad + 0.15}]
r metal2 -26.15 36.55 [expr {[dget xsw1 x0] - 0.8}] 36.85
cut via2 -23.6 $bottom_pad
cut via2 -26.0 [lindex $R(xrg1) 2]

# ==== BUFFER ====
set cc [mim xcc 28 98 16]

# M4 row with Mref interleaved, dummies at the ends
set x 134
set row {xdl d 2 xm4a a 25 xref1 r 2 xm4b a 25 xref2 r 2 xref3 r 2 xm4c a 25 xref4 r 2 xm4d a 25 xdr d 2}
foreach {name kind nf} $row {
    mos $name n 2 0.13 $nf $x 6 bot 1.0
    set kindof($name) $kind
    set x [expr {$x + [width $nf 0.13] + 2.0}]
}
set rowend $x
foreach {name kind nf} $row {
    set x0 [dget $name x0]
    set xn [dget $name xn]
    # source up to its own metal5 strip, down past the M4 collector
    plate [expr {$x0 - 0.05}] 6.1 [expr {$xn + 0.05}] 7.9 3 5
    set bottom [expr {$kind eq "r" ? -10.6 : -6.0}]
    r metal5 [expr {$x0 - 0.1}] $bottom [expr {$xn + 0.1}] 7.95
    switch $kind {
        d {dummy $name}
        a {
            drop $name G 3.5 vb
            for {set xs [expr {$x0 + 1.0}]} {$xs < $xn} {set xs [expr {$xs + 3.0}]} {
                drop $name F 12.0 s3 $xs
            }
        }
        r {
            drop $name G 2.5 vref
            drop $name F 10.0 dref [expr {($x0 + $xn) / 2.0}]
        }
    }
}
ptap 134 4.2 [expr {$rowend - 2}] 4.6

# VSS STAR
# The pin is one TopMetal2 landing under the row. M4 returns on a TopMetal1
# collector, Mref on its own metal4 and metal5 bar, and the reference and logic
# on TopMetal2 from the left, so the three meet only on the landing.
set cx [expr {round(($rowend + 132) / 2.0)}]
set star [list [expr {$cx - 15}] -42 [expr {$cx + 15}] -12]
pin vss metal7 {*}$star bidirectional
set first [dget xdl x0]
set last [dget xdr xn]
r metal6 [expr {$first - 0.5}] -6.5 [expr {$last + 0.5}] -1.5
r metal6 [expr {$cx - 8}] -22 [expr {$cx + 8}] -1.5
r via6 [expr {$cx - 7.2}] -21.2 [expr {$cx + 7.2}] -12.8
foreach layer {metal4 metal5} {
    r $layer [expr {[dget xref1 x0] - 0.1}] -12.6 [expr {[dget xref4 xn] + 0.1}] -8.6
    r $layer [expr {$cx - 15}] -24 [expr {$cx - 10.5}] -8.6
}
plate [expr {$cx - 14.7}] -23.7 [expr {$cx - 10.8}] -17.5 4 7
foreach {name kind nf} $row {
    set x0 [dget $name x0]
    set xn [dget $name xn]
    if {$kind eq "r"} {
        # metal4 beside metal5 on the Mref strips below the gate tracks
        r metal4 [expr {$x0 - 0.1}] -12.6 [expr {$xn + 0.1}] 2.0
        plate $x0 0.3 $xn 1.9 4 5
        plate $x0 -12.3 $xn -8.9 4 5
        continue
    }
    plate $x0 -5.75 $xn -2.25 5 6
    stack [expr {($x0 + $xn) / 2.0}] 4.4 1 5
}

mos xm3 n 2 0.13 100 147.4 15 bot 1.0
mos xmsw p 2 0.13 50 160.15 18.8 top 1.0

# s3: metal4 plate from the M4 drains up over M3
r metal4 134 11 [expr {$rowend - 2}] 13
plate [expr {[dget xm3 x0]}] 15.1 [expr {[dget xm3 xn]}] 16.9 3 4
r metal4 [expr {[dget xm3 x0]}] 11 [expr {[dget xm3 xn]}] 16.95

# g3: bar under M3 fed from the bottom plate of Cc
r metal2 144.5 13.4 [expr {[dget xm3 xn] - 0.1}] 14.75
r via2 144.5 13.5 [expr {[dget xm3 xn] - 0.1}] 14.65
r metal5 124 13.4 146.1 14.75
r metal5 124 13.4 127.2 16.4
plate 144.6 13.5 146.0 14.65 2 5
res xrg3 0.5 4.6 131 28
set rg $R(xrg3)
stack 131 [lindex $rg 2] 2 5
r metal5 130.6 13.4 131.4 [expr {[lindex $rg 2] + 0.3}]
stack 131 [lindex $rg 1] 2 5
r metal5 130.6 [expr {[lindex $rg 1] - 0.3}] 176 [expr {[lindex $rg 1] + 0.5}]

# Msw: source to vdda on metal5 and TopMetal1, well tap above the gate
set sx0 [dget xmsw x0]
set sxn [dget xmsw xn]
plate $sx0 18.95 $sxn 20.65 3 5
r metal5 [expr {$sx0 - 0.1}] 18.9 [expr {$sxn + 0.1}] 24
r nwell [expr {$sx0 - 0.46}] 18.49 [expr {$sxn + 1.2}] 23.6
ntap $sx0 22.6 $sxn 23.0
foreach xs [list [expr {$sx0 + 1}] [expr {$sxn - 1}]] {stack $xs 22.8 1 5}
r metal5 [expr {$sx0 - 0.1}] 22.4 [expr {$sxn + 0.1}] 24
r metal5 [expr {$sx0 - 0.1}] 18.9 [expr {$sx0 + 6}] 32
drop xmsw G 26 sw_b

# Cout: top plate s3, bottom plate rf_out at the right edge
set co [mim xcout 51.6 215 0]
stack 213 12 4 5
r metal4 [expr {$rowend - 2.5}] 11 213.5 13
r metal5 212.5 11 213.8 13
plate 212.6 11.2 213.6 12.8 5 6
r metal6 211.8 10.4 [expr {[lindex $co 0] + 2}] 14
pin rf_out metal5 266 20 269 32 output

# ==== BIAS AND ENABLE ====
# One channel of metal4 tracks between the nMOS row (gate up) and the pMOS row (gate down)
set nets {vss ns dref vref vr pg ng su shield_lo vb shield_hi ref_on ref_on_b hold_on hold_on_b core_en core_en_b cg sw_b ref_en hold vdda on12 on1 sel1_b sel1 sel3}
set k 0
foreach n $nets {set Y($n) [expr {58.0 + $k}]; incr k}
set ptop 56.0
set pbot [expr {58.0 + [llength $nets] + 0.5}]

# name w l nf gate top-far(T) over(O); w is per finger
# The bank drivers lead each row, left of the reference, so the other devices keep their places.
set nrow {
    xmi8n 0.5 0.13 1 sel3 on12 vss
    xmi9n 0.5 0.13 1 sel1 sel1_b vss
    xmi10n 0.5 0.13 1 sel1_b on1 vss
    xdn1 2 0.13 2 - - -
    xmn2a 2 0.13 32 ng pg ns
    xmn1a 2 0.13 2 ng ng vss
    xmn2b 2 0.13 32 ng pg ns
    xmn1b 2 0.13 2 ng ng vss
    xmn1c 2 0.13 2 ng ng vss
    xmn2c 2 0.13 32 ng pg ns
    xmn1d 2 0.13 2 ng ng vss
    xmn2d 2 0.13 32 ng pg ns
    xdn2 2 0.13 2 - - -
    xmc 2 0.13 6 ref_on vref dref
    xmd1 1 0.13 1 ref_on_b pg vss
    xmd2 1 0.13 1 ref_on_b ng vss
    xmd3 1 0.13 1 ref_on_b vref vss
    xms3 0.5 10 1 vdda su vss
    xmhn 1 0.13 1 hold_on vref vb
    xmi1n 2 0.13 1 core_en core_en_b vss
    xmi2n 2 0.13 4 core_en_b cg vss
    xmi3n 2 0.13 1 core_en sw_b vss
    xmi4n 2 0.13 1 ref_en ref_on_b vss
    xmi5n 1 0.13 1 ref_on_b ref_on vss
    xmi6n 0.5 0.13 1 hold hold_on_b vss
    xmi7n 0.5 0.13 1 hold_on_b hold_on vss
}
set prow {
    xmi8p 1 0.5 1 sel3 on12 vdda
    xmi9p 1 0.5 1 sel1 sel1_b vdda
    xmi10p 1 0.5 1 sel1_b on1 vdda
    xmh0 2 0.3 24 ref_on_b vr vdda
    xdp1 2 0.5 2 - - -
    xmp3a 2 0.5 4 pg vref vr
    xmp1a 2 0.5 2 pg pg vr
    xmp3b 2 0.5 4 pg vref vr
    xmp2a 2 0.5 2 pg ng vr
    xmp3c 2 0.5 4 pg vref vr
    xmp1b 2 0.5 2 pg pg vr
    xmp3d 2 0.5 4 pg vref vr
    xmp2b 2 0.5 2 pg ng vr
    xmp2c 2 0.5 2 pg ng vr
    xmp3e 2 0.5 4 pg vref vr
    xmp1c 2 0.5 2 pg pg vr
    xmp3f 2 0.5 4 pg vref vr
    xmp2d 2 0.5 2 pg ng vr
    xmp3g 2 0.5 4 pg vref vr
    xmp1d 2 0.5 2 pg pg vr
    xmp3h 2 0.5 4 pg vref vr
    xdp2 2 0.5 2 - - -
    xms1 1 0.13 1 su ng vr
    xms2 2 0.5 2 pg su vr
    xmhp 1 0.3 1 hold_on_b vb vref
    xmi1p 2 0.13 2 core_en core_en_b vdda
    xmi2p 2 0.13 12 core_en_b cg vdda
    xmi3p 2 0.13 2 core_en sw_b vdda
    xmi4p 2 0.13 2 ref_en ref_on_b vdda
    xmi5p 2 0.13 1 ref_on_b ref_on vdda
    xmi6p 1 0.13 1 hold hold_on_b vdda
    xmi7p 1 0.13 1 hold_on_b hold_on vdda
}

set WIDE {vss vdda ns vr}
# The drivers end 5 um left of the vb, vss and cg jogs at x 0.8 to 2.2.
set nstart -12.0
set pstart -12.0
set x $nstart
foreach {name w l nf g t o} $nrow {
    if {$name eq "xdn1"} {set x 4}
    mos $name n $w $l $nf $x [expr {$ptop - $w}] top
    if {$g eq "-"} {
        dummy $name
        drop $name O $Y(vss) vss
    } else {
        drop $name G $Y($g) $g
        drop $name T $Y($t) $t
        drop $name O $Y($o) $o
    }
    set x [expr {$x + [width $nf $l] + 2.2}]

    # slot for RS under the middle of the row
    if {$name eq "xmn1b"} {
        set rsx [expr {[dget $name xn] + 2.55}]
        set x [expr {$x + 2.6}]
    }
}
set nend $x
ptap [expr {$nstart - 1}] 51.4 [expr {$nend - 0.6}] 51.8

set x $pstart
foreach {name w l nf g t o} $prow {
    if {$name eq "xmh0"} {set x 4}
    mos $name p $w $l $nf $x $pbot bot
    if {$g eq "-"} {
        dummy $name
        drop $name O $Y(vdda) vdda "" 1
    } else {
        drop $name G $Y($g) $g "" 1
        drop $name T $Y($t) $t "" 1
        drop $name O $Y($o) $o "" 1
    }
    set x [expr {$x + [width $nf $l] + 2.2}]
}
set pend $x
r nwell [expr {$pstart - 1}] [expr {$pbot - 0.8}] $pend [expr {$pbot + 4.2}]
ntap [expr {$pstart - 0.5}] [expr {$pbot + 3.3}] [expr {$pend - 0.5}] [expr {$pbot + 3.7}]

# RS below the row, at the centre of MN1 and MN2, so that the ns and vss tracks
# between RS and the sources of MN2 and MN1 stay short
res xrs 1 4.2 $rsx 46.9
set rs $R(xrs)
foreach {pad dx net} [list [lindex $rs 1] 0.65 ns [lindex $rs 2] -0.65 vss] {
    set xv [expr {$rsx + $dx}]
    r metal2 [expr {min($rsx,$xv) - 0.5}] [expr {$pad - 0.5}] [expr {max($rsx,$xv) + 0.5}] [expr {$pad + 0.5}]
    r via2 [expr {$xv - 0.45}] [expr {$pad - 0.45}] [expr {$xv + 0.45}] [expr {$pad + 0.45}]
    wire $xv $pad $Y($net) $net
    r metal3 [expr {$xv - 0.4}] [expr {$pad - 0.35}] [expr {$xv + 0.4}] [expr {$Y($net) + 0.2}]
    r via3 [expr {$xv - 0.6}] [expr {$Y($net) - 0.2}] [expr {$xv + 0.6}] [expr {$Y($net) + 0.2}]
}
set WIDE {}

# ==== LINKS BETWEEN THE BANDS ====
# Nets from the RF rows enter the channel at its ends, below the rows, on metal4
proc jog {x1 y1 yh x2 y2 net} {
    r metal3 [expr {$x1 - 0.15}] [expr {min($y1,$yh) - 0.15}] [expr {$x1 + 0.15}] [expr {max($y1,$yh) + 0.15}]
    cut via3 $x1 $yh
    r metal4 [expr {min($x1,$x2) - 0.25}] [expr {$yh - 0.25}] [expr {max($x1,$x2) + 0.25}] [expr {$yh + 0.25}]
    cut via3 $x2 $yh
    wire $x2 $yh $y2 $net
}

# cg to M2, vb to Rb and the M4 gates
drop xm2 G 50 cg
jog [expr {[dget xm2 x0] - 0.6}] 50 50 2.2 $Y(cg) cg
set rbx [lindex $rb 0]
cut via2 $rbx [lindex $rb 1]
r metal3 40.35 [expr {[lindex $rb 1] - 0.15}] $rbx [expr {[lindex $rb 1] + 0.15}]
cut via3 40.5 3.5
lappend SPAN(vb,3.5) 40.5
jog 40.5 3.5 48 0.8 $Y(vb) vb

# vss shield on both sides of vb, from the Rb end to Chold, tied to the vss track
r metal4 1.25 46.75 39.95 47.25
r metal4 1.25 48.75 39.95 49.25
wire 1.5 47 $Y(shield_hi) vss
foreach y [list 47 49 $Y(vss) $Y(shield_lo)] {cut via3 1.5 $y}
lappend SPAN(vss,$Y(vss)) 1.5
lappend SPAN(vss,$Y(shield_lo)) 1.5 212
lappend SPAN(vss,$Y(shield_hi)) 1.5 212

# vref, dref and sw_b enter at the right end
cut via3 132.0 2.5
lappend SPAN(vref,2.5) 132.0
jog 132.0 2.5 49 159.5 $Y(vref) vref
cut via3 132.6 10.0
lappend SPAN(dref,10.0) 132.6
jog 132.6 10.0 50 160.2 $Y(dref) dref
jog [expr {[dget xmsw x0] - 0.6}] 26 48 160.9 $Y(sw_b) sw_b

# ==== SUPPLIES, CAPACITORS AND PORTS ====
set top 114.4
set ch [mim xch 52 214 60]
set ccg [mim xccg 36.5 170 60]

# vdda on metal5 from Msw to the top edge, with the channel track and the well tap
r metal5 160 18.9 166 $top
pin vdda metal5 160 [expr {$top - 2}] 166 $top bidirectional
cut via4 163 $Y(vdda)
lappend SPAN(vdda,$Y(vdda)) 163
r metal1 [expr {$pend - 1}] [expr {$pbot + 3.3}] 163.3 [expr {$pbot + 3.7}]
stack 163 [expr {$pbot + 3.5}] 1 5

# control ports
foreach {n xl} {core_en 157.1 ref_en 157.8 hold 158.5} {
    wire $xl $top $Y($n) $n
    pin $n metal3 [expr {$xl - 0.15}] [expr {$top - 1}] [expr {$xl + 0.15}] $top input
}
foreach {n xl} {sel1 155.7 sel3 156.4} {
    wire $xl $top $Y($n) $n
    pin $n metal3 [expr {$xl - 0.15}] [expr {$top - 1}] [expr {$xl + 0.15}] $top input
}

# on12 and on1 down the left edge to the gate resistors of the bank
wire -23.6 $bottom_pad $Y(on12) on12
wire -26.0 [lindex $R(xrg1) 2] $Y(on1) on1

# core_en_b down to the metal5 run of the kick compensation, right of the nMOS row
wire 158.9 47 $Y(core_en_b) core_en_b
cut via3 158.9 47
cut via4 158.9 47

# cg to the top plate of CCG, vb to the top plate of CH
cut via3 167.5 $Y(cg)
lappend SPAN(cg,$Y(cg)) 167.5
r metal3 167.35 [expr {$Y(cg) - 0.15}] 167.65 [expr {$Y(cg) + 0.15}]
stack 167.5 $Y(cg) 4 6
r metal6 166.65 [expr {$Y(cg) - 0.85}] 171 [expr {$Y(cg) + 0.85}]
lappend SPAN(vb,$Y(vb)) 212
r metal3 211.85 [expr {$Y(vb) - 0.15}] 212.15 [expr {$Y(vb) + 0.15}]
cut via3 212 $Y(vb)
stack 212 $Y(vb) 4 6
r metal6 211.15 [expr {$Y(vb) - 0.85}] 215.5 [expr {$Y(vb) + 0.85}]

# Reference and logic return: TopMetal2 from the channel, the row tap and the
# capacitor bottom plates down to the vss pin, apart from the M4 and Mref strips.
r metal7 128 -30 132 59.5
r metal7 128 -30 [expr {[lindex $star 0] + 1}] -24
r metal7 128 55 268 58
r metal5 128 0 131.5 1.9
stack 130 1.0 5 7
# vss track up to TopMetal2, over the nearest stretch of the row that no channel
# drop crosses
set xt ""
for {set k 0} {$k <= 1200} {incr k} {
    set x [expr {130.0 - 0.05 * $k}]
    set free 1
    foreach seg $SEG {
        foreach {sx sa sb sn sh} $seg break
        if {!$sh && abs($sx - $x) < 0.9 && $sa < $Y(vss) + 1.0 && $sb > $Y(vss) - 1.0} {set free 0; break}
    }
    if {$free} {set xt $x; break}
}
if {$xt eq ""} {puts "CLASH vss has no place to reach TopMetal2"; set xt 130}
r metal7 [expr {$xt - 1.5}] 55 130 59.5
lappend SPAN(vss,$Y(vss)) $xt
stack $xt $Y(vss) 3 7
stack 130 51.6 1 7
r metal5 170 55.5 208.9 60.2
r metal5 214 55.5 268.4 60.2
stack 188 56.6 5 7
stack 240 56.6 5 7

# LNA row tap
ptap 44 6.3 95 6.7
foreach xt {50 70 90} {stack $xt 6.5 1 5}
r metal5 44 5.0 129 6.9
r metal5 128 0 129 6.9

tracks

# ==== OUTPUT ====
select top cell
property FIXED_BBOX [box values]
cd $out
save sagpulse_core
gds write sagpulse_core.gds
quit -noprompt
