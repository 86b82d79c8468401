* esd_cap: capacitance of the RF input's pad and ESD devices (lna_esd alone), from its susceptance at 5 GHz.
* RFIN is driven by an ideal AC source at 0 V DC, as in operation (Ls1 holds RFIN at VSS); VDD at the corner's
* supply and VSS at 0, both AC ground. Y = I(into RFIN) / V(RFIN); prints esd_c5g_ff = Im(Y) / (2 pi f) at 5 GHz
* in fF, and esd_g5g_us = Re(Y) at 5 GHz in uS (printed, not a row: the diodes' series resistance).
Vdd  vdd 0 {vdd}
Vin  rfin 0 dc 0 ac 1
Xdut rfin vdd 0 lna_esd
.control
op
ac lin 3 4.9e9 5.1e9
let yin = -i(vin)/v(rfin)
let cin_ff = 1e15*imag(yin)/(2*pi*frequency)
let gin_us = 1e6*real(yin)
meas ac esd_c5g_ff find cin_ff at=5e9
meas ac esd_g5g_us find gin_us at=5e9
.endc
.end
