# ----------------------------------------------------------------------
# __init__.py    Layout primitive library
# ----------------------------------------------------------------------

from huetap.primitives.capacitors import mim_array
from huetap.primitives.centroid import centroid_pair, mirror
from huetap.primitives.contacts import contact_stack, via_cell, via_stack
from huetap.primitives.core import Part, grow
from huetap.primitives.mosfet import mosfet
from huetap.primitives.rings import guard_ring, nwell_ring, tap, tap_width
