* A small netlist in the shape that signoff simulates (own test input of tests/test_sigma.py): extracted-style
* lna_cs devices named by number, lna_bias devices by name (schematic) and by number (extracted, drain and source
* in either order), resistors (rppd, rhigh) and a capacitor.
.subckt lna_cs in out pk ib2 ibc enb vdd vss
X0 x ibc out vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 x g2 vss vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
X2 xr ib2 vss vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
X3 ib2 ibc xr vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
X4 ibc ibc r3 vss sg13_lv_nmos w=4u l=0.13u pre_layout=0
X5 g2 enb vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X6 r3 vss vss rppd l=20u w=0.5u b=0
X7 in g2 cap_cmim l=26u w=26u
C0 out vss 1f
.ends lna_cs
.subckt lna_bias en iref vdd vss
XMN1a nb nb vss vss sg13_lv_nmos w=5.23u l=0.17u ng=1
XMN2a nd nb ns vss sg13_lv_nmos w=20.92u l=0.17u ng=4
XMP1 nb pb vdd vdd sg13_lv_pmos w=384u l=1u ng=64
XMPEN pb en vdd vdd sg13_lv_pmos w=1u l=0.13u
X20 vss nb nb vss sg13_lv_nmos ad=2.7p pd=11.4u as=2.7p ps=11.4u w=10.46u l=0.17u pre_layout=0
X21 ns nb nd vss sg13_lv_nmos w=10.46u l=0.17u pre_layout=0
X22 vdd pb nd vdd sg13_lv_pmos w=6u l=2u pre_layout=0
X23 vdd pb pb vdd sg13_lv_pmos w=4.8u l=2u pre_layout=0
XRCH rct rcm vss rhigh w=1u l=12u
.ends lna_bias
