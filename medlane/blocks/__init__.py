"""Blocks built from drawn devices: guard rings, current mirrors, matched pairs, PNP arrays, the pass-device array."""

from medlane.blocks.mirrors import mirror
from medlane.blocks.pairs import pair
from medlane.blocks.pass_device import pass_array
from medlane.blocks.pnp_arrays import pnp_array
from medlane.blocks.rings import guard_ring, ring_clearance, ringed
