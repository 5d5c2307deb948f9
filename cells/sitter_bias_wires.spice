* sitter_bias_wires: capacitance of the wires between the blocks, lumped to VSS
* Written by layout/wire_loads.py from signoff extract of the drawn macro and blocks; do not edit.

* The drawn macro has no such elements, so its LVS reference leaves this instance out.
.subckt sitter_bias_wires VSS PCORE NBIAS VCASP VCASN PBIAS PBIAS_F PWDD PWDBD
cw1 PCORE VSS 15.6f
cw2 NBIAS VSS 32.8f
cw3 VCASP VSS 31.8f
cw4 VCASN VSS 30.0f
cw5 PBIAS VSS 16.6f
cw6 PBIAS_F VSS 23.3f
cw7 PWDD VSS 31.4f
cw8 PWDBD VSS 11.7f
.ends sitter_bias_wires
