* short_instance: the macro with a port missing
.include cells/sitter_bias.spice
vsup vdd 0 1.8
xdut vdd 0 pwd isrc0 isrc1 isnk0 sitter_bias
.end
