"""Trisub: sizing, layout and sign-off of a sub-threshold two-stage OTA on SKY130."""

__version__ = "0.1.0"
