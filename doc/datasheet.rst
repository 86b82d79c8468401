kanwidelna: 1 to 5 GHz wideband LNA, IHP SG13G2
=================================================

A wideband low-noise amplifier as hard IP for a multi-band radio receiver in IHP SG13G2: 1.2 V ``sg13_lv``
MOS, 1.08 to 1.32 V, -40 to 105 C. A common-gate input stage, matched to 50 ohm by 1/gm1 with the source
inductor Ls1, feeds a cascode common-source stage with a series R-L peaking load (RD2, LD2), which drives the
next stage on chip, 200 fF in parallel with 2 kohm. A constant-gm beta-multiplier bias with start-up holds gm1,
and so the match, over supply and temperature, and its reference falls slightly with the supply so that the gain
does not rise with it; mirrors with an enable distribute it, and EN low powers every branch down. RFIN is the IP's own bond pad, protected to VDD and to VSS by the kit's
2 kV ESD diodes, whose capacitance sits inside the match.

Every figure below names the run that made it and says where it comes from: "extracted core" means
``lna_cg``, ``lna_cs`` and ``lna_mirror`` from their Magic extraction (capacitance only) and ``lna_esd`` from the
project's own extraction (the kit's KLayout deck for its ESD devices, Magic for its metal), with ``lna_bias`` and
``lna_decap`` from their schematics; "model" means the Verilog-A model (``model/``) fitted at the corner from the
schematic. The curves are from ``make plots`` and the tables from ``make datasheet-table``; each says which run.

Block diagram
-------------

::

  VDD ──────────┬──────────────────────────┬───────────────┬──────────────┐
                MHD (EN header PMOS)       │               │              │
                RD1 (rppd)                 LD2 (outside the drawn core)   lna_decap (22 pF || 29 pF + 4.2 ohm)
                │                          PK                             │
  RFIN ─┬─ M1 (CG) ── D1 ── CC ── G2 ── M2 ─ M3 (cascode) ── RD2 (rppd) ── OUT ──> 200 fF || 2 kohm
        │   G1: replica M1R (8 units) via RB1 G2: cascode replica M2R/M3R (12) via RB2     G3 = IBC node (MG3 + RG3)
        ├─ lna_esd: the bond pad, DP (diodevdd_2kv) to VDD, DN (diodevss_2kv) to VSS
       Ls1 (outside the drawn core) to VSS     each bias node RF-grounded by a cap_cmim
  lna_bias (beta multiplier, MN1 16 units on a 4:1 PMOS pair, drain equalizer, start-up, IREF less IC(VDD), EN) ─ IREF ─> lna_mirror (equalizer, EN inverter) ─ IB1 IB2 IBC ENB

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
     - the cascode's drain through RD2, DC-coupled into the next stage (200 fF || 2 kohm, to VSS); at about
       0.8 V DC at tt (I2 through RD2 from VDD, estimated by hand). The figures hold for that load only.
   * - EN
     - CMOS input
     - high (VDD) enables; low powers every branch down. Static, no clock; the benches drive it through 1 kohm.
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V. The IP decouples itself (``lna_decap``); see the application notes for the package.
   * - (RFIN, PK)
     - inductor pins
     - Ls1 = 18 nH from RFIN to VSS and LD2 = 2.8 nH from VDD to PK are outside the drawn core: in the IP's
       netlist (``ip/lna.spice``) they are lumped models with Q = 10 at 3 GHz (``ip/lna_ind.spice``). The drawn
       core labels RFIN and PK for them; their realisation (and its Q) is the integrator's.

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
     - 2 kV HBM class, as the kit names these devices (its ESD model library and the esd PCell's model list);
       the kit gives no further rating, and no ESD test of this IP was run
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

Results
-------

.. include:: datasheet_results.rst

The gain over mismatch. The locked goal ``gain3_spread_db`` takes the 3 GHz gain over the five corners and 10
mismatch samples each; the project's own rows take 40 samples a corner (extracted core, signoff's fixed seeds):
every sample's least in-band gain is at least 14.41 dB (row gain_mc, at ss_cold), and the 3 GHz gain spreads
1.93 dB over the 200 samples (goal ``gain3_spread_mc_db``, 2.5 dB). The 3 GHz gain's mismatch sigma over those
samples is 0.168, 0.100, 0.049, 0.205 and 0.208 dB at tt, ss_hot, ss_hot_bcs, ss_cold and ff_cold; per device
group it is in ``doc/sigma.md`` (``make sigma``: the bias core's MN1, the CS replica M2R and the CG replica M1R
lead). Eight further mismatch draws of 10 samples a corner that no row was tuned on (``make seeds``,
``doc/seeds.md``) give spreads of 1.46 to 2.06 dB and a least in-band gain of 14.26 dB; before this build's
change the same draws gave 1.73 to 2.58 dB and 13.58 dB (``doc/seeds_before.md``). The bias's reference falls
slightly with the supply so that the gain does not rise with it (design notes 26). The stretch rows on the
highest 3 GHz gain (16.5 dB) are printed and gate nothing.

Linearity. The specification judges IIP3 on the model (at least -15 dBm in available source power, tones at
4.0 and 4.04 GHz); the transistors' own two-tone at the same tones, at tt and the four extreme corners, is
``make twotone``, recorded with the model's figure beside it in ``doc/twotone.md`` (fifth build at 21e44c0, extracted
core with the drawn ``lna_esd``): the transistors read -3.9 to -6.4 dBm at -35 dBm per tone, and the model 1.36 dB
lower to 0.11 dB higher (``model/README.md`` says why).

Curves
------

From ``make plots`` (fifth build; fresh ``signoff sim`` runs on the extracted core at each locked corner, no mismatch; the run
and revision are in ``doc/plots/README.md``).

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

Area
----

Reported from the layout; it binds nothing. Bounding boxes of ``make layout`` (fifth build, revision c761158):
``lna_cg`` 53.2 x 75.4 um (4,010 um2, with the EN header MHD), ``lna_cs`` 110.7 x 34.6 um (3,830 um2),
``lna_mirror`` 212.6 x 71.2 um (15,140 um2: the 7.35 pF cap on PG, the 64 um / 4 um input pair and the 288 um
IB2 source), and their drawn placement 222.6 x 152.6 um (0.034 mm2); ``lna_esd``, the pad and its two ESD
diodes, 111.0 x 80.0 um (8,880 um2, signoff's area figure of the drawn cell).
``lna_bias`` and ``lna_decap`` are not drawn: their capacitors alone take about 0.020 mm2 (CPB, 29.4 pF) and
0.034 mm2 (51 pF), at cap_cmim's 1.5 fF/um2 (estimated by hand from the 70 x 70 um tile of 7.35 pF). Ls1 and LD2
are not included.

Application notes
-----------------

AC-coupled input. RFIN is the CG stage's source and rests at 0 V through Ls1, which also carries I1 (about
2.3 mA at tt) to VSS: a DC path from the source into RFIN shifts I1 and the match. The benches use a 10 pF series
block; at 1 GHz it is 16 ohm of reactance in series with the 50 ohm source, inside the S11 figures above. The
match is 1/gm1 against Ls1 with the CG stage's drain load, the pad and ESD diodes inside it (the table of results
gives S11 at the pad).

Bond wire. The pad is bonded, so 0.5 to 1.5 nH sits in series with RFIN and forms an L-section with the pin's
capacitance. ``make bondwire`` (``doc/bondwire.md``, curve below; fifth build at fcb718b, extracted core with the drawn ``lna_esd``) gives S11
and NF at the package pin: 0.5 nH improves the match (S11 -15.7 dB or better over the five corners), 1 nH leaves
it at -12.4 dB or better, and 1.5 nH (Q = 10) takes S11 over -9 dB near 5 GHz at tt (-8.9 dB) and ff_cold
(-8.5 dB). The worst NF at the pin moves by at most 0.15 dB over 0.5 to 1.5 nH. Keep the RFIN bond wire at 1 nH or
less, or take it into a match on the board.

.. image:: plots/bondwire.png
   :alt: S11 and NF at the package pin with 0.5, 1 and 1.5 nH of bond wire at tt

Compression. The input-referred 1 dB compression point at 4 GHz from the transistors, in available power from
50 ohm (``make p1db``, ``doc/p1db.md``: a single-tone power sweep, extracted core with the drawn ``lna_esd``, no
mismatch; fifth build at a550e4f): -12.8 dBm at tt, -14.8 dBm at ss_hot, -15.8 dBm at ss_hot_bcs, -13.5 dBm at
ss_cold and -11.1 dBm at ff_cold. The output then swings 0.32 to 0.58 V peak at OUT.

EN timing. With EN tied to VDD, the bias settles within 0.24 us of the supply reaching 1.08 V, for supply ramps
of 1 to 100 us (row startup). With the supply steady, I1 and I2 are within 2 % of their final values 0.37 to
0.82 us after EN rises (row enable_settle, enable bench: EN edges of 1 ns through 1 kohm; the run of the tables
above) and stay within 0.0001 % of them (row enable_restart). EN low leaves at most 0.79 uA of the IP's own supply
current at ff, 1.32 V and 105 C over 10 mismatch samples (row idd_off_hot; an EN header over RD1 halves the CG
stage's share), 0.09 uA at the locked corners. Allow 1 us after EN rises before the RF path is used.

The IP's own decoupling. ``lna_decap`` puts 22 pF directly across VDD and VSS and 29.4 pF more in four tiles, each
damped by its own rppd of about 16.6 ohm, so that the decoupling and 1 to 4 nH of package loop do not ring
undamped. An integrator's own decoupling adds to it; an undamped external capacitor can bring the resonance back.

The package. The own bench ``pkg`` puts 0.5 or 2 nH in VDD and, apart, 0.5 or 2 nH in VSS, with OUT referred to
the chip's VSS and the ports DC-blocked: Rollett K stays at least 2.5 from 0.1 to 20 GHz (row pkg_k) and the
1-5 GHz gain moves at most 0.17 dB against the ideal supply (row pkg_ripple), at every corner. More than 2 nH of
ground inductance, or a VSS shared with a stage that sinks RF current, is not covered.

Stability. Rollett K is at least 103.9 from 0.1 to 20 GHz with an ideal supply (row k), and both drain-equalizer
loops keep at least 57.8 degrees of phase margin and 22.8 dB of gain margin (rows lg_*), at every corner.

S-parameters. ``make touchstone`` writes the IP's own two-port at each locked corner into
``build/touchstone/lna_<corner>.s2p`` (50 ohm, 0.1 to 20 GHz, extracted core): the sp bench's DC blocks and the
stated load are de-embedded, so the file is the IP alone at the operating point that the load sets. The files
are built, not committed.

The model. ``make model`` compiles ``model/lna.va``; the model bench writes the card of each corner
(``signoff sim signoff/lna.toml model --corner C --samples 0``, then ``model.lib`` in its run folder).
``model/README.md`` gives its equations, its fit and what it does not hold (the stated load only, no supply or
EN, a memoryless cubic).
