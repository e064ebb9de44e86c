"""Medlane's own layout checks."""
