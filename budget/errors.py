"""Errors of the budget: anything that cannot be computed raises, so no number is ever a silent default."""


class BudgetError(Exception):
    """A figure of the budget cannot be computed."""


class NetlistError(BudgetError):
    """A netlist, a named device or a locked table is missing or cannot be parsed."""


class SimulationError(BudgetError):
    """ngspice is missing, failed, or did not print a value the budget needs."""
