"""Blocks built from drawn devices: guard rings, current mirrors, matched pairs, PNP arrays, MIM arrays, the
pass-device array."""

from medlane.blocks.cap_arrays import cap_array
from medlane.blocks.mirrors import mirror
from medlane.blocks.pairs import pair
from medlane.blocks.pass_device import pass_array
from medlane.blocks.pnp_arrays import pnp_array
from medlane.blocks.resistor_arrays import resistor_array
from medlane.blocks.rings import guard_ring, ring_clearance, ringed
