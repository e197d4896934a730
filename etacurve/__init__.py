"""Characterisation of sky130_fd_sc_hd cells at subthreshold supplies."""

__version__ = "0.1.0"
