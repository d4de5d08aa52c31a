"""AMBL: one DQ slice of an HBM-style DRAM interface on ASAP7 (write direction).

The package holds the bench plumbing (corners, ngspice runs, bit streams), the block runs of a
corner and the link model built from them. Functions are named after the quantity they return.
"""


def budget(corner="ss", boost=3, workdir=None):
    """The model's eye at a corner with its timing and voltage budgets (ambl.budgets.budget)."""
    from . import budgets
    return budgets.budget(corner, boost, workdir)
