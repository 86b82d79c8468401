* decap_z: the IP's supply impedance at the chip, lna_decap against the package loop, 0.1 to 20 GHz.
* The board's supply is ideal (node vb, {vdd} DC); the package loop ({lloop}: the bond wires of VDD and VSS in
* series, lossless) runs from it to the chip's VDD, where lna_decap sits. A 1 A AC current into the chip's VDD
* reads Z = V(vddc), the loop in parallel with the decap: the modes where the loop rings with C0 and Cd.
* Prints z_peak_ohm (the largest |Z|, 0.1 to 20 GHz) and f_peak_ghz (where it is); z_band_ohm, the largest
* |Z| over 1 to 5 GHz; and, from a second lna_decap on its own (node vd, no loop), its capacitance at 10 MHz
* (c_dec_pf) and the resistance of its damped branch seen at 20 GHz, rd_hf_ohm = 1/Re(Y), where Cd is a short
* within 0.4 % (omega Rd Cd = 15.5) and C0 takes no real part. Only z_peak_ohm holds a row.
Vsup  vb 0 {vdd}
Lloop vb vddc {lloop}
Iz    0 vddc dc 0 ac 1
Xdut  vddc 0 lna_decap
* the decap alone, for its C and Rd
Vsd   vs 0 {vdd}
Rsd   vs vd 1e9
Iy    0 vd dc 0 ac 1
Xdec  vd 0 lna_decap
.control
op
ac dec 200 1e7 20.5e9
let zm = mag(v(vddc))
meas ac z_peak_ohm max zm from=0.1e9 to=20e9
meas ac f_peak max_at zm from=0.1e9 to=20e9
let f_peak_ghz = f_peak/1e9
print f_peak_ghz
meas ac z_band_ohm max zm from=1e9 to=5e9
let y = 1/v(vd)
let cdec = imag(y)/(2*pi*frequency)
meas ac c_dec find cdec at=1e7
let c_dec_pf = c_dec*1e12
print c_dec_pf
let ry = 1/real(y)
meas ac rd_hf_ohm find ry at=20e9
.endc
.end
