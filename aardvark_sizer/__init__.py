"""Sizing of low-noise current-input readout front ends on SKY130."""

__version__ = "0.1.0"
