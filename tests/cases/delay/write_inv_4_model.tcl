# Drive model of hd inv_4 A->Y fall at tt_025C_1v80

# Writes inv_4_fall_025C.dict from a build of the CI plan: the corner model
# that the gate and the tables integrate, with its matched switching points.
# Run it as: tclsh tests/cases/delay/write_inv_4_model.tcl BUILD_FOLDER
lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require pulsemargin
set ::env(PULSE_MARGIN_BUILD) [file normalize [lindex $argv 0]]
set corrections [pulsemargin::read_dict [pulsemargin::build_dir predict ekv2.corrections.dict]]
set edge [lindex [lindex [pulsemargin::arcs::edges hd inv_4] 1] 1]
set correction [dict get $corrections [pulsemargin::run::edge_key $edge]]
set model [pulsemargin::predict::corner_model $edge $correction [pulsemargin::arcs::corner tt_025C_1v80]]
set path [file join [file dirname [info script]] inv_4_fall_025C.dict]
pulsemargin::write_dict $path $model
puts "write_inv_4_model: $path from [pulsemargin::build_dir]"
