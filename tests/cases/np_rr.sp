* noise parameters test: series 10 ohm then shunt 50 ohm at 290 K, in the noise bench's form
* Closed form (tests/test_noiseparams.py): Rn = R1 + R1^2/R2 = 12 ohm, Zopt = sqrt(R1 (R1 + R2)) = 24.49 ohm,
* Fmin = 1 + 2 (sqrt(R1 (R1 + R2)) + R1) / R2 = 2.3798 (3.765 dB). Rl is a noiseless load.
.temp 16.85
Vs   src 0 dc 0 ac 1
Rs   src a 50 noisy=0
Cblk a rfin 10p
R1   rfin out 10
R2   out 0 50
Rl   out 0 1k noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(out) Vs lin 23 0.5e9 6e9
.endc
.end
