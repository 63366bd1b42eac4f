# ----------------------------------------------------------------------------------------------
# test_plots.py         waveform reading and code map of the plots
# ----------------------------------------------------------------------------------------------
import os
import shutil
import sys
import warnings

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "records"))
import plots  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


# ==============================================================================================
# wrdata files
# ==============================================================================================

def test_columns_known_answer():
    wave = plots.read_wrdata(case("plots_wave.txt"), ["v(vout)", "v(vin)"])
    assert list(wave) == ["time", "v(vout)", "v(vin)"]
    assert np.allclose(wave["time"], [0, 1e-6, 2e-6, 4e-6])
    assert np.allclose(wave["v(vout)"], [1.2, 1.2, 1.4, 1.1])
    assert np.allclose(wave["v(vin)"], [1.5, 1.5, 3.6, 3.6])


def test_columns_taken_by_name_not_place():
    wave = plots.read_wrdata(case("plots_wave_swapped.txt"), ["v(vout)", "v(vin)"])
    assert np.allclose(wave["v(vout)"], [1.2, 1.2, 1.4, 1.1])
    assert np.allclose(wave["v(vin)"], [1.5, 1.5, 3.6, 3.6])


@pytest.mark.parametrize("name, message", [
    ("plots_garbled.txt", "not a number"),
    ("plots_short_row.txt", "2 values for 3 columns"),
    ("plots_no_vin.txt", r"no column v\(vin\)"),
    ("plots_time_back.txt", "time does not rise"),
    ("plots_empty.txt", "fewer than two rows"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        plots.read_wrdata(case(name), ["v(vout)", "v(vin)"])


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        plots.read_wrdata(case("plots_absent.txt"), ["v(vout)"])


# ==============================================================================================
# Averages and the code map
# ==============================================================================================

def test_window_mean_is_the_time_average():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 6.0])
    assert plots.window_mean(time, values, 0.0, 1.0) == pytest.approx(1.0)
    assert plots.window_mean(time, values, 0.5, 3.0) == pytest.approx((0.75 + 4) / 2.5)
    assert plots.window_mean(time, values, 3.0, 4.0) == pytest.approx(4.0)
    with pytest.raises(ValueError, match="outside the run"):
        plots.window_mean(time, values, 3.5, 4.5)


def test_code_of_slot_is_twos_complement():
    assert [plots.code_of_slot(j) for j in (0, 1, 15, 16, 17, 31)] == [0, 1, 15, -16, -15, -1]


def test_code_map_known_answer():
    # VREF 0.98 V; each slot's VOUT is the formula times (1 + 0.0005 k) after 1.5 us at 1.5 V
    wave = plots.read_wrdata(case("plots_codes.txt"), ["v(vout)", "v(vref)"])
    k, vout, formula, error = plots.code_map(wave)
    assert list(k) == list(range(-16, 16))
    assert np.allclose(formula, 0.98 * 461 / (384 - k), rtol=1e-12)
    assert np.allclose(error, 0.05 * k, atol=1e-6)
    assert vout[16] == pytest.approx(0.98 * 461 / 384, rel=1e-9)


def test_code_map_short_run_fails():
    wave = plots.read_wrdata(case("plots_codes.txt"), ["v(vout)", "v(vref)"])
    cut = wave["time"] < 73e-6
    with pytest.raises(ValueError, match="outside the run"):
        plots.code_map({name: values[cut] for name, values in wave.items()})


# ==============================================================================================
# Run folders
# ==============================================================================================

def test_run_point_and_source(tmp_path):
    shutil.copy(case("plots_run.sp"), tmp_path / "run.sp")
    assert plots.run_point(str(tmp_path)) == ("ss", 1.5, -40.0)
    assert plots.read_source(case("plots_source.txt")) == ("9a4fb76c1d2e", ["records/plot_step.sp"])


def test_run_point_and_source_garbled(tmp_path):
    (tmp_path / "run.sp").write_text("* plot_step: a deck title\n")
    with pytest.raises(ValueError, match="title line"):
        plots.run_point(str(tmp_path))
    (tmp_path / "source.txt").write_text("not a commit\n")
    with pytest.raises(ValueError, match="no commit"):
        plots.read_source(str(tmp_path / "source.txt"))


# ==============================================================================================
# Drawing
# ==============================================================================================

def fake_runs(root):
    """A run folder for every plot and corner: the code map case, and a short wave elsewhere."""
    time = np.linspace(0, 130e-6, 2601)
    vout = 1.2 + 0.05 * np.exp(-((time - 33e-6) / 1e-6) ** 2)
    for _, bench, corners, files, names, _ in plots.PLOTS:
        for corner in corners:
            folder = root / f"{bench}.{corner}" / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.sp").write_text(f"* run at {corner}, 3.3 V, 27 C\n")
            for name in files:
                path = folder / (f"{bench}_{name}.txt" if name else f"{bench}.txt")
                if bench == "plot_codes":
                    shutil.copy(case("plots_codes.txt"), path)
                    continue
                columns = [time, vout] + [np.full_like(time, 3.3 if n == "v(vin)" else 1e-2)
                                          for n in names[1:]]
                with open(path, "w") as f:
                    f.write(" ".join(["time"] + list(names)) + "\n")
                    np.savetxt(f, np.column_stack(columns), fmt="%.6e")
    shutil.copy(case("plots_source.txt"), root / "source.txt")


def test_draw_writes_pngs_and_list(tmp_path):
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        reason = "matplotlib is not installed, so the drawing test is skipped"
        warnings.warn(reason)
        pytest.skip(reason)
    runs, out = tmp_path / "runs", tmp_path / "doc"
    out.mkdir()
    fake_runs(runs)
    plots.main(["plots.py", str(runs), str(out)])
    for png, *_ in plots.PLOTS:
        data = (out / png).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        size = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
        assert size == (640, 400)
    listing = (out / "plots.txt").read_text().splitlines()
    assert listing[0].startswith("Generated by records/plots.py")
    assert "+ with local changes to records/plot_step.sp" in listing
    rows = [line.split() for line in listing if line.startswith("doc/plot_")]
    assert len(rows) == 10
    assert ["doc/plot_codes.png", "plot_codes", "tt"] in [row[:3] for row in rows]
    assert all(row[-1] == "9a4fb76c1d2e+" for row in rows)
