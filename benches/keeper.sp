* keeper: bias_startup alone with NBIAS and VCASN held at VSS, CTRL in % of VDD
.include cells/bias_startup.spice

.csparam vdd_value={vdd}

vsup sup 0 {vdd}
rsup sup vdd 10

* a dead loop: PCORE and VCASP at VDD, NBIAS and VCASN at VSS, PWD low
xdut vdd 0 pwdd pwdbd vdd vdd 0 0 bias_startup
vpwdd pwddsrc 0 0
rpwdd pwddsrc pwdd 1k
vpwdbd pwdbdsrc 0 {vdd}
rpwdbd pwdbdsrc pwdbd 1k

.control
set num_threads=1
save xdut.ctrl
tran 1u 200u
meas tran vctrl avg v(xdut.ctrl) from=190u to=200u
let ctrl_pct = 100*vctrl/vdd_value
print ctrl_pct
.endc
.end
