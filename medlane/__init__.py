"""Medlane draws SKY130 thick-oxide analog layout with klayout.db."""

__version__ = "0.1.0"
