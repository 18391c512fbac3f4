# biquad1: the drawn core (spice/biquad1.spice), from the kit's device generators.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/biquad1.tcl
# Writes build/layout/biquad1.mag (+ device cells) and build/layout/biquad1.gds.
#
# Plan (um, y up): a column of vertical metal-4 spines, one a net, at x < 0; to its right
# the sinks' degeneration resistors, the transistor rows, the sense resistors, then the C2
# and C1 arrays on top. Every device pin goes on a straight metal-2 stub (metal 3 from a
# MIM bottom plate) to a horizontal track of its net in the channel beside its row, and
# each track runs left to its spine.
# No router: stubs, tracks and spines are the only wires.

set out build/layout
file mkdir $out
cd $out
load biquad1 -silent
snap internal
tech unlock *

# ------------------------------------------------------------------ primitives
proc s5 {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box [s5 $x1]um [s5 $y1]um [s5 $x2]um [s5 $y2]um
    paint $layer
}
proc sq {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# vias with the one-direction overlaps of the metal below and above
proc v1 {x y} {
    foreach m {metal1 metal2} { rect $m [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}] }
    sq via1 $x $y 0.13
}
proc v2 {x y} {
    rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    sq via2 $x $y 0.14
}
proc v3 {x y} { sq metal3 $x $y 0.3; sq via3 $x $y 0.16 }
proc v4 {x y} { sq via4 $x $y 0.59 }
# a ring pad: li ring -> mcon -> metal 1 -> via 1
proc ringpad {x y} { sq mcon $x $y 0.085; sq metal1 $x $y 0.145; v1 $x $y }

# one generated cell per parameter set, placed by its centre
array set cells {}
proc devcell {dev args} {
    global cells
    set key "$dev $args"
    if {![info exists cells($key)]} {
        set before [cellname list children biquad1]
        box 0um -3000um 0um -3000um
        magic::gencell sky130::sky130_fd_pr__$dev gtmp {*}$args
        foreach c [cellname list children biquad1] {
            if {[lsearch $before $c] < 0} { set cells($key) $c }
        }
        select cell gtmp
        delete
    }
    return $cells($key)
}
proc place {cell x y} {
    box [s5 $x]um [s5 $y]um [s5 $x]um [s5 $y]um
    getcell $cell child 0 0
}

# ------------------------------------------------------------------ spines
# every net of the core, port order first; a spine is 1.6 um of metal 4 at a 3 um pitch
set ports {vdd vss inp inn outp outn vns vcx vb vref1 vbp1 ben benb ga0 ga1 ga2 ga3 ga4 gb0 gb1 gb2 gb3 gb4}
set nets [concat $ports {mp mn o1p o1n vg1 cm1 na1 tl1 xr1 sa1 sb1 s1p s1n sr1 st1
    n1a0 n1a1a n1a1b n1a2a n1a2b n1a3a n1a3b n1a4a n1a4b
    n2b0 n2b1a n2b1b n2b2a n2b2b n2b3a n2b3b n2b4a n2b4b}]
set i 0
foreach n $nets { set spx($n) [expr {-4.0 - 3.0 * $i}]; set hits($n) {}; incr i }
set X0 4.0   ;# left edge of the rows and arrays

# a metal-3 track of net n at height y from its spine to x2
proc track3 {n y x2} {
    global spx hits
    rect metal3 [expr {$spx($n)-0.3}] [expr {$y-0.3}] [expr {$x2+0.3}] [expr {$y+0.3}]
    v3 $spx($n) $y
    lappend hits($n) $y
}

# channel order: by name, which puts each pair (inp inn, mp mn, n1a3a n1a3b ...) side by
# side; every other row swaps the two of each pair, so that each side of a pair has
# the same neighbours over the core ("routed alike")
set flip 0
proc order {nl} {
    global flip
    set nl [lsort -unique $nl]
    if {!$flip} { return $nl }
    set o {}
    for {set i 0} {$i < [llength $nl]} {incr i} {
        set a [lindex $nl $i]; set b [lindex $nl $i+1]
        if {$b ne "" && [string range $a 0 end-1] eq [string range $b 0 end-1]} {
            lappend o $b $a; incr i
        } else { lappend o $a }
    }
    return $o
}

# ------------------------------------------------------------------ transistor rows
# unit: {dev w l nf d g s}. Strips alternate source (even) and drain (odd); the gate bars
# on top are joined and taken out left of the first strip. Sources go down, drains and
# gates up, each on its own metal-2 stub to the channel.
proc mos {u x yc} {
    global req
    lassign $u dev w l nf d g s
    set p [pitch $l $nf]
    set wf [expr {round(double($w) / $nf * 200) / 200.0}]   ;# on the 5 nm grid: 88.4 / 13 = 6.8
    place [devcell $dev w $wf l $l nf $nf guard 0 topc 1 botc 1] [expr {$x + $nf*$p/2.0}] $yc
    set off [expr {[string match nfet* $dev] ? 0.16 : 0.205}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x + $i*$p}]
        if {$i % 2 == 0} {
            set y [expr {$yc - $wf/2 + 0.16}]; v1 $xi $y; lappend req(dn) [list $s $xi $y]
        } else {
            set y [expr {$yc + $wf/2 - 0.16}]; v1 $xi $y; lappend req(up) [list $d $xi $y]
        }
    }
    # gate bars above and below joined, and tied together left of the first strip
    set yb [expr {$yc + $wf/2 + $off}]
    set ybb [expr {$yc - $wf/2 - $off}]
    rect metal1 [expr {$x-0.73}] $yb [expr {$x + $nf*$p - 0.165}] [expr {$yb+0.23}]
    rect metal1 [expr {$x-0.73}] [expr {$ybb-0.23}] [expr {$x + $nf*$p - 0.165}] $ybb
    rect metal1 [expr {$x-0.73}] [expr {$ybb-0.23}] [expr {$x-0.47}] [expr {$yb+0.23}]
    v1 [expr {$x-0.6}] [expr {$yb+0.115}]
    lappend req(up) [list $g [expr {$x-0.6}] [expr {$yb+0.115}]]
    return [expr {$x + $nf*$p}]
}
# the half height of a unit above its centre line
proc mosh {u} { lassign $u dev w l nf; return [expr {double($w)/$nf/2 + 0.6}] }

# res: {res w l top bot} two-terminal poly resistor, vertical; top pin up, bottom pin down
proc res {u x yc} {
    global req
    lassign $u dev w l top bot
    set c [devcell res_high_po_0p35 w $w l $l nx 1 guard 0]
    place $c [expr {$x + 0.5}] $yc
    set xp [expr {$x + 0.5}]
    set yt [expr {$yc + $l/2 + 1.7}]
    v1 $xp $yt; lappend req(up) [list $top $xp $yt]
    v1 $xp [expr {-$yt + 2*$yc}]; lappend req(dn) [list $bot $xp [expr {2*$yc - $yt}]]
    return [expr {$x + 1.0}]
}

# a row of islands {kind body units}; kind sub (p-tap ring, body on the substrate),
# iso (p-tap ring in a deep n-well tied to vdd), nw (n-well with its n-tap ring), none.
# Returns the top of its upper channel.
proc row {ybot islands} {
    global req X0
    array set req {up {} dn {}}
    # height: the tallest unit, its ring, its deep n-well
    set h 0; set iso 0
    foreach isl $islands {
        lassign $isl kind body units
        if {$kind eq "iso"} { set iso 1 }
        foreach u $units {
            if {[lindex $u 0] eq "res"} { set hu [expr {[lindex $u 2]/2 + 2.2}] } else { set hu [mosh $u] }
            set h [expr {max($h, $hu)}]
        }
    }
    set hr [expr {$h + 0.5}]                       ;# ring half height
    set he [expr {$hr + ($iso ? 2.3 : 0.7)}]       ;# outer half height
    # the lower channel first: its tracks are counted after placing, so place at a guess
    set nd 0; set nu 0
    set x $X0
    set pend {}
    foreach isl $islands {
        lassign $isl kind body units
        set x [expr {$x + ($kind eq "iso" ? 2.3 : 0.7)}]
        lappend pend [list $kind $body $x]
        set x [expr {$x + 1.5}]
        set uxs {}
        foreach u $units { lappend uxs $x; set x [expr {[lindex $u 0] eq "res" ? $x + 1.6 : [unitw $u $x] + 1.3}] }
        lset pend end [list $kind $body [lindex $pend end 2] [expr {$x - 1.3 + 0.145 + 0.6}] $units $uxs]
        set x [expr {$x - 1.3 + 0.145 + 0.6 + ($kind eq "iso" ? 2.3 + 7.0 : 3.0)}]
    }
    # count the nets of each channel
    set dnets {}; set unets {}
    foreach isl $pend {
        lassign $isl kind body
        foreach u [lindex $isl 4] {
            if {[lindex $u 0] eq "res"} {
                lappend unets [lindex $u 3]; lappend dnets [lindex $u 4]
            } else {
                lassign $u dev w l nf d g s
                lappend unets $d $g; lappend dnets $s
            }
        }
        if {$kind ne "none"} { lappend dnets $body }
        if {$kind eq "iso"} { lappend dnets vdd }
    }
    set ::flip [expr {!$::flip}]
    set dnets [order $dnets]; set unets [order $unets]
    set yc [expr {$ybot + 1.2 * [llength $dnets] + 1.0 + $he}]
    # place units and rings
    foreach isl $pend {
        lassign $isl kind body x1 x2 units uxs
        foreach u $units ux $uxs {
            if {[lindex $u 0] eq "res"} { res $u $ux $yc } else { mos $u $ux $yc }
        }
        set ry1 [expr {$yc - $hr}]; set ry2 [expr {$yc + $hr}]
        box [s5 $x1]um [s5 $ry1]um [s5 $x2]um [s5 $ry2]um
        switch $kind {
            sub { sky130::subconn_guard_draw }
            iso {
                sky130::subconn_guard_draw
                box [s5 [expr {$x1-1.6}]]um [s5 [expr {$ry1-1.6}]]um [s5 [expr {$x2+1.6}]]um [s5 [expr {$ry2+1.6}]]um
                sky130::deep_nwell_draw
                set py [expr {$ry1 - 1.63}]
                ringpad [expr {$x1 - 1.0}] $py
                lappend req(dn) [list vdd [expr {$x1 - 1.0}] $py]
            }
            nw {
                rect nwell [expr {$x1-0.4}] [expr {$ry1-0.4}] [expr {$x2+0.4}] [expr {$ry2+0.4}]
                box [s5 $x1]um [s5 $ry1]um [s5 $x2]um [s5 $ry2]um
                sky130::guard_ring_draw nsc nsd
            }
        }
        if {$kind ne "none"} {
            ringpad [expr {$x1 + 0.45}] $ry1
            lappend req(dn) [list $body [expr {$x1 + 0.45}] $ry1]
        }
    }
    # channels: a track a net, stubs to it
    foreach {dir nl} [list dn $dnets up $unets] {
        array unset xmax
        foreach n $nl { set xmax($n) $X0 }
        foreach r $req($dir) { lassign $r n x; set xmax($n) [expr {max($xmax($n), $x)}] }
        set k 0
        foreach n $nl {
            set ty($n) [expr {$dir eq "dn" ? $yc - $he - 1.0 - 1.2*$k : $yc + $he + 1.0 + 1.2*$k}]
            track3 $n $ty($n) $xmax($n)
            incr k
        }
        foreach r $req($dir) {
            lassign $r n x y
            rect metal2 [expr {$x-0.13}] [expr {min($y,$ty($n))-0.13}] [expr {$x+0.13}] [expr {max($y,$ty($n))+0.13}]
            v2 $x $ty($n)
        }
    }
    return [expr {$yc + $he + 1.0 + 1.2 * [llength $unets]}]
}
proc unitw {u x} { lassign $u dev w l nf; return [expr {$x + $nf*[pitch $l $nf]}] }
# strip pitch of the generator: gate plus contact, or the alternating poly heads at L = 0.15
proc pitch {l nf} { return [expr {$l < 0.2 && $nf > 1 ? $l + 0.33 : $l + 0.29}] }

# ------------------------------------------------------------------ capacitor arrays
# grid: rows (bottom first) of {top bottom} nets; plate w; unit pitch px. The bottom plate
# (metal 3) goes down on a metal-3 stub to a metal-2 track of its net under the row, the
# top plate up on a metal-4 tab to a metal-5 track above the row (at most three nets).
proc caparray {w px ybot grid} {
    global X0 spx hits
    set cell [devcell cap_mim_m3_1 w $w l $w]
    set hp [expr {$w/2 + 0.2}]                 ;# bottom plate half height
    set y $ybot
    foreach rowl $grid {
        set ::flip [expr {!$::flip}]
        set bots [order [lmap u $rowl {lindex $u 1}]]
        set tops [order [lmap u $rowl {lindex $u 0}]]
        set cy [expr {$y + 1.0 + 0.8*[llength $bots] + 0.6 + $hp}]
        set k 0
        foreach n $bots { set by($n) [expr {$cy - $hp - 1.2 - 0.8*$k}]; incr k }
        set k 0
        foreach n $tops { set ty($n) [expr {$cy + $hp + 1.6 + 3.2*$k}]; incr k }
        set c 0
        foreach u $rowl {
            lassign $u t b
            set cx [expr {$X0 + $w/2 + 1.0 + $c*$px}]
            place $cell $cx $cy
            set xm [expr {$cx - 0.73}]
            rect metal3 [expr {$xm-0.3}] [expr {$by($b)-0.3}] [expr {$xm+0.3}] [expr {$cy-$hp+0.1}]
            v2 $xm $by($b)
            rect metal4 [expr {$xm-0.8}] [expr {$cy+$hp-0.6}] [expr {$xm+0.8}] [expr {$ty($t)+0.8}]
            v4 $xm $ty($t)
            incr c
        }
        set xe [expr {$X0 + $w/2 + 1.0 + ($c-1)*$px}]
        foreach n $bots {
            rect metal2 [expr {$spx($n)-0.3}] [expr {$by($n)-0.2}] $xe [expr {$by($n)+0.2}]
            v2 $spx($n) $by($n); v3 $spx($n) $by($n); lappend hits($n) $by($n)
        }
        foreach n $tops {
            rect metal5 [expr {$spx($n)-0.8}] [expr {$ty($n)-0.8}] $xe [expr {$ty($n)+0.8}]
            v4 $spx($n) $ty($n); lappend hits($n) $ty($n)
        }
        set y [expr {$cy + $hp + 1.6 + 3.2*[llength $tops]}]
    }
    return $y
}

# common centroid: the core R x C has one centre unit and point-mirrored pairs; each
# group of pairs {count first second} is spread evenly over the half before the centre,
# the two halves swapping ends from one pair to the next. A ring of dummies (both plates
# on vss) goes around.
proc centroid {R C centre groups} {
    set seq {}
    foreach grp $groups {
        lassign $grp n a b
        for {set k 0} {$k < $n} {incr k} { lappend seq [list [expr {($k + 0.5) / $n}] $a $b $k] }
    }
    set seq [lsort -real -index 0 $seq]
    for {set r 0} {$r < $R} {incr r} { for {set c 0} {$c < $C} {incr c} { set g($r,$c) $centre } }
    set q 0
    foreach s $seq {
        lassign $s f a b k
        set r [expr {$q / $C}]; set c [expr {$q % $C}]
        if {$k % 2} { lassign [list $b $a] a b }
        set g($r,$c) $a
        set g([expr {$R-1-$r}],[expr {$C-1-$c}]) $b
        incr q
    }
    set d {vss vss}
    set grid [list [lrepeat [expr {$C+2}] $d]]
    for {set r 0} {$r < $R} {incr r} {
        set rl [list $d]
        for {set c 0} {$c < $C} {incr c} { lappend rl $g($r,$c) }
        lappend rl $d
        lappend grid $rl
    }
    lappend grid [lrepeat [expr {$C+2}] $d]
    return $grid
}

# ------------------------------------------------------------------ the circuit
# nfet/pfet units {dev w l nf drain gate source}; dummies have every pin on their body
proc u {dev w l nf d g s} { return [list $dev $w $l $nf $d $g $s] }
proc dum {dev w l b} { return [u $dev $w $l 1 $b $b $b] }
set N nfet_01v8; set NL nfet_01v8_lvt; set P pfet_01v8_lvt
# the sinks' degeneration unit Ru: res_high_po 0.35 wide, RDEG long (~28 kohm at 29; 38 before
# vb's headroom at the hot, low-supply point asked for less drop under the sinks)
set RDEG 29
# finger widths: Ma, Mb 170/25 (6.8 um); the clamps Mc 100/10 (10 um)
set WAB 6.8; set WMC 10

# degeneration of every sink on vns, one Ru per two sink units to vss, in a row of its own
# under the sinks on the p-substrate: Ms1's 55 + 55 (s1p, s1n) interleaved ABBA .. AB (the
# row read backwards is the row with the legs swapped, so both legs see the same gradient
# and neighbours), flanked by the reference's 2 (sr1) and cmfb1 tail's 4 (st1) at the ends,
# so that every s1p and s1n resistor has a resistor on both sides
set rp [list res 0.35 $RDEG s1p vss]; set rn [list res 0.35 $RDEG s1n vss]
set rr [list res 0.35 $RDEG sr1 vss]; set rt [list res 0.35 $RDEG st1 vss]
set y 0
set y [expr {[row $y [list [list none vss [concat [list $rt $rt $rr] \
    [lrepeat 27 $rp $rn $rn $rp] [list $rp $rn $rr $rt $rt]]]]] + 8}]
# Ms1: 2 x 110 fingers of 10/4, as eleven units of ten a leg, in two rows of eleven
# P N P N .. P / N P N P .. N (point-symmetric: one row is the other reversed with the legs
# swapped); sources on their leg's degeneration (s1p, s1n), dummies on vss
set msp [u $N 100 4 10 inp vns s1p]; set msn [u $N 100 4 10 inn vns s1n]
set dn4 [dum $N 10 4 vss]
foreach {a b} [list $msp $msn $msn $msp] {
    set y [expr {[row $y [list [list sub vss [concat [list $dn4] [lrepeat 5 $a $b] [list $a $dn4]]]]] + 8}]
}
# the local sink reference (design review R24, R27) in the row above the sinks: four units
# of Ms1's 10/4 between dummies, their sources on their degeneration sr1, the power-down
# switch of vns; the cascode Nc1 in its own isolated p-well, body at its source xr1, a dummy
# finger each side
set nr [u $N 10 4 1 xr1 vns sr1]
set y [expr {[row $y [list \
    [list sub vss [list $dn4 $nr $nr $nr $nr $dn4 [u $N 1 0.15 1 vns benb vss]]] \
    [list iso xr1 [list [dum $N 10 1 xr1] [u $N 10 1 1 vns vcx xr1] [dum $N 10 1 xr1]]]]] + 8}]
# cmfb1 pair ABBA with its tail (source on its degeneration st1) and the pair's two
# degeneration resistors; C1 switches (body vss), bits side by side
set ea [u $N 20 2 1 na1 cm1 sa1]; set eb [u $N 20 2 1 vg1 vref1 sb1]; set d2 [dum $N 20 2 vss]
set sw1 {}
foreach {k w} {0 0.5 1 0.5 2 1 3 2 4 4} {
    if {$k == 0} { lappend sw1 [u $N $w 0.15 1 n1a0 ga0 inn]; continue }
    lappend sw1 [u $N $w 0.15 1 n1a${k}a ga$k inn] [u $N $w 0.15 1 n1a${k}b ga$k inp]
}
set y [expr {[row $y [list \
    [list sub vss [list $d2 $ea $eb $eb $ea $d2 [u $N 80 4 8 tl1 vns st1] $dn4]] \
    [list none vss [list {res 0.35 3.3 sa1 tl1} {res 0.35 3.3 sb1 tl1}]] \
    [list sub vss $sw1]]] + 8}]
# Ma, Mb (lvt): each leg's device in two halves (13 + 12 fingers of WAB), the halves of the
# two legs crosswise in two rows; every half in its own isolated p-well with its body pin, a
# dummy finger of the same device and width at each end. Clamps Mc (lvt, 2 fingers of
# WMC, body OUT1) at the row ends.
proc half {dev wf d g s nf l b} {
    return [list iso $b [list [dum $dev $wf $l $b] [u $dev [expr {$wf*$nf}] $l $nf $d $g $s] [dum $dev $wf $l $b]]]
}
foreach {la lb} {p n n p} {
    set y [expr {[row $y [list \
        [half $NL $WAB m$la m$lb in$la 13 1 in$la] [half $NL $WAB m$lb m$la in$lb 12 1 in$lb] \
        [half $NL $WAB o1$la vb m$la 13 1 m$la] [half $NL $WAB o1$lb vb m$lb 12 1 m$lb] \
        [half $NL $WMC vdd vb o1$la 2 0.5 o1$la]]] + 10}]
}
# C2 switches (lvt, fingers of 16 um, 1 um per 0.13 pF: at ss, 105 C, 1.7 V their gate has
# 0.27 V over threshold)
# in isolated p-wells, body at their side's m (half bits a on mn, b on mp)
set sa [list [u $NL 32 0.15 2 n2b0 gb0 mn]]; set sb {}
foreach {k w nf} {1 32 2 2 64 4 3 128 8 4 256 16} {
    lappend sa [u $NL $w 0.15 $nf n2b${k}a gb$k mn]; lappend sb [u $NL $w 0.15 $nf n2b${k}b gb$k mp]
}
set y [expr {[row $y [list [list iso mn $sa] [list iso mp $sb]]] + 10}]
# Mp1 (22 + 22 fingers of 20 um a leg, ABBA over two rows) with cmfb1's loads and power-down switch;
# the folds Mf1 each in its own n-well, body at its source (OUT1)
set mpp [u $P 440 4 22 o1p vg1 vdd]; set mpn [u $P 440 4 22 o1n vg1 vdd]; set dp [dum $P 10 4 vdd]
set y [expr {[row $y [list [list nw vdd [list $dp $mpp $mpn $dp \
    [u $P 30 4 3 na1 na1 vdd] [u $P 30 4 3 vg1 na1 vdd] [u pfet_01v8 1 0.15 1 vg1 ben vdd] $dp]]]] + 8}]
set y [expr {[row $y [list [list nw vdd [list $dp $mpn $mpp $dp]] \
    [list nw o1p [list [dum $P 10 1 o1p] [u $P 80 1 8 outp vbp1 o1p] [dum $P 10 1 o1p]]] \
    [list nw o1n [list [dum $P 10 1 o1n] [u $P 80 1 8 outn vbp1 o1n] [dum $P 10 1 o1n]]]]] + 8}]
# sense resistors side by side, 267 um of res_high_po 0.35 each
set y [expr {[row $y [list [list none vss [list {res 0.35 267 o1p cm1} {res 0.35 267 o1n cm1}]]]] + 8}]
# sense capacitors 24.4 um each, then the banks: C2 (11 x 15 plates + ring), C1 (5 x 11 + ring),
# plates at spice/biquad1.spice's unit sizes, 3.12 um (C2) and 3.16 um (C1) apart
set y [expr {[caparray 24.4 27.6 $y [list [list {o1p cm1} {o1n cm1}]]] + 4}]
set y [expr {[caparray 26.02 29.14 $y [centroid 11 15 {mp n2b0} {
    {1 {mp n2b0} {mp n2b0}} {36 {mp mn} {mn mp}} {3 {mp n2b1a} {mn n2b1b}}
    {6 {mp n2b2a} {mn n2b2b}} {12 {mp n2b3a} {mn n2b3b}} {24 {mp n2b4a} {mn n2b4b}}}]] + 4}]
set y [caparray 27.9 31.06 $y [centroid 5 11 {inp n1a0} {
    {12 {inp inn} {inn inp}} {1 {inp n1a1a} {inn n1a1b}} {2 {inp n1a2a} {inn n1a2b}}
    {4 {inp n1a3a} {inn n1a3b}} {8 {inp n1a4a} {inn n1a4b}}}]]

# ------------------------------------------------------------------ spines and ports
set i 1
foreach n $nets {
    if {[llength $hits($n)] == 0} { puts "net $n has no pin"; continue }
    set ys [lsort -real $hits($n)]
    set y1 [expr {[lindex $ys 0] - 1.0}]; set y2 [expr {[lindex $ys end] + 1.0}]
    rect metal4 [expr {$spx($n)-0.8}] $y1 [expr {$spx($n)+0.8}] $y2
    if {[lsearch $ports $n] >= 0} {
        box [s5 [expr {$spx($n)-0.8}]]um [s5 [expr {$y2-1.6}]]um [s5 [expr {$spx($n)+0.8}]]um [s5 $y2]um
        label $n c metal4
        port make $i
        incr i
    }
}

select top cell
puts "biquad1 bbox (um): [lmap v [box values] {expr {$v*0.005}}]"
writeall force
gds write biquad1.gds
quit -noprompt
