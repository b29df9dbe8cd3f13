# Cards of hd nand3_1 at -40 C

# Writes hd_nand3_1_n40C.dict from a build of the CI plan: the ekv2 cards of
# nfet_01v8 and pfet_01v8_hvt at tt and -40 C, keyed as stack::cards_at
# keys them. Run it as: tclsh tests/cases/leakage/write_cards.tcl BUILD_FOLDER
lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require pulsemargin
set ::env(PULSE_MARGIN_BUILD) [file normalize [lindex $argv 0]]
set cards [pulsemargin::stack::cards_at tt ekv2 -40 {nfet_01v8 pfet_01v8_hvt}]
set path [file join [file dirname [info script]] hd_nand3_1_n40C.dict]
pulsemargin::write_dict $path $cards
puts "write_cards: $path from [pulsemargin::build_dir]"
