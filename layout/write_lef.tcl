# Draw a block in batch and write its LEF abstract into build/layout; BLOCK names it.
# Only the labelled areas become pins (-pinonly), so each pin stays on the metal that the pin table
# names, and the rest of its net is written as obstruction.
set top_cell $env(BLOCK)
if {[catch {
    source layout/common.tcl
    source layout/$top_cell.tcl
    load $top_cell
    file mkdir build/layout
    file delete -force build/layout/$top_cell.lef
    lef write build/layout/$top_cell.lef -pinonly
} message]} {
    puts stderr "abstract of $top_cell failed: $message"
    exit 1
}
quit -noprompt
