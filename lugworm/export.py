"""laygo2 database to GDS through klayout.db."""

import klayout.db as kdb
import laygo2.util.transform as tf
import numpy as np
from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance

from lugworm import tech

LABEL_SIZE = 0.1


def _box(xy):
    xy = np.sort(np.asarray(xy), axis=0)
    return kdb.Box(int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1]))


def _rect_xy(item):
    xy = np.sort(np.asarray(item.xy), axis=0)
    ext = np.array([[-item.hextension, -item.vextension], [item.hextension, item.vextension]])
    return xy + ext


def flatten(design):
    """Every shape of a design as (layer, purpose, xy) boxes and (layer, purpose, text, xy) labels."""
    boxes, labels = [], []

    def place(xy, master):
        if master is None:
            return np.asarray(xy)
        return master.xy + np.dot(np.asarray(xy), tf.Mt(master.transform).T)

    def walk(item, master=None):
        if isinstance(item, VirtualInstance):
            for element in item.native_elements.values():
                if not isinstance(element, Pin):
                    walk(element, item)
        elif isinstance(item, Instance):
            raise ValueError(f"instance {item.name} of {item.cellname} has no geometry to export")
        elif isinstance(item, Pin):
            boxes.append((*item.layer, place(item.xy, master)))
        elif isinstance(item, Rect):
            boxes.append((*item.layer, place(_rect_xy(item), master)))
        elif isinstance(item, Text):
            labels.append((*item.layer, item.text, place(item.xy, master)))

    for _, item in design.items():
        if isinstance(item, list):
            for sub in item:
                walk(sub)
        else:
            walk(item)
    return boxes, labels


def write_gds(design, path, cellname=None):
    layout = kdb.Layout()
    layout.dbu = tech.RESOLUTION_UM
    top = layout.create_cell(cellname or design.name)
    boxes, labels = flatten(design)
    indices = {}

    def index(name, purpose):
        key = (name, purpose)
        if key not in indices:
            number, datatype = tech.layer(name, purpose)
            indices[key] = layout.layer(number, datatype)
        return indices[key]

    for name, purpose, xy in boxes:
        box = _box(xy)
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {name}.{purpose} box at {xy.tolist()} in {design.name}")
        top.shapes(index(name, purpose)).insert(box)
    for name, purpose, text, xy in labels:
        label = kdb.Text(text, kdb.Trans(int(xy[0]), int(xy[1])))
        label.size = int(LABEL_SIZE / tech.RESOLUTION_UM)
        top.shapes(index(name, purpose)).insert(label)

    # one polygon per layer, so the decks see merged shapes
    for layer_index in indices.values():
        region = kdb.Region(top.shapes(layer_index))
        if region.is_empty():
            continue
        texts = [shape.text for shape in top.shapes(layer_index).each() if shape.is_text()]
        top.shapes(layer_index).clear()
        top.shapes(layer_index).insert(region.merged())
        for text in texts:
            top.shapes(layer_index).insert(text)
    layout.write(str(path))
    return path
