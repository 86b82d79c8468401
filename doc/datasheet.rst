kanwidelna: 1 to 5 GHz wideband LNA, IHP SG13G2
=================================================

A wideband low-noise amplifier as hard IP for a multi-band radio receiver in IHP SG13G2: 1.2 V ``sg13_lv``
MOS, 1.08 to 1.32 V, -40 to 105 C. A common-gate input stage, matched to 50 ohm by 1/gm1 with the source
inductor Ls1, feeds a cascode common-source stage with a series R-L peaking load (RD2, LD2), which drives the
next stage on chip, 200 fF in parallel with 2 kohm. A constant-gm beta-multiplier bias with start-up holds gm1,
and so the match, over supply and temperature; a branch takes a current out of its reference that grows with the
supply, with temperature and at low sheet resistance, so that the gain at 3 GHz does not rise with them; mirrors with an enable distribute it, and EN low powers every branch down. RFIN is the IP's own bond pad, protected to VDD and to VSS by the kit's
2 kV ESD diodes, whose capacitance sits inside the match.

Every figure below names the run that made it and says where it comes from. "Extracted" (the seventh build
onward) means every leaf of the IP simulated from its extraction: ``lna_bias``, ``lna_mirror``, ``lna_cg``,
``lna_cs`` and ``lna_decap`` from Magic's (capacitance only, no gate resistance), ``lna_esd`` from the project's
own (the kit's KLayout deck for its ESD devices, Magic for its metal), joined by the wire loads measured on the
drawn ``lna_core`` (``ip/lna_wires.spice``); "extracted core" (the sixth build's records, which name their
revision) means the same with ``lna_bias`` and ``lna_decap`` from their schematics and hand-estimated wire
loads; "model" means the Verilog-A model (``model/``) fitted at the corner from the schematic. The curves are
from ``make plots`` and the tables from ``make datasheet-table``; each says which run. The drawn bias against
its schematic at tt (``signoff sim signoff/lna.toml``, no mismatch, at revision 914cdeb, before the measured wire
loads): the same least in-band gain, 17.187 dB, and I1, I2 (2.055, 3.510 mA); the supply ramp of 1 us settles
in 0.259 us against 0.212 us (2 and 3 us: 0.213 and 0.305 us against 0.215 and 0.305 us); at ss_cold the bias
loop's phase margin is 88.9 against 93.3 degrees and its gain margin 22.8 against 22.4 dB (lg_bias bench): the
drawn cell's wiring adds 176 fF to ND, the loop's second pole, 200 fF to NB and 265 fF to PB.

Block diagram
-------------

::

  VDD ──────────┬──────────────────────────┬───────────────┬──────────────┐
                MHD (EN header PMOS)       │               │              │
                RD1 (rppd)                 LD2 (outside the drawn core)   lna_decap (22 pF || 29 pF + 4.2 ohm)
                │                          PK                             │
  RFIN ─┬─ M1 (CG) ── D1 ── CC ── G2 ── M2 ─ M3 (cascode) ── RD2 (rppd) ── OUT ──> 200 fF || 2 kohm
        │   M1 32 units; G1: replica M1R (8 units) via RB1   G2: cascode replica M2R/M3R (12) via RB2   G3 = IBC node (MG3 + RG3)
        ├─ lna_esd: the bond pad, DP (diodevdd_2kv) to VDD, DN (diodevss_2kv) to VSS
       Ls1 (outside the drawn core) to VSS     each bias node RF-grounded by a cap_cmim
  lna_bias (beta multiplier, MN1 16 units at half the RF units' density on a 4:1 PMOS pair, drain equalizer, start-up, IREF less IC(VDD, T, R), EN) ─ IREF ─> lna_mirror (equalizer, EN inverter) ─ IB1 (5 IREF) IB2 (12 IREF) IBC ENB

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - pin
     - kind
     - use
   * - RFIN
     - RF input, bond pad
     - 50 ohm input, the CG stage's source, on the IP's own bond pad (``lna_esd``: the kit's bondpad PCell,
       80 um, on TopMetal2) with the kit's ESD diodes to VDD and to VSS. It sits at 0 V DC through Ls1; drive it
       through a DC block (the benches use 10 pF) unless the source is at 0 V.
   * - OUT
     - RF output
     - the cascode's drain through RD2, DC-coupled into the next stage (200 fF || 2 kohm, to VSS); its DC level
       with EN high is VDD - I(LD2) (RD2 + R(LD2)), about 0.85 V at tt (error budget, table 0: the load's DC share of
       I(LD2)). With EN low OUT rests near VDD: see power-down below. The figures hold for that load only.
   * - EN
     - CMOS input
     - high (VDD) enables; low powers every branch down. Static, no clock; the benches drive it through 1 kohm.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V. The IP decouples itself (``lna_decap``); see the application notes for the package.
   * - (RFIN, PK)
     - inductor pins
     - Ls1 = 18 nH from RFIN to VSS and LD2 = 3.9 nH from VDD to PK are outside the drawn cell: in the IP's
       netlist (``ip/lna.spice``) they are lumped models with Q = 10 at 3 GHz (``ip/lna_ind.spice``). The drawn
       IP ``lna_ip`` offers RFIN (the pad) and PK for them; their realisation (and its Q) is the integrator's.
       Where each pin lies on the drawn cell: the pin map under "The deliverable cell".

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30

   * - condition
     - range
   * - supply VDD
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 105 C
   * - source
     - 50 ohm, AC-coupled (RFIN at 0 V DC)
   * - load at OUT
     - 200 fF in parallel with 2 kohm, DC-coupled
   * - band
     - 1 to 5 GHz
   * - corners judged
     - tt (1.2 V, 27 C); ss, 1.08 V, 105 C with high-R and with low-R passives; ss, 1.08 V, -40 C; ff, 1.32 V,
       -40 C (``signoff/corners.toml``); the crossings of these ranges are recorded in ``doc/crossings.md``

Input protection
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - item
     - value (source)
   * - devices
     - the kit's ``diodevdd_2kv`` (RFIN to VDD) and ``diodevss_2kv`` (VSS to RFIN), from its esd PCell, in
       ``lna_esd``
   * - rating
     - none for the IP. "2 kV" is the kit's class for its ESD devices (``diodevdd_2kv``, ``diodevss_2kv``, as
       its ESD model library and the esd PCell name them), not a rating of this IP: no ESD test and no strike
       simulation of it was run, and the kit's ESD diode models are fitted for small signal and modest forward
       current (the diode to VSS has a high-injection knee near 6 mA, both 5.7 and 8.3 ohm of series
       resistance), so a simulated strike would say nothing about the silicon
   * - what sits on the pad
     - M1's source, a thin-oxide 1.2 V device, with its gate on CB1 (3.75 pF to VSS): during a strike M1's gate
       oxide and channel lie in the current's path beside the diodes (at DC the diode to VSS carries only 15 to
       21 % of a negative pad current, esd_dc bench). The chip's ESD concept must provide: a VDD-to-VSS rail
       clamp next to the IP that takes the full strike current with the diodes' drop; a low-impedance return
       for both rails; and, for a rating, a test of the assembled chip (or a secondary protection of its own in
       front of RFIN, at the price of its capacitance inside the match)
   * - rail clamp
     - not in the IP: a strike between VDD and VSS, or a positive strike at RFIN returned to VSS, needs the
       chip's VDD-to-VSS clamp (its pad ring); the diodes only steer the charge to a rail
   * - capacitance at RFIN
     - 118 to 126 fF at 5 GHz over the five corners (row esd_cap of ``signoff/lna_esd.toml``): the junctions at
       the operating point (about 21 fF to VDD reverse-biased, 30 to 36 fF to VSS at 0 V, the kit's models) and
       67.3 fF of metal (pad 25.4 fF, the devices' own combs and rings 27.9 fF, strap 14.0 fF; Magic). It sits
       inside the match: every S11 figure below includes it
   * - clamp at 1 mA
     - 0.74 to 0.94 V beyond the rail, each diode, powered and with VDD at 0 V (rows esd_clamp_min and
       esd_clamp_max, esd_dc bench: the IP without Ls1, driven through 50 ohm from -2.0 V to VDD + 1.5 V)
   * - unpowered IP
     - with VDD held at 0 V the pad draws up to about 2.2 mA at -0.6 V (mostly through M1's channel, not the
       diode to VSS) and 0.001 to 10 uA at +0.6 V (10 uA at ss_hot, into VDD through the diode to VDD)
       (esd_dc bench, schematic ``lna_esd``, ``signoff sim`` at tt, ss_hot, ff_cold)
   * - absolute maximum input
     - +5 dBm available from 50 ohm, powered or not: the largest terminal voltage of any MOS stays at most
       1.65 V, the kit's rating for its 1.2 V devices (SG13G2 Process Specification, section 2, NMOS and PMOS),
       at every corner (row esd_tone_vmax, a 3 GHz tone; 1 and 5 GHz gave less at ss_cold). +10 dBm took M1 to
       1.68 V at ss_cold (design notes 30)

Design equations
----------------

The technique is that of the 1-5 GHz common-gate and cascode UWB LNA with two inductors (0.18 um CMOS), its
section II. The numbers are this design's at tt, from the error budget (``doc/budget.txt`` at 055c77d, tables
1 to 3, schematic ``.op`` of ``ip/``); the corners are in its tables.

- Input (CG stage): Zin = (RS1 + s Ls1) / (1 + (gm1 + s Cgs1)(RS1 + s Ls1)), with RS1 the loss of Ls1
  (33.9 ohm at 18 nH, Q = 10 at 3 GHz). In band Zin is about 1/gm1 in parallel with Ls1 and the input
  capacitance; with M1's output resistance ro and body transconductance gmb the low-frequency input
  resistance is (ro + RD1) / (1 + (gm1 + gmb1) ro): gm1 = 22.4 mS, gmb1 = 2.45 mS, RD1 = 234 ohm (rppd and the
  EN header MHD) give 49.3 ohm. The pin's capacitance (M1's Cgs1 and Csb1 137 fF, the pad and ESD diodes about
  121 fF) is tuned out by Ls1 near the middle of the band.
- First stage's gain: Av1 = (gm1 + gmb1 + gds1) |Z_D1|, Z_D1 = RD1 || ro1 || 1/(s C_D1): 10.7 dB at 3 GHz
  with |Z_D1| = 138 ohm and G1's residual impedance through CB1.
- Second stage: CC / (CC + C_G2) divides D1's swing onto G2 (-1.3 dB); Av2 = gm2 beta3 |Z_out|, Z_out =
  (RD2 + s LD2) || 2 kohm || 1/(s C_out), with beta3 the cascode's share: gm2 = 29.7 mS, |Z_out| = 143 ohm,
  11.8 dB at 3 GHz. The series R-L load (RD2 93 ohm, LD2 3.9 nH) lifts the top of the band against D1's pole.
- Noise: F = 1 + gamma/alpha for the matched CG device alone (gamma1/alpha1 = 0.84 from the kit's channel
  noise); with the drain load, the inductor's loss and the second stage, F = 1 + F_M1 + F_RD1 + F_Ls1 + F_ESD +
  F_stage2, where F_RD1 = (T/T0)(Rs/RD1)(1 + 1/(gm1 Rs))^2 in the matched limit: at 3 GHz 0.62 + 0.71 + 0.02 +
  0.00 + 0.38, NF 4.35 dB (the budget's hand model; the noise bench's figures are in the results).

Results
-------

.. include:: datasheet_results.rst

The gain over mismatch. The locked goal ``gain3_spread_db`` takes the 3 GHz gain over the five corners and 10
mismatch samples each; the project's own rows take 40 samples a corner (extracted core, signoff's fixed seeds):
rows gain_mc (every sample's least in-band gain) and the goal ``gain3_spread_mc_db`` in the tables above, from
the run they name. Per device group the 3 GHz gain's sigma is in ``doc/sigma.md`` (``make sigma``, its run named
there). Eight further mismatch draws of 10 samples a corner that no row was tuned on are ``doc/seeds.md``
(``make seeds``; each draw's least in-band gain and 3 GHz spread as printed, with the revision). The
specification's spread covers every supply and temperature, not only the locked corners' pairs: the own rows
gain3_low_x and gain3_high_x take each locked corner's process and passives at 1.08, 1.2 and 1.32 V and -40, 27 and
105 C with 10 samples each, and the goal ``gain3_spread_x_db`` joins them with the rows above (in the tables; the
gain peaks near 27 C and 1.2 V, at ff with low-R passives). The bias's reference leaves the constant-gm current by
design so that the gain holds: its compensation current IC = (VDD - 2 VGS)/RC, from two weakly inverted diodes
under an rhigh and an rppd resistor in series, grows with the supply, with temperature and at low sheet
resistance, where the stages' own gain rises (design notes 51); gm1 then moves a little more than a constant-gm
bias would move it, within what the S11 rows hold. The kit's corners move the rhigh sheet with rppd's;
with rhigh at one corner and rppd at the other, the 3 GHz gain over the crossings spans 2.59 dB with no mismatch
(scratch .op/ac, schematic bias, design review N1): the spread figures above hold for the kit's corners only. The stretch rows on the highest 3 GHz gain (16.5 dB) are
printed and gate nothing.

Linearity. The specification judges IIP3 on the model (at least -15 dBm in available source power, tones at
4.0 and 4.04 GHz); the transistors' own two-tone at the same tones, at tt and the four extreme corners, is
``make twotone``, recorded with the model's figure beside it in ``doc/twotone.md`` (sixth build at ce254b4, extracted
core with the drawn ``lna_esd``): the transistors read -4.0 to -6.5 dBm at -35 dBm per tone, and the model 1.33 dB
lower (ss_hot_bcs) to 0.46 dB higher (ff_cold) (``model/README.md`` says why).

Curves
------

From ``make plots`` (seventh build; fresh ``signoff sim`` runs with every leaf extracted and the measured wire loads,
at each locked corner, no mismatch; the run and revision are in ``doc/plots/README.md``).

.. image:: plots/s11.png
   :alt: S11 against frequency at the five corners

.. image:: plots/gain.png
   :alt: voltage gain RFIN to OUT against frequency at the five corners

.. image:: plots/nf.png
   :alt: noise figure against frequency at the five corners

.. image:: plots/k.png
   :alt: Rollett K from 0.1 to 20 GHz at the five corners

.. image:: plots/startup.png
   :alt: I1 and I2 after the supply ramp at tt

.. image:: plots/model_twotone.png
   :alt: the model's two-tone output spectrum at tt

The drawn cells (``make layout-png``):

.. image:: layout_lna_cg.png
   :alt: lna_cg layout

.. image:: layout_lna_cs.png
   :alt: lna_cs layout

.. image:: layout_lna_mirror.png
   :alt: lna_mirror layout

.. image:: layout_lna_esd.png
   :alt: lna_esd layout: the bond pad and the two ESD diodes

.. image:: layout_lna_bias.png
   :alt: lna_bias layout: CPB's six tiles over the two PMOS rows, the channel, and the NMOS row (the MN1/MN2 core,
         RS between its dummies, the small devices, RC standing at the right)

.. image:: layout_lna_decap.png
   :alt: lna_decap layout: four damped tiles over the VSS strap, each with its rppd under it, three undamped tiles
         below, VDD on the TopMetal2 straps

.. image:: layout_lna_core.png
   :alt: lna_core layout: lna_cg and lna_cs on top, the mirror, the bias (mirrored) and lna_decap below; the bias
         nets' channel on the left, the VDD spine (TopMetal2) left and the VSS spine (Metal5) right

.. image:: layout_lna_ip.png
   :alt: lna_ip layout: lna_esd (the pad and its two ESD diodes) top left, its TopMetal2 link to lna_core's RFIN,
         the VDD (TopMetal2) and VSS (TopMetal1) straps and EN's wire down the column under the pad to the bottom
         edge, lna_core on the right

The deliverable cell
--------------------

``lna_ip`` (``ip/lna_ip.spice``, ports ``rfin out pk en vdd vss``, drawn by ``layout/draw_ip.py``; its picture
closes the drawn cells above) is what an integrator places: ``lna_core`` beside ``lna_esd``, the pad outward on
the left (the side that goes to the die's edge), 8 um from the core's left edge, at the height where the pad's
centre is level with the core's RFIN wire.

- RFIN is the bond pad itself (the kit's 80 um octagon on TopMetal2, its Passiv opening 75.8 um). The link to the
  core leaves ``lna_esd``'s TopMetal2 strap over the diodes' PAD bars, runs 29.5 um on TopMetal2, 6 um wide,
  across the diodes' Metal3 rails and the gap, and drops through nine TopVia2 onto a TopMetal1 landing that
  joins the core's TopMetal1 RFIN wire at the core's edge. It adds 3.24 fF to RFIN: 2.64 fF to VSS and the
  substrate, 0.60 fF to VDD where it crosses ``lna_esd``'s VDD rail (Magic's extraction of ``lna_ip`` less its
  two cells', ``make extract-ip``), beside the 67.3 fF of the pad's and the diodes' metal, their junctions and
  M1. S11 moves from -13.55 to -13.47 dB at tt and from -12.71 to -12.63 dB at ss_hot_bcs, the least in-band
  gain by under 0.001 dB (``signoff sim``, benches core_ac on ``lna_core``'s extraction with the extracted
  ``lna_esd`` beside it and ip_ac on ``lna_ip``'s, one corner each, seventh build at 2dc61fe).
- VDD and VSS are straps at the bottom edge, in the column under the pad: VDD on TopMetal2, 22 um wide, 5 um
  from the core's own TopMetal2 VDD spine (TM2.bR) and bridged onto it every 50 um; VSS on TopMetal1, 24 um wide,
  stacked down at the bottom onto the Metal5 VSS plate of ``lna_decap``'s lower left tile. Each runs up the column to a stack on ``lna_esd``'s Metal3 rail,
  so that the ESD diodes' current reaches the cell's pins on the top metals rather than through the core. The
  VDD strap lies partly over the VSS strap (126 fF between the two rails in the added wiring). The core's Metal5
  VSS spine also runs up the cell's right edge; VSS is one net, labelled once.
- EN is on Metal3 at the bottom edge (a 0.8 um wire from the core's left edge, 30 fF to VSS); OUT and PK are the
  core's TopMetal1 wires, which end at the cell's top edge.
- Off the cell, as in ``ip/lna.spice``: Ls1 (18 nH, RFIN to VSS, which also sets RFIN's DC level), LD2 (3.9 nH,
  VDD to PK), and the chip's rail clamp between VDD and VSS, into which the ESD diodes discharge a strike
  between RFIN and a rail (see input protection).

The pin map below is generated from ``lna_ip``'s GDS labels by ``make pinmap`` (``layout/pinmap.py``: each
label's metal, its pin box, the edge that its metal reaches and the metal's width there; the pad as its
opening), not written by hand. Coordinates are the cell's, its lower left at 0 0, as in the LEF abstract
(``build/lef/lna_ip.lef``, ``layout/lef.py``: the six pins on the metal under their labels, all other metal as
OBS).

.. include:: pinmap_lna_ip.rst

Sign-off (``signoff run signoff/lna_ip.toml`` in the tree at 136f72d): DRC clean, and LU.b and TM2.bR as the
rule table words them (``make rules-check``, same tree); LVS clean against
``ip/lna_ip.spice`` (158 devices and 6 ports; signoff extracts the cell with the kit's KLayout deck, which knows
the ESD devices); the LEF abstract passes signoff's lef check (size, six pins, no metal outside a PIN or OBS);
the planted fault ip_link_open (the link's TopVia2 left out) is caught by LVS; and two rows on the whole extracted
cell, with Ls1 and LD2 around it and nothing else (``benches/ip_ac.sp``; the extraction is the project's own,
``layout/extract_ip.py``: ``lna_core`` as signoff extracts it, ``lna_esd`` as ``layout/extract_esd.py`` does,
and what ``lna_ip``'s drawing adds, Magic's ``lna_ip`` less its two cells; no mismatch):

.. list-table:: Rows on the extracted lna_ip (signoff/lna_ip.toml)
   :header-rows: 1

   * - row
     - bar
     - tt
     - ss_hot
     - ss_hot_bcs
     - ss_cold
     - ff_cold
   * - ip_gain: least in-band gain, dB
     - at least 14
     - 16.98
     - 15.36
     - 17.08
     - 15.33
     - 17.51
   * - ip_s11: S11 at the pad, worst 1 to 5 GHz, dB
     - at most -9
     - -13.55
     - -13.09
     - -12.85
     - -14.14
     - -14.03

The gain is the same to 0.001 dB as row core_gain's on ``lna_core``'s extraction with the extracted ``lna_esd``
beside it at every corner (``signoff run signoff/lna_core.toml``, same tree): the link sits on RFIN, where the
match, not the gain, feels it.

Area
----

Reported from the layout; it binds nothing. Bounding boxes of ``make layout`` (sixth build, revision f6ed0e1):
``lna_cg`` 56.4 x 75.4 um (4,250 um2, with the EN header MHD), ``lna_cs`` 113.2 x 34.8 um (3,940 um2),
``lna_mirror`` 196.1 x 71.2 um (13,960 um2: the 7.35 pF cap on PG, the 64 um / 4 um input pair and the 576 um
IB2 source), and their drawn placement 206.1 x 152.6 um (0.031 mm2); ``lna_esd``, the pad and its two ESD
diodes, 111.0 x 80.0 um (8,880 um2, signoff's area figure of the drawn cell).
``lna_bias`` (``make layout`` at 367c2f5) 222.7 x 197.5 um (43,977 um2, signoff's area figure), of which
CPB's six 70 um tiles (44.1 pF) take 0.031 mm2 with their gaps. ``lna_decap`` (seventh build) 290.8 x 154.4 um
(44,900 um2, signoff's area figure): two rows of 70 x 70 um tiles (7.35 pF each) on a VSS strap, each damped
tile with its rppd beside it. ``lna_core``, the five core leaves placed and wired (``layout/draw_core.py``),
300.8 x 530.4 um (159,559 um2, signoff's area figure at 367c2f5; 0.16 mm2): lna_cg and lna_cs on top, the mirror, the bias
and lna_decap below, a 16 um channel for the bias nets on the left and the VSS spine on the right. ``lna_ip``,
the whole IP (``layout/draw_ip.py``, at 367c2f5), 419.8 x 530.4 um: 222,672 um2 (0.223 mm2,
signoff's area figure), of which ``lna_core`` takes 159,559 um2 (72 %) and the pad with its ESD diodes
(``lna_esd``) 8,880 um2 (4 %); the rest, 54,233 um2 (24 %), is the column under the pad, which holds the supply
straps and EN's wire, and the 8 um gap. Ls1 and LD2 are not included.

The wiring between the leaves. ``lna_core`` passes DRC and LVS and its own row on its extraction (row core_gain of
``signoff/lna_core.toml`` at 367c2f5: least in-band gain 15.33 dB at ss_cold, 16.98 dB at tt, with Ls1, LD2 and
the extracted ``lna_esd`` around it). ``make wireloads`` measures each inter-cell net on that extraction less the leaves' own
and writes ``ip/lna_wires.spice``, which ``ip/lna.spice`` includes in place of the hand estimates: RFIN 4.1 fF
(estimate 1.5), D1 1.5 (1.0), OUT 4.6 (5.4), PK 4.6 (3.8), IREF 3.9 (0.7), IB1 3.4 (3.1), IB2 7.3 (10.5), IBC 5.7
(11.2), ENB 7.5 (10.6), EN 4.3 (none), to VSS, and couplings the estimates left out: IB2 to IBC 8.0 fF, EN to IREF
4.8, ENB to IBC 4.2, OUT to PK 3.7 (the channel's and the gap's side-by-side tracks and the two TopMetal1 columns).
On the seventh build, at tt the ac bench moved from 17.187 to 17.181 dB of least in-band gain and from -13.64 to
-13.55 dB of S11, and read 17.186 dB and -13.55 dB on lna_core's extraction itself; at ss_cold 15.086, 15.075 and
15.080 dB (signoff sim, extracted leaves, estimated and measured loads, and lna_core).

Application notes
-----------------

AC-coupled input. RFIN is the CG stage's source and rests at 0 V through Ls1, which also carries I1 to VSS: a
DC path from the source into RFIN shifts I1 and the match. The benches drive RFIN through a 10 pF series block,
but every S11 figure is taken at the pad, after the block, so the block is not inside them: at 1 GHz a 10 pF
block adds 16 ohm of reactance in series with the source, which a larger block (or the board's own coupling)
makes small. The match is 1/gm1 against Ls1 with the CG stage's drain load, the pad and ESD diodes inside it.

Bond wire. The pad is bonded, so 0.5 to 1.5 nH sits in series with RFIN and forms an L-section with the pin's
capacitance. ``make bondwire`` (``doc/bondwire.md``, curve below; sixth build at ce254b4, extracted core with the drawn ``lna_esd``) gives S11
and NF at the package pin: 0.5 nH improves the match (S11 -15.8 dB or better over the five corners), 1 nH leaves
it at -12.9 dB or better, and 1.5 nH (Q = 10) takes S11 over -9 dB near 5 GHz at ss_hot_bcs (-8.9 dB) and
ff_cold (-8.9 dB), -9.1 dB at tt. The worst NF at the pin moves by at most 0.17 dB over 0.5 to 1.5 nH. These
figures are with an ideal supply and ground: the bond wire is the only inductance in them. The ground return's
inductance sits inside the match too (Ls1's return and the CG stage's source current flow through VSS), so it
counts with the bond wire's; with 1 nH in VDD and 1 nH in VSS as well as 1 nH at RFIN, S11 at the pin fails
-9 dB. Keep the RFIN bond wire at 1 nH or less with the VDD and VSS returns as short as the package allows (their
inductance counted with it), or take them into a match on the board.

.. image:: plots/bondwire.png
   :alt: S11 and NF at the package pin with 0.5, 1 and 1.5 nH of bond wire at tt

Compression. The input-referred 1 dB compression point at 4 GHz from the transistors, in available power from
50 ohm (``make p1db``, ``doc/p1db.md``: a single-tone power sweep, extracted core with the drawn ``lna_esd``, no
mismatch; sixth build at 0739046): -13.5 dBm at tt, -15.1 dBm at ss_hot, -16.3 dBm at ss_hot_bcs, -13.2 dBm at
ss_cold and -11.5 dBm at ff_cold. The output then swings 0.35 to 0.62 V peak at OUT.

EN timing. With EN tied to VDD, the bias settles (I1 and I2 within 2 % of their static values at the supply)
within 1 us of the supply reaching 1.08 V for supply ramps of 1 to 100 us (locked row startup at 1, 10 and 100 us; own row startup_mid_ramps at 2, 3 and 5.5 us, where a
ramp's slope through CC and RB2 is largest, design notes 39). With the supply steady, I1 and I2 come within 2 %
of their final values within the time of row enable_settle after EN rises (enable bench: EN edges of 1 ns
through 1 kohm) and stay within row enable_restart's distance of them. Allow 1 us after EN rises before the
RF path is used. The figures are in the tables above, from the run they name.

Power-down. EN low turns every branch of the IP off; the IP's own current is then rows idd_off (every corner)
and idd_off_hot (ff, 1.32 V, 105 C, 10 mismatch samples). Those rows take out the stated load's DC current: OUT
is DC-coupled, and with the IP off RD2 and LD2 pull OUT to VDD, so the 2 kohm of the stated load draws its own
current from the IP's VDD pin through them (VDD / (2 kohm + RD2 + R(LD2)), about 0.63 mA at 1.32 V), and OUT
steps from its operating level to near VDD at each EN edge. The off bench prints the VDD pin's whole current
with that load in place (idd_pin_off_ua) and OUT's level with EN low (out_off_v) at every corner: see
power-down at the pin in the results. The next stage must power its own input path down with the IP (or
present no DC path to VSS at its input), or couple OUT to it through a capacitor. Coupling OUT inside the IP was
weighed and not taken: 4 pF against the 200 fF load costs about 0.42 dB of gain, which the least in-band gain's
margin over further mismatch draws (``doc/seeds.md``) would carry with about 0.1 dB to spare, before the
extracted wiring of the whole cell is known (design notes 42); a header in the output branch would drop over
100 mV at ss_hot_bcs or leak into the load (design review, J1 and J2).

The IP's own decoupling. ``lna_decap`` puts 22 pF directly across VDD and VSS and 29.4 pF more in four tiles, each
damped by its own rppd of about 16.6 ohm, so that the decoupling and 1 to 4 nH of package loop do not ring
undamped. With a 4 nH loop the chip's supply still peaks at 50.5 to 70.9 ohm near 0.35 GHz over the corners
(59.2 ohm at tt; 16.7 ohm near 0.73 GHz with a 1 nH loop, schematic), out of band (row decap_zpk of ``signoff/lna_decap.toml``,
extracted ``lna_decap``; design notes 44). An integrator's own decoupling adds to it; an undamped external
capacitor can bring the resonance back.

The package. The own bench ``pkg`` puts 0.5 or 2 nH in VDD and, apart, 0.5 or 2 nH in VSS, with OUT referred to
the chip's VSS and the ports DC-blocked: Rollett K (row pkg_k) and the 1-5 GHz gain's difference against the
ideal supply (row pkg_ripple) at every corner are in the tables above. More than 2 nH of
ground inductance, or a VSS shared with a stage that sinks RF current, is not covered.

Stability. Rollett K from 0.1 to 20 GHz with an ideal supply (row k), and both drain-equalizer loops' phase and
gain margins by double injection (rows lg_bias_* and lg_mirror_*), at every corner: in the tables above.

S-parameters. ``make touchstone`` writes the IP's own two-port at each locked corner into
``build/touchstone/lna_<corner>.s2p`` (50 ohm, 0.1 to 20 GHz, extracted core): the sp bench's DC blocks and the
stated load are de-embedded, so the file is the IP alone at the operating point that the load sets. The files
are built, not committed.

Noise parameters. Each file also holds the Touchstone 1.x noise block: NFmin (dB), |Gamma_opt|, its angle and
Rn/50 at 23 frequencies from 0.5 to 6 GHz, for the IP at the pad with the stated load (noiseless, as in the
noise bench), at the noise bench's operating point. The command bench ``noiseparams``
(``benches/noiseparams.py``, in ``benches/extra.toml``) takes ``benches/noise.sp`` and steps its source through
nine impedances at the pad at each frequency (Gamma 0; 0.5 at 0, 90, 180 and 270 degrees; 0.25 at 45, 135, 225
and 315 degrees), the noiseless Rs, an ideal series inductor and the ideal DC block set for that frequency; it
runs .noise at each, adds the source's 4 k T0 Rs at 290 K, and fits Lane's linear form by least squares
(``rfmeas/noiseparams.py``). The form is exact for a linear noisy two-port, and the worst residual is 3e-10 dB.
At tt (extracted core): NFmin 4.79, 4.38 and 4.79 dB, |Gamma_opt| 0.21 at -67 degrees, 0.20 at 22 degrees and
0.25 at 60 degrees, Rn 40.9, 41.9 and 44.7 ohm at 1, 3 and 5 GHz. At every locked corner the NF that the
fitted parameters give for the noise bench's own source agrees with the noise bench within 7e-10 dB at 1, 3
and 5 GHz (``make touchstone`` fails beyond 0.1 dB). The NF at 50 ohm at the pad, which a simulator gives
from the file for a 50 ohm source, is not the NF of the rows above: the bench's outside 10 pF DC block
(-j15.9 ohm at 1 GHz) is part of its source, and at 1 GHz the pad's NF at 50 ohm is 0.14 to 0.17 dB above the
bench's, at 3 and 5 GHz 0.03 to 0.06 dB below (design notes 46). The curves, NFmin and NF at 50 ohm with
|Gamma_opt| and Rn/50 at tt, ss_hot and ff_cold: ``doc/plots/noise_params.png`` (``make touchstone`` at git
d8685ba, extracted core: lna_cg, lna_cs, lna_esd and lna_mirror extracted, lna_bias and lna_decap schematic). The
seventh build's ``make views`` at 3e857b9 (every leaf extracted, the measured wire loads) wrote the same figures
at tt to 0.01 dB and 0.02 ohm, and agreed with the noise bench within 3e-9 dB at every corner.

The model. ``make model`` compiles ``model/lna.va``; the model bench writes the card of each corner
(``signoff sim signoff/lna.toml model --corner C --samples 0``, then ``model.lib`` in its run folder).
``model/README.md`` gives its equations, its fit and what it does not hold (the stated load only, no supply or
EN, a memoryless cubic).
