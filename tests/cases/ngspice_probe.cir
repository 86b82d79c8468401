* Format probe: an RC low-pass and a 50 ohm divider whose wrdata tables the reader is tested on.
* Known answers: v(a) = 1/(1 + j w 50 ohm 1 pF); DC currents 1.2 V/600 ohm = 2 mA, 0.3 V/100 ohm = 3 mA;
* divider noise at b: 4 k T 25 ohm at 27 C, twice that in voltage referred to the source EMF.
* run_ac/: an ac bench's tables for a 100 ohm port (S11 = 1/3) with a voltage gain of 10.
* Run from tests/cases: ngspice -b ngspice_probe.cir
vdd vdd 0 dc 1.2 ac 1
r1 vdd a 50
c1 a 0 1p
r2 vdd 0 600
vs s 0 dc 0.3 ac 1 sin(0.3 0.1 3e9)
rs s b 50
rl b 0 50
vsrc src 0 dc 0 ac 2
rsrc src rfin 50
rin rfin 0 100
eout out 0 rfin 0 10
.control
set wr_singlescale
set wr_vecnames
op
let i1 = -i(vdd)
let i2 = v(b)/50
wrdata probe_op.dat i1 i2
wrdata run_ac/bias.dat i1 i2
ac lin 5 1e9 5e9
wrdata probe_ac.dat v(a) i(vdd)
ac lin 56 0.5e9 6e9
let vin = v(rfin)
let iin = -i(vsrc)
let vout = v(out)
wrdata run_ac/ac.dat vin iin vout
dc vdd 1.0 1.2 0.05
wrdata probe_dc.dat v(a) i(vdd)
tran 0.1n 1n
let i1 = -i(vdd)[length(time)-1]
let i2 = v(b)[length(time)-1]/50
wrdata probe_tran_end.dat i1 i2
noise v(b) vs lin 5 1e9 5e9
setplot previous
wrdata probe_noise.dat onoise_spectrum inoise_spectrum
.endc
.end
