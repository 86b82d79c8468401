* noise parameters test: an ideal 1 nH in series, then 10 ohm in series and 50 ohm in shunt, at 290 K
* The lossless inductor moves Zopt by -j w L and leaves Fmin; Rn grows by (w L)^2 / R2 (tests/test_noiseparams.py).
.temp 16.85
Vs   src 0 dc 0 ac 1
Rs   src a 50 noisy=0
Cblk a rfin 10p
L1   rfin m 1n
R1   m out 10
R2   out 0 50
Rl   out 0 1k noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(out) Vs lin 23 0.5e9 6e9
.endc
.end
