import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.rawfile import RawFileError, read_raw

CASES = Path(__file__).resolve().parent / "cases"
TAU = 1e-3  # R1 * C1 in the decks


def run_deck(deck: str, workdir: Path) -> Path:
    """Run a deck from tests/cases with ngspice in workdir; return the raw file it wrote."""
    workdir.mkdir()
    subprocess.run(
        ["ngspice", "-b", str(CASES / deck)],
        cwd=workdir, check=True, capture_output=True, timeout=120,
    )
    return workdir / "rc.raw"


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    base = tmp_path_factory.mktemp("raw")
    return {
        "binary": run_deck("rc_binary.cir", base / "binary"),
        "ascii": run_deck("rc_ascii.cir", base / "ascii"),
    }


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_real_ngspice_file(raw_files, fmt):
    plots = read_raw(raw_files[fmt])
    assert [p.plotname for p in plots] == [
        "Transient Analysis", "DC transfer characteristic", "AC Analysis"]
    assert plots[0].title.startswith("* rc step, divider dc sweep")

    tran, dc, ac = plots
    assert tran.flags == "real" and tran.names == ["time", "v(out)", "v(mid)"]
    assert tran.scale.dtype == np.float64
    assert np.all(np.diff(tran["time"]) > 0)
    v_tau = np.interp(TAU, tran["time"], tran["V(out)"])
    assert v_tau == pytest.approx(1 - np.exp(-1), rel=0.01)
    assert np.interp(3 * TAU, tran["time"], tran["v(out)"]) == pytest.approx(
        1 - np.exp(-3), rel=0.01)

    assert dc.flags == "real" and dc.names == ["v(v-sweep)", "v(mid)"]
    np.testing.assert_allclose(dc.scale, np.arange(9) * 0.25, rtol=0, atol=1e-12)
    np.testing.assert_allclose(dc["v(mid)"], 0.75 * dc.scale, rtol=1e-9, atol=1e-15)

    assert ac.flags == "complex" and ac.names == ["frequency", "v(out)"]
    assert ac.npoints == 41
    f = ac.scale.real
    np.testing.assert_allclose(ac.scale.imag, 0, atol=0)
    np.testing.assert_allclose(ac["v(out)"], 1 / (1 + 2j * np.pi * f * TAU), rtol=1e-9)


def test_binary_and_ascii_agree(raw_files):
    for b, a in zip(read_raw(raw_files["binary"]), read_raw(raw_files["ascii"])):
        assert b.names == a.names
        for name in b.names:
            np.testing.assert_allclose(b[name], a[name], rtol=1e-14, atol=1e-300)


def test_unknown_variable_raises(raw_files):
    with pytest.raises(KeyError, match="v\\(nope\\)"):
        read_raw(raw_files["binary"])[0]["v(nope)"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="no plots"):
        read_raw(path)


@pytest.mark.parametrize("cut", [1, 8, 100])
def test_truncated_binary_raises(raw_files, tmp_path, cut):
    data = raw_files["binary"].read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_binary_cut_inside_first_plot_raises(raw_files, tmp_path):
    data = raw_files["binary"].read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    path = tmp_path / "cut.raw"
    path.write_bytes(data[: start + 5000])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_ascii_last_values_cut_raises(raw_files, tmp_path):
    lines = raw_files["ascii"].read_text().rstrip("\n").split("\n")
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(RawFileError, match="missing values"):
        read_raw(path)


def test_ascii_values_cut_before_next_plot_raises(raw_files, tmp_path):
    text = raw_files["ascii"].read_text()
    head, sep, tail = text.partition("Title:")
    second = tail.index("Title:")
    body = tail[:second].rstrip("\n").split("\n")
    path = tmp_path / "cut.raw"
    path.write_text(head + sep + "\n".join(body[:-2]) + "\n" + tail[second:])
    with pytest.raises(RawFileError, match="missing values"):
        read_raw(path)


@pytest.mark.parametrize("old, new, match", [
    (b"No. Points:", b"No. Points", "without ':'"),
    (b"Flags: real", b"Flags: xyz", "unknown flags"),
    (b"No. Variables: 3", b"No. Variables: three", "count"),
    (b"\t1\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage", "bad variable line"),
    (b"Binary:", b"Bunary:", "expected 'Binary:'"),
])
def test_garbled_header_raises(raw_files, tmp_path, old, new, match):
    data = raw_files["binary"].read_bytes()
    assert old in data
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError, match=match):
        read_raw(path)


def test_zero_points_raises(tmp_path):
    path = tmp_path / "zero.raw"
    path.write_text(
        "Title: zero\nPlotname: Operating Point\nFlags: real\n"
        "No. Variables: 1\nNo. Points: 0\nVariables:\n\t0\tv(a)\tvoltage\nValues:\n"
    )
    with pytest.raises(RawFileError, match="zero points"):
        read_raw(path)
