# ----------------------------------------------------------------------------------------------
# test_stress.py        device stress record: netlist and waveform reading
# ----------------------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import stress  # noqa: E402

NET = open(os.path.join(HERE, "cases", "stress_net.spice")).read()


def devices():
    return stress.flatten(*stress.parse(NET))


def write_raw(path, names, rows, flags="real"):
    head = ("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: " + flags + "\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
            + "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n")
    with open(path, "wb") as f:
        f.write(head.encode() + np.asarray(rows, "<f8").tobytes())


def test_flatten_maps_ports_and_inner_nodes():
    got = {d[0]: d[1:] for d in devices()}
    assert got == {
        "xdut.xl1.xm1": ("hv", "vin", "out", "0", "0"),
        "xdut.xm2": ("hv", "out", "vin", "xdut.inner", "0"),
        "xdut.xm3": ("lv", "xdut.inner", "out", "0", "0"),
    }


def test_raw_and_worst_known_answer(tmp_path):
    raw = tmp_path / "a.raw"
    names = ["time", "v(vin)", "v(out)", "v(xdut.inner)"]
    write_raw(raw, names, [[0, 0.0, 0.0, 0.0], [1e-6, 3.3, 1.2, 0.2], [2e-6, 1.5, 1.3, 0.1]])
    wave = stress.read_raw(str(raw))
    assert list(wave) == ["time", "vin", "out", "xdut.inner"]
    result = stress.worst(stress.device_peaks(devices(), wave))
    # xm1: vgs = out = 1.3, vds = vin = 3.3; xm2: vgs = vin - inner = 3.1; xm3: vgs = out = 1.3
    assert result["hv"]["vds"] == (pytest.approx(3.3), "xdut.xl1.xm1")
    assert result["hv"]["vgs"] == (pytest.approx(3.1), "xdut.xm2")
    assert result["lv"]["vgs"][0] == pytest.approx(1.3)
    assert result["lv"]["vds"][0] == pytest.approx(0.2)


def test_worst_takes_the_larger_in_both_orders(tmp_path):
    raw = tmp_path / "a.raw"
    write_raw(raw, ["time", "v(vin)", "v(out)", "v(xdut.inner)"], [[0, 2.0, 1.0, 0.0]])
    wave = stress.read_raw(str(raw))
    both = devices()
    forward = stress.worst(stress.device_peaks(both, wave))
    assert forward == stress.worst(stress.device_peaks(list(reversed(both)), wave))
    assert stress.worst(stress.device_peaks(both, wave))["hv"]["vds"][1] == "xdut.xl1.xm1"


def test_peaks_gate_drain_and_over_rating(tmp_path):
    raw = tmp_path / "a.raw"
    names = ["time", "v(vin)", "v(out)", "v(xdut.inner)"]
    write_raw(raw, names, [[0, 0.0, 0.0, 0.0], [1e-6, 3.7, 1.2, 0.2], [2e-6, 1.5, 1.7, 0.1]])
    peaks = stress.device_peaks(devices(), stress.read_raw(str(raw)))
    # xm1 (d vin, g out, s 0); xm2 (d out, g vin, s inner); xm3 lv (d inner, g out, s 0)
    expect = {"xdut.xl1.xm1": ("hv", (1.7, 2.5, 3.7)), "xdut.xm2": ("hv", (3.5, 2.5, 1.6)),
              "xdut.xm3": ("lv", (1.7, 1.6, 0.2))}
    for path, (kind, volts) in expect.items():
        assert peaks[path][0] == kind and peaks[path][1:] == pytest.approx(volts)
    over = stress.over_rating(peaks)
    assert [row[:3] for row in over] == [("xdut.xl1.xm1", "hv", "vds"), ("xdut.xm3", "lv", "vgs")]
    assert stress.over_rating(dict(reversed(list(peaks.items())))) == over
    assert stress.worst(peaks)["hv"]["vgd"][0] == pytest.approx(2.5)


def test_merge_keeps_the_larger_in_both_orders():
    low = {"m1": ("hv", 1.0, 2.0, 3.0)}
    high = {"m1": ("hv", 2.0, 1.0, 3.5)}
    one = stress.merge(stress.merge({}, low, "reg"), high, "step")
    two = stress.merge(stress.merge({}, high, "step"), low, "reg")
    assert one == two == {"m1": ("hv", (2.0, "step"), (2.0, "reg"), (3.5, "step"))}


def test_missing_node_fails(tmp_path):
    raw = tmp_path / "a.raw"
    write_raw(raw, ["time", "v(vin)", "v(out)"], [[0, 2.0, 1.0]])
    with pytest.raises(KeyError):
        stress.worst(stress.device_peaks(devices(), stress.read_raw(str(raw))))


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "a.raw"
    write_raw(raw, ["time", "v(vin)"], [[0, 1.0], [1, 2.0]])
    data = raw.read_bytes()
    raw.write_bytes(data[:-8])
    with pytest.raises(ValueError):
        stress.read_raw(str(raw))
    write_raw(raw, ["time", "v(vin)"], [[0, 1.0]], flags="complex")
    with pytest.raises(ValueError):
        stress.read_raw(str(raw))
    raw.write_bytes(b"Title: t\n")
    with pytest.raises(ValueError):
        stress.read_raw(str(raw))


def test_deck_saves_all_and_writes_each_transient(tmp_path):
    text = "save v(vout)\ntran 1n 2u\nalterparam a = 1\ntran 1n 3u\n"
    deck, count = stress.stress_deck(text, str(tmp_path), "b")
    assert count == 2 and "save v(vout)" not in deck
    assert deck.count("write ") == 2 and "b_1.raw" in deck
    with pytest.raises(ValueError):
        stress.stress_deck("op\n", str(tmp_path), "b")


def test_deck_keeps_device_quantities(tmp_path):
    text = ("save v(vout) @n.xm1.n1[ids]\ntran 1n 2u\n"
            "save v(vout) @n.xm1.n1[ids] @n.xm2.n2[ids]\ntran 1n 3u\n")
    deck, _ = stress.stress_deck(text, str(tmp_path), "b")
    lines = deck.splitlines()
    assert lines[0] == "save all @n.xm1.n1[ids]"
    assert lines[3] == "save all @n.xm2.n2[ids]"


def test_bad_instance_fails():
    with pytest.raises(ValueError):
        stress.parse("xonly\n")
    with pytest.raises(ValueError):
        stress.flatten(*stress.parse(".subckt c a b\n.ends c\nx1 n1 c\n"))
