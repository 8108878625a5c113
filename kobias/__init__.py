"""kobias: a compiler for SG13G2 900 MHz driver-amplifier arrays."""
__version__ = "0.1.0"
