# Cards of nand3_1 at -40 C

# Writes FLAVOUR_nand3_1_n40C.dict from a build of the CI plan: the ekv2
# cards of the flavour's nfet and pfet at tt and -40 C, keyed as
# stack::cards_at keys them.
# Run it as: tclsh tests/cases/leakage/write_cards.tcl BUILD_FOLDER FLAVOUR
lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require pulsemargin
lassign $argv build flavour
set ::env(PULSE_MARGIN_BUILD) [file normalize $build]
set keys [lsort -unique [lmap device [dict get [pulsemargin::kit::netlist $flavour nand3_1] devices] {
    pulsemargin::stack::device_key $device
}]]
set cards [pulsemargin::stack::cards_at tt ekv2 -40 $keys]
set path [file join [file dirname [info script]] ${flavour}_nand3_1_n40C.dict]
pulsemargin::write_dict $path $cards
puts "write_cards: $path from [pulsemargin::build_dir]"
