* pkg: the LNA on a package, two-port RFIN to OUT, 0.1 to 20 GHz, against the same LNA on an ideal supply.
* The board supply reaches the chip through {lpkg} in VDD and {lvss} in VSS (a loop of lpkg + lvss that rings
* with the IP's own decoupling lna_decap); the rows take both at 0.5 and 2 nH, equal and uneven. The chip's ground VSSC is a node of its own; the board's ground is node 0.
* Port 1 (the 50 ohm source) is referred to the board's ground; port 2 and the stated load (200 fF || 2 kohm)
* to the chip's VSS, as the next stage on the same chip sees OUT. Both ports sit behind 1 nF DC blocks.
* The reference amplifier (ports 3, 4) has the ideal supply, which shorts its decoupling. rfmeas pkg prints
* Rollett K of ports 1-2 (the package) and the largest S21 difference in dB of the two over 1 to 5 GHz.
* The bond wires are lossless inductors: no series loss helps the damping.
.include ip/lna.spice
* --- the amplifier on its package -------------------------------------------------------------------------
Vdd   vddb 0 {vdd}
Lvdd  vddb vddc {lpkg}
Lvss  vssc 0 {lvss}
Ren   vddc en 1k
Vp1   p1 0 dc 0 ac 1 portnum 1 z0 50
Cb1   p1 rfin 1n
Vp2   p2 vssc dc 0 ac 0 portnum 2 z0 50
Cb2   p2 out 1n
Xdut  rfin out en vddc vssc lna
Rl    out vssc 2k
Cl    out vssc 200f
* --- the same amplifier on the ideal supply (reference gain) -----------------------------------------------
Vddr  vddr 0 {vdd}
Renr  vddr enr 1k
Vp3   p3 0 dc 0 ac 0 portnum 3 z0 50
Cb3   p3 rfinr 1n
Vp4   p4 0 dc 0 ac 0 portnum 4 z0 50
Cb4   p4 outr 1n
Xref  rfinr outr enr vddr 0 lna
Rlr   outr 0 2k
Clr   outr 0 200f
.control
set wr_singlescale
set wr_vecnames
op
* Bias of the packaged amplifier (i1, i2) and of the reference (i1r, i2r): the same DC, the wires being lossless.
let i1 = i(l.xdut.xls1.lser)
let i2 = i(l.xdut.xld2.lser)
let i1r = i(l.xref.xls1.lser)
let i2r = i(l.xref.xld2.lser)
wrdata bias.dat i1 i2 i1r i2r
* Log sweep, 100 points a decade to 20.4 GHz: the package resonance (0.4 to 1.2 GHz) is resolved as finely as the band.
sp dec 100 0.1e9 20.5e9
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
let s21r = s_4_3
wrdata pkg.dat s11 s21 s12 s22 s21r
.endc
.end
