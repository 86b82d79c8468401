* lna: the 1 to 5 GHz wideband LNA, top level (included by the benches; its leaves are the listed cells).
* Ports: rfin out en vdd vss.  RFIN is DC-grounded through Ls1: drive it AC-coupled.
.subckt lna rfin out en vdd vss
Xbias en iref vdd vss lna_bias
Xmir  en iref ib1 ib2 ibc enb vdd vss lna_mirror
Xcg   rfin d1 ib1 enb vdd vss lna_cg
Xcs   d1 out pk ib2 ibc enb vdd vss lna_cs
* The IP's own supply decoupling, damped against the package loop (pkg bench): 22 pF plus 29 pF with 4.2 ohm.
Xdec  vdd vss lna_decap
* Off-core inductors (lumped models, Q = 10 at 3 GHz).
* Ls1: 18 nH (33.9 ohm): its susceptance at 1 GHz (-j7 mS) leaves S11 near -16 dB and NF low at 1 GHz; it
* resonates Cgs1, Csb1 and the RFIN wiring (about 120 fF) near 3.4 GHz.
XLs1  rfin vss lna_ind l=18n
* LD2: 2.8 nH with RD2 (100 ohm) and about 0.28 pF at OUT: shunt peaking, m = L/(R^2 C) near 1, lifting the
* top of the band against the D1 pole; a lower L than the first build's 5 nH, so that the 3 GHz gain follows
* RD2 (design notes: the corner spread of the 3 GHz gain).
XLD2  vdd pk lna_ind l=2.8n
* --- estimated wire loads on the inter-block nets (to VSS) ----------------------------------------------
* RF nets: short wide upper-metal runs, about 0.1 fF/um. Bias nets: thin runs of about 100 um.
* These stand for the wiring between the cells, which no cell's extraction holds: they stay after the cells are
* drawn, with values from a drawn placement of lna_cg, lna_cs and lna_mirror. Only a load standing for wiring
* inside an extracted cell goes when that cell is drawn.
Cw_rfin rfin vss 20f
Cw_d1   d1   vss 10f
Cw_out  out  vss 10f
Cw_pk   pk   vss 10f
Cw_iref iref vss 5f
Cw_ib1  ib1  vss 5f
Cw_ib2  ib2  vss 5f
Cw_ibc  ibc  vss 5f
Cw_enb  enb  vss 5f
* --- end of wire loads -----------------------------------------------------------------------------------
.ends lna
