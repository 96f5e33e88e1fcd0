"""THEX: hybrid-pi extraction of the npn13G2 HBT of IHP SG13G2."""

__version__ = "0.1.0"
