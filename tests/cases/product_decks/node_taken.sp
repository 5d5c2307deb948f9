* node_taken: the deck already has a node named vbg
.include cells/sitter_bias.spice
vsup vdd 0 1.8
rload vbg 0 1k
xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias
.end
