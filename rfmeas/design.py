"""Design values that the bench checks hold the measured bias against.

These are the bench-check's design values: keep them equal to the design's
(the CG and CS stage currents of the LNA) whenever the design changes.
"""

I1_DESIGN = 2.2e-3   # A, CG stage, through the input inductor Ls1
I2_DESIGN = 3.2e-3   # A, CS stage and its load, through the load inductor LD2

BIAS_LOW, BIAS_HIGH = 0.5, 2.0   # a current outside this ratio to design is a dead bias
