"""Measurements of the 1-5 GHz LNA's ngspice benches.

Each bench's deck writes wrdata tables into its run folder; the modules here read them
(wrdata), check the bias (bias), and reduce them to figures: match and gain (ac), noise
figure (noise), stability (sparam), bias start-up (startup), supply power, off current and
tone gain (timedomain), the third-order intercept (twotone) and the 1 dB compression point
(p1db).
"""
from .errors import DataFileError, DeadBiasError, FitError, MeasurementError, SweepError

__all__ = ["MeasurementError", "DataFileError", "SweepError", "DeadBiasError", "FitError"]
