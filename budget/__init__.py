"""Error budget of the 1 to 5 GHz LNA: match, noise, gain, headroom and the Friis split at every locked corner.

Per corner, two small ngspice .op runs (the whole lna for the bias; M1 and M2 alone at their budget
currents for gm, gmb, gds, capacitances and channel noise), then the hand equations of model.py.
Run: python3 -m budget [--json FILE] [--corner NAME ...]
"""
