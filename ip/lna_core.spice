* lna_core: the LNA's five core leaves as one drawn cell (layout/draw_core.py), the nets of ip/lna.spice.
* Ports: rfin out pk en vdd vss.  What ip/lna.spice adds around it stays off the cell: Ls1 (RFIN to VSS) and LD2
* (VDD to PK), the input's pad and ESD diodes (lna_esd), and the inter-block wire loads, which this cell's
* extraction holds instead (layout/wireloads.py measures them on it).
.include lna_bias.spice
.include lna_mirror.spice
.include lna_cg.spice
.include lna_cs.spice
.include lna_decap.spice
.subckt lna_core rfin out pk en vdd vss
Xbias en iref vdd vss lna_bias
Xmir  en iref ib1 ib2 ibc enb vdd vss lna_mirror
Xcg   rfin d1 ib1 enb vdd vss lna_cg
Xcs   d1 out pk ib2 ibc enb vdd vss lna_cs
Xdec  vdd vss lna_decap
.ends lna_core
