# magic -dnull -noconsole -rcfile <sky130A.magicrc> write_gds.tcl, with TISYM_MAG and TISYM_GDS set
set mag $::env(TISYM_MAG)
set gds $::env(TISYM_GDS)
if {[catch {load $mag} err]} {
    puts stderr "tisym: magic cannot load $mag: $err"
    quit -noprompt
}
gds write $gds
quit -noprompt
