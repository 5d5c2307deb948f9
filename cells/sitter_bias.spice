* sitter_bias: 1 uA bias generator, two sources and two sinks
.include bias_core.spice
.include bias_startup.spice
.include bias_filter.spice
.include bias_outputs.spice
.include sitter_bias_wires.spice

* bias path without its start-up, with the nets that the start-up reaches
.subckt sitter_bias_path VDD VSS PWD PWDD PWDBD PCORE VCASP NBIAS VCASN ISRC0 ISRC1 ISNK0 ISNK1
xcore VDD VSS PWD PWDB PWDD PWDBD PCORE PBIAS NBIAS VCASP VCASN bias_core
xfilt VDD VSS PBIAS PBIAS_F bias_filter
xout VDD VSS PWDD PBIAS_F VCASP VCASN ISRC0 ISRC1 ISNK0 ISNK1 bias_outputs
xwires VDD VSS PCORE NBIAS VCASP VCASN PBIAS PBIAS_F PWDD PWDBD sitter_bias_wires
.ends sitter_bias_path

.subckt sitter_bias VDD VSS PWD ISRC0 ISRC1 ISNK0 ISNK1
xpath VDD VSS PWD PWDD PWDBD PCORE VCASP NBIAS VCASN ISRC0 ISRC1 ISNK0 ISNK1 sitter_bias_path
xstart VDD VSS PWDD PWDBD PCORE VCASP NBIAS bias_startup
.ends sitter_bias
