# antenna.tcl: Magic's antenna check (the kit's antenna rules, sky130A.tech) on one GDS.
#
# Run (from the project root):
#   ANT_GDS=build/layout/biquad1.gds ANT_TOP=biquad1 ANT_WORK=build/antenna \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/antenna.tcl < /dev/null
#
# Inputs are environment variables, not words on Magic's command line: Magic hands the Tcl
# argv its own flags rewritten and reads further words as layouts to load.
#   ANT_GDS   the GDS to check (required)
#   ANT_TOP   its top cell (default: the GDS file's name without .gds)
#   ANT_WORK  scratch folder for the extraction (default: build/antenna beside layout/);
#             Magic works in there, so nothing is written into the source tree
#
# What it does: reads the GDS, flattens the top cell into antenna_flat, extracts that
# (extract do local; extract all) in ANT_WORK, runs antennacheck (its "debug" mode first,
# so Magic prints each violation's effective ratio and limit), and prints one line per
# violation, then the last line "antenna violations = N".
#
# A violation is one gate net over-ratio at one metal plane. Magic marks every gate tile and
# every wire tile of such a net with its own feedback entry (the gate tiles first), so the
# feedback count is printed too but is not N: the entries are grouped by net, each net named
# by getnode on its first gate tile. "feedback why" prints to the console and returns nothing
# to Tcl, so each reason is read from "feedback save", which holds the same stored text.
#
# Exit status: 0 with N = 0; 1 with N > 0; 2 when the check could not run (no GDS, no such
# cell, nothing extracted, any Tcl error). Magic returns 0 after a Tcl error in a script it
# was given and prints its own antennacheck failures without raising one, so a caller must
# also require the lines "antennacheck finished." and "antenna violations = N" (the Makefile's
# antenna-check does).

proc fail {msg} { puts "antenna check error: $msg"; exit 2 }

proc um {v} { return [format %.3f [expr {$v * [cif scale out]}]] }

# the feedback entries (box in internal units, text) in the order of their indices
proc feedback_entries {file} {
    feedback save $file
    set f [open $file]; set s [read $f]; close $f
    set out {}
    foreach {- x1 y1 x2 y2 text} [regexp -all -inline \
            {box (-?\d+) (-?\d+) (-?\d+) (-?\d+)\nfeedback add "((?:[^"\\]|\\.)*)"} $s] {
        lappend out [list $x1 $y1 $x2 $y2 [string trim [string map {\\\" \"} $text]]]
    }
    if {[llength $out] != [feedback count]} {
        fail "feedback save gave [llength $out] entries, feedback count [feedback count]"
    }
    return $out
}

proc check {} {
    global env
    fconfigure stdout -buffering line
    if {![info exists env(ANT_GDS)] || $env(ANT_GDS) eq ""} { fail "ANT_GDS not set" }
    set gds [file normalize $env(ANT_GDS)]
    if {![file isfile $gds] || [file size $gds] == 0} { fail "no GDS at $gds" }
    set top [expr {[info exists env(ANT_TOP)] && $env(ANT_TOP) ne "" ?
        $env(ANT_TOP) : [file rootname [file tail $gds]]}]
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work [expr {[info exists env(ANT_WORK)] && $env(ANT_WORK) ne "" ?
        [file normalize $env(ANT_WORK)] : "$root/build/antenna"}]
    file mkdir $work
    cd $work
    set flat antenna_flat
    file delete -force $flat.ext antenna_feedback.txt

    gds read $gds
    if {[cellname list exists $top] ne $top} { fail "no cell $top in $gds" }
    load $top
    select top cell
    flatten $flat
    load $flat
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} { fail "cell $top is empty" }
    puts "antenna check: $gds cell $top, bbox (um) [um $x1] [um $y1] [um $x2] [um $y2], extracted in $work"

    set n0 [feedback count]
    extract do local
    extract all
    if {![file isfile $flat.ext] || [file size $flat.ext] == 0} { fail "extraction wrote no $flat.ext" }
    set n1 [feedback count]
    puts "extraction warnings (feedback entries) = [expr {$n1 - $n0}]"

    antennacheck debug
    antennacheck
    set entries [lrange [feedback_entries antenna_feedback.txt] $n1 end]
    puts "antenna feedback areas = [llength $entries]"

    # group: a gate tile (a transistor tile that fills the entry's box) after a wire tile
    # opens the next violation; the net is getnode's name for its first gate tile
    set groups {}; set cur {}; set seenwire 0
    foreach e $entries {
        lassign $e x1 y1 x2 y2 text
        if {![regexp {plane (\S+)} $text - plane]} { fail "unparsed feedback text: $text" }
        box values ${x1}i ${y1}i ${x2}i ${y2}i
        select clear
        select area
        set fets [lsearch -all -inline -regexp [lindex [what -list] 0] {fet|mos|var|sonos|transistor|^npd$|^npass$|^ppu$}]
        set gate 0
        if {[llength $fets] > 0} {
            select clear
            select area [join $fets ,]
            set gate [expr {[select bbox] eq [list $x1 $y1 $x2 $y2]}]
        }
        if {$gate && $seenwire} { lappend groups $cur; set cur {}; set seenwire 0 }
        if {$gate && ![dict exists $cur net]} {
            set net [lindex [getnode] 0]
            dict set cur net [expr {$net eq "" ? "?" : $net}]
        }
        dict set cur text $text
        dict lappend cur [expr {$gate ? "gate" : "wire"}] [list $x1 $y1 $x2 $y2]
        if {!$gate} { set seenwire 1 }
    }
    if {[dict size $cur] > 0} { lappend groups $cur }
    select clear

    set i 0
    foreach g $groups {
        incr i
        set line "antenna violation $i: net [expr {[dict exists $g net] ? [dict get $g net] : "?"}]"
        foreach part {gate wire} {
            if {![dict exists $g $part]} { append line ", no $part tile"; continue }
            set rs [dict get $g $part]
            set bx1 [tcl::mathfunc::min {*}[lmap r $rs {lindex $r 0}]]
            set by1 [tcl::mathfunc::min {*}[lmap r $rs {lindex $r 1}]]
            set bx2 [tcl::mathfunc::max {*}[lmap r $rs {lindex $r 2}]]
            set by2 [tcl::mathfunc::max {*}[lmap r $rs {lindex $r 3}]]
            append line ", [llength $rs] $part tiles in ([um $bx1] [um $by1]) ([um $bx2] [um $by2]) um"
        }
        append line ": [dict get $g text]"
        puts $line
    }
    if {[llength $entries] > 0 && $i == 0} { fail "feedback entries but no violation grouped" }
    puts "antenna violations = $i"
    exit [expr {$i > 0 ? 1 : 0}]
}

if {[catch check err]} { puts "antenna check error: $err"; exit 2 }
