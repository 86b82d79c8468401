* lna_esd: the RF input's bond pad and its protection to both rails.
* Ports: rfin vdd vss.  RFIN is the pad; the core's lna_cg input and the off-core Ls1 hang on it.
* The pad is the kit's bondpad PCell on TopMetal2 (drawn by layout/draw.py); the kit's bondpad SPICE model is an
* empty placeholder, so the pad holds no device here and its capacitance (about 30 fF to substrate) comes from
* the cell's extraction only. The rail-to-rail clamp that a strike between VDD and VSS needs is the chip's.
.subckt lna_esd rfin vdd vss
* DP: diodevdd_2kv, RFIN to VDD: the kit's 2 kV HBM size, the smallest it offers; 30.5 fF at zero bias behind
* 8.3 ohm (its model), about 25 fF reverse-biased at RFIN = 0 V and VDD = 1.2 V.
XDP vdd rfin vss diodevdd_2kv
* DN: diodevss_2kv, VSS to RFIN: the kit's 2 kV size; 33.0 fF at zero bias behind 5.7 ohm, at 0 V across it
* in operation (RFIN sits at VSS through Ls1), so it carries its whole zero-bias capacitance.
XDN vdd rfin vss diodevss_2kv
.ends lna_esd
