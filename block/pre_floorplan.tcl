# GLOBAL CONNECTIONS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# DO NOT TOUCH
# After the connections, because global_connect skips a do-not-touch instance.
# Floorplan already repairs timing, and would buffer or resize our drivers and their nets.
foreach inst [[ord::get_db_block] getInsts] {
  if { ![string match sw_bnd_* [[$inst getMaster] getName]] } {
    continue
  }
  $inst setDoNotTouch 1
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net ne "NULL" && [$net getSigType] eq "SIGNAL" } {
      $net setDoNotTouch 1
    }
  }
}

# PIN SIDES
# The die exists only once initialize_floorplan has run, after this hook, so the
# sides are set as it returns.
proc set_pin_sides { args } {
  set_io_pin_constraint -direction input -region left:*
  set_io_pin_constraint -direction output -region right:*
}
trace add execution initialize_floorplan leave set_pin_sides
