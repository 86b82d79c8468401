* the made-up core's schematic
.subckt core p x vss
Xa p q vss a
Xb q vss b
.ends core
