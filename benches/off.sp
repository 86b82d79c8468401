* off: power-down current. VDD ramps to {vdd} in 1 us with EN held low (through 1 kohm to VSS); rfmeas averages
* over the last 100 ns of 3 us. With EN low the stages carry no current, so OUT rests near VDD: the stated load's
* 2 kohm is DC-coupled and draws its current from VDD through LD2 and RD2 (about 0.57 mA at 1.2 V). Written per
* time point: idd, the VDD pin's whole current (-I(Vdd)); iload, the stated load's DC current, V(OUT)/2 kohm,
* which flows from VDD through LD2 and RD2 into the load; vout, V(OUT). rfmeas off prints idd_off_ua, the IP's
* own current with EN low (the VDD pin's current less the load's DC current, held by rows idd_off and
* idd_off_hot), idd_pin_off_ua, the VDD pin's whole current with the load's DC path in place, and out_off_v,
* OUT's DC level with EN low (both printed for the datasheet; no row).
.include ip/lna.spice
Vdd  vdd 0 pwl(0 0 1u {vdd})
Ren  0 en 1k
Vs   src 0 dc 0
Rs   src a 50
Cblk a rfin 10p
Xdut rfin out en vdd 0 lna
Rl   out 0 2k
Cl   out 0 200f
.control
set wr_singlescale
set wr_vecnames
save v(out) vdd#branch l.xdut.xls1.lser#branch l.xdut.xld2.lser#branch
tran 2n 3u 0 2n uic
let idd = -i(Vdd)
let iload = v(out)/2k
let vout = v(out)
wrdata off.dat idd iload vout
.endc
.end
