#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py: gdstk layout of the oscillator and pump core
# ---------------------------------------------------------------------------
"""Usage: python3 layout/core.py OUTDIR [CELL ...]"""

import pathlib
import sys

import gdstk

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
DNWELL = (64, 18)
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
POLYRES = (66, 13)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
VIA4   = (71, 44)
MET5   = (72, 20)
CAPM   = (89, 44)
RPM    = (86, 20)
NPC    = (95, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
LVTN   = (125, 44)
HVNTM  = (125, 20)
HVI    = (75, 20)
LABEL  = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}
PIN    = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16), MET5: (72, 16)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y, pin=True):
    """Port label on metal, with a small pin shape under it."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    if pin:
        rect(cell, PIN[layer], x - 0.07, y - 0.07, x + 0.07, y + 0.07)


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Array of square cuts centred in a box, on the grid."""
    step = round((size + space) / GRID)
    width = round(size / GRID)
    nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-9) + 1)
    sx = round(((x0 + x1) / 2) / GRID) - ((nx - 1) * step + width) // 2
    sy = round(((y0 + y1) / 2) / GRID) - ((ny - 1) * step + width) // 2
    for i in range(nx):
        for j in range(ny):
            x, y = (sx + i * step) * GRID, (sy + j * step) * GRID
            rect(cell, layer, x, y, x + size, y + size)


# ---------------------------------------------------------------------------
# Vias
# ---------------------------------------------------------------------------
# Stacks from li up to the named metal over a box; each level encloses its
# cut by the kit's minimum with room to spare.

def via_li_m1(cell, x0, y0, x1, y1):
    rect(cell, LI, x0, y0, x1, y1)
    rect(cell, MET1, x0 - 0.03, y0 - 0.06, x1 + 0.03, y1 + 0.06)
    cuts(cell, MCON, x0, y0, x1, y1, 0.17, 0.19)


def via_m1_m2(cell, x0, y0, x1, y1):
    rect(cell, MET1, x0, y0, x1, y1)
    rect(cell, MET2, x0, y0, x1, y1)
    cuts(cell, VIA1, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.15, 0.17)


def via_m2_m3(cell, x0, y0, x1, y1):
    rect(cell, MET2, x0, y0, x1, y1)
    rect(cell, MET3, x0, y0, x1, y1)
    cuts(cell, VIA2, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.20, 0.20)


def via_m3_m4(cell, x0, y0, x1, y1):
    rect(cell, MET3, x0, y0, x1, y1)
    rect(cell, MET4, x0, y0, x1, y1)
    cuts(cell, VIA3, x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09, 0.20, 0.20)


def via_m4_m5(cell, x0, y0, x1, y1):
    rect(cell, MET4, x0, y0, x1, y1)
    rect(cell, MET5, x0, y0, x1, y1)
    cuts(cell, VIA4, x0 + 0.31, y0 + 0.31, x1 - 0.31, y1 - 0.31, 0.8, 0.8)


def rise(cell, box, target, x):
    """Metal2 riser at x from a metal1 terminal box up (or down) to a metal3
    bus, with a via at each end."""
    foot = (box[1] + box[3]) / 2
    via_m1_m2(cell, x - 0.16, foot - 0.16, x + 0.16, foot + 0.16)
    rect(cell, MET2, x - 0.16, min(foot, target[1]), x + 0.16, max(foot, target[3]))
    via_m2_m3(cell, x - 0.16, target[1], x + 0.16, target[3])


# ---------------------------------------------------------------------------
# MOS
# ---------------------------------------------------------------------------
SD = 0.33


def mos(cell, x, y, width, length, fingers, kind="n", lvt=True):
    """Fingered MOS with its lower-left diffusion corner at (x, y).

    Fingers are vertical. Even strips (sources) leave the diffusion downwards
    in metal1, odd strips (drains) upwards, and the gates are joined by a poly
    bar above the diffusion with li over it. Returns the strip centres and
    the gate bar's li box.
    """
    finger = width / fingers
    pitch = length + SD
    right = x + fingers * pitch + SD
    top = y + finger
    rect(cell, DIFF, x, y, right, top)
    implant = PSDM if kind == "p" else NSDM
    rect(cell, implant, x - 0.125, y - 0.125, right + 0.125, top + 0.125)
    if lvt or kind == "native":
        rect(cell, LVTN, x + SD - 0.18, y - 0.18, right - SD + 0.18, top + 0.18)
    if kind == "native":
        # thick oxide and its tip implant, as the kit's own generator draws them
        rect(cell, HVI, x - 0.185, y - 0.185, right + 0.185, top + 0.185)
        rect(cell, HVNTM, x - 0.185, y - 0.185, right + 0.185, top + 0.185)

    # gates and their bar
    bar = (top + 0.25, top + 0.6)
    for index in range(fingers):
        gx = x + SD + index * pitch
        rect(cell, POLY, gx, y - 0.13, gx + length, bar[1])
    rect(cell, POLY, x - 0.6, bar[0], right - SD, bar[1])
    rect(cell, LI, x - 0.6, bar[0] + 0.01, right - SD, bar[1] - 0.01)
    if right - x - 2 * SD - 0.1 >= 0.17:
        cuts(cell, LICON, x + SD + 0.05, bar[0] + 0.09, right - SD - 0.05, bar[1] - 0.09, 0.17, 0.17)
    rect(cell, LICON, x - 0.5, bar[0] + 0.09, x - 0.33, bar[1] - 0.09)
    rect(cell, NPC, x - 0.65, bar[0] - 0.02, right - SD + 0.05, bar[1] + 0.02)

    # gate pad on metal1, left of the diffusion, clear of the drain strips
    rect(cell, MCON, x - 0.5, bar[0] + 0.09, x - 0.33, bar[1] - 0.09)
    gate = rect(cell, MET1, x - 0.56, bar[0] + 0.03, x - 0.27, bar[1] - 0.03)

    # source and drain strips
    strips = []
    for index in range(fingers + 1):
        cx = x + index * pitch + SD / 2
        strips.append(cx)
        cuts(cell, LICON, cx - 0.085, y + 0.06, cx + 0.085, top - 0.06, 0.17, 0.17)
        rect(cell, LI, cx - 0.085, y - 0.08, cx + 0.085, top + 0.08)
        cuts(cell, MCON, cx - 0.085, y + 0.06, cx + 0.085, top - 0.06, 0.17, 0.19)
        if index % 2 == 0:
            rect(cell, MET1, cx - 0.115, y - 0.75, cx + 0.115, top)
        else:
            rect(cell, MET1, cx - 0.115, y, cx + 0.115, bar[1] + 0.75)
    return {"strips": strips, "gate": gate, "right": right, "top": top,
            "source_bar": (y - 0.75, y - 0.45), "drain_bar": (bar[1] + 0.45, bar[1] + 0.75)}


def mos_bars(cell, device):
    """Metal1 bars joining the sources below and the drains above."""
    strips = device["strips"]
    y0, y1 = device["source_bar"]
    source = rect(cell, MET1, strips[0] - 0.115, y0, strips[-1] + 0.115, y1)
    y0, y1 = device["drain_bar"]
    drain = rect(cell, MET1, strips[1] - 0.115, y0, strips[-2] + 0.115, y1)
    return source, drain


# ---------------------------------------------------------------------------
# Taps and wells
# ---------------------------------------------------------------------------

def tap_ring(cell, x0, y0, x1, y1, kind="p", width=0.41):
    """Tap ring with li and metal1 over it, inner edge on the given box."""
    implant = PSDM if kind == "p" else NSDM
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for index, (sx0, sy0, sx1, sy1) in enumerate(sides):
        rect(cell, TAP, sx0, sy0, sx1, sy1)
        rect(cell, implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        rect(cell, LI, sx0, sy0, sx1, sy1)
        rect(cell, MET1, sx0, sy0, sx1, sy1)
        # side cuts keep clear of the corner cuts
        inset = 0.2 if index >= 2 else 0.0
        cuts(cell, LICON, sx0 + 0.12, sy0 + 0.12 + inset, sx1 - 0.12, sy1 - 0.12 - inset, 0.17, 0.17)
        cuts(cell, MCON, sx0 + 0.06, sy0 + 0.06 + inset, sx1 - 0.06, sy1 - 0.06 - inset, 0.17, 0.19)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


def deep_nwell(cell, x0, y0, x1, y1):
    """Deep n-well with its n-well ring and n-tap ring. The ring overlaps the
    deep n-well's edge by 0.5 um outside and 1.1 um inside. Returns the box
    free for the p-well's own contents."""
    rect(cell, DNWELL, x0, y0, x1, y1)
    for sx0, sy0, sx1, sy1 in [(x0 - 0.5, y0 - 0.5, x1 + 0.5, y0 + 1.1),
                               (x0 - 0.5, y1 - 1.1, x1 + 0.5, y1 + 0.5),
                               (x0 - 0.5, y0 - 0.5, x0 + 1.1, y1 + 0.5),
                               (x1 - 1.1, y0 - 0.5, x1 + 0.5, y1 + 0.5)]:
        rect(cell, NWELL, sx0, sy0, sx1, sy1)
    tap_ring(cell, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, kind="n", width=0.41)
    return (x0 + 1.1 + 0.5, y0 + 1.1 + 0.5, x1 - 1.1 - 0.5, y1 - 1.1 - 0.5)


# ---------------------------------------------------------------------------
# Passives
# ---------------------------------------------------------------------------

def mim(cell, x, y, width, length):
    """cap_mim_m3_1 with capm's lower-left at (x, y): top plate on metal4,
    bottom plate on metal3 with 0.2 um round capm."""
    rect(cell, CAPM, x, y, x + width, y + length)
    bottom = rect(cell, MET3, x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    top = rect(cell, MET4, x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    cuts(cell, VIA3, x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3, 0.2, 0.2)
    return top, bottom


def res_high_po(cell, x, y, length):
    """res_high_po_0p35 running upwards from (x, y), body from y + 2.08."""
    head = 2.08
    total = length + 2 * head
    rect(cell, POLY, x - 0.175, y, x + 0.175, y + total)
    rect(cell, PSDM, x - 0.285, y - 0.11, x + 0.285, y + total + 0.11)
    rect(cell, RPM, x - 0.635, y - 0.2, x + 0.635, y + total + 0.2)
    rect(cell, NPC, x - 0.27, y - 0.095, x + 0.27, y + total + 0.095)
    rect(cell, POLYRES, x - 0.175, y + head, x + 0.175, y + head + length)
    ends = []
    for base in (y + 0.08, y + total - 2.08):
        rect(cell, LICON, x - 0.095, base, x + 0.095, base + 2.0)
        rect(cell, LI, x - 0.175, base - 0.08, x + 0.175, base + 2.08)
        cuts(cell, MCON, x - 0.085, base, x + 0.085, base + 2.0, 0.17, 0.19)
        ends.append(rect(cell, MET1, x - 0.125, base - 0.055, x + 0.125, base + 2.055))
    return ends


def res_chain(cell, x, y, length, segments, pitch=1.5):
    """res_high_po_0p35 of the given total body length, folded into equal
    straight segments joined in metal1 alternately at the top and bottom.
    Returns the metal1 boxes of its two ends."""
    piece = length / segments
    ends = []
    for index in range(segments):
        ends.append(res_high_po(cell, x + index * pitch, y, piece))
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        a, b = ends[index][side], ends[index + 1][side]
        rect(cell, MET1, a[0], a[1], b[2], a[1] + 0.5 if side == 0 else a[1] + 0.5)
    # one rpm over the chain, since segments this close may not have their own
    rect(cell, RPM, x - 0.635, y - 0.2, x + (segments - 1) * pitch + 0.635, y + piece + 4.16 + 0.2)
    first = ends[0][0]
    last = ends[-1][1] if (segments - 1) % 2 == 0 else ends[-1][0]
    return first, last


def wire(cell, layer, x0, y0, x1, y1, width):
    """Straight wire between two points on one axis."""
    half = width / 2
    if abs(x0 - x1) < 1e-9:
        return rect(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    return rect(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)


# ---------------------------------------------------------------------------
# Oscillator
# ---------------------------------------------------------------------------
# One row in the p-well: the en footer and fg footer halves outside, the pair
# as A B B A in the middle, so both halves of the pair see the same footer
# and well gradient, then the driver's en sense device and the bias diode.
# Every pair and footer unit's even strips meet on one tail bar below the
# row. The vout-side driver devices sit right of the deep n-well. Every
# terminal rises in metal2 to a metal3 bus above the row, and the passives
# stand above the buses right of the devices, so that their down-links never
# meet a riser.

UNIT_GAP = 1.3
# The tank's buses come first and vss shields them from hold, gb and mirror,
# whose weak pull-ups a few fF of clock coupling would overwhelm.
OSC_BUSES = ["clk", "clkb", "gate1", "gate2", "vss", "en", "fg", "hold", "gb", "mirror", "vout"]
PAIR_UNITS = [("vss", "en", 100, 10), ("vss", "fg", 100, 20), ("clk", "gate1", 150, 20),
              ("clkb", "gate2", 150, 20), ("clkb", "gate2", 150, 20), ("clk", "gate1", 150, 20),
              ("vss", "fg", 100, 20), ("vss", "en", 100, 10)]


def _check_risers(name, risers):
    ordered = sorted(risers)
    for (x0, n0), (x1, n1) in zip(ordered, ordered[1:]):
        if x1 - x0 < 0.46 and n0 != n1:
            raise SystemExit(f"{name}: risers of {n0} and {n1} at {x0:.3f} and {x1:.3f} um overlap")


def _mim_hooks(cell, x, y, size, buses, top_net, bottom_net, downs):
    """MIM whose plates drop to their buses: the bottom plate by a via on
    its lower edge, the top plate by a metal4 tab below the plate."""
    top, bottom = mim(cell, x, y, size, size)
    top_bus, bottom_bus = buses[top_net], buses[bottom_net]
    bx = x + 0.6
    rect(cell, MET3, bx - 0.3, y - 1.0, bx + 0.3, y)
    rect(cell, MET2, bx - 0.16, bottom_bus[1], bx + 0.16, y - 0.4)
    via_m2_m3(cell, bx - 0.16, bottom_bus[1], bx + 0.16, bottom_bus[3])
    via_m2_m3(cell, bx - 0.16, y - 0.9, bx + 0.16, y - 0.4)
    tx = x + size - 1.2
    island = y - 2.2
    rect(cell, MET4, tx - 0.5, island - 0.3, tx + 0.5, y + 1.0)
    via_m3_m4(cell, tx - 0.5, island - 0.3, tx + 0.5, island + 0.5)
    via_m2_m3(cell, tx - 0.16, island - 0.3, tx + 0.16, island + 0.5)
    rect(cell, MET2, tx - 0.16, top_bus[1], tx + 0.16, island + 0.5)
    via_m2_m3(cell, tx - 0.16, top_bus[1], tx + 0.16, top_bus[3])
    downs += [(bx, bottom_net), (tx, top_net)]


def _res_hooks(cell, ends, buses, nets, downs):
    """Resistor ends drop from their metal1 contacts to their buses."""
    for box, net in zip(ends, nets):
        x = (box[0] + box[2]) / 2
        rise(cell, (box[0], box[1], box[2], box[1] + 0.4), buses[net], x)
        downs.append((x, net))


def osc(library):
    cell = library.new_cell("osc")
    risers = []

    def hook(terminal, net, x=None):
        box, at = terminal
        x = at if x is None else x
        risers.append((x, net))
        rise(cell, box, buses[net], x)

    # p-well row
    placed = []
    cursor = 0.0
    for top_net, gate_net, width, fingers in PAIR_UNITS:
        device = _device(cell, cursor, 0, width, 0.15, fingers)
        placed.append((device, top_net, gate_net))
        cursor = device["right"] + UNIT_GAP
    row_right = cursor - UNIT_GAP
    rect(cell, MET1, 0.05, -0.75, row_right - 0.05, -0.45)
    sense = _device(cell, cursor + 0.6, 0, 80, 0.15, 16)
    bias = _device(cell, sense["right"] + UNIT_GAP + 0.6, 0, 0.42, 20, 1)
    tallest = max(device["top"] for device, *_ in placed) + 1.35
    inner = (-1.4, -1.3, bias["right"] + 0.6, tallest + 0.6)
    ring = tap_ring(cell, *inner)
    deep = (ring[0] - 1.7, ring[1] - 1.7, ring[2] + 1.7, ring[3] + 1.7)
    deep_nwell(cell, *deep)

    # driver devices outside the deep n-well
    group_x = deep[2] + 5.2
    devices = [(1.0, 1.0, 1, ("mirror", "mirror", "vout")),
               (3.0, 1.0, 1, ("hold", "mirror", "vout")),
               (4.0, 0.35, 2, ("fg", "hold", "vout"))]
    group, well_tap, group_end = _nwell_group(cell, group_x, 0, devices, "vout")
    sink = _device(cell, group_end + 2.5, 0, 10, 2, 1, kind="native")
    driven = _device(cell, sink["right"] + 2.0, 0, 4, 0.15, 1, lvt=False)
    # substrate tap beside the native and standard devices
    tap_x = driven["right"] + 1.0
    rect(cell, TAP, tap_x, 0, tap_x + 0.41, 10.0)
    rect(cell, PSDM, tap_x - 0.125, -0.125, tap_x + 0.535, 10.125)
    cuts(cell, LICON, tap_x + 0.12, 0.12, tap_x + 0.29, 9.88, 0.17, 0.17)
    rect(cell, LI, tap_x + 0.12, 0.04, tap_x + 0.29, 9.96)
    cuts(cell, MCON, tap_x + 0.12, 0.1, tap_x + 0.29, 9.9, 0.17, 0.19)
    substrate = rect(cell, MET1, tap_x + 0.09, 0.04, tap_x + 0.32, 9.96)
    devices_right = tap_x + 1.5

    # buses
    base = deep[3] + 1.5
    buses = {}
    right_edge = devices_right + 200.0
    for index, name in enumerate(OSC_BUSES):
        y0 = base + index * 1.0
        buses[name] = rect(cell, MET3, -2.0, y0, right_edge, y0 + 0.5)

    # risers of the p-well row
    for device, top_net, gate_net in placed:
        hook(device["d"], top_net)
        hook(device["g"], gate_net)
    singles = [(sense, ("hold", "en", "vss")), (bias, ("gb", "gb", "vss"))]
    for device, nets in singles + group:
        for terminal, net in zip("dgs", nets):
            hook(device[terminal], net)
    hook(((ring[0], inner[3], ring[2], ring[3]), 0), "en", x=-1.6)
    hook(well_tap, "vout")
    for device, nets in ((sink, ("mirror", "vss", "vss")), (driven, ("fg", "hold", "vss"))):
        for terminal, net in zip("dgs", nets):
            hook(device[terminal], net)
    hook((substrate, 0), "vss", x=tap_x + 0.205)
    _check_risers("osc", risers)

    # passives above the buses, right of the devices
    downs = []
    y = buses[OSC_BUSES[-1]][3] + 4.0
    x = devices_right + 2.0
    _mim_hooks(cell, x, y, 22.4, buses, "gate2", "clk", downs)
    x += 22.4 + 3.0
    _mim_hooks(cell, x, y, 22.4, buses, "gate1", "clkb", downs)
    x += 22.4 + 3.0
    _mim_hooks(cell, x, y, 5.0, buses, "gb", "vss", downs)
    x += 5.0 + 3.0
    for gate in ("gate1", "gate2"):
        ends = res_chain(cell, x, y, 36, 2)
        _res_hooks(cell, ends, buses, ("gb", gate), downs)
        x += 4.5
    first, last = res_chain(cell, x, y, 6000, 60)
    _res_hooks(cell, (first, last), buses, ("fg", "gb"), downs)
    x += 60 * 1.5 + 2.0

    # trim each bus to its own connections, so that the weakly driven nets
    # don't run beside the others further than they must
    reach = {}
    for x, net in risers + downs:
        reach.setdefault(net, []).append(x)
    cell.remove(*[polygon for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == MET3
                  and abs(polygon.bounding_box()[1][0] - right_edge) < 1e-6])
    for name, box in buses.items():
        low = -2.0 if name in ("en", "vout", "clk", "clkb", "vss") else min(reach[name]) - 0.6
        buses[name] = (low, box[1], max(reach[name]) + 0.6, box[3])
        rect(cell, MET3, *buses[name])

    # substrate ring and ports
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    sub = tap_ring(cell, bx0 - 2.0, by0 - 2.0, bx1 + 2.0, by1 + 2.0)
    label(cell, MET1, "vss", (sub[0] + sub[2]) / 2, sub[1] + 0.2)
    ground = buses["vss"]
    rect(cell, MET3, sub[0], ground[1], ground[0] + 0.5, ground[3])
    via_m2_m3(cell, sub[0], ground[1], sub[0] + 0.41, ground[3])
    via_m1_m2(cell, sub[0], ground[1], sub[0] + 0.41, ground[3])
    label(cell, MET1, "vin", (deep[0] + deep[2]) / 2, deep[1] - 0.105)
    for name in ("en", "vout", "clk", "clkb", "gb"):
        box = buses[name]
        label(cell, MET3, name, box[0] + 1.0, (box[1] + box[3]) / 2)
    return cell


# ---------------------------------------------------------------------------
# Pump stage
# ---------------------------------------------------------------------------
# The clock pair runs up the middle of the column in metal5, clk left of
# clkb. Each stage has its devices at the bottom (switch p-well and deep
# n-well in the middle, output pfet n-wells and boost clamp n-wells outside),
# a channel of metal3 buses above them, and its six MIMs above the channel,
# the a side mirrored on the left of the clock pair and the b side on the
# right. Cap bottom plates reach the buses through arms outside the devices.

STAGE = {
    "flying": 12.0, "ncap": 6.0, "pcap": 9.0,
    "nfet": (6.0, 2), "pfet": (10.0, 2), "nclamp": 1.0, "pclamp": 1.0, "select": 1.0,
}
SPINE = (1.6, 3.2)
STAGE_BUSES = ["in", "out", "upper", "well_a", "well_b", "ngate_a", "ngate_b",
               "pgate_a", "pgate_b", "flying_a", "flying_b"]
STAGE_HALF = 37.0
CHAIN_OUT, CHAIN_UPPER, CHAIN_TOP = 35.9, 36.9, 34.9


def _device(cell, x, y, width, length, fingers, kind="n", lvt=True):
    device = mos(cell, x, y, width, length, fingers, kind, lvt)
    source, drain = mos_bars(cell, device)
    strips = device["strips"]
    gate = device["gate"]
    return {"s": (source, strips[0]), "d": (drain, strips[1] if fingers > 1 else strips[-1]),
            "g": (gate, (gate[0] + gate[2]) / 2), "right": device["right"], "top": device["top"]}


def _group_width(devices):
    """Width of an n-well group's n-well, drawn once into a scratch cell."""
    scratch = gdstk.Cell("scratch")
    _nwell_group(scratch, 0, 0, devices, "")
    wells = [polygon.bounding_box() for polygon in scratch.polygons if (polygon.layer, polygon.datatype) == NWELL]
    return max(box[1][0] for box in wells) - min(box[0][0] for box in wells)


def _nwell_group(cell, x, y, devices, tap_net):
    """pfets side by side in one n-well with an n-tap at the right.
    devices: (width, length, fingers, nets) with nets = (d, g, s)."""
    placed = []
    cursor = x + 0.6
    for width, length, fingers, nets in devices:
        placed.append((_device(cell, cursor, y, width, length, fingers, "p"), nets))
        cursor = placed[-1][0]["right"] + 1.3
    top = max(device["top"] for device, _ in placed)
    tap_x = cursor - 0.7
    rect(cell, TAP, tap_x, y, tap_x + 0.41, y + 2.0)
    rect(cell, NSDM, tap_x - 0.125, y - 0.125, tap_x + 0.535, y + 2.125)
    cuts(cell, LICON, tap_x + 0.12, y + 0.12, tap_x + 0.29, y + 1.88, 0.17, 0.17)
    rect(cell, LI, tap_x + 0.12, y + 0.04, tap_x + 0.29, y + 1.96)
    cuts(cell, MCON, tap_x + 0.12, y + 0.1, tap_x + 0.29, y + 1.9, 0.17, 0.19)
    tap = rect(cell, MET1, tap_x + 0.09, y + 0.04, tap_x + 0.32, y + 1.96)
    rect(cell, NWELL, x - 0.3, y - 0.5, tap_x + 0.8, max(top, y + 2.0) + 0.5)
    return placed, (tap, tap_x + 0.205), tap_x + 0.8


def _tracks(spans, base):
    """Metal3 bus boxes for nets with x spans, sharing a track where spans
    don't overlap, in the order given."""
    tracks, boxes = [], {}
    for net, (x0, x1) in spans.items():
        for index, taken in enumerate(tracks):
            if all(x1 + 0.6 < a or x0 - 0.6 > b for a, b in taken):
                taken.append((x0, x1))
                break
        else:
            index = len(tracks)
            tracks.append([(x0, x1)])
        y0 = base + index * 1.0
        boxes[net] = (x0, y0, x1, y0 + 0.5)
    return boxes, len(tracks)


def pump_stage(library, name="pumpstage", flying=None, pwell="out"):
    cell = library.new_cell(name)
    flying = STAGE["flying"] if flying is None else flying
    ncap, pcap = STAGE["ncap"], STAGE["pcap"]
    hooks = []

    def hook(terminal, net, x=None):
        box, at = terminal
        hooks.append((box, at if x is None else x, net))

    # switch p-well in its deep n-well at out
    nfet_w, nfet_f = STAGE["nfet"]
    inner = (-7.0, -1.2, 7.0, 5.2)
    ring = tap_ring(cell, *inner)
    deep = (ring[0] - 1.7, ring[1] - 1.7, ring[2] + 1.7, ring[3] + 1.7)
    deep_nwell(cell, *deep)
    left = {"nfet": -5.6, "nclamp": -2.4}
    right = {"nclamp": 1.6, "nfet": 4.2}
    for side, places, other in (("a", left, "b"), ("b", right, "a")):
        nfet = _device(cell, places["nfet"], 0, nfet_w, 0.15, nfet_f)
        clamp = _device(cell, places["nclamp"], 0, STAGE["nclamp"], 0.15, 1)
        hook(nfet["d"], f"flying_{side}")
        hook(nfet["g"], f"ngate_{side}")
        hook(nfet["s"], "in")
        hook(clamp["d"], f"ngate_{side}")
        hook(clamp["g"], f"ngate_{other}")
        hook(clamp["s"], "upper")
    hook(((ring[0], inner[3], ring[2], ring[3]), 0), pwell, x=-6.9)
    hook(((deep[0] + 0.1, deep[3] - 0.1, deep[2] - 0.1, deep[3] + 0.31), 0), "out", x=6.9)

    # output pfets with their well selectors, and the boost clamps
    pfet_w, pfet_f = STAGE["pfet"]
    select = STAGE["select"]
    for side, sign, other in (("a", -1, "b"), ("b", 1, "a")):
        devices = [(pfet_w, 0.35, pfet_f, (f"flying_{side}", f"pgate_{side}", "out")),
                   (select, 0.35, 1, (f"well_{side}", "out", f"flying_{side}")),
                   (select, 0.35, 1, (f"well_{side}", f"flying_{side}", "out"))]
        group_x = deep[2] + 5.0 if sign > 0 else deep[0] - 5.0 - _group_width(devices)
        placed, tap, end = _nwell_group(cell, group_x, 0, devices, f"well_{side}")
        for device, (d, g, s_net) in placed:
            hook(device["d"], d)
            hook(device["g"], g)
            hook(device["s"], s_net)
        hook(tap, f"well_{side}")
        clamps = [(STAGE["pclamp"], 0.35, 1, (f"pgate_{side}", f"pgate_{other}", "in"))]
        clamp_x = end + 1.6 if sign > 0 else group_x - 1.6 - _group_width(clamps)
        placed, tap, _ = _nwell_group(cell, clamp_x, 0, clamps, "in")
        for device, (d, g, s_net) in placed:
            hook(device["d"], d)
            hook(device["g"], g)
            hook(device["s"], s_net)
        hook(tap, "in")
    _check_risers(name, [(x, net) for _, x, net in hooks])

    # Buses only as long as their connections. The capacitor nets take the
    # top tracks, so their down-links rise from above every device riser and
    # can drop straight under their capacitors.
    stack = [("flying", flying, {"a": "clk", "b": "clkb"}),
             ("ncap", ncap, {"a": "clkb", "b": "clk"}),
             ("pcap", pcap, {"a": "clkb", "b": "clk"})]
    nets = {"flying": "flying", "ncap": "ngate", "pcap": "pgate"}
    tabs = {cap: 4.5 + size - 1.0 for cap, size, _ in stack}
    reach = {}
    for _, x, net in hooks:
        reach.setdefault(net, []).append(x)
    for cap, net in nets.items():
        for side, sign in (("a", -1), ("b", 1)):
            reach[f"{net}_{side}"] += [sign * tabs[cap], sign * (tabs[cap] - 4.0)]
    reach["in"].append(CHAIN_TOP)
    reach["out"] += [CHAIN_OUT, CHAIN_UPPER]
    reach["upper"].append(CHAIN_UPPER)
    low = ["in", "out", "upper", "well_a", "well_b"]
    order = low + sorted(net for net in reach if net not in low)
    spans = {net: (min(reach[net]) - 0.5, max(reach[net]) + 0.5) for net in order}
    for net in ("in", "out", "upper"):
        spans[net] = (spans[net][0], STAGE_HALF)
    buses, count = _tracks(spans, 8.0)
    for box in buses.values():
        rect(cell, MET3, *box)
    verticals = []
    for box, x, net in hooks:
        rise(cell, box, buses[net], x)
        verticals.append((x, (box[1] + box[3]) / 2, buses[net][3], net))

    # capacitors, a side left of the clock pair, b side right. Top plates
    # carry the pump's inner nodes, bottom plates the clocks, so each
    # plate's parasitic to substrate hangs on the driven clock.
    y = 8.0 + count * 1.0 + 4.0
    spine_x = {"clk": -(SPINE[0] + SPINE[1]) / 2, "clkb": (SPINE[0] + SPINE[1]) / 2}
    for cap, size, clocks in stack:
        for side, sign in (("a", -1), ("b", 1)):
            x0 = 4.5 if sign > 0 else -4.5 - size
            top, bottom = mim(cell, x0, y, size, size)
            # top plate tab in metal4 below the plate, then down to its bus
            island = y - 2.0
            bus = buses[f"{nets[cap]}_{side}"]
            # step the tab inwards until its down-link clears every riser
            offset = tabs[cap]
            while any(abs(sign * offset - x) < 0.5 and top_y > bus[1] - 0.2 for x, _, top_y, _ in verticals):
                offset -= 0.5
            tx = sign * offset
            rect(cell, MET4, tx - 0.35, island - 0.35, tx + 0.35, y + 0.6)
            via_m3_m4(cell, tx - 0.35, island - 0.35, tx + 0.35, island + 0.35)
            via_m2_m3(cell, tx - 0.16, island - 0.25, tx + 0.16, island + 0.25)
            rect(cell, MET2, tx - 0.16, bus[1], tx + 0.16, island + 0.25)
            via_m2_m3(cell, tx - 0.16, bus[1], tx + 0.16, bus[3])
            verticals.append((tx, bus[1], island, f"{nets[cap]}_{side}"))
            # bottom plate strap in metal3 to its clock line
            target = spine_x[clocks[side]]
            inner_edge = bottom[0] if sign > 0 else bottom[2]
            sy = y + size / 2 + sign * size / 4
            rect(cell, MET3, min(target, inner_edge), sy - 0.6, max(target, inner_edge), sy + 0.6)
            via_m3_m4(cell, target - 0.7, sy - 0.7, target + 0.7, sy + 0.7)
            via_m4_m5(cell, target - 0.7, sy - 0.7, target + 0.7, sy + 0.7)
        y += size + 4.0
    for index, (x0, a0, b0, n0) in enumerate(verticals):
        for x1, a1, b1, n1 in verticals[index + 1:]:
            if n0 != n1 and abs(x0 - x1) < 0.46 and min(b0, b1) > max(a0, a1) - 0.2:
                raise SystemExit(f"{name}: metal2 of {n0} and {n1} at {x0:.3f} and {x1:.3f} um overlap")
    height = y
    for x in spine_x.values():
        rect(cell, MET5, x - 0.8, -4.0, x + 0.8, height)
    return cell, buses, (-STAGE_HALF, deep[1] - 0.5, STAGE_HALF, height)


# ---------------------------------------------------------------------------
# Pump
# ---------------------------------------------------------------------------
# Seven stages in a column on one clock pair. Each stage's out rises to the
# next stage's in, and its upper to the next stage's out. The seventh stage
# only makes topgate, which the diode-connected limiter at the top of the
# column ties to vout. A substrate tap ring closes the column.

def _link(cell, x, lower, upper):
    via_m2_m3(cell, x - 0.2, lower[1], x + 0.2, lower[3])
    via_m2_m3(cell, x - 0.2, upper[1], x + 0.2, upper[3])
    rect(cell, MET2, x - 0.2, lower[1], x + 0.2, upper[3])


def pump(library, stages=7):
    stage, buses, (x0, y0, x1, y1) = pump_stage(library)
    # the seventh stage only lifts topgate: small flying capacitors, p-well at its input
    last, last_buses, _ = pump_stage(library, "pumpstage_top", flying=4.0, pwell="in")
    cell = library.new_cell("pump")
    pitch = y1 - y0 + 5.0
    placed = []
    for index in range(stages):
        dy = index * pitch
        top_stage = index == stages - 1
        cell.add(gdstk.Reference(last if top_stage else stage, (0, dy)))
        source = last_buses if top_stage else buses
        placed.append({name: (b[0], b[1] + dy, b[2], b[3] + dy) for name, b in source.items()})
    for lower, upper in zip(placed, placed[1:]):
        _link(cell, CHAIN_OUT, lower["out"], upper["in"])
        _link(cell, CHAIN_UPPER, lower["upper"], upper["out"])
    top = placed[-1]
    _link(cell, CHAIN_UPPER, top["out"], top["upper"])
    for sign in (-1, 1):
        x = sign * (SPINE[0] + SPINE[1]) / 2
        rect(cell, MET5, x - 0.8, y0, x + 0.8, (stages - 1) * pitch + y1)

    # limiter, topgate to vout, in its own p-well at vout
    base = (stages - 1) * pitch + y1 + 6.0
    inner = (20.0, base, 26.0, base + 4.5)
    ring = tap_ring(cell, *inner)
    deep = (ring[0] - 1.7, ring[1] - 1.7, ring[2] + 1.7, ring[3] + 1.7)
    deep_nwell(cell, *deep)
    limiter = _device(cell, 22.0, base + 1.2, 1.0, 0.5, 1, lvt=False)
    vout = rect(cell, MET3, 18.0, deep[3] + 1.5, STAGE_HALF, deep[3] + 2.0)
    topgate = rect(cell, MET3, 18.0, deep[3] + 2.5, STAGE_HALF, deep[3] + 3.0)
    rise(cell, limiter["d"][0], topgate, limiter["d"][1])
    rise(cell, limiter["g"][0], topgate, limiter["g"][1])
    rise(cell, limiter["s"][0], vout, limiter["s"][1])
    rise(cell, (ring[0], inner[3], ring[2], ring[3]), vout, 25.5)
    rise(cell, (deep[0] + 0.1, deep[3] - 0.1, deep[2] - 0.1, deep[3] + 0.31), vout, 26.5)
    _link(cell, CHAIN_TOP, top["in"], vout)
    _link(cell, CHAIN_UPPER, top["upper"], topgate)

    # substrate ring
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    ring = tap_ring(cell, bx0 - 2.0, by0 - 2.0, bx1 + 2.0, by1 + 2.0)

    # ports
    first = placed[0]
    label(cell, MET3, "vin", 0, (first["in"][1] + first["in"][3]) / 2)
    label(cell, MET3, "vout", 0, (top["in"][1] + top["in"][3]) / 2)
    label(cell, MET5, "clk", -(SPINE[0] + SPINE[1]) / 2, 0)
    label(cell, MET5, "clkb", (SPINE[0] + SPINE[1]) / 2, 0)
    label(cell, MET1, "vss", (ring[0] + ring[2]) / 2, ring[1] + 0.2)
    return cell


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
BUILDERS = {"osc": osc, "pump": pump}


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    out = pathlib.Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in argv[2:] or list(BUILDERS):
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        BUILDERS[name](library)
        library.write_gds(out / f"{name}.gds")
        print(f"core.py: wrote {out / name}.gds")


if __name__ == "__main__":
    main(sys.argv)
