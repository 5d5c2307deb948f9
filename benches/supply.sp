* supply: supply current with PWD low after a release, then with PWD high again
.include cells/sitter_bias.spice

.param trel=5u tpwd=165u
.csparam t_on_end={tpwd}
.csparam t_off_end={tpwd+140u}

vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0 {tpwd} 0 {tpwd+10n} {vdd})
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias

.include benches/outputs_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vms0#branch vms1#branch vmk0#branch vmk1#branch vsup#branch
tran 100n 305u 0 500n
let isrc0 = -i(vms0)
let isrc1 = -i(vms1)
let isnk0 = i(vmk0)
let isnk1 = i(vmk1)
let i_vdd = -i(vsup)
wrdata supply.txt isrc0 isrc1 isnk0 isnk1 i_vdd
print t_on_end t_off_end > supply.event
.endc
.end
