* an instance of a subcircuit that no file defines
.subckt lone A B
x1 A B A B missing_block
.ends lone
