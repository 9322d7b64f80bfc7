import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sevmir_meas import rawfile
from sevmir_meas.rawfile import RawFileError

CASES = Path(__file__).resolve().parent / "cases"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_raw_cases", CASES / "make_raw_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cases_match_generator():
    for name, data in load_generator().cases().items():
        assert (CASES / name).read_bytes() == data, f"{name} is stale, rerun make_raw_cases.py"


# readable files

@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_real_plot(name):
    plot = rawfile.read_one(CASES / name)

    assert plot.title == "written by tests/cases/make_raw_cases.py"
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == "real"
    assert plot.names == ["time", "v(xdut.xcore.vr)", "i(vprobe1)"]
    assert plot.vector("time").tolist() == [0.0, 1e-6, 2e-6, 3e-6]
    assert plot.vector("v(xdut.xcore.vr)").tolist() == [0.0, 0.35, 0.41, 0.42]
    assert plot.vector("I(VPROBE1)").tolist() == [0.0, -12.5e-6, -38e-6, -40e-6]
    assert plot.vector("time").dtype == np.float64


def test_complex_plot():
    plot = rawfile.read_one(CASES / "ac_binary.raw")

    assert plot.flags == "complex"
    assert plot.vector("frequency").tolist() == [1e3, 1e4, 1e5]
    assert plot.vector("v(out)").tolist() == [1 - 0.5j, 0.5 - 0.5j, 0.1 - 0.3j]
    assert plot.vector("i(vprobe1)").tolist() == [-2e-6 + 1e-6j, -1e-6 + 0.25e-6j,
                                                  -0.5e-6 + 0.125e-6j]
    assert plot.vector("v(out)").dtype == np.complex128


def test_two_plots():
    plots = rawfile.read(CASES / "op_and_tran.raw")
    assert [plot.plotname for plot in plots] == ["Operating Point", "Transient Analysis"]
    assert plots[0].vector("v(vdd)").tolist() == [1.8]
    assert plots[1].vector("time").tolist() == [0.0, 1e-6, 2e-6, 3e-6]

    assert rawfile.read_one(CASES / "op_and_tran.raw", "tran").plotname == "Transient Analysis"
    assert rawfile.read_one(CASES / "op_and_tran.raw", "operating").names == ["v(vdd)", "i(vprobe1)"]
    with pytest.raises(RawFileError):
        rawfile.read_one(CASES / "op_and_tran.raw")
    with pytest.raises(RawFileError):
        rawfile.read_one(CASES / "op_and_tran.raw", "dc")


def test_vector_lookup():
    plot = rawfile.read_one(CASES / "tran_binary.raw")
    assert "V(XDUT.XCORE.VR)" in plot
    assert "v(xdut.vr)" not in plot
    with pytest.raises(KeyError, match=r"v\(xdut.vr\).*i\(vprobe1\)"):
        plot.vector("v(xdut.vr)")


# broken files

@pytest.mark.parametrize("name", [
    "tran_truncated.raw",
    "header_cut.raw",
    "garbled_count.raw",
    "garbled_table.raw",
    "zero_points.raw",
    "trailing_garbage.raw",
    "ascii_nan.raw",
    "ascii_truncated.raw",
])
def test_broken_file(name):
    with pytest.raises(RawFileError):
        rawfile.read(CASES / name)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        rawfile.read(tmp_path / "empty.raw")


# files written by ngspice

DIVIDER = """\
* resistive divider for the raw-file reader
V1 in 0 DC 1.8 AC 1
R1 in a 1k
R2 a b 2k
R3 b 0 3k
.control
set num_threads=1
{filetype}
op
dc V1 0 1.8 0.6
ac lin 3 1k 3k
write {raw} op1.all dc1.all ac1.all
.endc
.end
"""


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_ngspice_divider(tmp_path, filetype):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    raw = tmp_path / f"divider_{filetype}.raw"
    deck = tmp_path / "divider.sp"
    setting = "set filetype=ascii" if filetype == "ascii" else ""
    deck.write_text(DIVIDER.format(filetype=setting, raw=raw))

    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    text = raw.read_bytes()
    assert (b"Values:" if filetype == "ascii" else b"Binary:") in text
    op, dc, ac = rawfile.read(raw)

    assert op.plotname == "Operating Point"
    assert op.vector("v(a)")[0] == pytest.approx(1.5, abs=1e-9)
    assert op.vector("v(b)")[0] == pytest.approx(0.9, abs=1e-9)
    assert op.vector("i(v1)")[0] == pytest.approx(-0.3e-3, abs=1e-9)

    assert dc.plotname.startswith("DC transfer")
    assert np.allclose(dc.vector("v(b)"), [0.0, 0.3, 0.6, 0.9], rtol=0, atol=1e-9)

    assert ac.flags == "complex"
    assert np.allclose(ac.vector("v(b)"), 0.5, rtol=0, atol=1e-9)
