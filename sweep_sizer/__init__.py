"""Sizing of small vision-sensor blocks on SKY130."""

__version__ = "0.1.0"
