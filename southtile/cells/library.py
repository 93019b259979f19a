"""Every cell the library builds"""

from southtile.cells.demo import CELLS as DEMO
from southtile.cells.filter import NETLIST_CELLS
from southtile.cells.gallery import GALLERY
from southtile.cells.ota import Ota

# Cells with every view, which the layout checks read
CELLS = DEMO + GALLERY + (Ota(),)

# Cells with a SPICE view alone, until their layout is drawn
NETLISTS = NETLIST_CELLS
