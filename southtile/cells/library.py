"""Every cell the library builds"""

from southtile.cells.demo import CELLS as DEMO
from southtile.cells.gallery import GALLERY

CELLS = DEMO + GALLERY
