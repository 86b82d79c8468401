* Cells for tests/test_rfmeas_esd_tone.py: a leaf with MOS on ports and inner nets (one line continued), a kit
* resistor and a capacitor that are no MOS, and a leaf holding another subcircuit of the file.
.subckt leaf_a in out vdd vss
XMN  out in  vss vss sg13_lv_nmos w=1u l=0.13u
XMP  out in  vdd vdd
+ sg13_lv_pmos w=2u l=0.13u
XR   out mid vss rppd w=1u l=2u
XMC  mid out vss vss sg13_lv_nmos w=1u l=0.13u
C1   mid vss 1f
.ends leaf_a

.subckt leaf_b x vdd vss
Xinner x nb vdd vss leaf_a
XM1 nb x 0 vss sg13_lv_nmos w=1u l=0.13u
.ends leaf_b
