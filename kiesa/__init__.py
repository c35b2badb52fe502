"""Kiesa: equation-based sizing of a SAR ADC and its switches on SKY130."""

__version__ = "0.1.0"
