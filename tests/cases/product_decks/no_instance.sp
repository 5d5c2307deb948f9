* no_instance: the netlist and a block, no macro
.include cells/sitter_bias.spice
vsup vdd 0 1.8
xstart vdd 0 pwdd pwdbd pcore vcasp nbias bias_startup
.end
