# ----------------------------------------------------------------------------------------------
# test_stress.py        device stress record: netlist and waveform reading
# ----------------------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import stress  # noqa: E402

CASES = os.path.join(HERE, "cases")
NET = open(os.path.join(CASES, "stress_net.spice")).read()
CELLS = open(os.path.join(CASES, "stress_cells.spice")).read()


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
    text = "save v(vout)\ntran 1n 2u\nalterparam a = 1\ntran 1n 310n 0 5n\n"
    deck, stops = stress.stress_deck(text, str(tmp_path), "b")
    assert stops == pytest.approx([2e-6, 310e-9]) and "save v(vout)" not in deck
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


# --- block benches -----------------------------------------------------------------------------

def case_body(name):
    return open(os.path.join(CASES, name)).read().split("\n", 1)[1]


BLOCK = {
    "x1.xin.xm1": ("hv", "vin", "mid", "0", "0"),
    "x1.xmp": ("hv", "mid", "vin", "vin", "vin"),
    "xmt": ("lv", "mid", "vin", "0", "0"),
}


def test_block_bench_parses_its_own_subckts_and_instances():
    got = {d[0]: d[1:] for d in stress.bench_devices(case_body("stress_block.sp"), CELLS)}
    assert got == BLOCK


def test_block_bench_reads_only_its_own_includes():
    body = case_body("stress_block_include.sp")
    assert stress.deck_includes(body, CASES) == [os.path.join(CASES, "stress_cells.spice")]
    got = {d[0]: d[1:] for d in stress.bench_devices(body, "", root=CASES)}
    assert got == {k: v for k, v in BLOCK.items() if k != "xmt"}
    assert stress.deck_includes(case_body("stress_block.sp"), CASES) == []


def test_block_bench_missing_include_or_cell_fails():
    with pytest.raises(OSError):
        stress.bench_devices(case_body("stress_block_missing.sp"), CELLS, root=CASES)
    with pytest.raises(ValueError):
        stress.bench_devices(case_body("stress_block.sp"), "")


def test_cells_keeps_only_devices_inside_them():
    body = case_body("stress_block.sp")
    assert [d[0] for d in stress.bench_devices(body, CELLS, cells={"leaf"})] == ["x1.xin.xm1"]
    inside = stress.bench_devices(body, CELLS, cells={"pair"})
    assert sorted(d[0] for d in inside) == ["x1.xin.xm1", "x1.xmp"]


def test_spice_numbers():
    assert stress.number("310n") == pytest.approx(310e-9)
    assert stress.number("2.3u") == pytest.approx(2.3e-6)
    assert stress.number("1meg") == pytest.approx(1e6)
    assert stress.number("1m") == pytest.approx(1e-3)
    assert stress.number("1e-6") == pytest.approx(1e-6)
    with pytest.raises(ValueError):
        stress.number("{tend}")


# --- whole command on a block bench, ngspice replaced by the case files ------------------------

def case_rows(last_time=None):
    rows = np.loadtxt(os.path.join(CASES, "stress_block_wave.txt"))
    return rows if last_time is None else rows[rows[:, 0] <= last_time]


def fake_ngspice(log_name, rows):
    """A stand-in for subprocess.run: writes the case log and, at each 'write' of the deck,
    the case waveforms."""
    def run(cmd, cwd, stdout, stderr):
        deck = open(cmd[-1]).read()
        for path in re.findall(r"(?m)^write (\S+)$", deck):
            write_raw(path, ["time", "v(vin)", "v(mid)"], rows)
        stdout.write(open(os.path.join(CASES, log_name)).read())
        stdout.flush()
        return type("Done", (), {"returncode": 0})()
    return run


@pytest.fixture
def block_run(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "stress_block.sp").write_text(open(os.path.join(CASES, "stress_block.sp")).read())
    (tmp_path / "run").mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setattr(stress, "ROOT", str(root))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "stress_cells.spice"))
    return tmp_path / "run"


def printed(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def test_block_bench_known_answer(block_run, monkeypatch, capsys):
    monkeypatch.setattr(stress.subprocess, "run", fake_ngspice("stress_clean.log", case_rows()))
    stress.main(["stress_block"])
    got = printed(capsys.readouterr().out)
    # xm1 (d vin, g mid, s 0): vgs 1.0, vgd |0.3 - 3.7| = 3.4, vds 3.7; xmp (d mid, g s vin):
    # vgd = vds = 3.4; xmt lv (d mid, g vin, s 0): vgs 3.7, vgd 3.4, vds 1.0
    assert got == pytest.approx({"hv_vgs_max_v": 1.0, "hv_vgd_max_v": 3.4, "hv_vds_max_v": 3.7,
                                 "hv_over_rating": 1, "lv_vgs_max_v": 3.7, "lv_vgd_max_v": 3.4,
                                 "lv_vds_max_v": 1.0, "lv_over_rating": 1})
    assert not list(block_run.glob("*.raw"))


def test_block_bench_cells_prints_hv_of_those_cells(block_run, monkeypatch, capsys):
    rows = case_rows()
    rows[1, 2] = 3.0  # mid: xm1's VGS 3.0 at 1 us, where xmt's own readings do not count
    monkeypatch.setattr(stress.subprocess, "run", fake_ngspice("stress_clean.log", rows))
    stress.main(["--cells", "leaf", "stress_block"])
    out = capsys.readouterr().out
    assert printed(out) == pytest.approx({"hv_vgs_max_v": 3.0, "hv_vgd_max_v": 3.4,
                                          "hv_vds_max_v": 3.7, "hv_over_rating": 1})
    assert "x1.xmp" not in out and "xmt" not in out


def test_stopped_run_in_the_log_prints_no_figure(block_run, monkeypatch, capsys):
    monkeypatch.setattr(stress.subprocess, "run", fake_ngspice("stress_stopped.log", case_rows()))
    with pytest.raises(RuntimeError, match="Timestep too small"):
        stress.main(["stress_block"])
    assert printed(capsys.readouterr().out) == {}
    assert not list(block_run.glob("*.raw"))


def test_run_that_ended_early_prints_no_figure(block_run, monkeypatch, capsys):
    # a clean log, but the waveforms end at 1 us of the 2 us transient
    monkeypatch.setattr(stress.subprocess, "run", fake_ngspice("stress_clean.log", case_rows(1e-6)))
    with pytest.raises(RuntimeError, match="stopped at 1 us of 2 us"):
        stress.main(["stress_block"])
    assert printed(capsys.readouterr().out) == {}


def test_missing_waveforms_print_no_figure(block_run, monkeypatch, capsys):
    def run(cmd, cwd, stdout, stderr):
        stdout.write(open(os.path.join(CASES, "stress_clean.log")).read())
        return type("Done", (), {"returncode": 0})()
    monkeypatch.setattr(stress.subprocess, "run", run)
    with pytest.raises(RuntimeError, match="wrote no waveforms"):
        stress.main(["stress_block"])
    assert printed(capsys.readouterr().out) == {}


def test_check_complete():
    wave = {"time": np.array([0.0, 1e-6, 2e-6])}
    stress.check_complete(wave, 2e-6, "t")
    with pytest.raises(RuntimeError):
        stress.check_complete(wave, 34e-6, "t")
