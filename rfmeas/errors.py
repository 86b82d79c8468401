"""Errors of the measurement package: every failure is a MeasurementError, so no figure is printed."""


class MeasurementError(Exception):
    """A run folder's data cannot give a trustworthy figure."""


class DataFileError(MeasurementError):
    """A wrdata file is missing, empty or garbled."""


class SweepError(MeasurementError):
    """A sweep or record does not cover what the figure needs."""


class DeadBiasError(MeasurementError):
    """A bias current lies outside half to twice its design value."""


class FitError(MeasurementError):
    """A model fit or an extrapolation has no meaningful answer."""
