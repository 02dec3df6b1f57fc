import dataclasses
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "em"))
import fit  # noqa: E402

FREQUENCIES = np.unique(np.concatenate([np.linspace(1, 60, 60), np.linspace(20, 35, 16)])) * 1e9
EM_SWEEP = np.array([1, 4, 8, 12, 16, 20, 24, 26, 28, 30, 32, 36, 45, 60]) * 1e9    # as em/run_em.py sweeps
DIGEST = "ab" * 32
SCALE = {"p": 1e-12, "f": 1e-15, "": 1.0}

XFMR_IS = {("lp", "l"): 620e-12, ("lp", "r"): 0.70, ("lp", "ra"): 7.5, ("lp", "la"): 80e-12,
           ("ls", "l"): 300e-12, ("ls", "r"): 0.60, ("ls", "ra"): 4.5, ("ls", "la"): 50e-12,
           ("kpp", "k"): 0.38, ("kss", "k"): 0.43, ("ka", "k"): 0.56, ("kb", "k"): 0.31,
           ("cw", "c"): 7e-15, ("cq", "c"): 12e-15, ("cgp", "c"): 4e-15, ("cgs", "c"): 6e-15}
XFMR_IN = {("lpb", "l"): 150e-12, ("lpb", "r"): 0.12, ("lpb", "ra"): 2.0, ("lpb", "la"): 15e-12,
           ("lpt", "l"): 110e-12, ("lpt", "r"): 0.10, ("lpt", "ra"): 1.5, ("lpt", "la"): 15e-12,
           ("lsb", "l"): 115e-12, ("lsb", "r"): 0.12, ("lsb", "ra"): 1.5, ("lsb", "la"): 12e-12,
           ("lst", "l"): 140e-12, ("lst", "r"): 0.15, ("lst", "ra"): 1.5, ("lst", "la"): 15e-12,
           ("lc", "l"): 25e-12, ("lc", "r"): 0.03, ("lc", "ra"): 0.3, ("lc", "la"): 3e-12,
           ("kxbb", "k"): 0.68, ("kxtt", "k"): 0.72,
           ("cxb", "c"): 12e-15, ("cxm", "c"): 45e-15, ("cxt", "c"): 9e-15, ("cgp", "c"): 3e-15,
           ("cgpm", "c"): 4e-15, ("cgpc", "c"): 2e-15, ("cgs", "c"): 5e-15, ("cgsm", "c"): 8e-15,
           ("cgsc", "c"): 5e-15, ("cgc", "c"): 3e-15, ("cpn", "c"): 1e-15, ("csn", "c"): 2e-15}
BALUN_OUT = {("lob", "l"): 95e-12, ("lot1", "l"): 80e-12, ("lot2", "l"): 90e-12, ("lot2", "r"): 0.1,
             ("ko1s1", "k"): 0.64, ("ko2s2", "k"): 0.55, ("cxm", "c"): 30e-15, ("cxt1", "c"): 8e-15,
             ("cxt2", "c"): 14e-15, ("sbm", "csub"): 12e-15, ("sbm", "rsub"): 4e3, ("sbb", "csub"): 6e-15,
             ("sbb", "rsub"): 6e3}
LE_LINE = {("l", "l"): 50e-12, ("l", "r"): 0.10, ("l", "ra"): 0.8, ("l", "la"): 6e-12,
           ("lr", "l"): 3e-12, ("lr", "r"): 0.004, ("lr", "ra"): 0.02, ("lr", "la"): 0.5e-12,
           ("c", "c"): 2.5e-15, ("cm", "c"): 20e-15, ("cc", "c"): 1.5e-15, ("ccm", "c"): 5e-15}
LAMBDA4 = {("l", "l"): 136e-12, ("l", "r"): 0.11, ("l", "ra"): 0.21, ("l", "la"): 14e-12,
           ("cg", "c"): 3e-15, ("cgm", "c"): 22e-15}
SUBSTRATE = {("sb", "csub"): 6e-15, ("sb", "rsub"): 16e3}
CT_FEED = {("l", "l"): 420e-12, ("l", "r"): 0.23, ("l", "ra"): 1.9, ("l", "la"): 54e-12,
           ("cgc", "c"): 7.5e-15, ("cgm", "c"): 16e-15, ("cgv", "c"): 12.7e-15, ("cw", "c"): 8.7e-15}


def em_files(folder, name, values, ports=None, r_dc=None, swap=None, substrate=False, frequencies=FREQUENCIES):
    topology = fit.TOPOLOGIES[name]
    ports = ports or topology.ports
    _, s = fit.analyse(fit.netlist(topology, values, {}, substrate), topology.ports, frequencies)
    if swap:
        order = list(range(len(ports)))
        order[swap[0]], order[swap[1]] = swap[1], swap[0]
        s = s[:, order][:, :, order]
    path = folder / f"{name}.s{len(ports)}p"
    fit.write_touchstone(path, frequencies, s, ports, "written by tests/test_fit.py")
    sidecar = {"cell": name, "ports": ports, "digest": DIGEST, "mesh_um": 6.0, "r_dc": r_dc or {}}
    path.with_suffix(".json").write_text(json.dumps(sidecar))
    return path


def elements(text):
    found = {}
    for name, value, unit in re.findall(r"(?m)^([lrck]\w*) \S+ \S+ ([-\d.e+]+)([pf]?)", text):
        found[name] = float(value) * SCALE[unit]
    return found


def fitted(tmp_path, name, values, **options):
    touchstone = em_files(tmp_path, name, values, **options)
    out = tmp_path / f"{name}.spice"
    assert fit.main(["fit.py", name, "--touchstone", str(touchstone), "--out", str(out)]) == 0
    return out.read_text()


def fitted_near(tmp_path, name, values, fitted, substrate=False):
    """Model text of a fit from 5% off the known values, with every group but those fitted held."""
    topology = fit.TOPOLOGIES[name]
    keys = fit.parameter_keys(topology, {}, substrate)
    topology = dataclasses.replace(topology, held=tuple({group for group, _ in keys} - set(fitted)))
    values = {**fit.start_values(topology, keys), **values}
    touchstone = em_files(tmp_path, name, values, substrate=substrate, frequencies=EM_SWEEP)
    em = fit.load_em(touchstone, name, topology)
    start = {key: value * 1.05 if key[0] in fitted and key[1] in ("l", "c", "csub") else value
             for key, value in values.items()}
    out = tmp_path / f"{name}.spice"
    assert fit.finish(name, topology, fit.fit(topology, em, substrate, start), substrate, em, out, "test") == []
    return out.read_text()


# NODAL ANALYSIS
def test_series_resonance():
    network = [fit.Element("L", "l1", "a", "m", 1e-9), fit.Element("R", "r1", "m", "k", 1.0),
               fit.Element("C", "c1", "k", fit.RING, 1e-12)]
    resonance = 1 / (2 * np.pi * np.sqrt(1e-9 * 1e-12))
    z, s = fit.analyse(network, ["a"], [resonance, 10e9])
    assert z[0, 0, 0] == pytest.approx(1.0, abs=1e-9)
    omega = 2 * np.pi * 10e9
    assert z[1, 0, 0] == pytest.approx(1 + 1j * (omega * 1e-9 - 1 / (omega * 1e-12)), rel=1e-9)
    assert s[0, 0, 0] == pytest.approx(-49 / 51, abs=1e-12)


def test_transformer_turns_ratio():
    for k in (0.99999, -0.99999):
        network = [fit.Element("L", "l1", "a", fit.RING, 4e-9), fit.Element("L", "l2", "b", fit.RING, 1e-9),
                   fit.Element("K", "k1", "l1", "l2", k)]
        z, s = fit.analyse(network, ["a", "b"], [1e9, 28e9])
        assert z[:, 1, 0] / z[:, 0, 0] == pytest.approx(np.full(2, 0.5 * k), rel=1e-9)
        assert s[:, 1, 0] == pytest.approx(s[:, 0, 1], abs=1e-12)


def test_passivity_margin_sees_gain():
    assert fit.passivity_margin([fit.Element("R", "r1", "a", fit.RING, 10.0)], ["a"]) > -1e-12
    assert fit.passivity_margin([fit.Element("R", "r1", "a", fit.RING, -10.0)], ["a"]) < -1


# FIT
def test_xfmr_is_fitted_back(tmp_path):
    text = fitted(tmp_path, "xfmr_is", XFMR_IS)
    found = elements(text)
    for name, (group, kind) in {"lp1": ("lp", "l"), "lp2": ("lp", "l"), "ls2": ("ls", "l"), "lap1": ("lp", "la"),
                                "las2": ("ls", "la"), "rp1": ("lp", "r"), "ras1": ("ls", "ra"),
                                "kpp": ("kpp", "k"), "kss": ("kss", "k"), "ka1": ("ka", "k"), "kb2": ("kb", "k"),
                                "cw1": ("cw", "c"), "cq2": ("cq", "c"), "cg2": ("cgp", "c"),
                                "cg4": ("cgs", "c")}.items():
        assert found[name] == pytest.approx(XFMR_IS[group, kind], rel=0.01), name
    assert f"* geometry digest: {DIGEST}" in text
    assert "* ports: p n pct sp sn sct" in text
    assert ".subckt xfmr_is p n pct sp sn sct ring" in text
    assert text.startswith("* generated by python3 em/fit.py xfmr_is")
    assert not re.search(r"\bgnd\b", text)


def test_le_line_fitted_back_with_dc_resistance_given(tmp_path):
    r_dc = {name: 0.10 for name in ("lp1", "lp2", "ln1", "ln2")}
    text = fitted(tmp_path, "le_line", LE_LINE, r_dc=r_dc)
    found = elements(text)
    assert found["lp1"] == pytest.approx(50e-12, rel=0.01)
    assert found["lan2"] == pytest.approx(6e-12, rel=0.01)
    assert found["cn"] == pytest.approx(2.5e-15, rel=0.01)
    assert found["rp1"] == 0.10
    assert "(EM run)" in text and ".subckt le_line e_p e_n ring" in text


def test_le_line_fitted_back_from_three_times_its_start(tmp_path):
    # a drawing far from the start values, as a first EM run of a passive can be
    values = {key: value * 3 if key[1] in ("l", "la") else value for key, value in LE_LINE.items()}
    found = elements(fitted(tmp_path, "le_line", values))
    assert found["lp1"] == pytest.approx(150e-12, rel=0.01)
    assert found["ln2"] == pytest.approx(150e-12, rel=0.01)
    assert found["cmn"] == pytest.approx(20e-15, rel=0.01)


# SECTIONS, RETURNS AND CAPACITANCE
def test_middle_node_capacitance_recovered(tmp_path):
    text = fitted(tmp_path, "lambda4", LAMBDA4)
    found = elements(text)
    assert found["cgm"] == pytest.approx(22e-15, rel=0.02)
    assert found["cg1"] == found["cg2"] == pytest.approx(3e-15, rel=0.02)
    assert found["l1"] == found["l2"] == pytest.approx(136e-12, rel=0.01)
    assert "l1 ant x1 " in text and "ra1 y1 mid " in text and "l2 mid x2 " in text
    assert "SUBSTRATE" not in text


def test_substrate_branches_recovered(tmp_path):
    text = fitted(tmp_path, "lambda4", {**LAMBDA4, **SUBSTRATE}, substrate=True)
    found = elements(text)
    for terminal in ("ant", "rxo"):
        assert found[f"csub_{terminal}"] == pytest.approx(6e-15, rel=0.03), terminal
        assert found[f"rsub_{terminal}"] == pytest.approx(16e3, rel=0.03), terminal
    assert f"rsub_ant sub_ant {fit.RING} " in text
    assert found["cgm"] == pytest.approx(22e-15, rel=0.02)


def test_winding_capacitance_across_the_choke_recovered(tmp_path):
    found = elements(fitted(tmp_path, "ct_feed", CT_FEED))
    assert found["cw"] == pytest.approx(8.7e-15, rel=0.02)
    assert found["cgm"] == pytest.approx(16e-15, rel=0.02)
    assert found["cg1"] == pytest.approx(7.5e-15, rel=0.02)
    assert found["cg2"] == pytest.approx(12.7e-15, rel=0.02)
    assert found["l2"] == pytest.approx(420e-12, rel=0.01)


def test_shared_return_carries_the_mutual_impedance(tmp_path):
    found = elements(fitted(tmp_path, "le_line", LE_LINE))
    assert found["lr"] == pytest.approx(3e-12, rel=0.01)
    assert found["rr"] == pytest.approx(0.004, rel=0.02)
    assert found["cc"] == pytest.approx(1.5e-15, rel=0.01)
    assert found["ccm"] == pytest.approx(5e-15, rel=0.01)


def test_large_interwinding_capacitance_recovered(tmp_path):
    # stacked windings overlap along their length
    values = {**XFMR_IS, ("cw", "c"): 45e-15, ("cq", "c"): 30e-15}
    found = elements(fitted(tmp_path, "xfmr_is", values))
    assert found["cw1"] == found["cw2"] == pytest.approx(45e-15, rel=0.01)
    assert found["cq1"] == pytest.approx(30e-15, rel=0.01)
    assert found["lp1"] == pytest.approx(620e-12, rel=0.01)


def test_quartered_stacked_turns_recovered(tmp_path):
    # The k between quarters that do not overlap are barely observable at the ports, so
    # they are held here and the stacked k are fitted. The fit starts 5% off, because from
    # the table's start it takes about a minute.
    topology = fit.TOPOLOGIES["xfmr_in"]
    groups = [section.group for section in topology.sections] + [c.group for c in topology.capacitors]
    text = fitted_near(tmp_path, "xfmr_in", XFMR_IN, groups + ["kxbb", "kxtt"])
    found = elements(text)
    for name, (group, kind) in {"lp1": ("lpb", "l"), "lp3": ("lpt", "l"), "ls2": ("lsb", "l"), "ls4": ("lst", "l"),
                                "lc": ("lc", "l"), "kx1": ("kxbb", "k"), "kx4": ("kxtt", "k"),
                                "cx2": ("cxb", "c"), "cx3": ("cxm", "c"), "cx6": ("cxt", "c"),
                                "cg4": ("cgpm", "c"), "cg8": ("cgsm", "c"), "cg10": ("cgsc", "c")}.items():
        assert found[name] == pytest.approx(XFMR_IN[group, kind], rel=0.01), name
    assert found["lp1"] == found["lp4"] and found["cx3"] == found["cx4"]
    assert "lp4 n xp4 " in text and "ls1 sb xs1 " in text and "lc ct xc " in text and "cx5 pc sn " in text


def test_coupling_floor_holds_a_fit_off_singular_inductance(tmp_path):
    # two windings coupled closer than the floor allows: the fit stops at k = 1 - floor
    topology = fit.Topology(ports=["a", "b"],
                            sections=[fit.Section("l1", "a", fit.RING, "l"), fit.Section("l2", "b", fit.RING, "l")],
                            couplings=[fit.Coupling("k1", "l1", "l2", "k")], capacitors=[], substrate=[],
                            start={"l": (200e-12, 0.2, 2.0, 20e-12), "k": 0.9})
    values = {("l", "l"): 200e-12, ("l", "r"): 0.2, ("l", "ra"): 2.0, ("l", "la"): 20e-12, ("k", "k"): 0.995}
    assert fit.coupling_margin(topology, values) == pytest.approx(0.005)
    _, s = fit.analyse(fit.netlist(topology, values, {}, False), topology.ports, FREQUENCIES)
    path = tmp_path / "pair.s2p"
    fit.write_touchstone(path, FREQUENCIES, s, topology.ports, "written by tests/test_fit.py")
    path.with_suffix(".json").write_text(json.dumps({"cell": "pair", "ports": topology.ports, "digest": DIGEST,
                                                     "mesh_um": 6.0}))
    found = fit.fit(topology, fit.load_em(path, "pair", topology))
    assert found["k", "k"] == pytest.approx(1 - fit.COUPLING_FLOOR, rel=0.005)
    assert fit.coupling_margin(topology, found) > 0


def test_coupling_margin_agrees_with_the_inductance_matrix():
    topology = fit.TOPOLOGIES["xfmr_is"]
    close = {**XFMR_IS, ("ka", "k"): 0.80, ("kb", "k"): 0.60, ("kpp", "k"): 0.35, ("kss", "k"): 0.35}
    for values in (XFMR_IS, close):
        definite = fit.positive_definite(fit.netlist(topology, values, {}, False), fit.coupled_sections(topology))
        assert (fit.coupling_margin(topology, values) > 0) == definite
    assert fit.coupling_margin(topology, XFMR_IS) > 0 > fit.coupling_margin(topology, close)


def test_balun_substrate_at_the_secondary_quarter_points_recovered(tmp_path):
    fitted = ("lob", "lot1", "lot2", "ko1s1", "ko2s2", "cxm", "cxt1", "cxt2", "sbm", "sbb")
    text = fitted_near(tmp_path, "balun_out", BALUN_OUT, fitted, substrate=True)
    found = elements(text)
    for name, (group, kind) in {"lo4": ("lob", "l"), "lo2": ("lot1", "l"), "lo3": ("lot2", "l"),
                                "k7": ("ko1s1", "k"), "k17": ("ko2s2", "k"), "cx4": ("cxm", "c"),
                                "cx5": ("cxt1", "c"), "cx6": ("cxt2", "c")}.items():
        assert found[name] == pytest.approx(BALUN_OUT[group, kind], rel=0.01), name
    for node, group in (("sl", "sbm"), ("sr", "sbm"), ("sb", "sbb")):
        assert found[f"csub_{node}"] == pytest.approx(BALUN_OUT[group, "csub"], rel=0.02), node
        assert found[f"rsub_{node}"] == pytest.approx(BALUN_OUT[group, "rsub"], rel=0.02), node
    assert "k7 lo1 ls1 " in text and "k17 lo2 ls2 " in text and "cx6 pt2 ant " in text
    assert f"las2 ys2 {fit.RING} " in text


def test_mirror_pairs_share_one_k():
    couplings = fit._mirror_couplings(["la", "lb", "lc", "ld"], {"la": "lb", "lc": "lc", "ld": "ld"})
    group = {frozenset((c.first, c.second)): c.group for c in couplings}
    assert len(couplings) == 6 and len(set(group.values())) == 4
    assert group[frozenset(("la", "lc"))] == group[frozenset(("lb", "lc"))]
    assert group[frozenset(("la", "ld"))] == group[frozenset(("lb", "ld"))]
    assert group[frozenset(("la", "lb"))] != group[frozenset(("lc", "ld"))]


def test_non_positive_definite_coupling_refused(tmp_path):
    topology = fit.TOPOLOGIES["xfmr_is"]
    values = dict(XFMR_IS)
    values.update({("lp", "l"): 388e-12, ("ls", "l"): 130e-12, ("kpp", "k"): 0.35, ("kss", "k"): 0.35,
                   ("ka", "k"): 0.80, ("kb", "k"): 0.60})
    network = fit.netlist(topology, values, {}, False)
    assert np.min(np.linalg.eigvalsh(fit.inductance_matrix(network, fit.coupled_sections(topology)))) < 0

    em = fit.load_em(em_files(tmp_path, "xfmr_is", values), "xfmr_is", topology)
    out = tmp_path / "xfmr_is.spice"
    found = fit.finish("xfmr_is", topology, values, False, em, out, "test")
    assert any("positive definite" in failure for failure in found)
    assert not out.exists()


def test_gain_in_a_fitted_network_refused(tmp_path):
    topology = fit.TOPOLOGIES["le_line"]
    em = fit.load_em(em_files(tmp_path, "le_line", LE_LINE), "le_line", topology)
    out = tmp_path / "le_line.spice"
    found = fit.finish("le_line", topology, {**LE_LINE, ("l", "r"): -0.3}, False, em, out, "test")
    assert any(failure.startswith("not passive") for failure in found)
    assert not out.exists()


def test_doubled_inductance_fails_judgement():
    topology = fit.TOPOLOGIES["xfmr_is"]
    network = fit.netlist(topology, XFMR_IS, {}, False)
    em_z, em_s = fit.analyse(network, topology.ports, FREQUENCIES)
    assert all(row.passed for row in fit.judge(FREQUENCIES, em_z, em_s, em_z, em_s, topology.ports))
    doubled = [e._replace(value=2 * e.value) if e.name == "lp1" else e for e in network]
    z, s = fit.analyse(doubled, topology.ports, FREQUENCIES)
    assert not all(row.passed for row in fit.judge(FREQUENCIES, z, s, em_z, em_s, topology.ports))


def test_swapped_ports_fail(tmp_path):
    # labels swapped together with the data: the port list no longer matches
    touchstone = em_files(tmp_path, "xfmr_is", XFMR_IS, ports="n p pct sp sn sct".split(), swap=(0, 1))
    assert fit.main(["fit.py", "xfmr_is", "--touchstone", str(touchstone), "--out", str(tmp_path / "x.spice")]) == 1
    assert not (tmp_path / "x.spice").exists()

    # data swapped under the right labels: the model no longer matches it
    topology = fit.TOPOLOGIES["xfmr_is"]
    em = fit.load_em(em_files(tmp_path, "xfmr_is", XFMR_IS, swap=(0, 3)), "xfmr_is", topology)
    z, s = fit.analyse(fit.netlist(topology, XFMR_IS, {}, False), topology.ports, FREQUENCIES)
    assert not all(row.passed for row in fit.judge(FREQUENCIES, z, s, em.z, em.s, em.ports))


def test_missing_garbled_and_mismatched_files_fail(tmp_path):
    topology = fit.TOPOLOGIES["le_line"]
    with pytest.raises(fit.FitError, match="no such file"):
        fit.load_em(tmp_path / "le_line.s2p", "le_line", topology)
    with pytest.raises(fit.FitError, match="unparsed line"):
        fit.read_touchstone(ROOT / "tests/cases/em/garbled.s2p")

    # three names on a two-port file
    touchstone = em_files(tmp_path, "le_line", LE_LINE)
    text = touchstone.read_text().replace("! ports: e_p e_n", "! ports: e_p e_n ring")
    touchstone.write_text(text)
    with pytest.raises(fit.FitError, match="2-port file names"):
        fit.load_em(touchstone, "le_line", topology)

    # the terminals of another two-port passive
    touchstone = em_files(tmp_path, "le_line", LE_LINE)
    sidecar = json.loads(touchstone.with_suffix(".json").read_text())
    touchstone.with_suffix(".json").write_text(json.dumps(dict(sidecar, cell="lambda4")))
    with pytest.raises(fit.FitError, match="differ from"):
        fit.load_em(touchstone, "lambda4", fit.TOPOLOGIES["lambda4"])

    # a record cut short
    touchstone = em_files(tmp_path, "le_line", LE_LINE)
    lines = touchstone.read_text().splitlines()
    touchstone.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:-1])]) + "\n")
    with pytest.raises(fit.FitError, match="whole 2-port records"):
        fit.load_em(touchstone, "le_line", topology)

    # a sidecar that does not parse
    touchstone = em_files(tmp_path, "le_line", LE_LINE)
    touchstone.with_suffix(".json").write_text("{\"cell\": ")
    assert fit.main(["fit.py", "le_line", "--touchstone", str(touchstone), "--out", str(tmp_path / "l.spice")]) == 1
    assert not (tmp_path / "l.spice").exists()


def test_topologies_keep_todays_ports():
    for name, topology in fit.TOPOLOGIES.items():
        today = re.search(r"(?m)^\.subckt \S+ (.*)$", (ROOT / f"passives/{name}.spice").read_text())[1].split()
        today = [fit.RING if port == "gnd" else port for port in today]
        assert topology.ports == [port for port in today if port != fit.RING], name
        values = fit.start_values(topology, fit.parameter_keys(topology, {}, True))
        nodes = {node for e in fit.netlist(topology, values, {}, True) if e.kind != "K" for node in (e.a, e.b)}
        assert not nodes & {"gnd", "0"}, name
        assert set(topology.ports) | {fit.RING} <= nodes, name
