import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "em"))
import run_em  # noqa: E402
import stack as kit_stack  # noqa: E402
import wheeler  # noqa: E402

db = pytest.importorskip("klayout.db")


def write_gds(path, shapes, texts=(), pins=()):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um; texts: (layer, text, x, y); pins: (layer, x1, y1, x2, y2)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    for layer, text, x, y in texts:
        top.shapes(layout.layer(layer, 25)).insert(db.DText(text, x, y))
    for layer, x1, y1, x2, y2 in pins:
        top.shapes(layout.layer(layer, 2)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def ring_with_lead(tmp_path, label="a", pin=True):
    shapes = [(8, 0, 0, 0, 100, 10), (8, 0, 0, 90, 100, 100), (8, 0, 0, 0, 10, 100), (8, 0, 90, 0, 100, 100),
              (134, 0, 45, 0, 55, 60)]
    # a 3 x 3 array of TopVia2 cuts, 0.9 um at 1.96 um pitch
    for i in range(3):
        for j in range(3):
            x, y = 45 + 2 * i, 50 + 2 * j
            shapes.append((133, 0, x, y, x + 0.9, y + 0.9))
    pins = [(134, 45, 0, 55, 10)] if pin else []
    texts = [(134, label, 50, 5)] if label else []
    return write_gds(tmp_path / "probe.gds", shapes, texts, pins)


# STACK

def test_stack_orders_the_metals():
    stack = kit_stack.load()
    layers = stack["layers"]
    assert layers["Metal1"]["z_um"] < layers["TopMetal1"]["z_um"] < layers["TopMetal2"]["z_um"]
    assert layers["TopVia2"]["z_um"] == pytest.approx(layers["TopMetal1"]["z_um"] + layers["TopMetal1"]["thickness_um"])
    assert layers["TopVia2"]["z_um"] + layers["TopVia2"]["thickness_um"] == pytest.approx(layers["TopMetal2"]["z_um"])
    # 11 mohm/sq over 3 um
    assert layers["TopMetal2"]["sigma_s_per_m"] == pytest.approx(1 / (0.011 * 3e-6), rel=1e-4)


def test_stack_refuses_a_file_without_thickness(tmp_path):
    path = tmp_path / "bad.itf"
    path.write_text("DIELECTRIC ox {ER=4.1}\nCONDUCTOR Metal1 {THICKNESS=0.4 RPSQ=0.1}\n")
    with pytest.raises(kit_stack.StackError):
        kit_stack.load(path)


def test_stack_missing_file_fails(tmp_path):
    with pytest.raises(kit_stack.StackError):
        kit_stack.load(tmp_path / "none.itf")


# LAYOUT

def test_layout_reads_ports_and_merges_vias(tmp_path):
    shapes, ports = run_em.read_layout(ring_with_lead(tmp_path))
    assert ports == [{"name": "a", "layer": "TopMetal2", "box": [45.0, 0.0, 55.0, 10.0]}]
    assert len(shapes["TopVia2"]) == 1
    xs, ys = zip(*shapes["TopVia2"][0])
    assert (min(xs), max(xs), min(ys), max(ys)) == pytest.approx((45, 49.9, 50, 54.9))
    # the closed ring comes back as hole-free pieces covering its area
    area = 0
    for polygon in shapes["Metal1"]:
        x, y = np.array(polygon).T
        area += 0.5 * abs(np.dot(x, np.roll(y, 1)) - np.dot(y, np.roll(x, 1)))
    assert area == pytest.approx(100 * 100 - 80 * 80)


def test_a_pin_without_its_label_fails(tmp_path):
    with pytest.raises(run_em.EMError):
        run_em.read_layout(ring_with_lead(tmp_path, label=None))


def test_a_layout_without_ports_fails(tmp_path):
    with pytest.raises(run_em.EMError):
        run_em.read_layout(ring_with_lead(tmp_path, pin=False))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(run_em.EMError):
        run_em.read_layout(tmp_path / "none.gds")


def test_port_order_must_name_every_port():
    ports = [{"name": "p"}, {"name": "n"}, {"name": "ct"}]
    assert [p["name"] for p in run_em.ordered_ports(ports, ["n", "p", "ct"])] == ["n", "p", "ct"]
    with pytest.raises(run_em.EMError):
        run_em.ordered_ports(ports, ["p", "n"])


# TOUCHSTONE

@pytest.mark.parametrize("ports", [1, 2, 3, 5, 6])
def test_touchstone_reads_back_in_skrf(tmp_path, ports):
    skrf = pytest.importorskip("skrf")
    rng = np.random.default_rng(ports)
    s = rng.normal(size=(3, ports, ports)) + 1j * rng.normal(size=(3, ports, ports))
    # unequal transfer terms, so that a swapped S12 and S21 shows
    path = tmp_path / f"x.s{ports}p"
    run_em.write_touchstone(path, [1e9, 2e9, 3e9], s, [f"t{i}" for i in range(ports)])
    assert np.allclose(skrf.Network(str(path)).s, s, atol=1e-8)
    assert f"! ports: {' '.join(f't{i}' for i in range(ports))}" in path.read_text()


# WHEELER CHECK

def test_modified_wheeler_known_value():
    # 200 um square, 10 um wide: d_avg 190 um, fill 20/380
    expected = 2.34 * 4e-7 * math.pi * 190e-6 / (1 + 2.75 * 20 / 380)
    assert wheeler.modified_wheeler(1, 200, 180) == pytest.approx(expected)
    assert wheeler.modified_wheeler(2, 200, 180) == pytest.approx(4 * expected)


def test_one_port_inductance_of_a_known_inductor(tmp_path):
    frequency = np.array([2e9, 5e9, 10e9])
    z = 0.5 + 1j * 2 * np.pi * frequency * 450e-12
    gamma = (z - 50) / (z + 50)
    run_em.write_touchstone(tmp_path / "l.s1p", frequency, gamma.reshape(-1, 1, 1), ["a"])
    assert wheeler.one_port_inductance(tmp_path / "l.s1p", 5) == pytest.approx(450e-12, rel=1e-6)


def test_one_port_inductance_refuses_bad_input(tmp_path):
    with pytest.raises(wheeler.CheckError):
        wheeler.one_port_inductance(tmp_path / "none.s1p", 5)
    (tmp_path / "bad.s1p").write_text("# Hz S RI R 50\n1e9 0.1\n")
    with pytest.raises(wheeler.CheckError):
        wheeler.one_port_inductance(tmp_path / "bad.s1p", 5)
    run_em.write_touchstone(tmp_path / "far.s1p", [20e9], np.zeros((1, 1, 1), complex), ["a"])
    with pytest.raises(wheeler.CheckError):
        wheeler.one_port_inductance(tmp_path / "far.s1p", 5)


# MESH AGREEMENT

import flow  # noqa: E402


def s_of(z, z0=50.0):
    identity = np.eye(z.shape[-1])
    return (z - z0 * identity) @ np.linalg.inv(z + z0 * identity)


def test_winding_figures_of_two_coupled_lines():
    frequency = np.array([20e9, 28e9])
    omega = 2 * np.pi * 28e9
    l1, l2, k, r1, r2 = 100e-12, 80e-12, 0.2, 0.5, 0.3
    z = np.array([[r1 + 1j * omega * l1, 1j * omega * k * np.sqrt(l1 * l2)],
                  [1j * omega * k * np.sqrt(l1 * l2), r2 + 1j * omega * l2]])
    s = np.stack([s_of(z), s_of(z)])
    figures = flow.winding_figures(frequency, s, ["e_p", "e_n"], {"side_p": ("e_p", "ring"), "side_n": ("e_n", "ring")})
    assert figures["L_side_p"] == pytest.approx(l1, rel=1e-9)
    assert figures["L_side_n"] == pytest.approx(l2, rel=1e-9)
    assert figures["Q_side_p"] == pytest.approx(omega * l1 / r1, rel=1e-9)
    assert figures["k_side_p_side_n"] == pytest.approx(k, rel=1e-9)
    # the terminals listed the other way round swap the windings
    swapped = flow.winding_figures(frequency, s, ["e_n", "e_p"], {"side_p": ("e_p", "ring"), "side_n": ("e_n", "ring")})
    assert swapped["L_side_p"] == pytest.approx(l2, rel=1e-9)


def test_winding_figures_of_a_floating_winding():
    omega = 2 * np.pi * 28e9
    series = 1 / (1.2 + 1j * omega * 500e-12)
    leak = 1e-6
    y = np.array([[series + leak, -series], [-series, series + leak]])
    s = s_of(np.linalg.inv(y))[None]
    figures = flow.winding_figures(np.array([28e9]), s, ["ant", "rxo"], {"series": ("ant", "rxo")})
    assert figures["L_series"] == pytest.approx(500e-12, rel=1e-4)
    # the sign of the winding does not change L
    reverse = flow.winding_figures(np.array([28e9]), s, ["ant", "rxo"], {"series": ("rxo", "ant")})
    assert reverse["L_series"] == pytest.approx(500e-12, rel=1e-4)


def test_winding_figures_need_the_report_frequency():
    with pytest.raises(flow.FlowError):
        flow.winding_figures(np.array([20e9]), np.zeros((1, 1, 1)), ["a"], {"w": ("a", "ring")})
    with pytest.raises(flow.FlowError):
        flow.winding_figures(np.array([28e9]), np.zeros((1, 1, 1)), ["a"], {"w": ("b", "ring")})


def test_mesh_agreement_limits_both_ways():
    coarse = {"L_a": 100e-12, "k_a_b": 0.50, "Q_a": 15.0}
    assert flow.agreement(coarse, {"L_a": 101.9e-12, "k_a_b": 0.515, "Q_a": 16.4})[1]
    assert not flow.agreement(coarse, {"L_a": 102.1e-12, "k_a_b": 0.50, "Q_a": 15.0})[1]
    assert not flow.agreement({"L_a": 102.1e-12, "k_a_b": 0.50, "Q_a": 15.0}, coarse)[1]
    assert not flow.agreement(coarse, {"L_a": 100e-12, "k_a_b": 0.525, "Q_a": 15.0})[1]
    assert not flow.agreement(coarse, {"L_a": 100e-12, "k_a_b": 0.50, "Q_a": 16.6})[1]


def test_read_network_refuses_a_file_without_port_names(tmp_path):
    path = tmp_path / "x.s1p"
    path.write_text("# Hz S RI R 50\n28e9 0.1 0.2\n")
    with pytest.raises(flow.FlowError):
        flow.read_network(path)
    with pytest.raises(flow.FlowError):
        flow.read_network(tmp_path / "none.s1p")


PROBE_DIGEST = "0" * 64


def write_result(folder, name, tag, inductance, mesh, peak_gb, digest=PROBE_DIGEST):
    omega = 2 * np.pi * 28e9
    z = np.array([[0.5 + 1j * omega * inductance]])
    run_em.write_touchstone(folder / f"{name}{tag}.s1p", [28e9], s_of(z)[None], ["a"])
    (folder / f"{name}{tag}.json").write_text(
        f'{{"mesh_um": {mesh}, "tetrahedra": 1000, "seconds": 1, "peak_gb": {peak_gb}, "digest": "{digest}"}}')


@pytest.fixture(autouse=True)
def probe_drawing(monkeypatch):
    monkeypatch.setattr(flow, "drawn_digest", lambda name, ports: PROBE_DIGEST)


def test_disagreeing_meshes_stop_when_the_finer_mesh_would_not_fit(tmp_path, monkeypatch):
    monkeypatch.setitem(flow.PASSIVES, "probe", (["a"], {"w": ("a", "ring")}))
    write_result(tmp_path, "probe", "_at28", 100e-12, flow.MODEL_UM, 20.0)
    write_result(tmp_path, "probe", "_check", 110e-12, flow.CHECK_UM, 12.0)
    result = flow.passive("no-python", "probe", tmp_path, rerun=False, report_only=True)
    assert not result["holds"]
    assert "would take about 29 GB" in result["note"]


def test_agreeing_meshes_need_no_finer_run(tmp_path, monkeypatch):
    monkeypatch.setitem(flow.PASSIVES, "probe", (["a"], {"w": ("a", "ring")}))
    write_result(tmp_path, "probe", "_at28", 100e-12, flow.MODEL_UM, 20.0)
    write_result(tmp_path, "probe", "_check", 101e-12, flow.CHECK_UM, 12.0)
    result = flow.passive("no-python", "probe", tmp_path, rerun=False, report_only=True)
    assert result["holds"] and result["meshes"] == [flow.CHECK_UM, flow.MODEL_UM]


def test_a_result_of_an_earlier_drawing_is_run_again(tmp_path, monkeypatch):
    monkeypatch.setitem(flow.PASSIVES, "probe", (["a"], {"w": ("a", "ring")}))
    write_result(tmp_path, "probe", "_at28", 100e-12, flow.MODEL_UM, 20.0, digest="1" * 64)
    write_result(tmp_path, "probe", "_check", 101e-12, flow.CHECK_UM, 12.0)
    with pytest.raises(flow.FlowError, match="probe"):
        flow.passive("no-python", "probe", tmp_path, rerun=False, report_only=True)


def test_a_result_at_another_mesh_is_not_reused(tmp_path, monkeypatch):
    monkeypatch.setitem(flow.PASSIVES, "probe", (["a"], {"w": ("a", "ring")}))
    write_result(tmp_path, "probe", "_at28", 100e-12, 4.0, 20.0)
    with pytest.raises(flow.FlowError):
        flow.passive("no-python", "probe", tmp_path, rerun=False, report_only=True)
