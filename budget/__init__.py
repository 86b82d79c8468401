"""Error budget of the 1 to 5 GHz LNA: match, noise, gain, headroom, the Friis split, the 3 GHz gain's mismatch
sigma per device group, the 3 GHz spread tally and the power-down current per device.

Per corner, two small ngspice .op runs (the whole lna for the bias and the in-circuit devices; M1, M2 and M3
alone, each as one device of its group's total width, at their budget currents and at I (1 +- 3 %) for gm, gmb,
gds, capacitances and channel noise, with a copy of every device of the mismatch groups at its in-circuit
voltages at L and L + 2 nm), then the hand equations of model.py and mismatch.py; each corner again at both ends
of the supply range for the 3 GHz gain's supply motion; the tally of tally.py across them; the power-down .op of
off.py at its row's condition, nominal and at 10 fixed mismatch seeds. The measured sigma per group beside the
budget's is read from make sigma's doc/sigma.csv (measured.py).
Run: python3 -m budget [--json FILE] [--corner NAME ...] [--ip DIR] [--sigma-csv FILE] [--schematic]
"""
