# Corner model of one arc edge from a build of the CI plan

# Writes the corner model that the gate and the tables integrate: the
# drive tables after the switching-point match, the fitted capacitances
# and the settling table.
# Run it as: tclsh tests/cases/delay/write_corner_model.tcl BUILD_FOLDER FLAVOUR CELL EDGE CORNER FILE
# where EDGE is a glob on the edge's label, such as "*B->Y fall*".
lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require pulsemargin
lassign $argv build flavour cell pattern corner_name file
set ::env(PULSE_MARGIN_BUILD) [file normalize $build]
set corrections [pulsemargin::read_dict [pulsemargin::plan_dir predict ekv2.corrections.dict]]
set found {}
foreach edge [lindex [pulsemargin::arcs::edges $flavour $cell] 1] {
    if {[string match $pattern [pulsemargin::arcs::label $edge]]} {
        lappend found $edge
    }
}
if {[llength $found] != 1} {
    error "write_corner_model: $pattern matches [llength $found] edges of $flavour $cell"
}
set edge [lindex $found 0]
set correction [dict get $corrections [pulsemargin::run::edge_key $edge]]
set model [pulsemargin::predict::corner_model $edge $correction [pulsemargin::arcs::corner $corner_name]]
set path [file join [file dirname [info script]] $file]
pulsemargin::write_dict $path $model
puts "write_corner_model: $path from [pulsemargin::build_dir]"
