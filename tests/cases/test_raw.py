#------------------------------------------------------------------------------
# test_raw.py  raw reader on ngspice output and damaged files
#------------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from ustpa import raw

DECK = """raw reader check
vlo x 0 dc 0 sin(0 0.3 2.40g)
vhi y x dc 0 sin(0 0.3 2.48g)
bout rf_out 0 v = 10*v(y) - 2*v(y)*v(y)*v(y)
rload rf_out 0 50
vac a 0 dc 0 ac 1
rac a b 1k
cac b 0 1p
.options reltol=1e-7
.control
set num_threads=1
tran 2p 25n 0 4p
write tran_binary.raw v(rf_out) v(y)
set filetype=ascii
write tran_ascii.raw v(rf_out) v(y)
ac dec 10 1e6 1e10
write ac_ascii.raw v(b)
set filetype=binary
write ac_binary.raw v(b)
.endc
.end
"""


def run_ngspice(folder, deck):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    run_ngspice(folder, DECK)
    return folder


# ------------------------------------------------------------------------------
# Files written by ngspice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_ngspice_transient(ngspice_files, name):
    [plot] = raw.read(ngspice_files / name)
    assert plot.names == ["time", "v(rf_out)", "v(y)"]
    assert not plot.is_complex
    time = plot.scale
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(25e-9)
    assert np.all(np.diff(time) > 0)

    # Every stored sample is checked against the sources at its own time. The
    # output is only as exact as the Newton tolerance, hence reltol=1e-7.
    drive = 0.3 * np.sin(2 * np.pi * 2.40e9 * time) + 0.3 * np.sin(2 * np.pi * 2.48e9 * time)
    assert np.allclose(plot.vector("y"), drive, rtol=0, atol=1e-12)
    assert np.allclose(plot.vector("rf_out"), 10 * drive - 2 * drive ** 3, rtol=0, atol=1e-5)
    assert np.array_equal(plot.vector("V(RF_OUT)"), plot.vector("rf_out"))


def test_ngspice_binary_and_ascii_agree(ngspice_files):
    [binary] = raw.read(ngspice_files / "tran_binary.raw")
    [ascii] = raw.read(ngspice_files / "tran_ascii.raw")
    assert binary.data.shape == ascii.data.shape
    assert np.allclose(binary.data, ascii.data, rtol=1e-14, atol=1e-24)


@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw"])
def test_ngspice_complex(ngspice_files, name):
    [plot] = raw.read(ngspice_files / name)
    assert plot.is_complex
    assert plot.points == 41
    frequency = plot.scale.real
    assert frequency[0] == pytest.approx(1e6)
    assert frequency[-1] == pytest.approx(1e10)
    expected = 1.0 / (1.0 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert np.allclose(plot.vector("b"), expected, rtol=1e-9)


def test_writer_matches_ngspice_layout(ngspice_files, tmp_path):
    source = ngspice_files / "tran_binary.raw"
    [plot] = raw.read(source)
    copy = tmp_path / "copy.raw"
    raw.write(copy, plot.names, plot.data)
    original = source.read_bytes()
    written = copy.read_bytes()
    assert written[written.index(b"Binary:\n"):] == original[original.index(b"Binary:\n"):]
    [again] = raw.read(copy)
    assert np.array_equal(again.data, plot.data)


@pytest.mark.parametrize("binary", [True, False])
def test_writer_round_trip_complex(tmp_path, binary):
    data = np.array([[1e9, 0.5 - 0.25j], [2e9, -1e-3 + 2j]])
    path = tmp_path / "complex.raw"
    raw.write(path, ["frequency", "v(out)"], data, plotname="AC Analysis", binary=binary)
    [plot] = raw.read(path)
    assert plot.is_complex
    assert np.allclose(plot.data, data, rtol=1e-14)


def test_two_plots_in_one_file(tmp_path):
    first = np.array([[0.0, 1.0], [1e-9, 2.0]])
    second = np.array([[1e6, 1 + 1j], [1e7, 2 - 1j], [1e8, 3j]])
    path = tmp_path / "two.raw"
    one = tmp_path / "one.raw"
    other = tmp_path / "other.raw"
    raw.write(one, ["time", "v(a)"], first, binary=False)
    raw.write(other, ["frequency", "v(a)"], second, plotname="AC Analysis")
    path.write_bytes(one.read_bytes() + other.read_bytes())
    plots = raw.read(path)
    assert [plot.points for plot in plots] == [2, 3]
    assert np.array_equal(plots[1].data, second)


# ------------------------------------------------------------------------------
# Damaged files
# ------------------------------------------------------------------------------

def three_point_file(path, binary):
    data = np.array([[0.0, 0.1], [1e-9, 0.2], [2e-9, 0.3]])
    raw.write(path, ["time", "v(rf_out)"], data, binary=binary)
    return path.read_bytes()


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("cut", [2, 12, 30])
def test_truncated_raises(tmp_path, binary, cut):
    path = tmp_path / "cut.raw"
    content = three_point_file(path, binary)
    path.write_bytes(content[:-cut])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


@pytest.mark.parametrize("binary", [True, False])
def test_header_promises_more_points(tmp_path, binary):
    path = tmp_path / "short.raw"
    content = three_point_file(path, binary)
    path.write_bytes(content.replace(b"No. Points: 3", b"No. Points: 4"))
    with pytest.raises(raw.RawError, match="3 of the 4 points"):
        raw.read(path)


def test_garbled_header_raises(tmp_path):
    path = tmp_path / "garbled.raw"
    content = three_point_file(path, True)
    path.write_bytes(content.replace(b"No. Points: 3", b"No. P\x07ints 3"))
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(path)


def test_garbled_ascii_value_raises(tmp_path):
    path = tmp_path / "garbled.raw"
    content = three_point_file(path, False)
    path.write_bytes(content.replace(b"2.000000000000000e-01", b"2.0000000x0000000e-01"))
    with pytest.raises(raw.RawError, match="garbled"):
        raw.read(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(raw.RawError):
        raw.read(path)
