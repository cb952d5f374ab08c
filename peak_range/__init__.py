"""peak-range: sizing of subthreshold transconductance-C integrators on sky130A."""

__version__ = "0.1.0"
