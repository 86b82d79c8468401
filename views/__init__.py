"""The views of the IP that an integrator takes away (python3 -m views, `make views`): GDS, LEF, netlist, xschem
symbol, Verilog-A model with its card at each locked corner, Touchstone files with their noise block."""
