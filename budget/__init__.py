"""Error budget of the 1 to 5 GHz LNA: match, noise, gain, headroom, the Friis split and the 3 GHz spread
tally at every locked corner.

Per corner, two small ngspice .op runs (the whole lna for the bias and the in-circuit devices; M1 and M2 alone,
each as one device of its group's total width, at their budget currents for gm, gmb, gds, capacitances and
channel noise), then the hand equations of model.py; each corner again at both ends of the supply range for
the 3 GHz gain's supply motion, and the tally of tally.py across them.
Run: python3 -m budget [--json FILE] [--corner NAME ...] [--mismatch-sigma-db DB]
"""
