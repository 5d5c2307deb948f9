# Draw one block in batch and write its GDS into build/layout, or its LEF abstract with FORMAT=lef;
# BLOCK names it.
# A Tcl error would leave Magic at its prompt, so it is caught and ends the run with exit 1.
# The abstract hides the drawing (-hide): each metal is one obstruction with the pins cut out, so
# that the chip routes nothing through the macro. The wells are left out (-nomaster), since the
# generators' pwell reaches past the outline.
set top_cell $env(BLOCK)
set format gds
if {[info exists env(FORMAT)]} {
    set format $env(FORMAT)
}
if {[catch {
    source layout/common.tcl
    source layout/$top_cell.tcl
    load $top_cell
    file mkdir build/layout
    file delete -force build/layout/$top_cell.$format
    switch $format {
        gds {gds write build/layout/$top_cell.gds}
        lef {lef write build/layout/$top_cell.lef -hide -nomaster}
        default {error "no writer for $format"}
    }
} message]} {
    puts stderr "layout of $top_cell failed: $message"
    exit 1
}
quit -noprompt
