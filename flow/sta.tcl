# ctrl: the flow bench's static timing of the routed block (OpenROAD's OpenSTA), one
# session with both corners: the routed database, the kit's slow and fast Liberty (the
# same views as flow/config.mk), the block's own constraints with their 5 % derate
# (flow/ctrl.sdc) and the flow's extracted parasitics (OpenRCX) at both corners.
# Prints, per corner, the worst setup and hold slack in ns, and the number of
# unconstrained endpoints, as "name = value" lines (flow/flow.py reads them).
#   env ODB= SPEF= SDC= SLOW_LIB= FAST_LIB= CHECK= openroad -exit -no_init flow/sta.tcl
read_db $::env(ODB)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(SDC)
read_spef -corner slow $::env(SPEF)
read_spef -corner fast $::env(SPEF)

foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  foreach {kind mm} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $mm]
    puts "${kind}_slack_${corner}_ns = [format %.4f [expr {$slack * 1e9}]]"
  }
}

# every input-to-output path must be timed: count what check_setup lists as unconstrained
check_setup -verbose -unconstrained_endpoints > $::env(CHECK)
set f [open $::env(CHECK)]
set n 0
foreach line [split [read $f] "\n"] {
  if {[regexp {^\s+\S} $line]} { incr n }
}
close $f
puts "unconstrained_paths = $n"
