"""Area of the leg array and of the block at each unit size of the sizing study

Run under klayout -zz with the kit's PCell library (make sizing). Draws rg_leg_array_k4
and rhogate_k4 with the generators' own functions at each unit size of the study, writes
their GDS to build/sizing/SIZE/ and prints each bounding box as `name = number` in um2.
Only the drawn size is checked by DRC and LVS in sign-off; these variants are drawn for
their area and are not. A size named in the variable `sizes` (klayout -rd sizes=a,b)
limits the run to those sizes.
"""

import sys

from rhogate.blocks import rhogate_k4 as block
from rhogate.layout import new_layout, write_gds
from rhogate.primitives import rg_leg_array_k4 as array
from rhogate.studies.sizing import BUILD, SIZES


def areas(width, length, folder):
    """Bounding-box areas in um2 of the leg array and of the block drawn with unit fingers
    width by length in um; both GDS are written to folder."""
    layout = new_layout()
    cell, _ = array.draw_array(layout, width, length)
    array_area = cell.dbbox().area()
    write_gds(layout, cell, str(folder))

    layout = new_layout()
    cell, _ = block.draw_block(layout, width, length)
    block_area = cell.dbbox().area()
    write_gds(layout, cell, str(folder))
    return array_area, block_area


def main(names):
    unknown = [name for name in names if name not in SIZES]
    if unknown:
        print(f"sizing_area: FAIL no size {' '.join(unknown)}; sizes are {' '.join(SIZES)}", file=sys.stderr)
        return 1
    for name in names:
        width, length = SIZES[name]
        array_area, block_area = areas(width, length, BUILD / name)
        print(f"{name}.array_area_um2 = {array_area:.6g}")
        print(f"{name}.block_area_um2 = {block_area:.6g}")
    return 0


if __name__ == "__main__":
    chosen = globals().get("sizes")
    sys.exit(main(chosen.split(",") if chosen else list(SIZES)))
