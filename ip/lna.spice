* lna: the 1 to 5 GHz wideband LNA, top level (included by the benches; its leaves are the listed cells).
* Ports: rfin out en vdd vss.  RFIN is DC-grounded through Ls1: drive it AC-coupled.
.subckt lna rfin out en vdd vss
Xbias en iref vdd vss lna_bias
Xmir  en iref ib1 ib2 ibc enb vdd vss lna_mirror
Xesd  rfin vdd vss lna_esd
Xcg   rfin d1 ib1 enb vdd vss lna_cg
Xcs   d1 out pk ib2 ibc enb vdd vss lna_cs
* The IP's own supply decoupling, damped against the package loop (pkg bench): 22 pF plus 29 pF with 4.2 ohm.
Xdec  vdd vss lna_decap
* Off-core inductors (lumped models, Q = 10 at 3 GHz).
* Ls1: 18 nH (33.9 ohm): its susceptance at 1 GHz (-j7 mS) leaves S11 near -16 dB and NF low at 1 GHz; it
* tunes out RFIN's capacitance (M1, the pad and ESD diodes of lna_esd, wiring) in the middle of the band.
XLs1  rfin vss lna_ind l=18n
* LD2: 3.9 nH with RD2 (93 ohm at tt) and about 0.29 pF at OUT: shunt peaking, m = L/(R^2 C) near 1.6, lifting
* the top of the band against the D1 pole, where the least in-band gain sits at the slow corners (3.0 nH in the
* fifth build: the sixth build's larger drawn M1 took 0.24 dB of it at ss_cold, 5 GHz, which 3.9 nH and the
* larger CC buy back); the 3 GHz gain still follows RD2 within the spread (1.44 dB over the corners, extracted).
XLD2  vdd pk lna_ind l=3.9n
* --- inter-block wire loads (to VSS) ---------------------------------------------------------------------------
* The wiring between the cells, which no cell's extraction holds: measured on a drawn placement of lna_cg, lna_cs
* and lna_mirror (layout/draw.py, cell lna_core_place): Cw = L x (Ca w + 2 Cf), L the L-shaped pin-to-pin route
* length, Ca and Cf the kit's Magic area and fringe capacitance to substrate (ihp-sg13g2-extract.tech, default
* style); RF nets on Metal5 2 um wide (0.069 fF/um), bias nets on Metal3 0.4 um (0.068 fF/um), VDD on Metal4 2 um.
* rfin, out and pk run to the core's edge only (no pad or bond lead); iref assumes lna_bias 10 um from the mirror
* (lna_bias is not drawn). Coupling between wires is not counted. Loads inside the drawn cells are in their
* extraction, so none stands here for them.
Cw_rfin rfin vss 1.5f
Cw_d1   d1   vss 1.0f
Cw_out  out  vss 5.4f
Cw_pk   pk   vss 3.8f
Cw_iref iref vss 0.7f
Cw_ib1  ib1  vss 3.1f
Cw_ib2  ib2  vss 10.5f
Cw_ibc  ibc  vss 11.2f
Cw_enb  enb  vss 10.6f
Cw_vdd  vdd  vss 12.0f
* --- end of wire loads -----------------------------------------------------------------------------------
.ends lna
