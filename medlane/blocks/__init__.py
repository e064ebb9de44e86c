"""Blocks built from drawn devices: guard rings, current mirrors, the pass-device array."""

from medlane.blocks.rings import guard_ring, ring_clearance, ringed
