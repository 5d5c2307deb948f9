* an instance cut short
.subckt short A
x1 A w=1
.ends short
