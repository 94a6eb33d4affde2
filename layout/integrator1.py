#!/usr/bin/env python3
"""integrator1 layout"""
import math
import os
import subprocess
import sys

import pex

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")

GRID = 0.005

# device geometry
CONT = 0.17          # diffusion and poly contact
GATE_GAP = 0.06      # contact to gate
END = 0.06           # diffusion beyond the last contact
COL_M1 = 0.26        # metal1 column, wide enough for via1
ISLAND_GAP = 0.40    # diffusion to diffusion inside a group
GROUP_GAP = 1.40     # keeps the LVT implant of one group off the next
BAR = 0.34           # metal2 bar and track width
BAR_PITCH = 0.50
SLOT = 0.70          # metal3 drops: even slots below the channel, odd above
TRACK_PITCH = 0.70
DROP = 0.34          # metal3 drop width


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Cell:
    def __init__(self):
        self.shapes = []
        self.labels = []
        self.drops = []      # (x, y1, y2, net)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.shapes.append((layer, snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("via1", x, y, 0.26)
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.square("via2", x, y, 0.28)
        self.box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.square("m3", x, y, DROP)

    def via3(self, x, y):
        self.square("via3", x, y, 0.32)
        self.box("m3", x - DROP / 2, y - 0.19, x + DROP / 2, y + 0.19)
        self.box("m4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def drop(self, x, y1, y2, net):
        """metal3 from a bar or plate to the net's channel track"""
        self.box("m3", x - DROP / 2, y1 - DROP / 2, x + DROP / 2, y2 + DROP / 2)
        self.drops.append((x, min(y1, y2), max(y1, y2), net))

    def label(self, net, layer, x1, y1, x2, y2, port=True):
        self.labels.append((net, layer, snap(x1), snap(y1), snap(x2), snap(y2), port))


# MOSFET groups
#
# A group is a row of diffusion islands under one or two gate bars. Each island
# lists its diffusion columns and the gate of each finger between them. Nets in
# `far` (sources) leave on the far side of the row, the others (drains) on the
# channel side. The first gate net has its poly bar on the channel side and the
# second on the far side. Rail columns run to the row's supply rail.

class Group:
    def __init__(self, name, kind, lvt, length, islands, far=(), dummies=False):
        self.name = name
        self.kind = kind          # "n" or "p"
        self.lvt = lvt
        self.length = length
        self.islands = islands    # [(width, [columns], [gates])]
        self.rail = "vss" if kind == "n" else "vdd"
        self.far = set(far) | {self.rail}
        self.dummies = dummies
        gates = []
        for _, _, fingers in islands:
            for gate in fingers:
                if gate not in gates:
                    gates.append(gate)
        assert len(gates) <= 2, name
        self.gates = gates

    def pitch(self):
        return CONT + 2 * GATE_GAP + self.length


def pair(a, b, pattern, source):
    """columns and gates of a shared-source array, one unit per letter"""
    columns, gates = [source], []
    for letter in pattern:
        drain, gate = a if letter == "A" else b
        columns += [drain, source]
        gates += [gate, gate]
    return columns, gates


def units(pattern, devices):
    """separate S-D-S islands, one unit per letter, for devices whose sources differ"""
    islands = []
    for letter in pattern:
        width, drain, gate, source = devices[letter]
        islands.append((width, [source, drain, source], [gate, gate]))
    return islands


def ties(name, kind, gate, nets):
    """minimum devices that hold each net at the rail in sleep, two to a shared source"""
    rail = "vss" if kind == "n" else "vdd"
    islands = []
    for index in range(0, len(nets), 2):
        pair_nets = nets[index:index + 2]
        columns = [pair_nets[0], rail] + pair_nets[1:]
        islands.append((0.42, columns, [gate] * (len(columns) - 1)))
    return Group(name, kind, False, 0.15, islands)


def nfet_groups():
    groups = []

    # input pair, ABBA in one diffusion sharing the tail
    columns, gates = pair(("foldn", "vgp"), ("foldp", "vgn"), "ABBAABBA", "tail")
    groups.append(Group("pair", "n", True, 1.0, [(12, columns, gates)], far=["tail"], dummies=True))

    # DAC1 sink, its reference and the PMOS reference's copy, common centroid
    dac = {"A": (16, "d1d", "idac", "d1s"), "B": (16, "sdn", "idac", "s1s"), "C": (16, "m2d", "idac", "m2s")}
    groups.append(Group("dacn", "n", True, 1.0, units("ABCCBA" * 4, dac),
                        far=["d1s", "s1s", "m2s"], dummies=True))

    # ibias mirror: tail, CMFB tail, unit copies
    tail = ["nbx", "vss"] + ["tail", "vss"] * 6 + ["cmtail", "vss", "prx"]
    groups.append(Group("mirror", "n", False, 2.0, [
        (8, tail, ["ibias"] * (len(tail) - 1)),
        (8, ["vcp", "vss", "vcpd"], ["ibias", "ibias"]),
        (8, ["dctail", "vss"], ["ibias"]),
        (1, ["vcnx", "vss"], ["vcn"]),
    ]))

    # NMOS cascodes and the start-up follower
    groups.append(Group("cascn", "n", True, 0.5, [
        (10, ["sinkp", "v1p", "sinkp"], ["vcn", "vcn"]),
        (10, ["sinkn", "v1n", "sinkn"], ["vcn", "vcn"]),
        (5, ["nbx", "ibias"], ["vcn"]),
        (5, ["prx", "pbias"], ["vcn"]),
        (5, ["vcnx", "vcn"], ["vcn"]),
        (6.25, ["cmx", "cmo"], ["vcn"]),
        (2, ["vcn", "vdd"], ["ibias"]),
    ], far=["sinkp", "sinkn", "nbx", "prx", "vcnx", "cmx"]))

    # DAC1 cascodes
    groups.append(Group("cascd", "n", True, 0.5, [
        (8, ["d1d", "idac"], ["vcnd"]),
        (8, ["sdn", "dn"], ["vcnd"]),
        (8, ["m2d", "pdac"], ["vcnd"]),
        (1, ["vcndr", "vcnd"], ["vcnd"]),
    ], far=["d1d", "sdn", "m2d", "vcndr"]))

    # sinks from the CMFB, ABBA, and the CMFB output diode
    groups.append(Group("sinks", "n", False, 1.0, [
        (4, ["vss", "sinkp", "vss", "sinkn", "vss", "sinkn", "vss", "sinkp", "vss"], ["cmg"] * 8),
        (5, ["vss", "cmx"], ["cmo"]),
    ]))

    # CMFB pair
    groups.append(Group("cmpair", "n", True, 1.0, [
        (10, ["cmtail", "cmds", "cmtail", "cmdv", "cmtail"], ["sense", "sense", "vcm", "vcm"]),
    ], far=["cmtail"]))

    # DC trim pair
    groups.append(Group("dcpair", "n", False, 2.0, [
        (8, ["dctail", "dcmirror", "dctail", "dcout", "dctail"], ["vcm", "vcm", "dcsense", "dcsense"]),
    ], far=["dctail"]))

    # reset switches across C1
    groups.append(Group("resetn", "n", True, 0.15, [
        (4, ["fbn", "vgp"], ["reset"]),
        (4, ["fbp", "vgn"], ["reset"]),
    ], far=["fbn", "fbp"]))

    # DAC1 sink switches
    # Each switch is a group of its own, so that bit and bit_b both have their gate bar on the
    # channel side and couple alike to dn. With one bar on each side, bit_b's bar ran beside dn's,
    # and the difference left charge of one sign at every transition (150 ppm of full scale at slow).
    groups.append(Group("switchnp", "n", True, 0.15, [
        (2, ["vgp", "dn"], ["bit"]),
    ], far=["dn"]))
    groups.append(Group("switchnn", "n", True, 0.15, [
        (2, ["dn", "vgn"], ["bit_b"]),
    ], far=["dn"]))

    # inverters and the trim hold
    groups.append(Group("logicn", "n", False, 0.15, [
        (0.42, ["reset_b", "vss", "enable_b"], ["reset", "enable"]),
        (1, ["dcmirror", "dcout"], ["reset"]),
    ], far=["dcmirror"]))

    # sleep ties
    groups.append(ties("tiesn", "n", "enable_b", ["ibias", "vcn", "vcnd", "idac", "cmo", "tail", "sinkp",
                                                  "sinkn", "cmx", "nbx", "vcnx", "d1d", "m2d", "sdn"]))
    return groups


def pfet_groups():
    groups = []

    # top sources with the pbias unit copies at the ends
    columns, gates = pair(("foldp", "pbias"), ("foldn", "pbias"), "ABBAABBAAB", "vdd")
    columns = ["pbx"] + columns + ["vcn"]
    gates = ["pbias"] + gates + ["pbias"]
    groups.append(Group("sources", "p", True, 2.0, [
        (16, columns, gates),
        (16, ["vcnd", "vdd"], ["pbias"]),
        (5, ["vcpx", "vdd"], ["vcp"]),
    ]))

    # DAC1 source and its reference, ABBA
    dac = {"A": (16, "d2d", "pdac", "d2s"), "B": (16, "sdp", "pdac", "s2s")}
    groups.append(Group("dacp", "p", True, 4.0, units("ABBAABBA", dac),
                        far=["d2s", "s2s"], dummies=True))

    # PMOS cascodes
    groups.append(Group("cascp", "p", True, 0.5, [
        (10, ["foldp", "v1p", "foldp", "v1p", "foldp"], ["vcp"] * 4),
        (10, ["foldn", "v1n", "foldn", "v1n", "foldn"], ["vcp"] * 4),
        (10, ["pbx", "pbias"], ["vcp"]),
        (10, ["vcpx", "vcp"], ["vcp"]),
    ], far=["foldp", "foldn", "pbx", "vcpx"]))

    # DAC1 source cascodes
    groups.append(Group("cascdp", "p", True, 0.5, [
        (8, ["d2d", "pdac"], ["vcpd"]),
        (8, ["sdp", "dp"], ["vcpd"]),
        (1, ["vcpdr", "vcpd"], ["vcpd"]),
    ], far=["d2d", "sdp", "vcpdr"]))

    # CMFB loads
    groups.append(Group("cmload", "p", True, 2.0, [
        (3, ["cmds", "vdd", "cmo"], ["cmds", "cmds"]),
        (3, ["cmdv", "vdd"], ["cmdv"]),
    ]))

    # DC trim loads and the trim device
    groups.append(Group("dcload", "p", True, 8.0, [
        (4, ["dcmirror", "vdd", "dcout"], ["dcmirror", "dcmirror"]),
        (2, ["cmo", "vdd"], ["dcout"]),
    ]))

    # reset switches across C1
    groups.append(Group("resetp", "p", True, 0.35, [
        (8, ["fbn", "vgp"], ["reset_b"]),
        (8, ["fbp", "vgn"], ["reset_b"]),
    ], far=["fbn", "fbp"]))

    # DAC1 source switches, one group each as the sink switches
    groups.append(Group("switchpp", "p", True, 0.35, [
        (4, ["vgp", "dp"], ["bit"]),
    ], far=["dp"]))
    groups.append(Group("switchpn", "p", True, 0.35, [
        (4, ["dp", "vgn"], ["bit_b"]),
    ], far=["dp"]))

    # inverters
    groups.append(Group("logicp", "p", False, 0.15, [
        (0.84, ["reset_b", "vdd", "enable_b"], ["reset", "enable"]),
    ]))

    # sleep ties
    groups.append(ties("tiesp", "p", "enable", ["pbias", "vcp", "vcpd", "pdac", "cmds", "cmdv", "cmtail",
                                                "pbx", "vcpx", "d2d", "sdp", "dctail", "dcmirror", "dcout", "prx"]))
    return groups


def draw_group(cell, group, x0, ybase, up, parity, rail_y):
    """Draw one group with its near side toward the channel; return pins and x extent."""
    def y(value):
        return ybase + up * value

    def box(layer, x1, y1, x2, y2):
        cell.box(layer, x1, y(y1), x2, y(y2))

    diff, cont = ("ndiff", "ndc") if group.kind == "n" else ("pdiff", "pdc")
    fet = {"n": "nfet", "p": "pfet"}[group.kind] + ("lvt" if group.lvt else "")
    length = group.length
    pitch = group.pitch()
    top = max(width for width, _, _ in group.islands)
    two = len(group.gates) == 2
    offset = 0.35 if two else 0.14
    near_gate_y = top + offset + 0.18
    far_gate_y = -(offset + 0.18)

    islands = [(width, columns, gates, False) for width, columns, gates in group.islands]
    if group.dummies:
        dummy = (top, [group.rail] * 2, [None], True)
        islands = [dummy] + islands + [dummy]

    # near bars: gate, then drains; far bars: gate, then sources
    near_nets, far_nets = [], []
    for _, columns, _, is_dummy in islands:
        for net in columns:
            if is_dummy or net == group.rail:
                continue
            target = far_nets if net in group.far else near_nets
            if net not in target:
                target.append(net)
    near_y = {net: near_gate_y + BAR_PITCH * (index + 1) for index, net in enumerate(near_nets)}
    far_y = {net: far_gate_y - BAR_PITCH * (index + 1) for index, net in enumerate(far_nets)}

    columns_at, fingers = [], []
    x = x0
    for width, columns, gates, is_dummy in islands:
        span = 2 * END + CONT + (len(columns) - 1) * pitch
        box(diff, x, 0, x + span, width)
        first = x + END + CONT / 2
        for index, net in enumerate(columns):
            cx = first + index * pitch
            columns_at.append((cx, net, width, is_dummy))
            if index < len(columns) - 1:
                left = cx + CONT / 2 + GATE_GAP
                fingers.append((left, left + length, gates[index], width, index, len(columns_at) - 1))
        x += span + ISLAND_GAP
    x_end = x - ISLAND_GAP

    # contacts and metal1 columns
    for cx, net, width, is_dummy in columns_at:
        box(cont, cx - CONT / 2, 0.06, cx + CONT / 2, width - 0.06)
        box("mcon", cx - CONT / 2, 0.06, cx + CONT / 2, width - 0.06)
        box("li", cx - CONT / 2, -0.02, cx + CONT / 2, width + 0.02)
        if net == group.rail:
            box("m1", cx - COL_M1 / 2, rail_y, cx + COL_M1 / 2, width)
        elif net in group.far:
            box("m1", cx - COL_M1 / 2, far_y[net] - 0.16, cx + COL_M1 / 2, width)
            cell.via1(cx, y(far_y[net]))
        else:
            box("m1", cx - COL_M1 / 2, 0, cx + COL_M1 / 2, near_y[net] + 0.16)
            cell.via1(cx, y(near_y[net]))

    # gate fingers
    near_gate = group.gates[0]
    far_gate = group.gates[1] if two else None
    for left, right, gate, width, _, _ in fingers:
        box(fet, left, 0, right, width)
        if gate == near_gate:
            box("poly", left, -0.13, right, near_gate_y + 0.18)
        elif gate == far_gate:
            box("poly", left, width + 0.13, right, far_gate_y - 0.18)
        else:
            box("poly", left, width + 0.13, right, far_gate_y - 0.18)
        box(fet, left, 0, right, width)

    # near-side substrate or well tap, joined to the rail at both ends
    tap, tap_contact = ("psd", "psc") if group.kind == "n" else ("nsd", "nsc")
    tap_y = top + offset + 0.36 + 0.3
    box(tap, x0 - 0.7, tap_y, x_end + 0.7, tap_y + 0.41)
    box(tap_contact, x0 - 0.52, tap_y + 0.12, x_end + 0.52, tap_y + 0.29)
    box("li", x0 - 0.6, tap_y + 0.12, x_end + 0.6, tap_y + 0.29)
    for tx in (x0 - 0.5, x_end + 0.5):
        box("mcon", tx - 0.085, tap_y + 0.12, tx + 0.085, tap_y + 0.29)
        box("m1", tx - 0.13, rail_y, tx + 0.13, tap_y + 0.35)

    def gate_contact(cx, cy):
        box("pc", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
        box("li", cx - CONT / 2 - 0.08, cy - CONT / 2, cx + CONT / 2 + 0.08, cy + CONT / 2)
        box("mcon", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)
        box("m1", cx - 0.13, cy - 0.16, cx + 0.13, cy + 0.16)

    # gate bars, contacted at every free column beside their fingers
    pins = []
    bars = {}
    for gate, bar_y, free in ((near_gate, near_gate_y, lambda n: n in group.far),
                              (far_gate, far_gate_y, lambda n: n not in group.far)):
        if gate is None:
            continue
        spots = set()
        lows, highs = [], []
        for left, right, finger_gate, _, index, column in fingers:
            if finger_gate != gate:
                continue
            lows.append(left)
            highs.append(right)
            for neighbour in (column, column + 1):
                cx, net, _, is_dummy = columns_at[neighbour]
                if free(net) and not is_dummy:
                    spots.add(cx)
        assert spots, (group.name, gate)
        low = min(lows + [s - 0.25 for s in spots])
        high = max(highs + [s + 0.25 for s in spots])
        box("poly", low, bar_y - 0.18, high, bar_y + 0.18)
        for cx in sorted(spots):
            gate_contact(cx, bar_y)
            cell.via1(cx, y(bar_y))
        bars[("gate", gate)] = (bar_y, min(spots), max(spots))

    # dummy gates tied to the rail on the far side
    for left, right, gate, width, index, column in fingers:
        if gate is not None:
            continue
        fx = (left + right) / 2
        box("poly", left, far_gate_y - 0.18, right, 0)
        gate_contact(fx, far_gate_y)
        box("m1", columns_at[column][0], far_gate_y - 0.16, columns_at[column + 1][0], far_gate_y + 0.16)

    for nets, levels in ((near_nets, near_y), (far_nets, far_y)):
        for net in nets:
            xs = [cx for cx, n, _, d in columns_at if n == net and not d]
            bars[("net", net)] = (levels[net], min(xs), max(xs))

    # pins on the channel slots of this group
    slots = [k * SLOT for k in range(int(x0 / SLOT) - 1, int(x_end / SLOT) + 3) if k % 2 == parity]
    slots = [s for s in slots if x0 - 0.2 <= s <= x_end + 0.2]
    if not slots:
        # a group narrower than two slots starts at the first slot of its parity
        k = math.ceil((x0 - 0.2) / SLOT)
        slots = [(k + (k % 2 != parity)) * SLOT]
    keys = list(bars) + [("rail", group.rail)]
    while len(slots) < len(keys):
        slots.append(slots[-1] + 2 * SLOT)
    for key, slot in zip(keys, spread(slots, len(keys))):
        if key[0] == "rail":
            cell.via1(slot, y(rail_y))
            cell.via2(slot, y(rail_y))
            pins.append((slot, y(rail_y), group.rail))
            continue
        bar_y, low, high = bars[key]
        box("m2", min(low, slot) - 0.2, bar_y - BAR / 2, max(high, slot) + 0.2, bar_y + BAR / 2)
        cell.via2(slot, y(bar_y))
        pins.append((slot, y(bar_y), key[1]))
    return pins, max(x_end, slots[len(keys) - 1] + 0.4)


def spread(slots, count):
    """pick count slots spread over the list"""
    if count >= len(slots):
        return slots[:count]
    step = len(slots) / count
    return [slots[int(index * step)] for index in range(count)]


def group_depth(group):
    """far extent below the diffusion, without the rail"""
    two = len(group.gates) == 2
    offset = 0.35 if two else 0.14
    far = set()
    for _, columns, _ in group.islands:
        far |= {n for n in columns if n in group.far and n != group.rail}
    return offset + 0.18 + BAR_PITCH * (len(far) + 1)


def group_reach(group):
    """near extent above the tallest island"""
    two = len(group.gates) == 2
    offset = 0.35 if two else 0.14
    near = set()
    for _, columns, _ in group.islands:
        near |= {n for n in columns if n not in group.far}
    top = max(width for width, _, _ in group.islands)
    return top + offset + 0.18 + BAR_PITCH * (len(near) + 1)


def draw_row(cell, groups, x0, channel_edge, up, parity):
    """a row of groups whose near side faces the channel edge"""
    reach = max(group_reach(g) for g in groups) + 0.6
    depth = max(group_depth(g) for g in groups) + 0.6
    ybase = channel_edge - up * reach
    rail_local = -depth
    pins = []
    x = x0
    for group in groups:
        group_pins, x_end = draw_group(cell, group, x, ybase, up, parity, rail_local)
        pins += group_pins
        x = x_end + GROUP_GAP
    x_end = x - GROUP_GAP

    # supply rail over its tap
    rail = ybase + up * rail_local
    tap, tap_contact = ("psd", "psc") if groups[0].kind == "n" else ("nsd", "nsc")
    cell.box("m1", x0, rail - 0.3, x_end, rail + 0.3)
    cell.box(tap, x0, rail - 0.25, x_end, rail + 0.25)
    cell.box(tap_contact, x0 + 0.3, rail - 0.085, x_end - 0.3, rail + 0.085)
    cell.box("li", x0 + 0.22, rail - 0.085, x_end - 0.22, rail + 0.085)
    cell.box("mcon", x0 + 0.3, rail - 0.085, x_end - 0.3, rail + 0.085)
    if groups[0].kind == "p":
        top = max(max(w for w, _, _ in g.islands) + (0.35 if len(g.gates) == 2 else 0.14) for g in groups)
        cell.box("nwell", x0 - 1.0, rail - up * 0.6, x_end + 1.0, ybase + up * (top + 1.3))
    return pins, x_end


# Resistors
#
# Units stand upright with one head toward the channel. A chain is a list of
# units joined head to head, alternately at the far and near ends; its first
# and last heads carry its end nets. Chains of a matched pair are interleaved
# and join on different layers so that their links can cross.

HEAD = 2.16


class Chain:
    def __init__(self, nets, count, layer="m1", level=1.08):
        self.nets = nets          # (first, inner nets..., last)
        self.count = count
        self.layer = layer
        self.level = level        # height of the links inside a head


def draw_resistors(cell, x0, width, body, chains, order, channel_edge, parity, rail_net=None):
    """resistor units above the channel; order lists (chain index) per unit position"""
    pitch = 4 * SLOT if width > 1 else 2 * SLOT
    start = (int(x0 / SLOT) + 1)
    while start % 2 != parity:
        start += 1
    near = channel_edge + 1.0
    far = near + 2 * HEAD + body
    positions = {}
    x_positions = []
    for slot_index, chain_index in enumerate(order):
        xc = (start + slot_index * round(pitch / SLOT)) * SLOT
        x_positions.append(xc)
        positions.setdefault(chain_index, []).append(xc)
    pins = []
    half = width / 2
    for xc in x_positions:
        cell.box("xpc", xc - half, near, xc + half, near + HEAD)
        cell.box("xhrpoly", xc - half, near + HEAD, xc + half, near + HEAD + body)
        cell.box("xpc", xc - half, near + HEAD + body, xc + half, far)
        for bottom in (near, near + HEAD + body):
            contact = min(half - 0.2, 0.5) if width > 1 else 0.085
            metal = contact + (0.1 if width > 1 else 0.09)
            cell.box("mcon", xc - contact, bottom + 0.25, xc + contact, bottom + HEAD - 0.25)
            cell.box("m1", xc - metal, bottom + 0.15, xc + metal, bottom + HEAD - 0.15)

    rail_xs = []
    for chain_index, chain in enumerate(chains):
        xs = positions[chain_index]
        assert len(xs) == chain.count
        for index in range(chain.count - 1):
            at_far = index % 2 == 0
            head = (near + HEAD + body) if at_far else near
            link_y = head + chain.level
            a, b = xs[index], xs[index + 1]
            if chain.layer == "m1":
                cell.box("m1", a, link_y - 0.3, b, link_y + 0.3)
            elif chain.layer == "m2":
                cell.via1(a, link_y)
                cell.via1(b, link_y)
                cell.box("m2", a, link_y - 0.15, b, link_y + 0.15)
            else:
                for xc in (a, b):
                    cell.via1(xc, link_y)
                    cell.via2(xc, link_y)
                cell.box("m3", a, link_y - 0.17, b, link_y + 0.17)
        # ends: the first head is always near; the last is near for an even count
        ends = [(xs[0], chain.nets[0], near)]
        last_far = chain.count % 2 == 1
        ends.append((xs[-1], chain.nets[-1], near + HEAD + body if last_far else near))
        for xc, net, head in ends:
            link_y = head + chain.level
            if head == near:
                cell.via1(xc, link_y)
                cell.via2(xc, link_y)
                pins.append((xc, link_y, net))
            else:
                assert net == rail_net
                cell.box("m1", xc - 0.3, link_y, xc + 0.3, far + 0.8)
                rail_xs.append(xc)
    if rail_xs:
        low, high = min(x_positions) - 0.6, max(x_positions) + 0.6
        cell.box("m1", low, far + 0.6, high, far + 1.2)
        # drops between units
        gaps = [xc + 2 * SLOT for xc in x_positions[:-1]]
        for xc in (gaps[0], gaps[-1]):
            cell.via1(xc, far + 0.9)
            cell.via2(xc, far + 0.9)
            pins.append((xc, far + 0.9, rail_net))
    return pins, max(x_positions) + pitch / 2, far + 1.2


# Capacitors
#
# MIM units in one row beside the channel, bottom plate on metal3 and top plate
# on metal4. Each plate reaches its track on its own slot.

def draw_caps(cell, x0, units, channel_edge, up, parity):
    """units: (side, top net, bottom net); returns pins and x end"""
    pins = []
    x = x0
    gap = 2.2
    for side, top_net, bottom_net in units:
        plate = side + 0.28
        near_edge = channel_edge - up * gap
        far_edge = near_edge - up * plate
        x1, x2 = x, x + plate
        cell.box("m3", x1, near_edge, x2, far_edge)
        cell.box("mimcap", x1 + 0.14, near_edge - up * 0.14, x2 - 0.14, far_edge + up * 0.14)
        cell.box("mimcc", x1 + 0.5, near_edge - up * 0.5, x2 - 0.5, far_edge + up * 0.5)
        cell.box("m4", x1 + 0.4, near_edge - up * 0.4, x2 - 0.4, far_edge + up * 0.4)
        slots = [k * SLOT for k in range(int(x1 / SLOT) + 2, int(x2 / SLOT) - 1) if k % 2 == parity]
        middle = len(slots) // 2
        bottom_x, top_x = slots[middle - 1], slots[middle + 1]
        # bottom plate finger
        cell.box("m3", bottom_x - DROP / 2, near_edge, bottom_x + DROP / 2, near_edge + up * 1.0)
        pins.append((bottom_x, near_edge + up * 0.8, bottom_net))
        # top plate strap past the plate
        via_y = near_edge + up * 1.6
        cell.box("m4", top_x - 0.3, near_edge - up * 1.0, top_x + 0.3, via_y + up * 0.2)
        cell.via3(top_x, via_y)
        pins.append((top_x, via_y, top_net))
        x = x2 + 1.5
    return pins, x - 1.5


PORTS = ["inp", "inn", "v1p", "v1n", "fbp", "fbn", "vgp", "vgn", "cmo", "cmg", "bit", "bit_b",
         "reset", "enable", "vcm", "ibias", "idac", "vdd", "vss"]

# channel order from the bottom: supplies apart, the virtual grounds between
# quiet nets and away from the bit lines
TRACK_ORDER = ["vss", "fbn", "fbp", "inp", "inn", "vgp", "vgn", "vcm", "idac", "dn", "dp",
               "tail", "foldp", "foldn", "v1p", "v1n"]
TRACK_LAST = ["bit", "bit_b", "reset", "reset_b", "enable", "enable_b", "vdd"]
WIDE = {"vss": 1.0, "vdd": 1.0}

RIN_BODY = 53.07 - 0.16
SENSE_BODY = 50.0 - 0.16


def build():
    cell = Cell()
    nets = {}

    # channel edges are set after the pins are known, so draw on a fixed plan:
    # rows below start at y = 0 going down, rows above start at CHANNEL_TOP
    below, above = [], []

    # capacitors below, C1 units interleaved between the two sides
    c1p, c1n = (33.39, "vgp", "fbn"), (33.39, "vgn", "fbp")
    pins, x = draw_caps(cell, 0.0, [c1p, c1n, c1n, c1p, c1p, c1n, c1n, c1p], 0.0, 1, 0)
    below += pins
    row_pins, x_below = draw_row(cell, nfet_groups(), x + 3.0, 0.0, 1, 0)
    below += row_pins

    top = CHANNEL_TOP
    sense = [Chain(("v1p", "sense"), 40), Chain(("v1n", "sense"), 40),
             Chain(("v1p", "dcsense"), 20), Chain(("v1n", "dcsense"), 20)]
    order = [0] * 40 + [1] * 40 + [2] * 20 + [3] * 20
    pins, x, _ = draw_resistors(cell, 0.0, 0.35, SENSE_BODY, sense, order, top, 1)
    above += pins
    units = [Chain(("inp", "vgp"), 4, "m2", 0.6), Chain(("inn", "vgn"), 4, "m3", 1.5),
             Chain(("d1s", "vss"), 3), Chain(("s1s", "vss"), 3), Chain(("m2s", "vss"), 3),
             Chain(("vcndr", "vss"), 3), Chain(("vdd", "d2s"), 2), Chain(("vdd", "s2s"), 2),
             Chain(("vdd", "vcpdr"), 2)]
    order = [0, 1] * 4 + [2] * 3 + [3] * 3 + [4] * 3 + [5] * 3 + [6] * 2 + [7] * 2 + [8] * 2
    pins, x, _ = draw_resistors(cell, x + 3.0, 1.41, RIN_BODY, units, order, top, 1, rail_net="vss")
    above += pins
    row_pins, x = draw_row(cell, pfet_groups(), x + 3.0, top, -1, 1)
    above += row_pins
    small = [(21.6, "v1p", "vss"), (21.6, "v1n", "vss"), (10, "v1p", "sense"), (10, "v1n", "sense"),
             (24, "dcout", "vdd")]
    pins, x_above = draw_caps(cell, x + 3.0, small, top, -1, 1)
    above += pins

    right = max(x_below, x_above) + 2.0
    draw_channel(cell, below, above, right)
    return cell


def track_plan(nets):
    order = [n for n in TRACK_ORDER if n in nets]
    order += sorted(n for n in nets if n not in order and n not in TRACK_LAST)
    order += [n for n in TRACK_LAST if n in nets]
    plan, y = {}, 1.0
    for net in order:
        width = WIDE.get(net, BAR)
        y += width / 2
        plan[net] = (y, width)
        y += width / 2 + TRACK_PITCH - BAR
    return plan, y + 0.6


def draw_channel(cell, below, above, right):
    plan, _ = track_plan({net for _, _, net in below + above} | set(PORTS))
    seen = {}
    for x, y, net in below + above:
        key = (round(x, 3), x % (2 * SLOT) > 0.01)
        assert key not in seen or seen[key] == net, ("slot used twice", x, net, seen.get(key))
        seen[key] = net
    for net, (track_y, width) in plan.items():
        xs = [x for x, _, n in below + above if n == net]
        if net in PORTS:
            xs.append(right)
        low, high = min(xs) - 0.3, max(xs) + 0.3
        cell.box("m2", low, track_y - width / 2, high, track_y + width / 2)
        for x, y, n in below + above:
            if n == net:
                cell.drop(x, y, track_y, net)
                cell.via2(x, track_y)
        if net in PORTS:
            cell.label(net, "metal2", right - 0.6, track_y - width / 2, right, track_y + width / 2)
        else:
            # name the inner net too, so that benches can reach it in the extracted netlist
            cell.label(net, "metal2", low, track_y - width / 2, low + 0.6, track_y + width / 2, port=False)


CHANNEL_TOP = None


def tcl(cell, name):
    lines = [f"load {name} -force", "snap internal"]
    for layer, x1, y1, x2, y2 in cell.shapes:
        lines.append(f"box {x1}um {y1}um {x2}um {y2}um; paint {layer}")
    for net, layer, x1, y1, x2, y2, port in cell.labels:
        lines.append(f"box {x1}um {y1}um {x2}um {y2}um; label {net} c {layer}" + ("; port make" if port else ""))
    lines += ["select top cell", f"save {name}", f"gds write {name}.gds",
              "drc style drc(full)", "drc check", "drc catchup",
              'puts "drc_count [drc list count total]"', 'puts "drc_why [drc listall why]"']
    # flat extraction with coupling capacitance and no wire resistance
    lines += ["extract do local", "extract no resistance", "extract do aliases", "ext2spice lvs",
              "ext2spice hierarchy off", "ext2spice subcircuit top on", "ext2spice cthresh 0",
              "extract all", f"ext2spice -o {name}_magic.spice", "quit -noprompt"]
    return "\n".join(lines) + "\n"


# plot colours by layer, lowest first
COLOURS = [("nwell", "#e8e0c0"), ("ndiff", "#3a9a3a"), ("pdiff", "#a07a30"), ("psd", "#8fbf8f"),
           ("nsd", "#c8b080"), ("xhrpoly", "#7a3aa0"), ("xpc", "#7a3aa0"), ("poly", "#c03030"),
           ("m1", "#3060c0"), ("m2", "#30a0c0"), ("m3", "#a030a0"), ("mimcap", "#505050"),
           ("m4", "#c0a030")]


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PatchCollection
    from matplotlib.patches import Rectangle

    xs = [s[1] for s in cell.shapes] + [s[3] for s in cell.shapes]
    ys = [s[2] for s in cell.shapes] + [s[4] for s in cell.shapes]
    width, height = max(xs) - min(xs), max(ys) - min(ys)
    figure, axes = plt.subplots(figsize=(9, 9 * height / width + 0.6), dpi=110)
    for layer, colour in COLOURS:
        patches = [Rectangle((x1, y1), x2 - x1, y2 - y1) for name, x1, y1, x2, y2 in cell.shapes if name == layer]
        alpha = 0.25 if layer in ("nwell", "m4", "m3", "mimcap") else 0.6
        axes.add_collection(PatchCollection(patches, facecolor=colour, edgecolor="none", alpha=alpha))
    axes.set_xlim(min(xs), max(xs))
    axes.set_ylim(min(ys), max(ys))
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"integrator1, {width:.0f} um x {height:.0f} um")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    global CHANNEL_TOP
    os.makedirs(BUILD, exist_ok=True)
    # the channel height follows the nets, so plan it once from a dry run
    CHANNEL_TOP = 200.0
    dry = build()
    nets = {n for (_, _, _, n) in dry.drops}
    _, height = track_plan(nets | set(PORTS))
    CHANNEL_TOP = height
    cell = build()
    print(f"layout: {len(cell.shapes)} shapes, {len(cell.drops)} drops, channel {height:.1f} um")
    # magic's load would read an old view and paint over it
    for suffix in (".mag", ".gds", ".ext", "_magic.spice", "_pex.spice"):
        path = os.path.join(BUILD, "integrator1" + suffix)
        if os.path.exists(path):
            os.remove(path)
    script = os.path.join(BUILD, "integrator1.tcl")
    with open(script, "w") as handle:
        handle.write(tcl(cell, "integrator1"))
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script],
                            cwd=BUILD, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(BUILD, "magic.log"), "w") as handle:
        handle.write(log)
    for line in log.splitlines():
        if line.startswith("drc_count"):
            print("magic", line)
    if result.returncode != 0 or not os.path.exists(os.path.join(BUILD, "integrator1.mag")):
        print("magic failed, see build/layout/magic.log")
        return 1
    plot(cell, os.path.join(ROOT, "doc", "integrator1_layout.png"))
    print("layout: wrote build/layout/integrator1.mag and doc/integrator1_layout.png")
    return pex.main(os.path.join(BUILD, "integrator1_magic.spice"),
                    os.path.join(BUILD, "integrator1_pex.spice"),
                    os.path.join(ROOT, "circuits", "integrator1.sp"))


if __name__ == "__main__":
    sys.exit(main())
