* lna_decap: the IP's own supply decoupling, VDD to VSS, damped against its package resonance.
* Ports: vdd vss.
* Without it the supply is the package loop (0.5 to 2 nH in VDD and again in VSS: 1 to 4 nH in series around
* the loop) loaded only by the LNA's current sources, and K falls to -0.46 at tt with 1 nH in each (pkg bench).
* An undamped capacitor rings with the loop inside the band or the K sweep at any size that still decouples
* (20 pF alone: 0.56 to 1.13 GHz, 2.6 dB of gain ripple with 0.5 nH in each). So two branches:
*   C0 = 22 pF undamped, the low impedance at 1-5 GHz (1.4 ohm at 5 GHz);
*   Cd = 29 pF in series with Rd = 4.2 ohm, the damping.
* The loop against C0 + Cd = 51 pF: one mode, 0.35 GHz (4 nH) to 0.73 GHz (1 nH), sqrt(L/C) = 8.8 to 4.4 ohm.
* There 1/(omega Cd) is 15.5 to 7.4 ohm, several times Rd, so the damped branch is still mostly capacitive and
* damps the mode only in part: the supply's peak |Z| is 59.2 ohm at 4 nH and 16.7 ohm at 1 nH at tt, 6.7 and
* 3.8 times sqrt(L/C) (decap_z bench, signoff sim, schematic; extracted 59.2 at 4 nH, signoff run of
* signoff/lna_decap.toml), 50.5 to 70.9 ohm at 4 nH over the corners. A larger Rd damps the 4 nH loop better
* (16 ohm: 26 ohm peak, hand model) but lifts |Z| in the band (1-5 GHz: 4.3 to 7.7 ohm at 4 nH, 7.7 to 17.8 at
* 1 nH); the LNA's package rows hold with margin as drawn (design notes 44).
* Tiles of 70 x 70 um: 7.35 pF each, under the kit PCell's 8 pF per cmim. MIM area: 7 tiles x 4900 um^2 =
* 34300 um^2 (C0 14700, Cd 19600). Drawn by layout/draw_decap.py: 290.8 x 154.4 um.
.subckt lna_decap vdd vss
* C0: three tiles, 22 pF, undamped.
XC0a  vdd vss cap_cmim w=70u l=70u
XC0b  vdd vss cap_cmim w=70u l=70u
XC0c  vdd vss cap_cmim w=70u l=70u
* Cd with Rd: four tiles, 29.4 pF, each with its own rppd of about 16.6 ohm (12 um wide, 0.5 um long: 10.8 ohm
* of body and 2.9 ohm per head), so four in parallel make Rd = 4.2 ohm and each tile's R sits beside it.
* Rd carries no DC (Cd blocks it); the rppd's +-10 % over the passive corners moves the Q by as much.
XCd1  vdd nd1 cap_cmim w=70u l=70u
XRd1  nd1 vss vss rppd w=12u l=0.5u
XCd2  vdd nd2 cap_cmim w=70u l=70u
XRd2  nd2 vss vss rppd w=12u l=0.5u
XCd3  vdd nd3 cap_cmim w=70u l=70u
XRd3  nd3 vss vss rppd w=12u l=0.5u
XCd4  vdd nd4 cap_cmim w=70u l=70u
XRd4  nd4 vss vss rppd w=12u l=0.5u
.ends lna_decap
