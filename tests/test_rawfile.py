
import numpy as np
import pytest

from bomvey_measure.rawfile import RawFileError, read_raw

from simulate import run_ngspice


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_raw")
    run_ngspice("rc_raw.cir", folder)
    return folder


def test_ascii_file_is_refused(raws):
    with pytest.raises(RawFileError, match="ASCII"):
        read_raw(raws / "tran_ascii.raw")


def test_transient_plot(raws):
    plot, = read_raw(raws / "tran_binary.raw")
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == "real" and not plot.is_complex
    assert plot.names == ["time", "v(a)", "v(b)", "i(vprobe)"]
    time = plot.vector("time")
    assert time[0] == 0 and time[-1] == pytest.approx(20e-6)
    assert np.all(np.diff(time) > 0)
    # i(vprobe) flows from b through the probe into 1 Meg.
    assert np.allclose(plot.vector("i(vprobe)"), plot.vector("v(b)") / 1e6,
                       rtol=1e-6, atol=1e-15)


def test_ac_plot_matches_rc_pole(raws):
    plot, = read_raw(raws / "ac_binary.raw")
    assert plot.plotname == "AC Analysis"
    assert plot.flags == "complex" and plot.is_complex
    freq = plot.scale.real
    assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e7)
    expected = 1 / (1 + 1e3 / 1e6 + 2j * np.pi * freq * 1e3 * 1e-9)
    assert np.allclose(plot.vector("V(B)"), expected, rtol=1e-9)
    assert np.allclose(plot.vector("v(a)"), 1)


def test_appended_plots(raws):
    tran, ac = read_raw(raws / "append_binary.raw")
    assert (tran.plotname, tran.flags) == ("Transient Analysis", "real")
    assert (ac.plotname, ac.flags) == ("AC Analysis", "complex")
    assert tran.names == ["time", "v(b)", "i(vprobe)"]
    assert ac.names == ["frequency", "v(b)", "i(vprobe)"]
    single, = read_raw(raws / "ac_binary.raw")
    assert np.allclose(ac.vector("v(b)"), single.vector("v(b)"), rtol=1e-13)


def test_absent_vector_raises(raws):
    plot, = read_raw(raws / "ac_binary.raw")
    with pytest.raises(RawFileError, match="v\\(q\\)"):
        plot.vector("v(q)")


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("name", ["tran_binary.raw", "ac_binary.raw",
                                  "append_binary.raw"])
@pytest.mark.parametrize("keep", [0.98, 0.6])
def test_truncated_file_raises(raws, tmp_path, name, keep):
    blob = (raws / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(blob[:int(len(blob) * keep)])
    with pytest.raises(RawFileError):
        read_raw(cut)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pints:"),
    (b"No. Variables:", b"Variables count:"),
    (b"No. Points: ", b"No. Points: x"),
    (b"No. Variables: 4", b"No. Variables: four"),
    (b"Variables:\n", b""),
    (b"Binary:\n", b""),
    (b"Flags: complex", b"Flags: "),
    (b"\t2\tv(b)\tvoltage\n", b""),
    (b"Plotname:", b"Plotname"),
])
def test_garbled_header_raises(raws, tmp_path, old, new):
    blob = (raws / "ac_binary.raw").read_bytes()
    header_end = blob.index(b"Binary:\n") + len(b"Binary:\n")
    header = blob[:header_end]
    assert old in header
    bad = tmp_path / "bad.raw"
    bad.write_bytes(header.replace(old, new, 1) + blob[header_end:])
    with pytest.raises(RawFileError):
        read_raw(bad)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_non_finite_value_raises(raws, tmp_path, value):
    blob = bytearray((raws / "tran_binary.raw").read_bytes())
    body = blob.index(b"Binary:\n") + len(b"Binary:\n")
    offset = body + 8 * (4 * 10 + 2)     # v(b) of point 10
    blob[offset:offset + 8] = np.float64(value).tobytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(bytes(blob))
    with pytest.raises(RawFileError, match="v\\(b\\)"):
        read_raw(bad)
