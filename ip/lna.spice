* lna: the 1 to 5 GHz wideband LNA, top level (included by the benches; its leaves are the listed cells).
* Ports: rfin out en vdd vss.  RFIN is DC-grounded through Ls1: drive it AC-coupled.
.subckt lna rfin out en vdd vss
Xbias en iref vdd vss lna_bias
Xmir  en iref ib1 ib2 ibc enb vdd vss lna_mirror
Xcg   rfin d1 ib1 enb vdd vss lna_cg
Xcs   d1 out pk ib2 ibc enb vdd vss lna_cs
* Off-core inductors (lumped models, Q = 10 at 3 GHz).
* Ls1: 12 nH (22.6 ohm) resonates Cgs1 and the RFIN wiring near 4 GHz and keeps S11 low at 1 GHz.
XLs1  rfin vss lna_ind l=18n
* LD2: 3 nH with RD2 and the 0.2 pF load: shunt peaking, m = L/(R^2 C) near 0.5.
XLD2  vdd pk lna_ind l=5n
* --- estimated wire loads on the inter-block nets (to VSS) ----------------------------------------------
* RF nets: short wide upper-metal runs, about 0.1 fF/um. Bias nets: thin runs of about 100 um.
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
