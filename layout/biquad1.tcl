# biquad1: the drawn core (spice/biquad1.spice), from the kit's device generators, to the
# floor plan of the clepipe architecture plan, section 9.2.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/biquad1.tcl
# Writes build/layout/biquad1.mag (+ device cells) and build/layout/biquad1.gds.
#
# Floor plan (um, y up, the differential axis at y = 0; leg + above it, leg - its mirror):
#
#   vdd, vss straps along the top edge (metal 5)
#   | C1 array | C1 sw | S: sinks, Ru, reference | P: Ma, Mb, Mc, Mp, Mf, sense | C2 sw | C2 array |
#   inp (upper) ...... axis band: Ru's vss strap | cmfb1's amplifier | twists ..... outp/outn
#   inn (lower)        mirror of the upper half                                      along the axis
#   vdd, vss straps along the bottom edge; bias lines and bank gates leave on the bottom edge
#
# How it is drawn: one half is drawn twice, once as it is (S = 1) and once mirrored about the
# axis (S = -1). Every device and wire of the upper half has its image in the lower half; in
# the image every leg net is the other leg's (inp <-> inn, mp <-> mn, a <-> b halves of a
# bank bit), so the two legs are drawn alike by construction. The leg nets are written here
# as templates: "@" this half's leg, "~" the other leg. A device group that holds both legs
# (the sinks, Mp1, Ma and Mb) puts both legs in every row, so each leg's centroid is on the
# axis. A leg net's two parts (upper and lower) meet at the axis through a twist; a shared
# net (vss, vns, vb, ...) runs straight across it.
#
# Wiring: each row of devices has a channel below and above it with one metal-3 track a net
# (metal-2 stubs from the pins); a column's tracks of one net meet on one metal-4 strap in
# the column's margin, drawn only over the rows that use it. Bank plates: tops by a metal-5
# strap over each row of plates, bottoms by metal 3 joined plate to plate along the row.
# No router: the rows, channels, straps and plate rows are the only wires.
#
# Matching: the sinks Ms1 as 5-finger units with both legs in every row (P N N P ..., the image
# row N P P N ...), the local reference's four units among them; Mp1 as 11-finger units alike;
# Ma and Mb each as two halves (13 and 12 fingers) in isolated p-wells of their own, the two
# legs' halves crosswise about the axis (a cross quad), a dummy finger at every row end; the
# Ru row interleaves the legs ABBA with the reference's Ru at its middle; every bank bit, bit 0
# included (plates of half a unit's area), in two halves of opposite orientation, each the
# other's image across the axis; the small bits 0..2 share the arrays' outer rows.
# Supplies: the Ru's vss ends of both halves on one metal-3 strap along the axis, which leaves
# at the reference's Ru on metal 5 to the vss straps at the top and bottom edges, so the
# reference and the sinks see one vss; Mp1's vdd on 2 um tracks to its strap and the edges.
# Wells and substrate: a p-tap ring around the block and around each array (the bottom plates'
# quiet return); every island of a row in its own ring (p-tap on the substrate, also around
# the resistors; p-tap inside a deep n-well for an isolated p-well; n-tap for an n-well).
# Fill blockage over both arrays and the transistor strip.

set out build/layout
file mkdir $out
cd $out
load biquad1 -silent
snap internal
tech unlock *

# ------------------------------------------------------------------ rule constants (um)
set TW 0.6           ;# channel track (metal 3) width unless set per net
set TS 0.6           ;# track to track space
set SW 1.6           ;# strap (metal 4) width unless set per net
set SS 1.4           ;# strap to strap space
set ISO 2.3          ;# isolated p-well ring to its deep n-well edge (deep n-well enclosure)
set DNS 7.0          ;# deep n-well to deep n-well, and to another island's ring
set ROWGAP 3.0       ;# channel to the next row's channel
set YT 10.0          ;# leg straps end this far from the axis; the twists lie inside
set YO 8.5           ;# outp/outn (metal 5) run this far from the axis to the right edge

# ------------------------------------------------------------------ primitives, mirror-aware
set S 1
proc s5 {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    global S
    set ya [expr {$S*$y1}]; set yb [expr {$S*$y2}]
    box [s5 [expr {min($x1,$x2)}]]um [s5 [expr {min($ya,$yb)}]]um [s5 [expr {max($x1,$x2)}]]um [s5 [expr {max($ya,$yb)}]]um
    paint $layer
}
proc sq {layer x y h} {
    # centred on the grid first, so a via keeps its size wherever it lands
    set x [s5 $x]; set y [s5 $y]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc v1 {x y} {
    set x [s5 $x]; set y [s5 $y]
    foreach m {metal1 metal2} { rect $m [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}] }
    sq via1 $x $y 0.13
}
proc v2 {x y} {
    set x [s5 $x]; set y [s5 $y]
    rect metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    sq via2 $x $y 0.14
}
proc v3 {x y} { sq metal3 $x $y 0.3; sq via3 $x $y 0.16 }
proc v4 {x y} { sq metal4 $x $y 0.8; sq metal5 $x $y 0.8; sq via4 $x $y 0.59 }
# a column of vias of one kind along y, at pitch p
proc vcol {kind x y1 y2 p} { for {set y $y1} {$y <= $y2 + 1e-6} {set y [expr {$y + $p}]} { $kind $x $y } }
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
    global S
    set y [expr {$S*$y}]
    box [s5 $x]um [s5 $y]um [s5 $x]um [s5 $y]um
    getcell $cell child 0 0
}

# ------------------------------------------------------------------ devices in rows
# unit: {dev w l nf d g s}. Strips alternate source (even) and drain (odd); the gate bars
# above and below are joined and taken out left of the first strip. Sources go towards the
# channel below, drains and gates to the channel above, each on its own metal-2 stub.
proc u {dev w l nf d g s} { return [list $dev $w $l $nf $d $g $s] }
proc dum {dev w l b} { return [list $dev $w $l 1 $b $b $b] }
proc pitch {l nf} { return [expr {$l < 0.2 && $nf > 1 ? $l + 0.33 : $l + 0.29}] }
proc unitw {u} { lassign $u dev w l nf; return [expr {$nf*[pitch $l $nf]}] }
proc mosh {u} { lassign $u dev w l nf; return [expr {double($w)/$nf/2 + 0.6}] }
proc mos {u x yc} {
    global req
    lassign $u dev w l nf d g s
    set p [pitch $l $nf]
    set wf [expr {round(double($w) / $nf * 200) / 200.0}]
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
    set yb [expr {$yc + $wf/2 + $off}]
    set ybb [expr {$yc - $wf/2 - $off}]
    rect metal1 [expr {$x-0.73}] $yb [expr {$x + $nf*$p - 0.165}] [expr {$yb+0.23}]
    rect metal1 [expr {$x-0.73}] [expr {$ybb-0.23}] [expr {$x + $nf*$p - 0.165}] $ybb
    rect metal1 [expr {$x-0.73}] [expr {$ybb-0.23}] [expr {$x-0.47}] [expr {$yb+0.23}]
    v1 [expr {$x-0.6}] [expr {$yb+0.115}]
    lappend req(up) [list $g [expr {$x-0.6}] [expr {$yb+0.115}]]
}
# res: {res l top bot}, res_high_po 0.35 wide, vertical; top pin up, bottom pin down
proc res {u x yc} {
    global req
    lassign $u dev l top bot
    place [devcell res_high_po_0p35 w 0.35 l $l nx 1 guard 0] [expr {$x + 0.5}] $yc
    set xp [expr {$x + 0.5}]
    set yt [expr {$yc + $l/2 + 1.7}]
    v1 $xp $yt; lappend req(up) [list $top $xp $yt]
    set yd [expr {2*$yc - $yt}]
    v1 $xp $yd; lappend req(dn) [list $bot $xp $yd]
}
# an antenna diode {diode net}: n-diffusion in the p-substrate, its net on the channel above
proc dio {u x yc} {
    global req
    lassign $u dev net
    place [devcell diode_pw2nd_05v5 w 0.45 l 0.45] [expr {$x + 0.86}] $yc
    sq mcon [expr {$x + 0.86}] $yc 0.085
    sq metal1 [expr {$x + 0.86}] $yc 0.145
    v1 [expr {$x + 0.86}] $yc
    lappend req(up) [list $net [expr {$x + 0.86}] $yc]
}
proc uwidth {u} {
    switch [lindex $u 0] { res { return 1.0 } dio { return 1.72 } default { return [unitw $u] } }
}
proc uhalf {u} {
    switch [lindex $u 0] { res { return [expr {[lindex $u 1]/2 + 2.9}] } dio { return 1.2 } default { return [mosh $u] } }
}

# channel order: by name, so each leg pair (in@ in~, s1@ s1~ ...) lies side by side; every
# other row swaps each pair, so over a column each leg has the same neighbours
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
proc tw {n} { global TW tw; expr {[info exists tw($n)] ? $tw($n) : $TW} }

# A row of islands {kind body units} from x0, its lower channel's edge at ybot (half
# coordinates; "axis" centres the row on the axis). kind: sub (p-tap ring), iso (p-tap
# ring in a deep n-well tied to vdd), nw (n-well with its n-tap ring), none. Each net's
# track runs from its pins to its strap (strapx, when the column has one) and is noted in
# trk for the strap. Returns the top of the upper channel.
proc row {x0 ybot islands} {
    global req ISO DNS ROWGAP TS strapx trk
    array set req {up {} dn {}}
    set h 0; set iso 0
    foreach isl $islands {
        lassign $isl kind body units
        if {$kind eq "iso"} { set iso 1 }
        foreach u $units { set h [expr {max($h, [uhalf $u])}] }
    }
    set hr [expr {$h + 0.5}]
    set he [expr {$hr + ($iso ? $ISO : 0.7)}]
    set x $x0
    set pend {}
    foreach isl $islands {
        lassign $isl kind body units
        set x [expr {$x + ($kind eq "iso" ? $ISO : 0.7)}]
        set xr $x
        set x [expr {$x + 1.5}]
        set uxs {}
        foreach u $units { lappend uxs $x; set x [expr {$x + [uwidth $u] + ([lindex $u 0] eq "res" ? 0.6 : 1.3)}] }
        set xe [expr {$x + 0.6}]
        set hi 0
        foreach u $units { set hi [expr {max($hi, [uhalf $u])}] }
        lappend pend [list $kind $body $xr $xe $units $uxs [expr {$hi + 0.5}]]
        set x [expr {$xe + ($kind eq "iso" ? $ISO + $DNS : 3.0)}]
        set xend [expr {$xe + ($kind eq "iso" ? $ISO : 0.0)}]
    }
    set dnets {}; set unets {}
    foreach isl $pend {
        lassign $isl kind body xr xe units
        foreach u $units {
            switch [lindex $u 0] {
                res { lappend unets [lindex $u 2]; lappend dnets [lindex $u 3] }
                dio { lappend unets [lindex $u 1] }
                default { lassign $u dev w l nf d g s; lappend unets $d $g; lappend dnets $s }
            }
        }
        if {$kind ne "none"} { lappend dnets $body }
        if {$kind eq "iso"} { lappend dnets vdd }
    }
    set ::flip [expr {!$::flip}]
    set dnets [order $dnets]; set unets [order $unets]
    set hd 1.0; foreach n $dnets { set hd [expr {$hd + [tw $n] + $TS}] }
    set hu 1.0; foreach n $unets { set hu [expr {$hu + [tw $n] + $TS}] }
    if {$ybot eq "axis"} { set ybot [expr {-($hd + $he)}] }
    set yc [expr {$ybot + $hd + $he}]
    foreach isl $pend {
        lassign $isl kind body x1 x2 units uxs hr
        foreach u $units ux $uxs {
            switch [lindex $u 0] { res { res $u $ux $yc } dio { dio $u $ux $yc } default { mos $u $ux $yc } }
        }
        set ry1 [expr {$yc - $hr}]; set ry2 [expr {$yc + $hr}]
        ringbox $kind $x1 $ry1 $x2 $ry2
        if {$kind ne "none"} {
            ringpad [expr {$x1 + 0.45}] $ry1
            lappend req(dn) [list $body [expr {$x1 + 0.45}] $ry1]
        }
        if {$kind eq "iso"} {
            set py [expr {$ry1 - 1.63}]
            ringpad [expr {$x1 - 1.0}] $py
            lappend req(dn) [list vdd [expr {$x1 - 1.0}] $py]
        }
    }
    foreach {dir nl} [list dn $dnets up $unets] {
        array unset xlo; array unset xhi
        foreach r $req($dir) {
            lassign $r n x
            if {![info exists xlo($n)]} { set xlo($n) $x; set xhi($n) $x }
            set xlo($n) [expr {min($xlo($n), $x)}]; set xhi($n) [expr {max($xhi($n), $x)}]
        }
        set yk [expr {$dir eq "dn" ? $yc - $he - 1.0 : $yc + $he + 1.0}]
        set vias {}
        foreach n $nl {
            set w [tw $n]
            set ty($n) [expr {$dir eq "dn" ? $yk - $w/2 : $yk + $w/2}]
            set a $xlo($n); set b $xhi($n)
            if {[info exists strapx($n)]} {
                foreach sx $strapx($n) {
                    set a [expr {min($a, $sx)}]; set b [expr {max($b, $sx)}]
                    set sww [expr {[info exists ::sw($n)] ? $::sw($n) : $::SW}]
                    if {$w >= 1.0} {
                        lappend vias [list $sx $ty($n) [expr {min($sww, 4.0)-0.4}] [expr {$w-0.4}]]
                    } else { lappend vias [list $sx $ty($n) 0 0] }
                }
                lappend trk($n) $ty($n)
            }
            rect metal3 [expr {$a-0.3}] [expr {$ty($n)-$w/2}] [expr {$b+0.3}] [expr {$ty($n)+$w/2}]
            foreach v $vias { lassign $v vx vy wx wy; if {$wx > 0} { vpad via3 $vx $vy $wx $wy } else { v3 $vx $vy } }
            set vias {}
            set yk [expr {$dir eq "dn" ? $yk - $w - $TS : $yk + $w + $TS}]
        }
        foreach r $req($dir) {
            lassign $r n x y
            if {[tw $n] >= 1.0} {
                # a net that carries the banks' or the supply's current: 0.5 um stubs and a
                # column of via-2 cuts into its track
                rect metal2 [expr {$x-0.25}] [expr {min($y,$ty($n))-0.13}] [expr {$x+0.25}] [expr {max($y,$ty($n))+[tw $n]/2}]
                vpad via2 $x $ty($n) 0.3 [expr {[tw $n]-0.4}]
            } else {
                rect metal2 [expr {$x-0.13}] [expr {min($y,$ty($n))-0.13}] [expr {$x+0.13}] [expr {max($y,$ty($n))+0.13}]
                v2 $x $ty($n)
            }
        }
    }
    global rowext
    set rowext [list [expr {$yc - $he - $hd}] [expr {$yc + $he + $hu}] $x0 $xend]
    return [expr {$yc + $he + $hu + $ROWGAP}]
}
# a tap ring with a contact every 3 um, not a continuous row of them: the same tap, and
# an RC extraction of the core a few thousand resistors instead of about ninety thousand
proc thinring {ctype dtype x1 y1 x2 y2} {
    global S
    set ya [expr {min($S*$y1,$S*$y2)}]; set yb [expr {max($S*$y1,$S*$y2)}]
    set S0 $S; set S 1
    foreach {a b c d} [list $x1 $ya $x2 $ya  $x1 $yb $x2 $yb  $x1 $ya $x1 $yb  $x2 $ya $x2 $yb] {
        box [s5 [expr {$a-0.085}]]um [s5 [expr {$b-0.085}]]um [s5 [expr {$c+0.085}]]um [s5 [expr {$d+0.085}]]um
        erase $ctype
        paint $dtype
        paint li
        set n [expr {max(1, int(hypot($c-$a, $d-$b) / 3.0))}]
        for {set i 0} {$i <= $n} {incr i} {
            set x [expr {$a + ($c-$a)*$i/double($n)}]; set y [expr {$b + ($d-$b)*$i/double($n)}]
            set x [expr {min(max($x, $x1+0.4), $x2-0.4)}]; set y [expr {min(max($y, $ya+0.4), $yb-0.4)}]
            if {$a == $c} { set x $a } else { set y $b }
            box [s5 [expr {$x-0.085}]]um [s5 [expr {$y-0.085}]]um [s5 [expr {$x+0.085}]]um [s5 [expr {$y+0.085}]]um
            paint $ctype
        }
    }
    set S $S0
}
proc ringbox {kind x1 y1 x2 y2} {
    box [s5 $x1]um [s5 [expr {min($::S*$y1,$::S*$y2)}]]um [s5 $x2]um [s5 [expr {max($::S*$y1,$::S*$y2)}]]um
    switch $kind {
        sub { sky130::subconn_guard_draw; thinring psc psd $x1 $y1 $x2 $y2 }
        iso {
            sky130::subconn_guard_draw
            thinring psc psd $x1 $y1 $x2 $y2
            box [s5 $x1]um [s5 [expr {min($::S*$y1,$::S*$y2)}]]um [s5 $x2]um [s5 [expr {max($::S*$y1,$::S*$y2)}]]um
            box grow c 1.6um
            sky130::deep_nwell_draw
        }
        nw {
            rect nwell [expr {$x1-0.4}] [expr {$y1-0.4}] [expr {$x2+0.4}] [expr {$y2+0.4}]
            box [s5 $x1]um [s5 [expr {min($::S*$y1,$::S*$y2)}]]um [s5 $x2]um [s5 [expr {max($::S*$y1,$::S*$y2)}]]um
            sky130::guard_ring_draw nsc nsd
            thinring nsc nsd $x1 $y1 $x2 $y2
        }
    }
}

# the straps of a column: for each net noted in trk, metal 4 at strapx from its lowest to
# its highest track; a shared net from the axis (its mirror joins it there), a leg net
# from YT (a twist joins the two legs' parts), a net in ends() to the block's edge
proc straps {} {
    global strapx trk YT SW sw ends YEDGE
    foreach n [array names trk] {
        set ys [lsort -real $trk($n)]
        set w [expr {[info exists sw($n)] ? $sw($n) : $SW}]
        set y1 [expr {[lindex $ys 0] - $w/2}]
        set y2 [expr {[lindex $ys end] + $w/2}]
        if {[string match {*[@~]*} $n]} {
            if {[lsearch $::twisted $n] >= 0} { set y1 $YT }
        } else { set y1 0 }
        if {[lsearch $ends $n] >= 0} { set y2 $YEDGE }
        foreach x $strapx($n) { rect metal4 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
    }
}
# the twist joining two leg straps at xa and xb (metal 4, ending at YT): the upper part at
# xa drops to metal 5 and crosses to xb below the axis; the upper part at xb drops to metal
# 3 and crosses to xa. Drawn once, not mirrored.
proc twist {xa xb w} {
    global S YT
    set S 1
    set hw [expr {$w/2}]
    # xa upper -> metal 5 across to xb -> down at xb -> xb lower
    set h5 [expr {max(min($w, 4.0), 2.0)}]; set c5 [expr {1.0 + $h5/2}]; set hv [expr {max($hw, 1.0)}]
    rect metal4 [expr {$xa-$hw}] 0.5 [expr {$xa+$hw}] $YT
    rect metal4 [expr {$xb-$hw}] -$YT [expr {$xb+$hw}] -0.5
    rect metal5 [expr {$xa-$hv}] 1.0 [expr {$xb+$hv}] [expr {1.0+$h5}]
    rect metal5 [expr {$xb-$hv}] [expr {-1.0-$h5}] [expr {$xb+$hv}] [expr {1.0+$h5}]
    foreach {x y} [list $xa $c5 $xb -$c5] { vpad via4 $x $y [expr {$w-0.8}] [expr {$h5-0.8}] }
    # xb upper -> metal 3 across to xa -> down at xa -> xa lower
    set h3 [expr {min($w, 3.0)}]; set y3 [expr {2.5 + $h5}]
    rect metal4 [expr {$xb-$hw}] [expr {$y3-0.3}] [expr {$xb+$hw}] $YT
    rect metal4 [expr {$xa-$hw}] -$YT [expr {$xa+$hw}] [expr {0.3-$y3}]
    rect metal3 [expr {$xa-$h3/2}] $y3 [expr {$xb+$hw}] [expr {$y3+$h3}]
    rect metal3 [expr {$xa-$h3/2}] [expr {-$y3-$h3}] [expr {$xa+$h3/2}] [expr {$y3+$h3}]
    foreach {x y} [list $xb [expr {$y3+$h3/2}] $xa [expr {-$y3-$h3/2}]] { vpad via3 $x $y [expr {min($w,$h3)-0.4}] [expr {$h3-0.4}] }
}
# a via area of a size (at least one cut; a larger area is filled with cuts in the GDS)
proc vpad {kind x y wx wy} {
    set min [dict get {via2 0.28 via3 0.32 via4 1.18} $kind]
    set wx [expr {max($wx, $min)}]; set wy [expr {max($wy, $min)}]
    set x [s5 $x]; set y [s5 $y]
    if {$kind eq "via4"} {
        rect metal4 [expr {$x-$wx/2-0.2}] [expr {$y-$wy/2-0.2}] [expr {$x+$wx/2+0.2}] [expr {$y+$wy/2+0.2}]
        rect metal5 [expr {$x-max($wx/2+0.31,0.8)}] [expr {$y-max($wy/2+0.31,0.8)}] [expr {$x+max($wx/2+0.31,0.8)}] [expr {$y+max($wy/2+0.31,0.8)}]
    }
    if {$kind eq "via3"} {
        rect metal3 [expr {$x-$wx/2-0.1}] [expr {$y-$wy/2-0.1}] [expr {$x+$wx/2+0.1}] [expr {$y+$wy/2+0.1}]
        rect metal4 [expr {$x-$wx/2-0.1}] [expr {$y-$wy/2-0.1}] [expr {$x+$wx/2+0.1}] [expr {$y+$wy/2+0.1}]
    }
    rect $kind [expr {$x-$wx/2}] [expr {$y-$wy/2}] [expr {$x+$wx/2}] [expr {$y+$wy/2}]
}

# ------------------------------------------------------------------ the floor plan
set N nfet_01v8; set NL nfet_01v8_lvt; set P pfet_01v8_lvt
set RDEG 29        ;# the sinks' degeneration unit Ru, res_high_po 0.35 x 29 (~28 kohm)
set WAB 6.8        ;# finger width of Ma, Mb (170 um in 25 fingers)

# C1: 4 columns of 27.9 um plates at 31.06 um; C2: 12 columns of 26.02 um plates at 29.14 um
set C1W 27.9; set C1P 31.06; set C1S 19.73   ;# bit-0 half plate: half a unit's area
set C2W 26.02; set C2P 29.14; set C2S 22.53  ;# bit-0 half: two plates of 3/4 a plate each

# Bank rows of a half array, from the axis outwards: a row is a list of slots from the
# strip side outwards, each slot {bottom-net plate-side} or {} (empty). Every plate's top is
# this half's leg (C1: X@, C2: m@).
#  C1 (per half 12 fixed + bits 8, 4, 2, 1, 1/2): fixed in~, bits n1aK%
#  C2 (per half 36 fixed + bits 24, 12, 6, 3, two 3/4 plates): fixed m~, bits n2bK%
proc fullrow {net w n} { return [lrepeat $n [list $net $w]] }
set c1rows [list [fullrow in~ $C1W 4] [fullrow in~ $C1W 4] [fullrow in~ $C1W 4] \
    [fullrow n1a4% $C1W 4] [fullrow n1a4% $C1W 4] [fullrow n1a3% $C1W 4] \
    [list [list n1a0% $C1S] [list n1a1% $C1W] [list n1a2% $C1W] [list n1a2% $C1W]]]
set c2rows [list [fullrow m~ $C2W 12] [fullrow m~ $C2W 12] [fullrow m~ $C2W 12] \
    [fullrow n2b4% $C2W 12] [fullrow n2b4% $C2W 12] [fullrow n2b3% $C2W 12] \
    [concat [fullrow n2b0% $C2S 2] [fullrow n2b1% $C2W 3] [fullrow n2b2% $C2W 6] [list {}]]]

# Draw a half array: slots from xs (the strip-side edge) in direction dir (+1 right, -1
# left), rows from y0 at pitch py. Bottoms of neighbouring plates of one net are joined in
# metal 3; each row's segment nearest the strip is extended to xs; a farther segment gets a
# metal-3 track beyond the outer row (tracks outwards in order) that also ends at xs. Tops:
# a metal-5 strap over each row from xs to xfar. Fills seg(net) with {y1 y2 ytrack}
# (ytrack "" for a direct segment). Returns the outer y of the tracks.
proc bank {xs dir y0 px py rows xm5 xfar} {
    global seg
    array unset seg
    set ntr 0
    set r 0
    foreach rw $rows {
        set cy [expr {$y0 + ($r + 0.5)*$py}]
        set k 0; set runs {}
        foreach slot $rw {
            set cx [expr {$xs + $dir*($k + 0.5)*$px}]
            if {[llength $slot]} {
                lassign $slot net w
                place [devcell cap_mim_m3_1 w $w l $w] $cx $cy
                foreach f {-0.3 0.0 0.3} { v4 [expr {$cx + $f*$w - 0.7}] $cy }
                if {[llength $runs] && [lindex $runs end 0] eq $net} {
                    lset runs end 2 $cx
                } else { lappend runs [list $net $cx $cx $w] }
            }
            incr k
        }
        set xe [expr {$xfar > $xm5 ? $xm5 - 1.0 : $xm5 + 1.0}]
        rect metal5 $xe [expr {$cy-5}] $xfar [expr {$cy+5}]
        vcol v4 $xm5 [expr {$cy-4}] [expr {$cy+4}] 2.0
        lappend ::bankrows $cy
        set first 1
        foreach rn $runs {
            lassign $rn net c1 c2 w
            set hb [expr {$w/2 + 0.2}]
            set xa [expr {$c1 - $dir*($w/2)}]
            rect metal3 $xa [expr {$cy-$hb+1.0}] $c2 [expr {$cy+$hb-1.0}]
            if {$first} {
                rect metal3 [expr {$xs - $dir*2.0}] [expr {$cy-$hb+1.0}] $xa [expr {$cy+$hb-1.0}]
                if {[info exists seg($net)]} { lset seg($net) 1 $cy } else { set seg($net) [list $cy $cy ""] }
            } else {
                # a track beyond the outer row
                set yt [expr {$y0 + [llength $rows]*$py + 0.6 + 1.6*$ntr}]
                rect metal3 $xs [expr {$yt-0.5}] $c1 [expr {$yt+0.5}]
                rect metal3 [expr {$c1-0.5}] [expr {$cy+$hb-1.5}] [expr {$c1+0.5}] [expr {$yt+0.5}]
                set seg($net) [list $cy $cy $yt]
                incr ntr
            }
            set first 0
        }
        incr r
    }
    return [expr {$y0 + [llength $rows]*$py + 0.6 + 1.6*$ntr + 1.0}]
}

# A bank switch {w nf} at x (left edge of its first strip), centred at yc: the drains joined
# by metal 2 above, the sources below, the gate via at its left. Returns {xr yd ys yg}:
# right end, drain bar y, source bar y, gate via y.
proc bswitch {dev w nf x yc} {
    set p [pitch 0.15 $nf]
    set wf [expr {round(double($w) / $nf * 200) / 200.0}]
    place [devcell $dev w $wf l 0.15 nf $nf guard 0 topc 1 botc 1] [expr {$x + $nf*$p/2.0}] $yc
    set yd [expr {$yc + $wf/2 - 0.16}]; set ys [expr {$yc - $wf/2 + 0.16}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x + $i*$p}]
        if {$i % 2} { v1 $xi $yd } else { v1 $xi $ys }
    }
    set xr [expr {$x + $nf*$p}]
    # drain and source bars: metal-2 bands beyond the strips' vias, each with a row of via-2
    # cuts along it under a metal-3 band (the bank current's path)
    rect metal2 [expr {$x + $p - 0.13}] [expr {$yd-0.16}] [expr {$xr + 0.6}] [expr {$yd+0.84}]
    vpad via2 [expr {($x + $p + $xr + 0.45)/2}] [expr {$yd+0.45}] [expr {$xr + 0.45 - $x - $p}] 0.4
    rect metal3 [expr {$x + $p - 0.2}] [expr {$yd+0.1}] [expr {$xr + 0.75}] [expr {$yd+0.8}]
    rect metal2 [expr {$x - 0.13}] [expr {$ys-0.84}] [expr {$xr + 0.13}] [expr {$ys+0.16}]
    vpad via2 [expr {($x + $xr)/2}] [expr {$ys-0.45}] [expr {max($xr - $x - 0.1, 0.28)}] 0.4
    rect metal3 [expr {$x - 2.6}] [expr {$ys-0.8}] [expr {$xr + 0.2}] [expr {$ys-0.1}]
    set yb [expr {$yc + $wf/2 + 0.16}]
    set ybb [expr {$yc - $wf/2 - 0.16}]
    rect metal1 [expr {$x-0.73}] $yb [expr {$xr - 0.165}] [expr {$yb+0.23}]
    rect metal1 [expr {$x-0.73}] [expr {$ybb-0.23}] [expr {$xr - 0.165}] $ybb
    rect metal1 [expr {$x-0.73}] [expr {$ybb-0.23}] [expr {$x-0.47}] [expr {$yb+0.23}]
    v1 [expr {$x-0.6}] [expr {$yb+0.115}]
    return [list $xr $yd $ys [expr {$yb+0.115}]]
}

# ------------------------------------------------------------------ x positions (um)
# left to right: C1 array, its switches, the bank-gate lines ga, the X straps, column S,
# the straps between S and P, column P, its straps towards C2, the lines gb, C2's switches,
# C2 array. Strap widths: the X and m nets carry the banks' current (4 um), vdd Mp1's.
set XC1F 6.0                                  ;# C1's far (left) edge; inp/inn bars left of it
set XC1 [expr {$XC1F + 4*$C1P}]               ;# C1's strip-side edge
set XSW1 [expr {$XC1 + 3.0}]                  ;# C1 switch island
set XGA [expr {$XSW1 + 14.0}]                 ;# ga0..ga4 lines (metal 3, 1.2 um pitch)
set XS0 [expr {$XGA + 5*1.2 + 4.0}]
array set sw {in@ 6 in~ 6 m@ 6 m~ 6 vdd 3 vss 3}
# the X and m tracks carry the banks' current to Ma and Mb: 2 um
array set tw {in@ 2.0 in~ 2.0 m@ 2.0 m~ 2.0}
# strap positions of a column (array col), from x rightwards; returns the next free x
proc lay {col names x} {
    global sw SW SS
    upvar #0 $col c
    foreach n $names {
        set w [expr {[info exists sw($n)] ? $sw($n) : $SW}]
        set x [expr {$x + $w/2}]
        lappend c($n) $x
        set x [expr {$x + $w/2 + $SS}]
    }
    return $x
}
set x [lay colS {in~ in@} $XS0]
set XSROW [expr {$x + 0.5}]
set WS 152.0
set x [lay colS {vss vdd sr1 xr1 s1@ s1~ vcx benb vns in@ in~} [expr {$XSROW + $WS}]]
set colP(in@) [lindex $colS(in@) end]; set colP(in~) [lindex $colS(in~) end]
set colP(vns) $colS(vns)
set XPROW [expr {$x + 0.5}]
set WP 118.0
set x [lay colP {vdd vss vg1 cm1 o1@ o1~ out@ vb vbp1 vref1 ben m@ m~} [expr {$XPROW + $WP}]]
set XGB [expr {$x + 1.0}]
set XSW2 [expr {$XGB + 5*1.2 + 2.0}]
set XC2 [expr {$XSW2 + 24.0}]                 ;# C2's strip-side edge
set XC2F [expr {$XC2 + 12*$C2P}]
set XEND [expr {$XC2F + 6.0}]
set YEDGE 242.0                               ;# the block's top edge (the bottom is -YEDGE)
set twisted {in@ in~ s1@ s1~ m@ m~ o1@ o1~}
set Y0 11.0                                   ;# first plate row from the axis
set ends {vns vcx benb vb vbp1 vref1 ben vdd vss}
set bankrows {}

# ------------------------------------------------------------------ the circuit's units
# sinks: Ms1 as 5-finger units of 10/4 (both legs in every row; the mirror puts each leg's
# other units in the image rows, so both legs' centroids coincide), the local reference's
# four single units between them, dummies at the row ends
set msP [u $N 50 4 5 in@ vns s1@]; set msN [u $N 50 4 5 in~ vns s1~]
set nr [u $N 10 4 1 xr1 vns sr1]; set dn4 [dum $N 10 4 vss]
proc halfdev {dev wf d g s nf l b} {
    global ISO
    return [list iso $b [list [dum $dev $wf $l $b] [u $dev [expr {$wf*$nf}] $l $nf $d $g $s] [dum $dev $wf $l $b]]]
}
# the degeneration row: a half holds 28 Ru of its own leg, 27 of the other (its image
# the other way round: 55 a leg), one of the reference's two at its middle; ABBA order
proc rurow {} {
    global RDEG
    set l {}
    for {set i 0} {$i < 55} {incr i} {
        set leg [expr {($i % 4 == 0 || $i % 4 == 3) ? "s1~" : "s1@"}]
        if {$i == 27} { lappend l [list res $RDEG sr1 vss] }
        lappend l [list res $RDEG $leg vss]
    }
    return $l
}
# cmfb1's sense resistor (267 um) as sixteen 16.6875 um segments in series, folded
proc sense {} {
    set l {}
    set nodes [list o1@]
    for {set i 1} {$i < 16} {incr i} { lappend nodes rs@$i }
    lappend nodes cm1
    for {set i 1} {$i <= 16} {incr i} {
        set a [lindex $nodes [expr {$i-1}]]; set b [lindex $nodes $i]
        if {$i % 2} { lappend l [list res 16.6875 $a $b] } else { lappend l [list res 16.6875 $b $a] }
    }
    return $l
}
proc usecol {c} {
    global strapx trk
    array unset strapx; array unset trk
    upvar #0 $c col
    array set strapx [array get col]
}

# ------------------------------------------------------------------ the axis band (once)
# cmfb1's amplifier on the axis in column P: pair ABBA between dummies, its tail (8 sink
# units' worth, source on its four Ru), the two source resistors, the pfet loads and the
# power-down switch in an n-well, an antenna diode on ben
set S 1
usecol colP
set ea [u $N 20 2 1 na1 cm1 sa1]; set eb [u $N 20 2 1 vg1 vref1 sb1]; set d2 [dum $N 20 2 vss]
set rt [list res $RDEG vss st1]
row $XPROW axis [list \
    [list sub vss [list $d2 $ea $eb $eb $ea $d2 [u $N 80 4 8 tl1 vns st1] $dn4 {dio ben}]] \
    [list sub vss [list $rt $rt {res 3.3 tl1 sa1} {res 3.3 tl1 sb1} $rt $rt]] \
    [list nw vdd [list [u $P 30 4 3 na1 na1 vdd] [u $P 30 4 3 vg1 na1 vdd] [u pfet_01v8 1 0.15 1 vg1 ben vdd]]]]
set YAXP [expr {[lindex $rowext 1] + $ROWGAP}]
array set axtrk [array get trk]

# ------------------------------------------------------------------ one half
proc drawhalf {} {
    global S XSROW XPROW XC1 XC1F XC2 XC2F XSW1 XSW2 XGA XGB C1P C2P Y0 YEDGE YO YAXP
    global colS colP c1rows c2rows seg msP msN nr dn4 N NL P WAB RDEG tw trk axtrk rowext
    global XEND ROWGAP WP

    # ---- column S: degeneration row on the axis, four sink rows
    usecol colS
    set tw(vss) 4.0
    set y [row $XSROW 0 [list [list sub vss [rurow]]]]
    unset tw(vss)
    set xr0 [lindex $rowext 2]; set xr1 [lindex $rowext 3]
    # the vss track of both halves is one strap across the axis; it leaves at the
    # reference's Ru (the row's middle) on metal 5 to the edge straps
    rect metal3 $xr0 0 $xr1 1.0
    set xm [expr {$XSROW + 2.2 + 27.5*1.6}]
    rect metal4 [expr {$xm-5}] 0 [expr {$xm+5}] 4.6
    foreach xx [list [expr {$xm-4}] [expr {$xm-2}] $xm [expr {$xm+2}] [expr {$xm+4}]] { v3 $xx 1.6 }
    rect metal4 [expr {$xm-5}] 0 [expr {$xm+5}] [expr {$YEDGE-8}]
    foreach xx [list [expr {$xm-3}] $xm [expr {$xm+3}]] { v4 $xx [expr {$YEDGE-11}] }
    set y [row $XSROW $y [list [list sub vss [list $dn4 $msP $msN $msN $msP $msP $msN $dn4]]]]
    set y [row $XSROW $y [list [list sub vss [list $dn4 $msN $msP $nr $nr $msP $msN $dn4]] \
        [list iso xr1 [list [dum $N 5 1 xr1] [u $N 5 1 1 vns vcx xr1] [dum $N 5 1 xr1]]] \
        [list sub vss [list [u $N 0.5 0.15 1 vns benb vss] {dio benb}]]]]
    set y [row $XSROW $y [list [list sub vss [list $dn4 $msP $msN $msN $msP $msP $msN $dn4]]]]
    set y [row $XSROW $y [list [list sub vss [list $dn4 $msN $msP $msP $msN $msN $msP $dn4]]]]
    # the X nets across the column on metal 5, two bars a net, between the C1 rows' straps:
    # the banks' and the input's current reaches Ma without the rows' tracks
    foreach {n yb} {in@ 42 in@ 135 in~ 73 in~ 166} {
        set xl [lindex $colS($n) 0]; set xr [lindex $colS($n) end]
        rect metal5 [expr {$xl-1}] [expr {$yb-3}] [expr {$xr+1}] [expr {$yb+3}]
        foreach x [list $xl $xr] { vcol v4 $x [expr {$yb-2}] [expr {$yb+2}] 2.0 }
        lappend trk($n) $yb
    }
    straps

    # ---- column P: Ma, Mb (+ Mc) as crosswise halves in isolated p-wells, Mp1, the fold
    usecol colP
    array set trk [array get axtrk]
    set y $YAXP
    set y [row $XPROW $y [list [halfdev $NL $WAB m@ m~ in@ 13 1 in@] [halfdev $NL $WAB m~ m@ in~ 12 1 in~]]]
    # Mb's row against the column's right side, next to the m straps: Mb's sources are the C2
    # bank's low-impedance end
    set y [row [expr {$XPROW + $WP - 83}] $y [list [halfdev $NL $WAB o1@ vb m@ 13 1 m@] [halfdev $NL $WAB o1~ vb m~ 12 1 m~] \
        [halfdev $NL 10 vdd vb o1@ 2 0.5 o1@]]]
    set dp [dum $P 10 4 vdd]
    set mpP [u $P 220 4 11 o1@ vg1 vdd]; set mpN [u $P 220 4 11 o1~ vg1 vdd]
    set tw(vdd) 2.0
    set y [row $XPROW $y [list [list nw vdd [list $dp $mpP $mpN $dp]]]]
    set y [row $XPROW $y [list [list nw vdd [list $dp $mpN $mpP $dp]]]]
    unset tw(vdd)
    set y [row $XPROW $y [list [list nw o1@ [list [dum $P 10 1 o1@] [u $P 80 1 8 out@ vbp1 o1@] [dum $P 10 1 o1@]]] \
        [list sub vss [sense]]]]
    # the sense capacitor (30 x 19.85 um, beside the fold): top on o1@ by metal 5, bottom on
    # cm1 by metal 3
    set yc [expr {([lindex $rowext 0] + [lindex $rowext 1])/2}]
    set cx [expr {[lindex $rowext 3] + 18}]; set cy $yc
    place [devcell cap_mim_m3_1 w 30 l 19.85] $cx $cy
    foreach f {-0.3 0.0 0.3} { v4 [expr {$cx + $f*30 - 0.7}] $cy }
    rect metal5 [expr {$cx-14}] [expr {$cy-1.5}] [lindex $colP(o1@) 0] [expr {$cy+1.5}]
    v4 [lindex $colP(o1@) 0] $cy
    lappend trk(o1@) $cy
    rect metal3 [expr {$cx+14}] [expr {$cy-8.3}] [expr {[lindex $colP(cm1) 0]+0.3}] [expr {$cy-7.7}]
    v3 [lindex $colP(cm1) 0] [expr {$cy-8}]
    lappend trk(cm1) [expr {$cy-8}]
    set cy $y
    if {$cy > $YEDGE - 4} { error "column P reaches the block edge: $cy" }
    straps
    # outp / outn: from the fold's strap down to YO, then on metal 5 along the axis
    set xo [lindex $colP(out@) 0]
    rect metal4 [expr {$xo-0.8}] [expr {$YO-0.8}] [expr {$xo+0.8}] [lindex [lsort -real $trk(out@)] 0]
    v4 $xo $YO
    rect metal5 [expr {$xo-0.8}] [expr {$YO-1.5}] $XEND [expr {$YO+1.5}]

    # ---- C1 bank (left of the strip) and its switches
    set ::bankrows {}
    set ytop [bank $XC1 -1 $Y0 $C1P $C1P $c1rows [lindex $colS(in@) 0] 1.0]
    set ::ytopC1 $ytop
    # inp / inn: a metal-5 bar joining the rows' tops at the left edge
    rect metal5 1.0 [expr {[lindex $::bankrows 0]-5}] 5.0 [expr {[lindex $::bankrows end]+5}]
    # fixed rows' bottoms to in~ on metal 4
    foreach r {0 1 2} {
        set cy [lindex $::bankrows $r]
        rect metal3 $XC1 [expr {$cy-3}] [expr {$XC1+1.8}] [expr {$cy+3}]
        foreach dy {-2 -1 0 1 2} { v3 [expr {$XC1+1.2}] [expr {$cy+$dy}] }
        rect metal4 [expr {$XC1+0.6}] [expr {$cy-2.6}] [lindex $colS(in~) 0] [expr {$cy+2.6}]
    }
    c1switches
    # the X straps on the C1 side reach every bank row
    foreach n {in@ in~} { set x [lindex $colS($n) 0]; rect metal4 [expr {$x-3}] $::YT [expr {$x+3}] [expr {$ytop-2}] }
    # ---- C2 bank (right of the strip) and its switches
    set ::bankrows {}
    set ytop [bank $XC2 1 $Y0 $C2P $C2P $c2rows [lindex $colP(m@) 0] [expr {$XC2F - 1.0}]]
    set ::ytopC2 $ytop
    foreach r {0 1 2} {
        set cy [lindex $::bankrows $r]
        rect metal3 [expr {$XC2-1.8}] [expr {$cy-3}] $XC2 [expr {$cy+3}]
        foreach dy {-2 -1 0 1 2} { v3 [expr {$XC2-1.2}] [expr {$cy+$dy}] }
        rect metal4 [lindex $colP(m~) 0] [expr {$cy-2.6}] [expr {$XC2-0.6}] [expr {$cy+2.6}]
    }
    c2switches
    foreach n {m@ m~} { set x [lindex $colP($n) 0]; rect metal4 [expr {$x-3}] $::YT [expr {$x+3}] [expr {$ytop-2}] }

    # ---- bank gate lines to the bottom edge
    for {set k 0} {$k < 5} {incr k} {
        set xg [expr {$XGA + 1.2*$k}]; rect metal3 [expr {$xg-0.3}] 0 [expr {$xg+0.3}] [expr {$YEDGE-1}]
        set xg [expr {$XGB + 1.2*$k}]; rect metal3 [expr {$xg-0.3}] 0 [expr {$xg+0.3}] [expr {$YEDGE-1}]
    }
    # ---- supply straps along the edge: vdd outermost, vss inside it
    rect metal5 6 [expr {$YEDGE-6}] [expr {$XEND-6}] [expr {$YEDGE-1}]
    rect metal5 6 [expr {$YEDGE-14.6}] [expr {$XEND-6}] [expr {$YEDGE-7.6}]
    foreach x $colS(vdd) { v4 $x [expr {$YEDGE-3.5}] }
    foreach x $colP(vdd) { v4 $x [expr {$YEDGE-3.5}] }
    foreach x $colS(vss) { v4 $x [expr {$YEDGE-11}] }
    foreach x $colP(vss) { v4 $x [expr {$YEDGE-11}] }
}

# C1's switches (substrate; array to the left): b4 between rows 3 and 4, b3 at row 5, b0,
# b1, b2 side by side at row 6; drains to the rows on metal 3 (b1, b2 by their tracks),
# sources to in~ on metal 4, gates to the ga lines on metal 2
proc c1switches {} {
    global XC1 XSW1 XGA colS seg bankrows
    set cy3 [lindex $bankrows 3]; set cy6 [lindex $bankrows 6]
    box [s5 $XSW1]um [s5 [expr {$::S*($cy3-14)}]]um [s5 [expr {$XSW1+11}]]um [s5 [expr {$::S*($cy6+14)}]]um
    ringbox sub $XSW1 [expr {$cy3-14}] [expr {$XSW1+11}] [expr {$cy6+14}]
    set list [list 4 4.0 [expr {($cy3 + [lindex $bankrows 4])/2}] [expr {$XSW1+3}] 0 \
                   3 2.0 [lindex $bankrows 5] [expr {$XSW1+3}] 0 \
                   0 0.42 $cy6 [expr {$XSW1+2.5}] 2 \
                   1 0.5 $cy6 [expr {$XSW1+5.0}] 1 \
                   2 1.0 $cy6 [expr {$XSW1+7.5}] 0]
    foreach {k w yc x lv} $list {
        lassign [switch1 $w $x $yc] xd yd xs ys yg
        set net n1a$k%
        lassign $seg($net) y1 y2 yt
        # drain
        if {$yt eq ""} {
            set xa [expr {$y1 != $y2 ? $XC1 + 1.0 : $XC1}]
            rect metal3 $xa [expr {$yd-0.3}] [expr {$xd+0.3}] [expr {$yd+0.3}]
            if {$y1 != $y2} { rect metal3 [expr {$XC1+1.0}] $y1 [expr {$XC1+2.0}] $y2 }
        } else {
            rect metal3 [expr {$xd-0.3}] [expr {$yd-0.3}] [expr {$xd+0.3}] [expr {$yt+0.5}]
            rect metal3 $XC1 [expr {$yt-0.5}] [expr {$xd+0.3}] [expr {$yt+0.5}]
        }
        # source
        rect metal2 [expr {$xs-0.13}] [expr {$ys-1.5}] [expr {$xs+0.13}] $ys
        v2 $xs [expr {$ys-1.5}]
        rect metal3 [expr {$xs-0.3}] [expr {$ys-2.6}] [expr {$xs+0.3}] [expr {$ys-1.2}]
        v3 $xs [expr {$ys-2.3}]
        rect metal4 [expr {$xs-0.8}] [expr {$ys-3.1}] [lindex $colS(in~) 0] [expr {$ys-1.5}]
        # gate
        set xg [expr {$XGA + 1.2*$k}]
        set yl [expr {$yc + $w/2 + 1.5 + 0.8*$lv}]
        rect metal2 [expr {$x-0.73}] [expr {$yg-0.13}] [expr {$x-0.47}] [expr {$yl+0.13}]
        rect metal2 [expr {$x-0.73}] [expr {$yl-0.13}] [expr {$xg+0.14}] [expr {$yl+0.13}]
        v2 $xg $yl; sq metal3 $xg $yl 0.3
    }
}
# a one-finger switch at x (its source strip), centred at yc: returns drain x, y, source
# x, y and the gate via's y; the drain and source each on their own via
proc switch1 {w x yc} {
    set p 0.44
    place [devcell nfet_01v8 w $w l 0.15 nf 1 guard 0 topc 1 botc 1] [expr {$x + $p/2.0}] $yc
    set yd [expr {$yc + $w/2 - 0.16}]; set ys [expr {$yc - $w/2 + 0.16}]
    if {$w < 0.7} { set yd $yc; set ys $yc }
    v1 [expr {$x+$p}] $yd; v1 $x $ys
    # via 2 above via 1, not on it: a stacked pair of unequal vias extracts as a sliver
    rect metal2 [expr {$x+$p-0.13}] $yd [expr {$x+$p+0.13}] [expr {$yd+0.6}]
    set yd [expr {$yd + 0.6}]
    v2 [expr {$x+$p}] $yd
    set yb [expr {$yc + $w/2 + 0.16}]; set ybb [expr {$yc - $w/2 - 0.16}]
    rect metal1 [expr {$x-0.73}] $yb [expr {$x + $p - 0.165}] [expr {$yb+0.23}]
    rect metal1 [expr {$x-0.73}] [expr {$ybb-0.23}] [expr {$x + $p - 0.165}] $ybb
    rect metal1 [expr {$x-0.73}] [expr {$ybb-0.23}] [expr {$x-0.47}] [expr {$yb+0.23}]
    v1 [expr {$x-0.6}] [expr {$yb+0.115}]
    return [list [expr {$x+$p}] $yd $x $ys [expr {$yb+0.115}]]
}
# C2's switches (lvt, in one isolated p-well, body m~; array to the right)
proc c2switches {} {
    global XC2 XSW2 XGB colP seg bankrows NL
    set cy3 [lindex $bankrows 3]; set cy6 [lindex $bankrows 6]
    set x1 [expr {$XSW2 + 2.0}]; set x2 [expr {$XSW2 + 19.0}]
    set ry1 [expr {$cy3 - 13}]; set ry2 [expr {$cy6 + 13}]
    ringbox iso $x1 $ry1 $x2 $ry2
    # body on m~, deep n-well on vdd (metal 5 to vdd's strap)
    ringpad [expr {$x1+0.45}] $ry1
    rect metal2 [expr {$x1+0.32}] [expr {$ry1-1.0}] [expr {$x1+0.58}] $ry1
    v2 [expr {$x1+0.45}] [expr {$ry1-1.0}]
    rect metal3 [expr {$x1+0.15}] [expr {$ry1-2.1}] [expr {$x1+0.75}] [expr {$ry1-0.7}]
    v3 [expr {$x1+0.45}] [expr {$ry1-1.8}]
    rect metal4 [lindex $colP(m~) 0] [expr {$ry1-2.6}] [expr {$x1+1.2}] [expr {$ry1-1.0}]
    set py [expr {$ry1 - 1.63}]
    ringpad [expr {$x1 - 1.0}] $py
    rect metal2 [expr {$x1-1.13}] [expr {$py-2.5}] [expr {$x1-0.87}] $py
    v2 [expr {$x1-1.0}] [expr {$py-2.5}]
    rect metal3 [expr {$x1-1.3}] [expr {$py-3.6}] [expr {$x1-0.7}] [expr {$py-2.2}]
    v3 [expr {$x1-1.0}] [expr {$py-3.3}]
    rect metal4 [expr {$x1-1.8}] [expr {$py-5.9}] [expr {$x1-0.2}] [expr {$py-2.5}]
    v4 [expr {$x1-1.0}] [expr {$py-5.1}]
    set xv [lindex $colP(vdd) 0]
    rect metal5 $xv [expr {$py-5.9}] [expr {$x1-0.2}] [expr {$py-4.3}]
    v4 $xv [expr {$py-5.1}]
    set list [list 4 256 16 [expr {($cy3 + [lindex $bankrows 4])/2}] [expr {$x1+3.5}] 0 \
                   3 128 8 [lindex $bankrows 5] [expr {$x1+3.5}] 0 \
                   2 64 4 $cy6 [expr {$x1+3.5}] 0.8 \
                   1 32 2 $cy6 [expr {$x1+3.5+1.92+2.0}] 1.6 \
                   0 16 1 $cy6 [expr {$x1+3.5+1.92+2.0+0.96+2.0}] 2.4]
    foreach {k w nf yc x lv} $list {
        lassign [bswitch $NL $w $nf $x $yc] xr yd ys yg
        set net n2b$k%
        lassign $seg($net) y1 y2 yt
        set xd [expr {$xr + 0.45}]
        set yd [expr {$yd + 0.45}]
        if {$yt eq ""} {
            set xa [expr {$y1 != $y2 ? $XC2 - 1.0 : $XC2}]
            rect metal3 [expr {$xd-0.3}] [expr {$yd-0.35}] $xa [expr {$yd+0.35}]
            if {$y1 != $y2} { rect metal3 [expr {$XC2-2.0}] $y1 [expr {$XC2-1.0}] $y2 }
        } else {
            rect metal3 [expr {$xd-0.6}] [expr {$yd-0.35}] [expr {$xd+0.6}] [expr {$yt+0.5}]
            rect metal3 [expr {$xd-0.6}] [expr {$yt-0.5}] $XC2 [expr {$yt+0.5}]
        }
        # the source's metal-3 band reaches 2.6 um left of the device: via 3 there, metal 4 to m~
        vpad via3 [expr {$x-1.6}] [expr {$ys-0.45}] 1.4 0.4
        rect metal4 [lindex $colP(m~) 0] [expr {$ys-1.6}] [expr {$x-0.7}] [expr {$ys+0.5}]
        set xg [expr {$XGB + 1.2*$k}]
        set yl [expr {$yg + $lv}]
        rect metal2 [expr {$x-0.73}] [expr {$yg-0.13}] [expr {$x-0.47}] [expr {$yl+0.13}]
        rect metal2 [expr {$xg-0.14}] [expr {$yl-0.13}] [expr {$x-0.47}] [expr {$yl+0.13}]
        v2 $xg $yl; sq metal3 $xg $yl 0.3
    }
}

foreach S {1 -1} { drawhalf }
set S 1

# ------------------------------------------------------------------ twists, rings, pins
foreach {a b} {in@ in~ s1@ s1~} { twist [lindex $colS($a) end] [lindex $colS($b) end] [expr {[info exists sw($a)] ? $sw($a) : $SW}] }
foreach {a b} {o1@ o1~ m@ m~} { twist [lindex $colP($a) 0] [lindex $colP($b) 0] [expr {[info exists sw($a)] ? $sw($a) : $SW}] }

# antenna diodes of the bank gate lines, below the lower half's switches: one a line
# {line x of its diode, the line's x, the level of its metal-2 run}
set diodes {}
for {set k 0} {$k < 5} {incr k} {
    lappend diodes ga$k [list [expr {$XSW1 + 1.0 + 2.2*$k}] [expr {$XGA + 1.2*$k}] [expr {0.8*(4-$k)}]]
    lappend diodes gb$k [list [expr {$XGB + 9.0 + 2.2*$k}] [expr {$XGB + 1.2*$k}] [expr {0.8*$k}]]
}
foreach {line d} $diodes {
    lassign $d xd xg lv
    set yd [expr {-$YEDGE + 9.0}]
    place [devcell diode_pw2nd_05v5 w 0.45 l 0.45] $xd $yd
    sq mcon $xd $yd 0.085; sq metal1 $xd $yd 0.145; v1 $xd $yd
    set yl [expr {$yd + 1.5 + $lv}]
    rect metal2 [expr {$xd-0.13}] $yd [expr {$xd+0.13}] [expr {$yl+0.13}]
    rect metal2 [expr {min($xd,$xg)-0.14}] [expr {$yl-0.13}] [expr {max($xd,$xg)+0.14}] [expr {$yl+0.13}]
    v2 $xg $yl; sq metal3 $xg $yl 0.3
}

# tap rings: around each array (the bottom plates' quiet return) and around the block
set yC1 [expr {$ytopC1 + 1.0}]; set yC2 [expr {$ytopC2 + 1.0}]
ringbox sub [expr {$XC1F - 1.5}] -$yC1 [expr {$XC1 + 1.5}] $yC1
ringbox sub [expr {$XC2 - 1.5}] -$yC2 [expr {$XC2F + 1.5}] $yC2
ringbox sub 0.5 [expr {-$YEDGE+0.5}] [expr {$XEND-0.5}] [expr {$YEDGE-0.5}]
# fill blockage over the arrays and the matched devices
box [s5 [expr {$XC1F-2}]]um [s5 -$yC1]um [s5 [expr {$XC1+2}]]um [s5 $yC1]um; paint fillblock
box [s5 [expr {$XC2-2}]]um [s5 -$yC2]um [s5 [expr {$XC2F+2}]]um [s5 $yC2]um; paint fillblock
box [s5 $XSROW]um [s5 [expr {-$YEDGE+20}]]um [s5 [expr {$XPROW+$WP}]]um [s5 [expr {$YEDGE-20}]]um; paint fillblock

# pins: port order of spice/biquad1.spice
proc pin {name layer x1 y1 x2 y2} {
    global pinno
    box [s5 $x1]um [s5 $y1]um [s5 $x2]um [s5 $y2]um
    label $name c $layer
    port make [incr pinno]
}
set pinno 0
set yb [expr {-$YEDGE}]
pin vdd metal5 6 [expr {$yb+1}] 16 [expr {$yb+6}]
pin vss metal5 6 [expr {$yb+7.6}] 16 [expr {$yb+14.6}]
pin inp metal5 1.0 [expr {$Y0+20}] 5.0 [expr {$Y0+30}]
pin inn metal5 1.0 [expr {-$Y0-30}] 5.0 [expr {-$Y0-20}]
pin outp metal5 [expr {$XEND-3}] [expr {$YO-1.5}] $XEND [expr {$YO+1.5}]
pin outn metal5 [expr {$XEND-3}] [expr {-$YO-1.5}] $XEND [expr {-$YO+1.5}]
foreach n {vns vcx vb vref1 vbp1 ben benb} {
    if {[info exists colS($n)]} { set x [lindex $colS($n) 0] } else { set x [lindex $colP($n) 0] }
    pin $n metal4 [expr {$x-0.8}] $yb [expr {$x+0.8}] [expr {$yb+1.6}]
}
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$XGA + 1.2*$k}]; pin ga$k metal3 [expr {$x-0.3}] [expr {$yb+1}] [expr {$x+0.3}] [expr {$yb+2}]
}
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$XGB + 1.2*$k}]; pin gb$k metal3 [expr {$x-0.3}] [expr {$yb+1}] [expr {$x+0.3}] [expr {$yb+2}]
}

select top cell
puts "biquad1 bbox (um): [lmap v [box values] {expr {$v*0.005}}]"
writeall force
gds write biquad1.gds
quit -noprompt
