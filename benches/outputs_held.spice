* every output held at VDD/2 of the supply source, each through its own ammeter
ehalf half 0 sup 0 0.5
vms0 half isrc0 0
vms1 half isrc1 0
vmk0 half isnk0 0
vmk1 half isnk1 0
