# ----------------------------------------------------------------------------
# test_rawfile.py        Raw file reader and THD post script
# ----------------------------------------------------------------------------

import atexit
import importlib.util
import os
import shutil
import struct
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from eladda.rawfile import (MissingVectorError, RawFileError,
                            RawGarbledError, RawTruncatedError,
                            RawUnsupportedError, read_raw, read_raw_plots)
from eladda.spectrum import harmonic_levels, hd_dbc, thd_dbc


ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
POST   = ROOT / "benches" / "thd_post.py"
CASE   = {"binary": "tone_bin.raw", "ascii": "tone_asc.raw"}
THD    = 10 * np.log10(10 ** (-60 / 10) + 10 ** (-70 / 10))


_generated = []


def generated_folder():
    # the raw files are waveforms, so they are made here and never committed
    if not _generated:
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH, so make_raw.sp cannot run")
        folder = Path(tempfile.mkdtemp(prefix="eladda_raw_"))
        atexit.register(shutil.rmtree, folder, True)
        shutil.copy(CASES / "make_raw.sp", folder)
        result = subprocess.run(["ngspice", "-b", "make_raw.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0:
            pytest.fail("make_raw.sp failed:\n" + result.stdout + result.stderr)
        _generated.append(folder)
    return _generated[0]


def case(kind):
    path = generated_folder() / CASE[kind]
    if not path.is_file():
        pytest.fail(f"case file {path} is missing (make_raw.sp writes it)")
    return path


def case_bytes(kind):
    return case(kind).read_bytes()


def write(tmp_path, content, name="thd.raw"):
    path = tmp_path / name
    path.write_bytes(content)
    return path


def expected_out(time):
    # the tone that make_raw.sp puts at out
    angle = 2 * np.pi * 1000.0 * time
    return (0.6 + 0.3 * np.sin(angle)
            + 0.3e-3 * np.sin(2 * angle + np.radians(45))
            + 0.3 * 10 ** -3.5 * np.sin(3 * angle + np.radians(30)))


def data_offset(content):
    return content.index(b"Binary:\n") + len(b"Binary:\n")


# ----------------------------------------------------------------------------
# Good files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_case_vectors(kind):
    plot = read_raw(case(kind))

    assert plot.title.startswith("thd reader test tone")
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == ["real"]
    assert plot.names == ["time", "v(out)", "v(ref)"]
    assert plot.types == ["time", "voltage", "voltage"]
    assert plot.points > 400

    time = plot.scale
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(5e-3, rel=1e-12)
    assert np.all(np.diff(time) > 0)
    assert np.abs(plot.vector("v(out)") - expected_out(time)).max() < 1e-9
    assert np.abs(plot.vector("v(ref)") - 0.6).max() < 1e-12


def test_ascii_matches_binary():
    binary = read_raw(case("binary"))
    ascii = read_raw(case("ascii"))

    assert ascii.names == binary.names
    np.testing.assert_allclose(ascii.data, binary.data, rtol=1e-14, atol=0)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_case_thd(kind):
    plot = read_raw(case(kind))
    signal = plot.vector("v(out)") - plot.vector("v(ref)")
    phasors = harmonic_levels(plot.scale, signal, 1000.0)

    assert abs(thd_dbc(phasors) - THD) < 0.05
    assert abs(hd_dbc(phasors, 2) - (-60.0)) < 0.05
    assert abs(hd_dbc(phasors, 3) - (-70.0)) < 0.05
    assert 2 * abs(phasors[1]) == pytest.approx(0.6, rel=1e-6)


def test_vector_names():
    plot = read_raw(case("binary"))

    np.testing.assert_array_equal(plot.vector("V(OUT)"), plot.vector("v(out)"))
    np.testing.assert_array_equal(plot.vector("out"), plot.vector("v(out)"))
    with pytest.raises(MissingVectorError, match="v\\(outp\\)"):
        plot.vector("v(outp)")


def test_two_plots(tmp_path):
    content = case_bytes("binary")
    path = write(tmp_path, content + content)

    assert len(read_raw_plots(path)) == 2
    with pytest.raises(RawFileError, match="2 plots"):
        read_raw(path)


AC_HEADER = ("Title: ac\nDate: none\nPlotname: AC Analysis\n"
             "Flags: complex\nNo. Variables: 2\nNo. Points: 2\n"
             "Variables:\n\t0\tfrequency\tfrequency grid=3\n"
             "\t1\tv(out)\tvoltage\n")


def test_complex_binary(tmp_path):
    data = struct.pack("<8d", 10, 0, 1, -2, 100, 0, 0.5, 0.25)
    path = write(tmp_path, (AC_HEADER + "Binary:\n").encode() + data)

    plot = read_raw(path)
    assert plot.scale.real.tolist() == [10, 100]
    assert plot.vector("out").tolist() == [1 - 2j, 0.5 + 0.25j]


def test_complex_ascii(tmp_path):
    text = AC_HEADER + "Values:\n0\t1.0e1,0.0\n\t1.0,-2.0\n1\t1.0e2,0.0\n\t0.5,0.25\n"
    plot = read_raw(write(tmp_path, text.encode()))

    assert plot.vector("v(out)").tolist() == [1 - 2j, 0.5 + 0.25j]


def test_complex_truncated(tmp_path):
    data = struct.pack("<7d", 10, 0, 1, -2, 100, 0, 0.5)
    path = write(tmp_path, (AC_HEADER + "Binary:\n").encode() + data)

    with pytest.raises(RawTruncatedError, match="56 bytes"):
        read_raw(path)


def test_complex_ascii_garbled(tmp_path):
    text = AC_HEADER + "Values:\n0\t1.0e1,0.0\n\t1.0\n1\t1.0e2,0.0\n\t0.5,0.25\n"

    with pytest.raises(RawGarbledError, match="not a number"):
        read_raw(write(tmp_path, text.encode()))


def test_two_data_types(tmp_path):
    text = AC_HEADER.replace("Flags: complex", "Flags: real complex") + "Binary:\n"

    with pytest.raises(RawGarbledError, match="single data type"):
        read_raw(write(tmp_path, text.encode()))


# ----------------------------------------------------------------------------
# Truncated and garbled files
# ----------------------------------------------------------------------------

def cut_binary_point(content):
    return content[:-24]


def cut_binary_byte(content):
    return content[:-1]


def cut_binary_header(content):
    return content[:data_offset(content) - 20]


def cut_ascii_number(content):
    return content[:-10]


def cut_ascii_point(content):
    return content[:content.rindex(b"\n 400\t") + 1]


def cut_ascii_header(content):
    return content[:content.index(b"Variables:")]


TRUNCATED = [("binary", cut_binary_point), ("binary", cut_binary_byte),
             ("binary", cut_binary_header), ("ascii", cut_ascii_number),
             ("ascii", cut_ascii_point), ("ascii", cut_ascii_header),
             ("binary", lambda content: b"")]


@pytest.mark.parametrize("kind, cut", TRUNCATED)
def test_truncated(tmp_path, kind, cut):
    path = write(tmp_path, cut(case_bytes(kind)))

    with pytest.raises(RawTruncatedError):
        read_raw(path)


def garble_count(content):
    return content.replace(b"No. Points: ", b"No. Points: x", 1)


def garble_variable(content):
    return content.replace(b"\t1\tv(out)", b"\t7\tv(out)", 1)


def garble_flags(content):
    return content.replace(b"Flags: real", b"Flags: rea1", 1)


def garble_header_bytes(content):
    return content.replace(b"Plotname: ", b"Plot\x00name: ", 1)


def garble_trailer(content):
    return content + b"\x00\x01junk"


def garble_ascii_number(content):
    return content.replace(b"\n 300\t", b"\n 300\t#", 1)


def garble_ascii_index(content):
    return content.replace(b"\n 300\t", b"\n 3O0\t", 1)


def garble_ascii_extra(content):
    return content.replace(b"\n 300\t", b"\n 300\t1.0\n\t", 1)


GARBLED = [("binary", garble_count), ("binary", garble_variable),
           ("binary", garble_flags), ("binary", garble_header_bytes),
           ("binary", garble_trailer), ("ascii", garble_count),
           ("ascii", garble_ascii_number), ("ascii", garble_ascii_index),
           ("ascii", garble_ascii_extra)]


@pytest.mark.parametrize("kind, garble", GARBLED)
def test_garbled(tmp_path, kind, garble):
    content = case_bytes(kind)
    changed = garble(content)
    assert changed != content
    path = write(tmp_path, changed)

    with pytest.raises(RawGarbledError):
        read_raw(path)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def run_script(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST), *arguments],
                          cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


@pytest.fixture(scope="module")
def post_module():
    spec = importlib.util.spec_from_file_location("thd_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def post(post_module, monkeypatch, capsys, tmp_path):
    # Runs main() in this process, because each subprocess spends most of
    # a second importing scipy
    def run(*arguments, folder=tmp_path):
        if folder is None:
            monkeypatch.delenv("SIGNOFF_DIR", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code = post_module.main(list(arguments))
        output = capsys.readouterr()
        return code, output.out, output.err
    return run


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        values[name] = float(value)
    return values


def check_figures(values):
    assert abs(values["thd_dbc"] - THD) < 0.05
    assert abs(values["hd2_dbc"] - (-60.0)) < 0.05
    assert abs(values["hd3_dbc"] - (-70.0)) < 0.05
    assert values["vout_pp"] == pytest.approx(0.6, rel=1e-5)
    assert {f"hd{order}_dbc" for order in range(2, 11)} <= set(values)


def test_script_figures(tmp_path):
    shutil.copy(case("binary"), tmp_path / "thd.raw")
    result = run_script(tmp_path)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    check_figures(figures(result.stdout))


def test_script_rejects_truncated(tmp_path):
    write(tmp_path, case_bytes("binary")[:-100])
    result = run_script(tmp_path)

    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout
    assert result.stderr.startswith("thd_post: error: ")
    assert "holds" in result.stderr


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_post_figures(post, tmp_path, kind):
    shutil.copy(case(kind), tmp_path / "thd.raw")
    code, stdout, stderr = post()

    assert code == 0, stderr
    check_figures(figures(stdout))


def test_post_swapped_vectors(post, tmp_path):
    shutil.copy(case("binary"), tmp_path / "thd.raw")
    forward = figures(post()[1])
    backward = figures(post("--signal", "v(ref)", "--ref", "v(out)")[1])

    assert backward["thd_dbc"] == pytest.approx(forward["thd_dbc"], abs=1e-3)
    assert backward["vout_pp"] == pytest.approx(forward["vout_pp"])
    turn = backward["vout_phase_deg"] - forward["vout_phase_deg"]
    assert abs(turn) == pytest.approx(180.0, abs=1e-3)


def set_value(content, point, variable, value):
    start = data_offset(content) + 8 * (3 * point + variable)
    return content[:start] + struct.pack("<d", value) + content[start + 8:]


def unchanged(content):
    return content


BROKEN = {
    "truncated": (lambda content: content[:-100], []),
    "garbled":   (garble_count, []),
    "missing":   (None, []),
    "vector":    (unchanged, ["--signal", "v(outp)"]),
    "ref":       (unchanged, ["--ref", "v(refp)"]),
    "short":     (unchanged, ["--cycles", "6"]),
    "backward":  (lambda content: set_value(content, 300, 0, 1e-3), []),
    "nan":       (lambda content: set_value(content, 300, 1, float("nan")),
                  []),
    "dead":      (unchanged, ["--signal", "v(ref)", "--ref", ""]),
    "option":    (unchanged, ["--cycles", "four"]),
    "unknown":   (unchanged, ["--window", "hann"]),
}


@pytest.mark.parametrize("fault", sorted(BROKEN))
def test_post_fails(post, tmp_path, fault):
    change, arguments = BROKEN[fault]
    if change:
        write(tmp_path, change(case_bytes("binary")))
    code, stdout, stderr = post(*arguments)

    assert code != 0
    assert stdout == ""
    lines = stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("thd_post: error: ")


def test_post_needs_folder(post):
    code, stdout, stderr = post(folder=None)

    assert code != 0
    assert stdout == ""
    assert stderr.startswith("thd_post: error: SIGNOFF_DIR")
