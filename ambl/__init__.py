"""AMBL: one DQ slice of an HBM-style DRAM interface on ASAP7 (write direction).

The package holds the bench plumbing (corners, ngspice runs, bit streams) and, in later
issues, the link model. Functions are named after the quantity they return.
"""
