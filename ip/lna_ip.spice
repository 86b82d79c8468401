* lna_ip: the deliverable, one drawn cell (layout/draw_ip.py): lna_core beside its input's bond pad and ESD diodes
* (lna_esd), the pad's link drawn between them on the top metals.
* Ports: rfin out pk en vdd vss.  RFIN is the bond pad itself (lna_esd's); the core's input hangs on it through
* the link. What stays off the cell, as in ip/lna.spice: Ls1 (RFIN to VSS, which also sets RFIN's DC level),
* LD2 (VDD to PK) and the chip's rail clamp between VDD and VSS, which the ESD diodes discharge into.
.include lna_core.spice
.include lna_esd.spice
.subckt lna_ip rfin out pk en vdd vss
Xcore rfin out pk en vdd vss lna_core
Xesd  rfin vdd vss lna_esd
.ends lna_ip
