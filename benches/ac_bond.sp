* ac_bond: input match and voltage gain at the package pin, a bond wire of {lbond} from the pin to RFIN, 0.5 to 6 GHz.
* The ac bench with the bond wire: the 50 ohm source and the outside 10 pF DC block drive the pin; the wire is
* lna_ind (series L with R for Q = 10 at 3 GHz: 0.94, 1.9 and 2.8 ohm at 0.5, 1 and 1.5 nH). vin is the pin's
* voltage, so rfmeas's S11 is the pin's and its gain is OUT over the pin. OUT carries 200 fF || 2 kohm.
.include ip/lna.spice
Vdd  vdd 0 {vdd}
Ren  vdd en 1k
Vs   src 0 dc 0 ac 1
Rs   src a 50
Cblk a pin 10p
XLb  pin rfin lna_ind l={lbond}
Xdut rfin out en vdd 0 lna
Rl   out 0 2k
Cl   out 0 200f
.control
set wr_singlescale
set wr_vecnames
op
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
wrdata bias.dat i1 i2
ac lin 111 0.5e9 6e9
let vin = v(pin)
let iin = (v(src) - v(a))/50
let vout = v(out)
wrdata ac.dat vin iin vout
.endc
.end
