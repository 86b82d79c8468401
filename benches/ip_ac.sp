* ip_ac: the ac bench on the deliverable. lna_ip (its extraction: lna_core's, lna_esd's and what lna_ip's own
* drawing adds, the pad's link to the core among it; layout/extract_ip.py) with what the integrator puts around it:
* Ls1 from RFIN to VSS and LD2 from VDD to PK (the lumped inductor model, ip/lna.spice's values: a test holds them
* equal). Nothing else: the cell holds the pad, its ESD diodes, the core and the wiring between them.
* As the ac bench: a 50 ohm source drives RFIN (the pad) through an outside 10 pF DC block; OUT carries
* 200 fF || 2 kohm; EN is tied to VDD through 1 kohm. rfmeas ac prints S11, the least in-band gain and the 3 GHz gain.
Vdd  vdd 0 {vdd}
Ren  vdd en 1k
Vs   src 0 dc 0 ac 1
Rs   src a 50
Cblk a rfin 10p
Xdut rfin out pk en vdd 0 lna_ip
XLs1 rfin 0 lna_ind l=18n
XLD2 vdd pk lna_ind l=3.9n
Rl   out 0 2k
Cl   out 0 200f
.control
set wr_singlescale
set wr_vecnames
op
let i1 = i(l.xls1.lser)
let i2 = i(l.xld2.lser)
wrdata bias.dat i1 i2
ac lin 111 0.5e9 6e9
let vin = v(rfin)
let iin = (v(src) - v(a))/50
let vout = v(out)
wrdata ac.dat vin iin vout
.endc
.end
