* headroom: drain-source voltage of the loop's and the outputs' stacked devices, settled after a PWD release
.include cells/sitter_bias.spice

.param trel=5u

vsup sup 0 {vdd}
rsup sup vdd 10
vpwd pwdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)
rpwd pwdsrc pwd 1k

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias

.include benches/outputs_held.spice

.control
set num_threads=1
save vdd xdut.pcore xdut.nbias xdut.vcasp xdut.vcasn xdut.xpath.pbias isrc0 isnk0
+ xdut.xpath.xcore.p1 xdut.xpath.xcore.p2 xdut.xpath.xcore.n2 xdut.xpath.xcore.nr xdut.xpath.xcore.nrep
+ xdut.xpath.xout.s0 xdut.xpath.xout.k0
tran 100n 125u 0 500n

* loop
let vsd_mp1 = 1000*(v(vdd)-v(xdut.xpath.xcore.p1))
meas tran vsd_mp1_mv avg vsd_mp1 from=115u to=125u
let vsd_mpc1 = 1000*(v(xdut.xpath.xcore.p1)-v(xdut.pcore))
meas tran vsd_mpc1_mv avg vsd_mpc1 from=115u to=125u
let vsd_mp2 = 1000*(v(vdd)-v(xdut.xpath.xcore.p2))
meas tran vsd_mp2_mv avg vsd_mp2 from=115u to=125u
let vsd_mpc2 = 1000*(v(xdut.xpath.xcore.p2)-v(xdut.nbias))
meas tran vsd_mpc2_mv avg vsd_mpc2 from=115u to=125u
let vds_mnc1 = 1000*(v(xdut.pcore)-v(xdut.xpath.xcore.n2))
meas tran vds_mnc1_mv avg vds_mnc1 from=115u to=125u
let vds_m2 = 1000*(v(xdut.xpath.xcore.n2)-v(xdut.xpath.xcore.nr))
meas tran vds_m2_mv avg vds_m2 from=115u to=125u

* replica and outputs
let vds_mrc = 1000*(v(xdut.xpath.pbias)-v(xdut.xpath.xcore.nrep))
meas tran vds_mrc_mv avg vds_mrc from=115u to=125u
let vds_mr = 1000*v(xdut.xpath.xcore.nrep)
meas tran vds_mr_mv avg vds_mr from=115u to=125u
let vsd_ms0 = 1000*(v(vdd)-v(xdut.xpath.xout.s0))
meas tran vsd_ms0_mv avg vsd_ms0 from=115u to=125u
let vsd_msc0 = 1000*(v(xdut.xpath.xout.s0)-v(isrc0))
meas tran vsd_msc0_mv avg vsd_msc0 from=115u to=125u
let vds_mk0 = 1000*v(xdut.xpath.xout.k0)
meas tran vds_mk0_mv avg vds_mk0 from=115u to=125u
let vds_mkc0 = 1000*(v(isnk0)-v(xdut.xpath.xout.k0))
meas tran vds_mkc0_mv avg vds_mkc0 from=115u to=125u
meas tran vcasp_v avg v(xdut.vcasp) from=115u to=125u
meas tran vcasn_v avg v(xdut.vcasn) from=115u to=125u
.endc
.end
