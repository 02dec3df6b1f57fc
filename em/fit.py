import argparse
import json
import math
import re
import shlex
import sys
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

ROOT = Path(__file__).resolve().parents[1]
RING = "ring"
Z0 = 50.0
TC1 = "3.8e-3"
TIGHT_HZ = (20e9, 35e9)
WIDE_HZ = (1e9, 60e9)
PASSIVITY_HZ = np.geomspace(1e9, 200e9, 400)
REPORT_HZ = 28e9
Z_PERCENT, Z_DEG = 2.0, 2.0
S_DB, S_DEG = 1.0, 10.0
WEAK_DB = -30.0
PASSIVITY_FLOOR = -1e-9
SUBSTRATE_START = (5e-15, 10e3)     # C to the substrate, R through it to the ring
SPREAD = 20                         # L, R and C fit within this factor of their start
COUPLING_FLOOR = 0.02               # lowest eigenvalue of the k matrix a fit may reach

Section = namedtuple("Section", "name a b group")
Coupling = namedtuple("Coupling", "name first second group")
Capacitor = namedtuple("Capacitor", "name a b group")
Element = namedtuple("Element", "kind name a b value")


class FitError(Exception):
    pass


@dataclass
class Topology:
    ports: list             # EM ports in file order, the subcircuit adds the ring
    sections: list
    couplings: list
    capacitors: list
    substrate: list         # (node, group) where a substrate branch may go
    start: dict             # per group: (L, R at DC, loss R, loss L) of a section, k, C, or substrate (C, R)
    held: tuple = ()        # groups the ports cannot see, kept at their start value


def _sections(*rows):
    return [Section(*row) for row in rows]


def _couplings(*rows):
    return [Coupling(*row) for row in rows]


def _capacitors(*rows):
    return [Capacitor(*row) for row in rows]


def _transformer_couplings():
    return _couplings(("kpp", "lp1", "lp2", "kpp"), ("kss", "ls1", "ls2", "kss"),
                      ("ka1", "lp1", "ls1", "ka"), ("ka2", "lp2", "ls2", "ka"),
                      ("kb1", "lp1", "ls2", "kb"), ("kb2", "lp2", "ls1", "kb"))


def _mirror_couplings(names, mirror):
    """Every pair of sections coupled, each sharing its k with its mirror pair."""
    mirror = {**mirror, **{b: a for a, b in mirror.items()}}
    groups, found = {}, []
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            image = frozenset((mirror[first], mirror[second]))
            group = groups.get(image) or f"k{first[1:]}{second[1:]}"
            groups[frozenset((first, second))] = group
            found.append(Coupling(f"k{len(found) + 1}", first, second, group))
    return found


# TOPOLOGIES
# Mirror sections share their values. Windings overlap over much of their length, so the
# winding capacitance can reach tens of fF.
TOPOLOGIES = {
    # One TopMetal2 turn over one TopMetal1 turn of the same size, each cut into quarters:
    # p and n at the bottom, the primary's midpoint pc at the top, sp and sn at the top and
    # the secondary's midpoint sc at the bottom, where the ct lead (lc) joins it. The
    # p half lies over the sn half. The right half is named as the mirror image of the
    # left, so every section runs from its mirror partner's node (lp4 from n, ls1 from sb)
    # and mirror couplings share one k. Coupling groups name the quarters they join, b for
    # bottom and t for top, primary first, with o where they sit on opposite sides. They
    # start from the partial inductances of the drawn quarters, but the fitted values are
    # effective ones. Apart from the stacked k (kxbb, kxtt) they are barely observable one
    # by one, and they also stand in for the ring's own inductance, which the single ring
    # node lacks. The windings hold about 130 fF between them, most of it at the quarter
    # points (cxm).
    "xfmr_in": Topology(
        ports="p n sp sn ct".split(),
        sections=_sections(("lp1", "p", "pa", "lpb"), ("lp2", "pa", "pc", "lpt"),
                           ("lp3", "pb", "pc", "lpt"), ("lp4", "n", "pb", "lpb"),
                           ("ls1", "sb", "sp", "lst"), ("ls2", "sc", "sb", "lsb"),
                           ("ls3", "sc", "sa", "lsb"), ("ls4", "sa", "sn", "lst"), ("lc", "ct", "sc", "lc")),
        couplings=_couplings(("kp1", "lp1", "lp2", "kpbt"), ("kp2", "lp4", "lp3", "kpbt"),
                             ("kp3", "lp2", "lp3", "kptt"), ("kp4", "lp1", "lp4", "kpbb"),
                             ("kp5", "lp1", "lp3", "kpbto"), ("kp6", "lp4", "lp2", "kpbto"),
                             ("ks1", "ls3", "ls4", "ksbt"), ("ks2", "ls2", "ls1", "ksbt"),
                             ("ks3", "ls4", "ls1", "kstt"), ("ks4", "ls3", "ls2", "ksbb"),
                             ("ks5", "ls3", "ls1", "ksbto"), ("ks6", "ls2", "ls4", "ksbto"),
                             ("kx1", "lp1", "ls3", "kxbb"), ("kx2", "lp4", "ls2", "kxbb"),
                             ("kx3", "lp2", "ls4", "kxtt"), ("kx4", "lp3", "ls1", "kxtt"),
                             ("kx5", "lp1", "ls4", "kxbt"), ("kx6", "lp4", "ls1", "kxbt"),
                             ("kx7", "lp2", "ls3", "kxtb"), ("kx8", "lp3", "ls2", "kxtb"),
                             ("kx9", "lp1", "ls2", "kxbbo"), ("kx10", "lp4", "ls3", "kxbbo"),
                             ("kx11", "lp2", "ls1", "kxtto"), ("kx12", "lp3", "ls4", "kxtto"),
                             ("kx13", "lp1", "ls1", "kxbto"), ("kx14", "lp4", "ls4", "kxbto"),
                             ("kx15", "lp2", "ls2", "kxtbo"), ("kx16", "lp3", "ls3", "kxtbo"),
                             ("kc1", "lc", "lp1", "kcp"), ("kc2", "lc", "lp4", "kcp"),
                             ("kc3", "lc", "ls3", "kcs"), ("kc4", "lc", "ls2", "kcs")),
        capacitors=_capacitors(("cx1", "p", "sc", "cxb"), ("cx2", "n", "sc", "cxb"),
                               ("cx3", "pa", "sa", "cxm"), ("cx4", "pb", "sb", "cxm"),
                               ("cx5", "pc", "sn", "cxt"), ("cx6", "pc", "sp", "cxt"),
                               ("cg1", "p", RING, "cgp"), ("cg2", "n", RING, "cgp"),
                               ("cg3", "pa", RING, "cgpm"), ("cg4", "pb", RING, "cgpm"), ("cg5", "pc", RING, "cgpc"),
                               ("cg6", "sp", RING, "cgs"), ("cg7", "sn", RING, "cgs"),
                               ("cg8", "sa", RING, "cgsm"), ("cg9", "sb", RING, "cgsm"),
                               ("cg10", "sc", RING, "cgsc"), ("cg11", "ct", RING, "cgc"),
                               ("cl1", "p", "n", "cpn"), ("cl2", "sp", "sn", "csn")),
        substrate=[("p", "sbp"), ("n", "sbp"), ("sp", "sbs"), ("sn", "sbs"), ("ct", "sbc")],
        start={"lpb": (132e-12, 0.1, 1.5, 15e-12), "lpt": (121e-12, 0.1, 1.5, 15e-12),
               "lsb": (122e-12, 0.12, 1.5, 15e-12), "lst": (133e-12, 0.12, 1.5, 15e-12),
               "lc": (20e-12, 0.03, 0.3, 3e-12),
               "kpbt": 0.082, "kptt": -0.062, "kpbb": 0.069, "kpbto": 0.09,
               "ksbt": 0.081, "kstt": 0.069, "ksbb": -0.061, "ksbto": 0.089,
               "kxbb": 0.712, "kxtt": 0.712, "kxbt": 0.1, "kxtb": 0.059,
               "kxbbo": 0.001, "kxtto": 0.001, "kxbto": 0.097, "kxtbo": 0.086, "kcp": 0.186, "kcs": 0.075,
               "cxb": 16e-15, "cxm": 33e-15, "cxt": 16e-15,
               "cgp": 2e-15, "cgpm": 3e-15, "cgpc": 2e-15, "cgs": 4e-15, "cgsm": 9e-15, "cgsc": 5e-15,
               "cgc": 2e-15, "cpn": 1e-15, "csn": 1e-15,
               "sbp": (10e-15, 10e3), "sbs": (10e-15, 10e3), "sbc": (10e-15, 10e3)},
    ),
    # The secondary runs outside the primary, with sp and sn beside p and n and sct beside
    # the crossover. The primary's quarter points there are lumped to p and n (cq1, cq2).
    "xfmr_is": Topology(
        ports="p n pct sp sn sct".split(),
        sections=_sections(("lp1", "p", "pct", "lp"), ("lp2", "pct", "n", "lp"),
                           ("ls1", "sp", "sct", "ls"), ("ls2", "sct", "sn", "ls")),
        couplings=_transformer_couplings(),
        capacitors=_capacitors(("cw1", "p", "sp", "cw"), ("cw2", "n", "sn", "cw"),
                               ("cq1", "p", "sct", "cq"), ("cq2", "n", "sct", "cq"),
                               ("cg1", "p", RING, "cgp"), ("cg2", "n", RING, "cgp"),
                               ("cg3", "sp", RING, "cgs"), ("cg4", "sn", RING, "cgs")),
        substrate=[("p", "sbp"), ("n", "sbp"), ("sp", "sbs"), ("sn", "sbs")],
        start={"lp": (588.7e-12, 0.663, 8.072, 91.76e-12), "ls": (319.4e-12, 0.624, 4.038, 45.91e-12),
               "kpp": 0.4125, "kss": 0.4115, "ka": 0.5253, "kb": 0.3399,
               "cw": 20e-15, "cq": 10e-15, "cgp": 5e-15, "cgs": 5e-15,
               "sbp": SUBSTRATE_START, "sbs": SUBSTRATE_START},
    ),
    # Two TopMetal2 turns over one TopMetal1 turn under the outer one. Each primary half is
    # an outer quarter from p (lo1), an outer quarter up to the crossover (lo2) and the
    # inner half down to pm, where the pct lead (lt) joins. The secondary's quarters run
    # from sb at the bottom, up to ant on the right and to its end tied to the ring on the
    # left. Sections are named as mirror images, as in xfmr_in, and every pair of them is
    # coupled with the k of its mirror pair, starting from the partial inductances of the
    # drawing. The crossover strips lie on different layers, so the top quarters keep
    # their own values. The substrate branches at the secondary's middle nodes carry the
    # real part of the transfer impedances, without which Z(p,pct) and Z(n,ant) miss.
    "balun_out": Topology(
        ports="p n pct ant".split(),
        sections=_sections(("lo1", "p", "pl", "lob"), ("lo2", "pl", "pt1", "lot1"), ("li1", "pt1", "pm", "li"),
                           ("li2", "pt2", "pm", "li"), ("lo3", "pr", "pt2", "lot2"), ("lo4", "n", "pr", "lob"),
                           ("lt", "pct", "pm", "lt"), ("ls1", "sb", "sl", "lsb"), ("ls2", "sl", RING, "lst"),
                           ("ls3", "sb", "sr", "lsb"), ("ls4", "sr", "ant", "lst")),
        couplings=_mirror_couplings("lo1 lo2 li1 li2 lo3 lo4 lt ls1 ls2 ls3 ls4".split(),
                                    {"lo1": "lo4", "lo2": "lo3", "li1": "li2", "lt": "lt", "ls1": "ls3", "ls2": "ls4"}),
        capacitors=_capacitors(("cx1", "p", "sb", "cxb"), ("cx2", "n", "sb", "cxb"),
                               ("cx3", "pl", "sl", "cxm"), ("cx4", "pr", "sr", "cxm"),
                               ("cx5", "pt1", RING, "cxt1"), ("cx6", "pt2", "ant", "cxt2"),
                               ("cy1", "pt1", "pr", "cyt"), ("cy2", "pt2", "pl", "cyt"),
                               ("cy3", "pm", "p", "cyb"), ("cy4", "pm", "n", "cyb"),
                               ("cg1", "p", RING, "cgp"), ("cg2", "n", RING, "cgp"),
                               ("cg3", "pl", RING, "cgpm"), ("cg4", "pr", RING, "cgpm"),
                               ("cg5", "pt1", RING, "cgpt1"), ("cg6", "pt2", RING, "cgpt2"),
                               ("cg7", "pm", RING, "cgpc"), ("cg8", "pct", RING, "cgt"), ("cg9", "sb", RING, "cgs"),
                               ("cg10", "sl", RING, "cgsm"), ("cg11", "sr", RING, "cgsm"), ("cg12", "ant", RING, "cga")),
        substrate=[("p", "sbp"), ("n", "sbp"), ("pct", "sbt"), ("ant", "sba"), ("sl", "sbm"), ("sr", "sbm"),
                   ("sb", "sbb")],
        start={"lob": (90e-12, 0.08, 1.5, 10e-12), "lot1": (86e-12, 0.08, 1.5, 10e-12),
               "lot2": (86e-12, 0.08, 1.5, 10e-12), "li": (112e-12, 0.1, 1.5, 12e-12), "lt": (28e-12, 0.03, 0.3, 3e-12),
               "lsb": (71e-12, 0.08, 1.0, 8e-12), "lst": (78e-12, 0.08, 1.0, 8e-12),
               "ko1o2": 0.072, "ko1i1": -0.084, "ko1i2": -0.373, "ko1o3": 0.083, "ko1o4": 0.115, "ko1t": 0.264,
               "ko1s1": 0.669, "ko1s2": 0.144, "ko1s3": 0.028, "ko1s4": 0.111, "ko2i1": -0.009, "ko2i2": -0.307,
               "ko2o3": -0.203, "ko2t": 0.047, "ko2s1": 0.04, "ko2s2": 0.567, "ko2s3": 0.091, "ko2s4": -0.012,
               "ki1i2": 0.06, "ki1t": -0.126, "ki1s1": -0.025, "ki1s2": -0.111, "ki1s3": -0.394, "ki1s4": -0.355,
               "kts1": 0.124, "kts2": 0.085, "ks1s2": 0.12, "ks1s3": -0.071, "ks1s4": 0.099, "ks2s4": 0.131,
               "cxb": 12e-15, "cxm": 25e-15, "cxt1": 12e-15, "cxt2": 12e-15, "cyt": 3e-15, "cyb": 2e-15,
               "cgp": 2e-15, "cgpm": 2e-15, "cgpt1": 2e-15, "cgpt2": 2e-15, "cgpc": 2e-15, "cgt": 2e-15,
               "cgs": 5e-15, "cgsm": 8e-15, "cga": 4e-15,
               "sbp": (10e-15, 10e3), "sbt": (10e-15, 10e3), "sba": (10e-15, 10e3), "sbm": (10e-15, 5e3),
               "sbb": (5e-15, 5e3)},
    ),
    # One turn as two sections, so that its capacitance is spread over the ends and the
    # middle. The turn is mirrored about its leads, so both ends share their values. The
    # ports see the substrate through about 15 kohm.
    "lambda4": Topology(
        ports="ant rxo".split(),
        sections=_sections(("l1", "ant", "mid", "l"), ("l2", "mid", "rxo", "l")),
        couplings=[],
        capacitors=_capacitors(("cg1", "ant", RING, "cg"), ("cgm", "mid", RING, "cgm"),
                               ("cg2", "rxo", RING, "cg")),
        substrate=[("ant", "sb"), ("rxo", "sb")],
        start={"l": (135.9e-12, 0.175, 1.834, 20.85e-12), "cg": 5e-15, "cgm": 15e-15, "sb": (5e-15, 15e3)},
    ),
    # The spiral's turn-to-turn capacitance appears as cw across the whole winding.
    "ct_feed": Topology(
        ports="ct vcc".split(),
        sections=_sections(("l1", "ct", "mid", "l"), ("l2", "mid", "vcc", "l")),
        couplings=[],
        capacitors=_capacitors(("cg1", "ct", RING, "cgc"), ("cgm", "mid", RING, "cgm"),
                               ("cg2", "vcc", RING, "cgv"), ("cw", "ct", "vcc", "cw")),
        substrate=[("ct", "sbc"), ("vcc", "sbv")],
        start={"l": (500e-12, 0.584, 6.83, 77.65e-12), "cgc": 10e-15, "cgm": 15e-15, "cgv": 10e-15, "cw": 5e-15,
               "sbc": (10e-15, 10e3), "sbv": (10e-15, 10e3)},
    ),
    # Each side is a line of two sections, and both sides return through one shared
    # section (lr) to the ring, which carries their mutual impedance, so no k is needed.
    # cc and ccm couple the sides' ends and middles.
    "le_line": Topology(
        ports="e_p e_n".split(),
        sections=_sections(("lp1", "e_p", "mp", "l"), ("lp2", "mp", "ret", "l"),
                           ("ln1", "e_n", "mn", "l"), ("ln2", "mn", "ret", "l"), ("lr", "ret", RING, "lr")),
        couplings=[],
        capacitors=_capacitors(("cp", "e_p", RING, "c"), ("cn", "e_n", RING, "c"),
                               ("cmp", "mp", RING, "cm"), ("cmn", "mn", RING, "cm"),
                               ("cc", "e_p", "e_n", "cc"), ("ccm", "mp", "mn", "ccm")),
        substrate=[("e_p", "sb"), ("e_n", "sb")],
        start={"l": (46.52e-12, 0.04208, 0.651, 7.4e-12), "lr": (5e-12, 0.005, 0.02, 1e-12),
               "c": 2e-15, "cm": 10e-15, "cc": 1e-15, "ccm": 2e-15, "sb": SUBSTRATE_START},
    ),
}


# PARAMETERS
def parameter_keys(topology, r_dc, substrate):
    keys = []
    for group in dict.fromkeys(section.group for section in topology.sections):
        members = [section.name for section in topology.sections if section.group == group]
        keys.append((group, "l"))
        if any(name not in r_dc for name in members):
            keys.append((group, "r"))
        keys += [(group, "ra"), (group, "la")]
    keys += [(group, "k") for group in dict.fromkeys(coupling.group for coupling in topology.couplings)]
    keys += [(group, "c") for group in dict.fromkeys(capacitor.group for capacitor in topology.capacitors)]
    if substrate:
        for group in dict.fromkeys(group for _, group in topology.substrate):
            keys += [(group, "csub"), (group, "rsub")]
    return keys


def start_values(topology, keys):
    values = {}
    for group, kind in keys:
        if kind in ("csub", "rsub"):
            values[group, kind] = topology.start.get(group, SUBSTRATE_START)[("csub", "rsub").index(kind)]
        elif kind in ("k", "c"):
            values[group, kind] = topology.start[group]
        else:
            values[group, kind] = topology.start[group][("l", "r", "ra", "la").index(kind)]
    return values


def encode(values, keys):
    return np.array([np.arctanh(values[key]) if key[1] == "k" else np.log(values[key]) for key in keys])


def decode(x, keys):
    return {key: float(np.tanh(value)) if key[1] == "k" else float(np.exp(value)) for key, value in zip(keys, x)}


def rounded(values):
    return {key: float(f"{value:.5g}") for key, value in values.items()}


def check_r_dc(topology, r_dc):
    names = {section.name for section in topology.sections}
    for name, value in r_dc.items():
        if name not in names:
            raise FitError(f"r_dc names {name!r}, which is none of the sections {sorted(names)}")
        if not isinstance(value, (int, float)) or not value > 0:
            raise FitError(f"r_dc of {name} is {value!r}, not a positive resistance")
    return {name: float(value) for name, value in r_dc.items()}


# NETLIST
def tag(section):
    return section.name[1:]


def netlist(topology, values, r_dc, substrate):
    elements = []
    for section in topology.sections:
        t, group = tag(section), section.group
        resistance = r_dc.get(section.name, values.get((group, "r")))
        elements += [Element("L", section.name, section.a, f"x{t}", values[group, "l"]),
                     Element("R", f"r{t}", f"x{t}", f"y{t}", resistance),
                     Element("R", f"ra{t}", f"y{t}", section.b, values[group, "ra"]),
                     Element("L", f"la{t}", f"y{t}", section.b, values[group, "la"])]
    elements += [Element("K", c.name, c.first, c.second, values[c.group, "k"]) for c in topology.couplings]
    elements += [Element("C", c.name, c.a, c.b, values[c.group, "c"]) for c in topology.capacitors]
    if substrate:
        for node, group in topology.substrate:
            elements += [Element("C", f"csub_{node}", node, f"sub_{node}", values[group, "csub"]),
                         Element("R", f"rsub_{node}", f"sub_{node}", RING, values[group, "rsub"])]
    return elements


# NODAL ANALYSIS
def inductance_matrix(elements, names):
    inductors = {e.name: e.value for e in elements if e.kind == "L"}
    position = {name: index for index, name in enumerate(names)}
    matrix = np.diag([inductors[name] for name in names])
    for e in elements:
        if e.kind == "K" and e.a in position and e.b in position:
            mutual = e.value * np.sqrt(inductors[e.a] * inductors[e.b])
            matrix[position[e.a], position[e.b]] += mutual
            matrix[position[e.b], position[e.a]] += mutual
    return matrix


def analyse(elements, ports, frequencies):
    """Z and S (50 ohm) at the ports, with the ring as reference, by modified nodal analysis."""
    nodes = sorted({node for e in elements if e.kind != "K" for node in (e.a, e.b)} - {RING})
    row = {node: index for index, node in enumerate(nodes)}
    inductors = [e for e in elements if e.kind == "L"]
    branch = {e.name: len(nodes) + index for index, e in enumerate(inductors)}
    size = len(nodes) + len(inductors)
    static = np.zeros((size, size))
    dynamic = np.zeros((size, size))

    def stamp(matrix, a, b, value):
        for p, sign_p in ((a, 1), (b, -1)):
            for q, sign_q in ((a, 1), (b, -1)):
                if p != RING and q != RING:
                    matrix[row[p], row[q]] += sign_p * sign_q * value

    inductance = {e.name: e.value for e in inductors}
    for e in elements:
        if e.kind == "R":
            if e.value == 0:
                raise FitError(f"{e.name} is a zero resistance")
            stamp(static, e.a, e.b, 1 / e.value)
        elif e.kind == "C":
            stamp(dynamic, e.a, e.b, e.value)
        elif e.kind == "L":
            column = branch[e.name]
            for node, sign in ((e.a, 1), (e.b, -1)):
                if node != RING:
                    static[row[node], column] += sign
                    static[column, row[node]] += sign
            dynamic[column, column] -= e.value
        elif e.kind == "K":
            if e.a not in branch or e.b not in branch:
                raise FitError(f"{e.name} couples {e.a} and {e.b}, which are not both inductors")
            mutual = e.value * np.sqrt(inductance[e.a] * inductance[e.b])
            dynamic[branch[e.a], branch[e.b]] -= mutual
            dynamic[branch[e.b], branch[e.a]] -= mutual
        else:
            raise FitError(f"unknown element kind {e.kind} of {e.name}")

    missing = [port for port in ports if port not in row]
    if missing:
        raise FitError(f"ports {missing} are not nodes of the network")
    at_ports = [row[port] for port in ports]
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    matrix = static[None] + 1j * omega[:, None, None] * dynamic[None]
    matrix[:, at_ports, at_ports] += 1 / Z0
    inject = np.zeros((len(omega), size, len(ports)))
    inject[:, at_ports, np.arange(len(ports))] = 1

    # Solved with the 50 ohm loads in place, which a passive network never makes
    # singular. Z follows from the loaded port impedance.
    identity = np.eye(len(ports))
    try:
        loaded = np.linalg.solve(matrix, inject)[:, at_ports, :]
        s = 2 * loaded / Z0 - identity
        z = Z0 * np.linalg.solve(identity - s, identity + s)
    except np.linalg.LinAlgError:
        raise FitError("the network's nodal matrix is singular") from None
    return z, s


def z_from_s(s):
    identity = np.eye(s.shape[-1])
    try:
        return Z0 * np.linalg.solve(identity - s, identity + s)
    except np.linalg.LinAlgError:
        raise FitError("I - S is singular, so the EM result has no impedance matrix") from None


# TOUCHSTONE
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


def read_touchstone(path):
    path = Path(path)
    match = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
    if not match:
        raise FitError(f"{path}: not a .sNp file")
    count = int(match[1])
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise FitError(f"{path}: not a text file") from None

    ports = option = None
    numbers, starts = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        body, _, comment = line.partition("!")
        body = body.strip()
        if not body:
            if comment.strip().startswith("ports:"):
                ports = comment.strip()[len("ports:"):].split()
            continue
        if body.startswith("#"):
            if option is not None:
                raise FitError(f"{path}:{number}: second option line")
            option = body[1:].lower().split()
            continue
        if option is None:
            raise FitError(f"{path}:{number}: data before the option line")
        try:
            values = [float(token) for token in body.split()]
        except ValueError:
            raise FitError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        starts.append(len(numbers))
        numbers += values

    if option is None:
        raise FitError(f"{path}: no option line")
    unit = next((UNITS[token] for token in option if token in UNITS), 1e9)
    form = next((token for token in option if token in ("ri", "ma", "db")), "ma")
    if any(token in option for token in ("y", "z", "h", "g")):
        raise FitError(f"{path}: only S parameters are read")
    if "r" in option and float(option[option.index("r") + 1]) != Z0:
        raise FitError(f"{path}: reference is not {Z0:g} ohm")
    if ports is None:
        raise FitError(f"{path}: no '! ports:' line")
    if len(ports) != count or len(set(ports)) != count:
        raise FitError(f"{path}: {count}-port file names the ports {ports}")

    record = 1 + 2 * count * count
    if not numbers or len(numbers) % record:
        raise FitError(f"{path}: {len(numbers)} numbers do not make whole {count}-port records")
    if not set(range(0, len(numbers), record)) <= set(starts):
        raise FitError(f"{path}: a record does not begin on a new line")
    data = np.array(numbers).reshape(-1, record)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: values that are not finite")
    frequencies = data[:, 0] * unit
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise FitError(f"{path}: frequencies are not positive and increasing")
    first, second = data[:, 1::2], data[:, 2::2]
    if form == "ri":
        values = first + 1j * second
    elif form == "ma":
        values = first * np.exp(1j * np.radians(second))
    else:
        values = 10 ** (first / 20) * np.exp(1j * np.radians(second))
    s = values.reshape(-1, count, count)
    if count == 2:
        s = s.transpose(0, 2, 1)
    return frequencies, s, ports


def write_touchstone(path, frequencies, s, ports, comment):
    lines = [f"! {comment}", "! ports: " + " ".join(ports), "# Hz S RI R 50"]
    count = len(ports)
    for f, matrix in zip(frequencies, s):
        order = matrix.T if count == 2 else matrix
        pairs = [f"{value.real:.12e} {value.imag:.12e}" for value in order.ravel()]
        chunks = [pairs[index:index + 4] for index in range(0, len(pairs), 4)]
        lines.append(f"{f:.9e} " + " ".join(chunks[0]))
        lines += ["  " + " ".join(chunk) for chunk in chunks[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


# EM RESULT
@dataclass
class Measurement:
    path: Path
    frequencies: np.ndarray
    s: np.ndarray
    z: np.ndarray
    ports: list
    digest: str
    mesh: str
    r_dc: dict


def load_em(touchstone, name, topology):
    touchstone = Path(touchstone)
    frequencies, s, ports = read_touchstone(touchstone)
    sidecar_path = touchstone.with_suffix(".json")
    if not sidecar_path.is_file():
        raise FitError(f"{sidecar_path}: no such file")
    try:
        sidecar = json.loads(sidecar_path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise FitError(f"{sidecar_path}: unparsed ({error})") from None
    if not isinstance(sidecar, dict):
        raise FitError(f"{sidecar_path}: not a JSON object")

    if sidecar.get("cell") != name:
        raise FitError(f"{sidecar_path}: cell is {sidecar.get('cell')!r}, not {name}")
    if sidecar.get("ports") != ports:
        raise FitError(f"{touchstone}: ports {ports} differ from the sidecar's {sidecar.get('ports')}")
    if ports != topology.ports:
        raise FitError(f"{touchstone}: ports {ports} differ from {name}'s terminals {topology.ports}")
    digest = sidecar.get("digest")
    if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
        raise FitError(f"{sidecar_path}: no geometry digest")
    if "mesh" in sidecar:
        mesh = json.dumps(sidecar["mesh"])
    elif "mesh_um" in sidecar:
        mesh = f"{sidecar['mesh_um']} um"
    else:
        raise FitError(f"{sidecar_path}: no mesh")
    r_dc = sidecar.get("r_dc", {})
    if not isinstance(r_dc, dict):
        raise FitError(f"{sidecar_path}: r_dc is not an object")

    if frequencies[0] > WIDE_HZ[0] * 1.001 or frequencies[-1] < WIDE_HZ[1] * 0.999:
        raise FitError(f"{touchstone}: spans {frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz, "
                       f"not {WIDE_HZ[0] / 1e9:g} to {WIDE_HZ[1] / 1e9:g} GHz")
    if np.count_nonzero(band(frequencies, TIGHT_HZ)) < 3:
        raise FitError(f"{touchstone}: fewer than 3 points from 20 to 35 GHz")
    return Measurement(shown(touchstone), frequencies, s, z_from_s(s), ports, digest, mesh, check_r_dc(topology, r_dc))


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


def band(frequencies, edges):
    return (frequencies >= edges[0] * (1 - 1e-9)) & (frequencies <= edges[1] * (1 + 1e-9))


# FIT
def residuals(z, s, em, wide, tight):
    upper = np.triu_indices(len(em.ports))
    em_z, model_z = em.z[:, upper[0], upper[1]], z[:, upper[0], upper[1]]
    em_s, model_s = em.s[:, upper[0], upper[1]], s[:, upper[0], upper[1]]
    relative_z = (model_z - em_z) / np.maximum(np.abs(em_z), 1e-9)
    relative_s = (model_s - em_s) / np.maximum(np.abs(em_s), 0.03)
    parts = np.concatenate([(relative_z[wide] / 0.1).ravel(), (relative_z[tight] / 0.02).ravel(),
                            (relative_s[wide] / 0.1).ravel()])
    return np.concatenate([parts.real, parts.imag])


def fit(topology, em, substrate=False, start=None):
    keys = parameter_keys(topology, em.r_dc, substrate)
    values = start_values(topology, keys)
    values.update({key: value for key, value in (start or {}).items() if key in values})
    free = [key for key in keys if key[0] not in topology.held]
    wide, tight = band(em.frequencies, WIDE_HZ), band(em.frequencies, TIGHT_HZ)
    frequencies = em.frequencies

    # A free fit can trade the k of sections the ports barely see against each other until
    # the inductance matrix is no longer positive definite. A residual that grows once the
    # k matrix's lowest eigenvalue falls below COUPLING_FLOOR keeps it out.
    def error(x):
        trial = {**values, **decode(x, free)}
        z, s = analyse(netlist(topology, trial, em.r_dc, substrate), topology.ports, frequencies)
        found = residuals(z, s, em, wide, tight)
        if topology.couplings:
            found = np.append(found, 1e3 * max(0.0, COUPLING_FLOOR - coupling_margin(topology, trial)))
        return found

    # A drawing can sit far from today's values. Scale every inductance together to the
    # EM result first, then fit inside a factor of 20 of that start, because a free fit
    # from far away can run a capacitance off to a short.
    if start is None:
        values = scaled_start(topology, values, em, tight)
    x0 = encode(values, free)
    span = np.array([2.6 if key[1] == "k" else np.log(SPREAD) for key in free])
    lower, upper = x0 - span, x0 + span
    for index, key in enumerate(free):
        if key[1] == "k":
            lower[index], upper[index] = -2.6, 2.6
    result = least_squares(error, np.clip(x0, lower + 1e-9, upper - 1e-9), bounds=(lower, upper), method="trf",
                           x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=400)
    return {**values, **decode(result.x, free)}


def scaled_start(topology, values, em, tight):
    """The start values with every inductance scaled by the one factor that best meets the
    EM result's self reactances in the tight band."""
    em_x = np.imag(np.diagonal(em.z[tight], axis1=1, axis2=2))

    def misfit(log_scale):
        trial = {key: value * math.exp(log_scale) if key[1] in ("l", "la") else value for key, value in values.items()}
        z, _ = analyse(netlist(topology, trial, em.r_dc, False), topology.ports, em.frequencies[tight])
        return float(np.sum((np.imag(np.diagonal(z, axis1=1, axis2=2)) - em_x) ** 2))

    best = minimize_scalar(misfit, bounds=(math.log(0.1), math.log(10)), method="bounded")
    return {key: value * math.exp(best.x) if key[1] in ("l", "la") else value for key, value in values.items()}


# JUDGEMENT
Row = namedtuple("Row", "term span magnitude phase note passed")


def judge(frequencies, model_z, model_s, em_z, em_s, ports):
    tight, wide = band(frequencies, TIGHT_HZ), band(frequencies, WIDE_HZ)
    rows = []
    for i in range(len(ports)):
        for j in range(i, len(ports)):
            ratio = model_z[tight, i, j] / em_z[tight, i, j]
            magnitude = 100 * np.max(np.abs(np.abs(ratio) - 1))
            phase = np.max(np.abs(np.degrees(np.angle(ratio))))
            rows.append(Row(f"Z({ports[i]},{ports[j]})", "20-35 GHz", magnitude, phase, "",
                            magnitude <= Z_PERCENT and phase <= Z_DEG))
    for i in range(len(ports)):
        for j in range(len(ports)):
            if i == j:
                continue
            em_db = 20 * np.log10(np.maximum(np.abs(em_s[wide, i, j]), 1e-15))
            model_db = 20 * np.log10(np.maximum(np.abs(model_s[wide, i, j]), 1e-15))
            magnitude = np.max(np.abs(model_db - em_db))
            strong = em_db >= WEAK_DB
            note = ""
            if strong.all():
                phase = np.max(np.abs(np.degrees(np.angle(model_s[wide, i, j][strong] / em_s[wide, i, j][strong]))))
            elif strong.any():
                phase = np.max(np.abs(np.degrees(np.angle(model_s[wide, i, j][strong] / em_s[wide, i, j][strong]))))
                note = f"phase at the {np.count_nonzero(strong)} of {strong.size} points above {WEAK_DB:g} dB"
            else:
                phase = np.nan
                note = f"phase not judged, EM below {WEAK_DB:g} dB"
            passed = magnitude <= S_DB and (np.isnan(phase) or phase <= S_DEG)
            rows.append(Row(f"S({ports[i]},{ports[j]})", "1-60 GHz", magnitude, phase, note, passed))
    return rows


def worst(rows):
    z = [row for row in rows if row.term.startswith("Z")]
    s = [row for row in rows if row.term.startswith("S")]
    return {"z_percent": max(row.magnitude for row in z), "z_deg": max(row.phase for row in z),
            "s_db": max((row.magnitude for row in s), default=0.0),
            "s_deg": max((row.phase for row in s if not np.isnan(row.phase)), default=0.0)}


def score(rows):
    figures = worst(rows)
    return max(figures["z_percent"] / Z_PERCENT, figures["z_deg"] / Z_DEG,
               figures["s_db"] / S_DB, figures["s_deg"] / S_DEG)


def table(rows):
    lines = [f"{'term':<14} {'span':<10} {'magnitude':>10} {'phase':>10}  result"]
    for row in rows:
        unit = "%" if row.term.startswith("Z") else "dB"
        phase = "-" if np.isnan(row.phase) else f"{row.phase:.3f} deg"
        result = "pass" if row.passed else "FAIL"
        note = f"  ({row.note})" if row.note else ""
        lines.append(f"{row.term:<14} {row.span:<10} {row.magnitude:>7.3f} {unit:<2} {phase:>10}  {result}{note}")
    return "\n".join(lines)


# CHECKS
def coupled_sections(topology):
    return [section.name for section in topology.sections]


def coupling_margin(topology, values):
    """Lowest eigenvalue of the sections' k matrix, positive exactly when the inductance matrix is."""
    position = {name: index for index, name in enumerate(coupled_sections(topology))}
    matrix = np.eye(len(position))
    for c in topology.couplings:
        first, second = position[c.first], position[c.second]
        matrix[first, second] = matrix[second, first] = values[c.group, "k"]
    return float(np.min(np.linalg.eigvalsh(matrix)))


def positive_definite(elements, names):
    return float(np.min(np.linalg.eigvalsh(inductance_matrix(elements, names)))) > 0


def passivity_margin(elements, ports):
    _, s = analyse(elements, ports, PASSIVITY_HZ)
    gap = np.eye(len(ports)) - np.conj(np.swapaxes(s, 1, 2)) @ s
    return float(np.min(np.linalg.eigvalsh(gap)))


def failures(topology, elements, rows):
    found = []
    if not positive_definite(elements, coupled_sections(topology)):
        found.append("inductance matrix of the sections is not positive definite")
    margin = passivity_margin(elements, topology.ports)
    if margin < PASSIVITY_FLOOR:
        found.append(f"not passive: an eigenvalue of I - S^H S reaches {margin:.3g} between 1 and 200 GHz")
    found += [f"{row.term} outside the tolerance" for row in rows if not row.passed]
    return found


# MODEL FILE
def section_at(values, r_dc, section, frequency=REPORT_HZ):
    omega = 2 * np.pi * frequency
    loss_r, loss_l = values[section.group, "ra"], values[section.group, "la"]
    resistance = r_dc.get(section.name, values.get((section.group, "r")))
    z = 1j * omega * values[section.group, "l"] + resistance + loss_r * 1j * omega * loss_l / (loss_r + 1j * omega * loss_l)
    return z.imag / omega, z.imag / z.real, resistance


def number(value, unit=""):
    scale = {"p": 1e12, "f": 1e15, "": 1.0}[unit]
    return f"{value * scale:.5g}{unit}"


def model_text(name, topology, values, r_dc, substrate, em, rows, command):
    figures = worst(rows)
    lines = [f"* generated by {command}",
             f"* EM result {em.path}, mesh {em.mesh}",
             f"* fit error: Z {figures['z_percent']:.2f} % and {figures['z_deg']:.2f} deg from 20 to 35 GHz, "
             f"S {figures['s_db']:.2f} dB and {figures['s_deg']:.2f} deg from 1 to 60 GHz"]
    for section in topology.sections:
        inductance, quality, resistance = section_at(values, r_dc, section)
        source = "EM run" if section.name in r_dc else "fit"
        lines.append(f"* {section.name}: L {inductance * 1e12:.1f} pH and Q {quality:.1f} at 28 GHz, "
                     f"R {resistance:.4g} ohm at DC ({source})")
    if topology.couplings:
        lines.append("* k: " + ", ".join(f"{c.name} {values[c.group, 'k']:.4f}" for c in topology.couplings))
    if topology.held:
        lines.append("* held, not observable at the ports: " + ", ".join(topology.held))
    lines += [f"* geometry digest: {em.digest}", "* ports: " + " ".join(em.ports),
              f".subckt {name} " + " ".join(topology.ports + [RING]), ""]

    elements = netlist(topology, values, r_dc, substrate)
    at_dc = {f"r{tag(section)}" for section in topology.sections}
    loss = {f"ra{tag(section)}" for section in topology.sections}
    lines.append("* WINDINGS")
    for e in elements:
        if e.kind == "L":
            lines.append(f"{e.name} {e.a} {e.b} {number(e.value, 'p')}")
        elif e.name in at_dc:
            lines.append(f"{e.name} {e.a} {e.b} {number(e.value)} tc1={TC1}")
        elif e.name in loss:
            lines.append(f"{e.name} {e.a} {e.b} {number(e.value)}")
    if topology.couplings:
        lines += ["", "* COUPLING"]
        lines += [f"{e.name} {e.a} {e.b} {e.value:.5g}" for e in elements if e.kind == "K"]
    lines += ["", "* CAPACITANCE"]
    lines += [f"{e.name} {e.a} {e.b} {number(e.value, 'f')}" for e in elements
              if e.kind == "C" and not e.name.startswith("csub")]
    if substrate:
        lines += ["", "* SUBSTRATE"]
        lines += [f"{e.name} {e.a} {e.b} {number(e.value, 'f' if e.kind == 'C' else '')}" for e in elements
                  if e.name.startswith(("csub", "rsub"))]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def finish(name, topology, values, substrate, em, out, command):
    """Judge, check and, only when every check passes, write the model. Returns the failures."""
    values = rounded(values)
    elements = netlist(topology, values, em.r_dc, substrate)
    z, s = analyse(elements, topology.ports, em.frequencies)
    rows = judge(em.frequencies, z, s, em.z, em.s, em.ports)
    print(table(rows))
    lowest = np.min(np.linalg.eigvalsh(inductance_matrix(elements, coupled_sections(topology))))
    print(f"inductance matrix: lowest eigenvalue {lowest * 1e12:.4g} pH")
    print(f"I - S^H S from 1 to 200 GHz: lowest eigenvalue {passivity_margin(elements, topology.ports):.3g}")
    found = failures(topology, elements, rows)
    if found:
        for failure in found:
            print(f"FAIL {name}: {failure}")
        print(f"{out} not written")
        return found
    Path(out).write_text(model_text(name, topology, values, em.r_dc, substrate, em, rows, command))
    print(f"wrote {out}")
    return found


def run(name, touchstone, out, command):
    if name not in TOPOLOGIES:
        raise FitError(f"no topology for {name}; known: {', '.join(TOPOLOGIES)}")
    topology = TOPOLOGIES[name]
    touchstone = Path(touchstone) if touchstone else ROOT / f"build/em/{name}.s{len(topology.ports)}p"
    out = Path(out) if out else ROOT / f"passives/{name}.spice"
    em = load_em(touchstone, name, topology)

    def judged(values, substrate):
        z, s = analyse(netlist(topology, rounded(values), em.r_dc, substrate), topology.ports, em.frequencies)
        return score(judge(em.frequencies, z, s, em.z, em.s, em.ports)), values, substrate

    # Substrate branches only when the fit needs them. They are tried from the table's
    # start and from the first fit, because either can stall where the other does not.
    first = fit(topology, em)
    best = judged(first, False)
    if best[0] > 1:
        for start in (None, first):
            best = min(best, judged(fit(topology, em, True, start), True), key=lambda trial: trial[0])
            if best[0] <= 1:
                break
    _, values, substrate = best
    print(f"{name}: fitted {'with' if substrate else 'without'} substrate branches")
    return finish(name, topology, values, substrate, em, out, command)


def main(argv):
    parser = argparse.ArgumentParser(prog="em/fit.py")
    parser.add_argument("name")
    parser.add_argument("--touchstone", help="EM result (default build/em/NAME.sNp)")
    parser.add_argument("--out", help="model file (default passives/NAME.spice)")
    args = parser.parse_args(argv[1:])
    command = shlex.join(["python3", "em/fit.py", *argv[1:]])
    try:
        found = run(args.name, args.touchstone, args.out, command)
    except FitError as error:
        print(f"FAIL {args.name}: {error}")
        return 1
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
