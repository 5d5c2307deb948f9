# Draw one block in batch and write its GDS into build/layout; BLOCK names it.
# A Tcl error would leave Magic at its prompt, so it is caught and ends the run with exit 1.
set top_cell $env(BLOCK)
if {[catch {
    source layout/common.tcl
    source layout/$top_cell.tcl
    load $top_cell
    file mkdir build/layout
    file delete -force build/layout/$top_cell.gds
    gds write build/layout/$top_cell.gds
} message]} {
    puts stderr "layout of $top_cell failed: $message"
    exit 1
}
quit -noprompt
