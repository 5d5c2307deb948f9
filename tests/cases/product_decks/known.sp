* known: two macros, the bias path alone and a block
.include cells/sitter_bias.spice

.param trel=5u
vsup sup 0 {vdd}
vpwd pwd 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)

xdut vdd 0 pwd isrc0 isrc1 isnk0 isnk1 sitter_bias
xspare   vdd  0 pwd esrc0 esrc1 esnk0 esnk1   SITTER_BIAS
xpath vdd vss_path pwd pwdd pwdbd pcore vcasp nbias vcasn usrc0 usrc1 usnk0 usnk1 sitter_bias_path
xstart vdd 0 pwdd pwdbd pcore vcasp nbias bias_startup
vpath vss_path 0 0
.ic v(xdut.nbias)=0

.include benches/outputs_held.spice

.control
set num_threads=1
save xdut.nbias
+ xspare.nbias
tran 50n 10u
.endc
.end
