"""The transistor two-tone of the 1-5 GHz LNA: tones at 4.0 and 4.04 GHz at the extreme locked corners.

`python3 -m twotone` (or `make twotone`, outside CI) writes build/twotone/lna.twotone.toml, a configuration
that includes signoff/lna.toml and adds the bench twotone (benches/twotone.sp, post `python3 -m rfmeas
twotone`), runs it through `signoff sim` on the extracted core at tt and the four extreme corners, each at two
input powers 10 dB apart, computes the slopes of the fundamental and of IM3 between them (slope), takes the
model's IIP3 at the same corners where the model bench exists, and writes doc/twotone.md (report).
"""
