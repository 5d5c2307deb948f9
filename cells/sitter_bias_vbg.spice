* sitter_bias_vbg: sitter_bias with a bandgap voltage output VBG, started through the running reference
.include sitter_bias.spice
.include bias_bandgap.spice

* bias path and bandgap without the start-up, instance names as in sitter_bias_path; VSSK is the
* bandgap kick's own rail
.subckt sitter_bias_vbg_path VDD VSS PWD PWDD PWDBD PCORE VCASP NBIAS VCASN ISRC0 ISRC1 ISNK0 ISNK1 VBG VSSK
xcore VDD VSS PWD PWDB PWDD PWDBD PCORE PBIAS NBIAS VCASP VCASN bias_core
xfilt VDD VSS PBIAS PBIAS_F bias_filter
xout VDD VSS PWDD PBIAS_F VCASP VCASN ISRC0 ISRC1 ISNK0 ISNK1 bias_outputs
xwires VDD VSS PCORE NBIAS VCASP VCASN PBIAS PBIAS_F PWDD PWDBD sitter_bias_wires
xbg VDD VSS VSSK PWDD PCORE VBG bias_bandgap
.ends sitter_bias_vbg_path

.subckt sitter_bias_vbg VDD VSS PWD ISRC0 ISRC1 ISNK0 ISNK1 VBG
xpath VDD VSS PWD PWDD PWDBD PCORE VCASP NBIAS VCASN ISRC0 ISRC1 ISNK0 ISNK1 VBG VSS sitter_bias_vbg_path
xstart VDD VSS PWDD PWDBD PCORE VCASP NBIAS bias_startup
.ends sitter_bias_vbg
