v {xschem version=3.4.7 file_version=1.2
* lna_ip: kanwidelna, the 1 to 5 GHz wideband LNA in IHP SG13G2, as one hard IP (lna_core beside lna_esd).
* Pins as its LEF abstract and its subcircuit (.subckt lna_ip rfin out pk en vdd vss): RFIN the bond pad's
* input (DC-grounded through the off-chip Ls1: drive it AC-coupled), OUT the output, PK the output stack's
* drain for the off-chip LD2 to VDD, EN the enable (CMOS input), VDD 1.2 V, VSS ground.
* Netlisting emits .include lna_ip.spice from the symbol's own folder: make views puts both in build/views/.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file dirname [abs_sym_path lna_ip.sym]]/lna_ip.spice)"
}
V {}
S {}
E {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 4 -80 -60 80 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rfin dir=in sim_pinnumber=1}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out sim_pinnumber=2}
B 5 97.5 17.5 102.5 22.5 {name=pk dir=inout sim_pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in sim_pinnumber=4}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=5}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=6}
T {@name} -75 -55 0 0 0.2 0.2 {}
T {@symname} -75 40 0 0 0.2 0.2 {}
T {rfin} -75 -27 0 0 0.15 0.15 {}
T {en} -75 13 0 0 0.15 0.15 {}
T {out} 75 -27 0 1 0.15 0.15 {}
T {pk} 75 13 0 1 0.15 0.15 {}
T {vdd} 4 -58 0 0 0.15 0.15 {}
T {vss} 4 46 0 0 0.15 0.15 {}
