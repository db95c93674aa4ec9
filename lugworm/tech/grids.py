"""Placement and routing grids of sky130A for laygo2."""

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from lugworm.tech import templates as T

# wire width, pitch and the via template up to the next layer
METALS = {
    "li1": dict(width=170, pitch=460, via=T.mcon),
    "met1": dict(width=260, pitch=560, via=T.via1),
    "met2": dict(width=300, pitch=600, via=T.via2),
    "met3": dict(width=400, pitch=800, via=T.via3),
    "met4": dict(width=400, pitch=800, via=None),
}
ORDER = list(METALS)

# route extension past a via centre: half the cut and its end enclosure
ENDCAP = {"li1": 165, "met1": 160, "met2": 185, "met3": 190, "met4": 165}


def placement_grid(name, pitch_x, pitch_y, origin=(0, 0)):
    return PlacementGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch_x], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, pitch_y], elements=[0]),
    ) if origin == (0, 0) else PlacementGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, origin[0] + pitch_x], elements=[origin[0]]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, origin[1] + pitch_y], elements=[origin[1]]))


def routing_grid(vertical, horizontal, columns=None, rows=None, vwidth=None, hwidth=None):
    """Vertical wires on one metal, horizontal on the next one up (or down).

    Without columns and rows the grid is uniform at the layers' pitches; with them the tracks
    lie exactly where a generator wants them.
    """
    if abs(ORDER.index(vertical) - ORDER.index(horizontal)) != 1:
        raise ValueError(f"{vertical} and {horizontal} are not adjacent layers")
    lower = vertical if ORDER.index(vertical) < ORDER.index(horizontal) else horizontal
    via = METALS[lower]["via"]
    if columns is None:
        pitch = METALS[vertical]["pitch"]
        vgrid = OneDimGrid(name="x", scope=[0, pitch], elements=[0])
        columns = [0]
    else:
        vgrid = OneDimGrid(name="x", scope=[0, max(columns) + 1000], elements=list(columns))
    if rows is None:
        pitch = METALS[horizontal]["pitch"]
        hgrid = OneDimGrid(name="y", scope=[0, pitch], elements=[0])
        rows = [0]
    else:
        hgrid = OneDimGrid(name="y", scope=[0, max(rows) + 1000], elements=list(rows))
    ncol, nrow = len(columns), len(rows)
    vwidth = vwidth or METALS[vertical]["width"]
    hwidth = hwidth or METALS[horizontal]["width"]
    vend = ENDCAP[vertical]
    hend = ENDCAP[horizontal]
    return RoutingGrid(
        name=f"{vertical}_{horizontal}", vgrid=vgrid, hgrid=hgrid,
        vwidth=CM([vwidth] * ncol), hwidth=CM([hwidth] * nrow),
        vextension=CM([vend] * ncol), hextension=CM([hend] * nrow),
        vlayer=CM([[vertical, "drawing"]] * ncol, dtype=object),
        hlayer=CM([[horizontal, "drawing"]] * nrow, dtype=object),
        pin_vlayer=CM([[vertical, "pin"]] * ncol, dtype=object),
        pin_hlayer=CM([[horizontal, "pin"]] * nrow, dtype=object),
        viamap=CMA(elements=np.array([[via] * nrow] * ncol, dtype=object), dtype=object),
        primary_grid="horizontal",
        vextension0=CM([vend] * ncol), hextension0=CM([hend] * nrow))
