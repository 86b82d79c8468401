"""The datasheet's main curves (`make plots`, python3 -m plots) and Touchstone views per corner
(`make touchstone`, python3 -m plots.touchstone) of the 1-5 GHz LNA.

Both make fresh runs through the project's sign-off front-end, `signoff sim signoff/lna.toml ... --samples 0`,
on the extracted core (the drawn cells' layout keys in signoff/lna.toml), one corner a call, `-j 2`; the model's
panel draws the model bench's own records (the Verilog-A model fitted there from schematic block runs). They read
the data files that the benches wrote in each run folder with rfmeas's reader and formulas, and fail (exit 1,
a message on stderr) on any failed run, missing or garbled file, or figure that disagrees with what signoff
printed for the same run; nothing is drawn or written from a partial set.
"""
