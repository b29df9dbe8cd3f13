# Child run for the interrupted-run tests

lassign $argv library_dir label deck_count
lappend auto_path $library_dir
package require pulsemargin

# Run small decks, told apart by label and source value
set jobs {}
for {set index 1} {$index <= $deck_count} {incr index} {
    lappend jobs [dict create name "child $index" \
        deck "* child run $label $index\nV1 a 0 $index\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"]
}
set results [pulsemargin::ngspice::run_decks $jobs]
puts "statuses [lmap result $results {dict get $result status}]"
