* Top level for tests/test_rfmeas_esd_tone.py: two leaves and an inductor model that the cells file lacks.
.subckt top p q vdd vss
Xa p n1 vdd vss leaf_a
Xb n1 vdd vss leaf_b
XL q vss lna_ind l=1n
.ends top
