# Gate resistance of the drawn RF devices (M1, M2, M3)

A section for the design notes. Schematic figures from one scratch run on copies of the cells; no layout
exists yet, so nothing here comes from a drawn or extracted device.

## Cause

The schematic devices have no gate resistance: `sg13_lv_nmos` with the default `rfmode=0` has none, and
extraction (capacitance only) will add none. A drawn gate is a silicided poly stripe fed from its contacts,
and its thermal noise sits in series with the gate: at M1, the common-gate device, it adds to the noise
figure about R_g/R_s directly, and it also loads each stage's gate. The kit's `rfmode=1` does not stand for
it: its gate resistance holds a fixed term of about 40 ohm per instance whatever the fingers (43 ohm measured
by AC at the gate on 96 um in 24 fingers, 53 ohm on 4 fingers), and with it on M1, M2 and M3 the typical NF went from
4.66 to 6.59 dB and the least gain from 17.9 to 14.8 dB (that run was made earlier, on a copy). So the drawn
value is estimated by hand.

## How IHP's PCell draws the fingers

One `nmos` PCell of `SG13_dev` (w = 8u, l = 0.13u, ng = 2, the 4 um finger of M1, M2 and M3) was drawn in
`$PYTHON_EXE` with klayout.db and its shapes listed: each finger is a bare GatPoly stripe 0.13 um wide and
4.36 um long (4 um over Activ plus the 0.18 um end cap of rule Gat.c at each end), the gate pin is on the
first finger only, and **the PCell draws no gate contact and no poly strap at all** (its Cont shapes are the
source and drain rows only; the PCell code, `nmos_code.py`, has no parameter for one). How each finger is
contacted, at one end or both, is therefore the layout script's choice. For comparison, the `rfnmos` PCell with
its gate ring (drawn once the same way, w = 8u, ng = 2) joins every finger to a contacted poly bar at both ends.
No DRC or LVS was run on either cell.

## Numbers and their sources

| quantity | value (typ) | range | source |
|---|---|---|---|
| salicided n+ gate poly sheet resistance | 7.0 ohm/sq | 6.2 to 7.8 | SG13G2 Process Specification Rev. 1.2, section 2.7 (Rsil, "salicided, n-doped gate polysilicon"), RSNRSIL; also `GatPoly RPSQ=7.0` in `libs.tech/parasitics/itf/sg13g2_typ.itf` |
| its temperature coefficients | TC1 3100 ppm/K, TC2 0.3 ppm/K^2, T0 = 300 K | | same section, TC1NRSIL, TC2NRSIL |
| Metal1 to silicide on GatPoly (n+), per contact | 15 ohm | 8 to 20 | same document, section 2.14, RCM1NPLY; also `Cont ... RPV=15.0` in the itf file and `contact pc 15000` (milliohm) in `libs.tech/magic/ihp-sg13g2-extract.tech` |
| contact on GatPoly to Activ space | 0.14 um | | SG13G2 Layout Rules Rev. 0.4, Cnt.e (0.16 um contact, Cnt.a; 0.07 um poly enclosure, Cnt.d) |
| finger | W_f = 4 um, L = 0.13 um, so W_f/L = 30.8 squares | | `ip/lna_cg.spice`, `ip/lna_cs.spice` |

Per finger, with the stripe fed from a contacted head at one end,
R_f = R_sh (W_f/L)/3 + R_sh (0.14 um / 0.13 um) + R_c: the distributed stripe (a third of its end-to-end
resistance), the 0.14 um of stripe from the Activ edge to the head, and one contact. Fed from both ends,
R_f = R_sh (W_f/L)/12 + (R_sh (0.14/0.13) + R_c)/2. The n fingers are in parallel: R_g = R_f/n. The metal
that joins the heads is not counted (a 1 um wide Metal1 bus over the 12 um of 24 fingers, 110 mohm/sq, adds
about 0.4 ohm fed from one end); nor is the channel's own distributed resistance that a non-quasi-static model
would add.

| device | fingers n | one end, typ 27 C | one end, 7.8 ohm/sq and 20 ohm at 105 C | both ends, typ | both ends, 105 C |
|---|---|---|---|---|---|
| M1 (96 um) | 24 | 3.93 ohm (stripe 2.99, run to head 0.31, contact 0.63) | 5.42 ohm | 1.22 ohm | 1.67 ohm |
| M2 (80 um) | 20 | 4.72 ohm | 6.50 ohm | 1.46 ohm | 2.01 ohm |
| M3 (96 um) | 24 | 3.93 ohm | 5.42 ohm | 1.22 ohm | 1.67 ohm |

The 105 C column takes the sheet's upper limit, 7.8 ohm/sq, times 1 + TC1 (78 K) + TC2 (78 K)^2 = 1.244, so
9.70 ohm/sq, and the contact's upper limit of 20 ohm (the documents give no temperature coefficient for it).
The drawn value is about a tenth of what `rfmode=1` adds (43 ohm on M1).

## The run

One scratch run, outside the project tree: three copies of the project's sources under /tmp/rg/ (base, tt, hot),
the last two with a resistor in series at the gate of M1, M2 and M3 inside copies of `lna_cg` and `lna_cs`
(the one-end values: 3.93, 4.72, 3.93 ohm in `tt`, 5.42, 6.50, 5.42 ohm in `hot`; a plain SPICE resistor,
noisy at the circuit's temperature, standing for the poly; it is not an IP resistor). In each copy:

    signoff sim signoff/lna.toml ac noise --corner tt --samples 0 -j 2        # base and tt
    signoff sim signoff/lna.toml ac noise --corner ss_hot --samples 0 -j 2    # base and hot

| corner | figure | without R_g | with R_g (one end) | change |
|---|---|---|---|---|
| tt | nf_max_db (1-5 GHz, row max 6.5) | 4.662 dB | 4.792 dB | +0.13 dB |
| tt | nf_3g_db (stretch max 4.5) | 4.272 dB | 4.406 dB | +0.13 dB |
| tt | gain_min_db (1-5 GHz, row min 14) | 17.938 dB | 17.781 dB | -0.16 dB |
| tt | gain_3g_db | 21.075 dB | 20.995 dB | -0.08 dB |
| tt | s11_max_db | -16.672 dB | -16.538 dB | +0.13 dB |
| ss_hot | nf_max_db | 5.535 dB | 5.713 dB | +0.18 dB |
| ss_hot | nf_3g_db | 5.167 dB | 5.354 dB | +0.19 dB |
| ss_hot | gain_min_db | 15.557 dB | 15.357 dB | -0.20 dB |
| ss_hot | gain_3g_db | 19.045 dB | 18.940 dB | -0.11 dB |
| ss_hot | s11_max_db | -16.465 dB | -16.312 dB | +0.15 dB |

Bias currents were the same with and without (I1 2.425 mA, I2 2.527 mA at tt; 2.297 and 2.389 mA at ss_hot).
By hand, M1's share alone is R_g/R_s = 3.93/50 = 0.079 of added noise factor on F = 2.93 (4.66 dB), or
+0.11 dB, which is most of the +0.13 dB simulated; the rest is M2 and M3 behind the first stage's gain.

## The cost

With each finger contacted at one end, the drawn gates cost about 0.13 dB of NF and 0.16 dB of the least gain
at typical, and 0.18 dB and 0.20 dB at ss_hot: every row keeps its margin (NF 5.71 against 6.5 dB, gain 15.36
against 14 dB at ss_hot), and the stretch NF at 3 GHz, typical, stays under 4.5 dB (4.41). Contacting both ends, as the
`rfnmos` gate ring does, cuts R_g to about 0.31 of the one-end value (1.22 against 3.93 ohm on M1); its cost
was not simulated, but it scales nearly with R_g, to about 0.04 dB of NF at typical. The layout script should
contact M1's fingers at both ends, and the datasheet should quote the drawn NF with R_g. Not run: the other
corners, the both-end values, the `sp` and time-domain benches with R_g.

## The second build (by hand, not simulated)

The run above was made on the first build. The second build keeps M1 (24 fingers) and widens M2 to 30 fingers
and M3 to 36, each 4 um / 0.13 um, drawn as unit PCells whose gates are joined by a poly bar at one end. With the
same per-finger value (one end, typ: 94 ohm a finger), R_g is 3.93 ohm for M1, 3.15 ohm for M2 and 2.62 ohm for M3
(5.42, 4.34 and 3.61 ohm at 105 C with the top of the ranges). M2's and M3's values fall with their finger count
and M1's is the same, so the NF cost at tt should stay near the +0.13 dB found above; no run was made on the
second build, and the extracted netlists (capacitance only) still carry no gate resistance.

## The sixth build (by hand, not simulated)

The sixth build draws M1 as 32 fingers (eight instances of 16 um in 4 fingers, each finger 4 um / 0.13 um) with
each gate bar contacted at one end, as the layout script draws every RF device (a poly bar over the fingers, one
contact a finger); M2 (30 fingers) and M3 (36) are as in the second build. With the per-finger value above (one
end: 94.4 ohm typ, 130 ohm at 105 C with the top of the ranges), R_g is 2.95 ohm for M1 at tt and 4.07 ohm at
105 C. M1's share of the noise factor is R_g/R_s: 0.059 at tt on F = 2.85 (the noise bench's 4.55 dB at 3 GHz,
tt, extracted core), +0.09 dB; M2's and M3's share behind the first stage's gain was 0.02 to 0.03 dB in the first
build's run. So the drawn gates cost about **0.11 dB at tt and 0.14 dB at 105 C** (the first build's +0.18 dB at
ss_hot scaled by 4.07/5.42 ohm), by hand. `make datasheet-table` prints this estimate beside any NF row within
0.2 dB of its bar (the stretch NF at 3 GHz, typical, is one). No run was made on the sixth build; the
extracted netlists still carry no gate resistance.
