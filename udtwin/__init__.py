"""udtwin: CCS Liberty models and twin datasheets for sky130 hd/hdll cells, from ngspice."""
__version__ = "0.1.0"
