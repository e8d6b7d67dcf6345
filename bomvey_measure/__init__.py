"""Figures of the Bomvey voltage conveyor from ngspice raw files."""

from .rawfile import Plot, RawFileError, read_raw

__all__ = ["Plot", "RawFileError", "read_raw"]
