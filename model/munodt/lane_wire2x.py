"""The lane with doubled wire loads on the CTLE, the slicers and the strobe path: python -m munodt.bench lane_wire2x."""

from .lane import measure_wire2x as measure

__all__ = ["measure"]
