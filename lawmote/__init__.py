"""Lawmote: duty-cycled all-MOS voltage reference near 0.6 V with a 50 nA bias output.

Measurement code for the benches:

- ``lawmote.raw``: read an ngspice raw file into numpy arrays.
- ``lawmote.measure``: settling time, temperature drift, worst corner; also a
  command line (``python -m lawmote.measure``) that prints ``name = value`` lines.
"""
