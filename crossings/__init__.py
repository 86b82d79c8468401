"""The crossings run of the 1-5 GHz LNA: the short benches at the crossings of the specification's ranges.

`python3 -m crossings` (or `make crossings`) writes build/crossings/lna.crossings.toml, a configuration that
includes signoff/lna.toml and crossings/corners.toml, runs `signoff sim` on it at each crossing, reads what
signoff printed (its figures and its verdict on each row), and writes doc/crossings.md. A run that fails, a
verdict that is missing and a line that can't be read are all written as FAILED, never left out.
"""
