* sitter_bias_wires: capacitance of the wires between the blocks, to VDD, to VSS and between them
* Written by layout/wire_loads.py from signoff extract of the drawn macro and blocks; do not edit.

* The drawn macro has no such elements, so its LVS reference leaves this instance out.
.subckt sitter_bias_wires VDD VSS PCORE NBIAS VCASP VCASN PBIAS PBIAS_F PWDD PWDBD

* to VDD
cvdd_pcore PCORE VDD 2.2f
cvdd_nbias NBIAS VDD 18.8f
cvdd_vcasp VCASP VDD 9.9f
cvdd_vcasn VCASN VDD 15.4f
cvdd_pbias PBIAS VDD 5.0f
cvdd_pbias_f PBIAS_F VDD 13.2f
cvdd_pwdd PWDD VDD 9.4f
cvdd_pwdbd PWDBD VDD 1.6f

* to VSS
cvss_pcore PCORE VSS 3.1f
cvss_nbias NBIAS VSS 2.5f
cvss_vcasp VCASP VSS 3.4f
cvss_vcasn VCASN VSS 4.1f
cvss_pbias PBIAS VSS 6.3f
cvss_pbias_f PBIAS_F VSS 7.7f
cvss_pwdd PWDD VSS 5.6f
cvss_pwdbd PWDBD VSS 4.0f

* between the nets
c_pcore_nbias PCORE NBIAS 6.8f
c_pcore_vcasp PCORE VCASP 3.4f
c_pcore_pbias_f PCORE PBIAS_F 0.3f
c_nbias_vcasp NBIAS VCASP 3.6f
c_nbias_pbias_f NBIAS PBIAS_F 0.8f
c_nbias_pwdd NBIAS PWDD 0.2f
c_nbias_pwdbd NBIAS PWDBD 0.2f
c_vcasp_vcasn VCASP VCASN 3.7f
c_vcasp_pbias_f VCASP PBIAS_F 0.3f
c_vcasp_pwdd VCASP PWDD 7.4f
c_vcasn_pbias VCASN PBIAS 5.0f
c_vcasn_pbias_f VCASN PBIAS_F 0.8f
c_vcasn_pwdd VCASN PWDD 2.7f
c_pbias_pbias_f PBIAS PBIAS_F 0.3f
c_pbias_f_pwdd PBIAS_F PWDD 0.1f
c_pwdd_pwdbd PWDD PWDBD 6.0f
.ends sitter_bias_wires
