"""The library: every cell's spec, in a fixed order."""
from . import buf, decap, fill, inv, tap, tie
from . import ant
from . import cmp
from . import ocell

# the row cells: static logic, ties, the tap and the spacers (block/rowcells uses every one)
ROW_SPECS = inv.SPECS + buf.SPECS + tie.SPECS + tap.SPECS + fill.SPECS + decap.SPECS
SPECS = ROW_SPECS
SPECS = SPECS + ant.SPECS
SPECS = SPECS + cmp.SPECS
SPECS = SPECS + ocell.SPECS
BY_NAME = {s.name: s for s in SPECS}
