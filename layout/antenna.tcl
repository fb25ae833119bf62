# kt antenna check: Magic's antennacheck on one drawn block

# read build/gds/KT_CELL.gds, extract it in a scratch folder, print each violation and a
# count line; any error stops the script with a message
if {[catch {
  set cell $::env(KT_CELL)
  set gds [file normalize build/gds/$cell.gds]
  if {![file exists $gds]} { error "no $gds: make layout draws it" }
  # extract in a folder of its own, so that the .ext files stay out of the project
  set dir [file normalize build/antenna/$cell]
  file delete -force $dir; file mkdir $dir; cd $dir
  drc off
  gds read $gds
  load $cell
  select top cell
  # extract connectivity only: the antenna rules need nets and areas, not parasitics
  extract do local
  extract no capacitance
  extract no coupling
  extract no resistance
  extract no adjust
  extract unique
  extract
  # print each violation (debug mode prints them; without it they are feedback areas only)
  antennacheck debug
  antennacheck
  puts "antenna: $cell checked"
} err]} {
  puts stderr "antenna: FAILED: $err"
  exit 1
}
quit -noprompt
