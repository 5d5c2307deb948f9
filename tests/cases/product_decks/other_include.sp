* other_include: the macro's netlist by another path
.include ../cells/sitter_bias.spice
vsup vdd 0 1.8
xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias
.end
