* lna_decap: the IP's own supply decoupling, VDD to VSS, damped against its package resonance.
* Ports: vdd vss.
* Without it the supply is the package loop (0.5 to 2 nH in VDD and again in VSS: 1 to 4 nH in series around
* the loop) loaded only by the LNA's current sources, and K falls to -0.46 at tt with 1 nH in each (pkg bench).
* An undamped capacitor rings with the loop inside the band or the K sweep at any size that still decouples
* (20 pF alone: 0.56 to 1.13 GHz, 2.6 dB of gain ripple with 0.5 nH in each). So two branches:
*   C0 = 22 pF undamped, the low impedance at 1-5 GHz (1.4 ohm at 5 GHz);
*   Cd = 29 pF in series with Rd = 4.2 ohm, the damping.
* Low mode, the loop against C0 + Cd = 51 pF: 0.35 GHz (4 nH) to 0.70 GHz (1 nH), sqrt(L/C) = 8.8 to 4.4 ohm,
* damped by Rd in series with the larger capacitor. High mode: above 1/(2 pi Rd Cd) = 1.3 GHz Cd is a short and
* Rd lies across C0, whose own ring with the loop (0.54 GHz at 4 nH to 1.07 GHz at 1 nH, sqrt(L/C0) = 13.5 to
* 6.7 ohm) it damps
* to a Q of 0.3 to 0.6. A larger C0 share would lift that Q above 1 at the 1 nH loop.
* Tiles of 70 x 70 um: 7.35 pF each, under the kit PCell's 8 pF per cmim. MIM area: 7 tiles x 4900 um^2 =
* 34300 um^2 (C0 14700, Cd 19600). Not drawn.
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
