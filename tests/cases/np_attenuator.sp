* noise parameters test: a matched 6 dB T attenuator (50 ohm) at 290 K, in the noise bench's form
* Series 16.6139 ohm, shunt 66.9310 ohm, series 16.6139 ohm: 50 ohm in and out, loss 10^0.6 = 3.98107 (6 dB).
.temp 16.85
Vs   src 0 dc 0 ac 1
Rs   src a 50 noisy=0
Cblk a rfin 10p
R1   rfin m 16.6139
R2   m 0 66.9310
R3   m out 16.6139
Rl   out 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(out) Vs lin 23 0.5e9 6e9
.endc
.end
