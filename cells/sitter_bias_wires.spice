* sitter_bias_wires: capacitance of the wires between the blocks, lumped to VSS
* Written by layout/wire_loads.py from signoff extract of the drawn macro and blocks; do not edit.

* The drawn macro has no such elements, so its LVS reference leaves this instance out.
.subckt sitter_bias_wires VSS PCORE NBIAS VCASP VCASN PBIAS PBIAS_F PWDD PWDBD
cw1 PCORE VSS 13.1f
cw2 NBIAS VSS 13.9f
cw3 VCASP VSS 22.9f
cw4 VCASN VSS 16.4f
cw5 PBIAS VSS 25.6f
cw6 PBIAS_F VSS 22.6f
cw7 PWDD VSS 30.9f
cw8 PWDBD VSS 11.0f
.ends sitter_bias_wires
