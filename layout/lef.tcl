# LEF abstract of the macro: magic -dnull -noconsole -rcfile <kit magicrc> layout/lef.tcl <gds> <lef>
crashbackups stop
if {[catch {
    set gds [lindex $argv end-1]
    set lef [lindex $argv end]
    drc off
    gds readonly true
    gds read $gds
    load birail
    select top cell
    property LEFclass BLOCK
    foreach {pin use} {V1P2 power VSS ground} {
        findlabel $pin
        port use $use
    }
    # every port is a pin, the rest of the metal one obstruction a layer
    lef write $lef -hide
} problem]} {
    puts "Error: $problem"
    exit 1
}
quit -noprompt
