"""Geometry helpers for the layout tests"""

import klayout.db as db

from hagstone.layout.tech import LAYERS


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(layout, cell, key):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[key])))


def on_grid(value):
    return abs(value / 0.005 - round(value / 0.005)) < 1e-6
