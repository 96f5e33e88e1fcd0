"""THEX: hybrid-pi extraction of the npn13G2 HBT of IHP SG13G2."""

from . import arithmetic

__version__ = "0.1.0"

# before any module of the package imports numpy, scipy or numba
ARITHMETIC = arithmetic.load()
