# Weak-inversion drive model of hd nand3_1 A->Y fall at tt_050C_1v80

# Writes nand3_1_fall_wi_050C.dict from a build of the CI plan: the edge
# model with the weak-inversion card at a training corner, with its
# matched switching points and no correction, as the fit integrates it.
# Run it as: tclsh tests/cases/delay/write_wi_nand3_model.tcl BUILD_FOLDER
lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require pulsemargin
set ::env(PULSE_MARGIN_BUILD) [file normalize [lindex $argv 0]]
set edge [lindex [lindex [pulsemargin::arcs::edges hd nand3_1] 1] 1]
set corner [pulsemargin::arcs::corner tt_050C_1v80]
set thresholds [pulsemargin::predict::thresholds [pulsemargin::kit::header hd]]
set transfer [pulsemargin::read_dict [pulsemargin::plan_dir fit transfer.dict]]
set cards [pulsemargin::stack::cards_at tt wi 50 [pulsemargin::arcs::keys $edge]]
set model [pulsemargin::predict::edge_model [dict get $edge pull] [dict get $edge oppose] $cards 1.8 \
    $thresholds [dict get $edge sense] [dict get $edge edge] 0.0 0.0]
set model [pulsemargin::transfer::match_at $model \
    [dict get $transfer [list hd nand3_1 [dict get $edge arc]]] $edge $corner]
set path [file join [file dirname [info script]] nand3_1_fall_wi_050C.dict]
pulsemargin::write_dict $path $model
puts "write_wi_nand3_model: $path from [pulsemargin::build_dir]"
