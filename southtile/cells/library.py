"""Every cell the library builds"""

from southtile.cells.demo import CELLS as DEMO
from southtile.cells.gallery import GALLERY
from southtile.cells.ota import Ota

# Cells with every view, which the layout checks read
CELLS = DEMO + GALLERY + (Ota(),)
