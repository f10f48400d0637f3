"""Measurements, fits and simulation helpers of the veesampleclock PLL."""
