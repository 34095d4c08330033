# ============================================================================
# test_rawfile.py    ngspice raw file reader
# ============================================================================

import re

import numpy as np
import pytest

from conftest import CASES
from hokdec import rawfile
from hokdec.rawfile import RawFileError

# V(port) of 100 ohm || 1 pF behind 50 ohm at 1 GHz, (1 + S11) / 2
PORT_1GHZ = 0.6386522444336534 - 0.1337590132874266j


# ---------------------------------------------------------------- good files

def test_ascii_plots_and_values(rc_match):
    raw = rawfile.read(rc_match / "rc_match.raw")
    assert [plot.name for plot in raw.plots] == ["Operating Point", "AC Analysis"]

    ac = raw.plot_with("frequency", "pad")
    assert ac.complex
    assert ac.points == 41
    frequency = ac["frequency"].real
    assert frequency[0] == pytest.approx(1e8, rel=1e-12)
    assert frequency[-1] == pytest.approx(1e10, rel=1e-12)
    assert frequency[20] == pytest.approx(1e9, rel=1e-12)
    assert ac["v(port)"][20] == pytest.approx(PORT_1GHZ, rel=1e-12)
    assert np.allclose(ac["v(gen)"], 1.0)


def test_names_ignore_case_and_take_let_vectors_bare(rc_match):
    ac = rawfile.read(rc_match / "rc_match.raw").plot_with("frequency")
    assert np.array_equal(ac["V(PORT)"], ac["v(port)"])
    assert np.array_equal(ac["PAD"], ac["v(pad)"])
    assert np.array_equal(ac["pad"], ac["port"])
    assert "Outn" in ac
    assert "outq" not in ac


def test_operating_point_is_real(rc_match):
    op = rawfile.read(rc_match / "rc_match.raw").plots[0]
    assert not op.complex
    assert op.names == ["v(gen)", "v(port)", "v(outp)", "i(vgen)"]
    assert op["v(port)"].dtype == float
    assert op["v(port)"][0] == pytest.approx(2 / 3, rel=1e-12)
    assert op["v(outp)"][0] == pytest.approx(8 / 3, rel=1e-12)
    assert op["i(vgen)"][0] == pytest.approx(-1 / 150, rel=1e-12)


def test_vectors_of_a_one_plot_file(loop_tian, rc_match):
    table = rawfile.vectors(loop_tian)
    assert table["loop_v1"] is table["v(loop_v1)"]
    assert table["loop_i2"] is table["i(loop_i2)"]
    assert table["frequency"][0] == pytest.approx(1e5)
    with pytest.raises(RawFileError, match="holds 2 plots"):
        rawfile.vectors(rc_match / "rc_match.raw")


def test_binary_matches_ascii(rc_match):
    ascii_file = rawfile.read(rc_match / "rc_match.raw")
    binary_file = rawfile.read(rc_match / "rc_match_binary.raw")
    assert len(binary_file.plots) == len(ascii_file.plots)
    for ascii_plot, binary_plot in zip(ascii_file.plots, binary_file.plots):
        assert binary_plot.names == ascii_plot.names
        assert binary_plot.complex == ascii_plot.complex
        for name in ascii_plot.names:
            assert np.allclose(binary_plot[name], ascii_plot[name], rtol=1e-14, atol=1e-300)


def test_missing_vector_names_file_and_vector(rc_match):
    path = rc_match / "rc_match.raw"
    raw = rawfile.read(path)
    with pytest.raises(RawFileError, match=r"rc_match\.raw.*outq"):
        raw.plot_with("frequency", "outq")
    with pytest.raises(RawFileError, match="outq"):
        raw.plots[1]["outq"]


# ---------------------------------------------------------------- broken files
# Each case edits the ASCII output of rc_match.sp and names a phrase that
# the error must hold.

def _replace_once(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    return edit


def _drop_line(pattern):
    def edit(text):
        lines = text.split("\n")
        index = next(i for i, line in enumerate(lines) if re.match(pattern, line))
        return "\n".join(lines[:index] + lines[index + 1:])
    return edit


def _swap_lines(first, second):
    def edit(text):
        lines = text.split("\n")
        a = next(i for i, line in enumerate(lines) if line.startswith(first))
        b = next(i for i, line in enumerate(lines) if line.startswith(second))
        lines[a], lines[b] = lines[b], lines[a]
        return "\n".join(lines)
    return edit


def _cut_at(fraction):
    # cut at a line end, so that only the point count can tell
    return lambda text: text[:text.rindex("\n", 0, int(len(text) * fraction)) + 1]


def _ac_value(index):
    # index-th complex value of the AC plot, as written
    def edit(text, replacement):
        values = re.findall(r"-?\d\.\d+e[+-]\d\d,-?\d\.\d+e[+-]\d\d", text)
        return text.replace(values[index], replacement, 1)
    return edit


ASCII_FAULTS = {
    "empty":                  (lambda text: "", "empty"),
    "blank":                  (lambda text: "\n\n  \n", "empty"),
    "truncated in values":    (_cut_at(0.6), "points"),
    "cut inside last number": (lambda text: text.rstrip()[:-3], "ends inside a line"),
    "truncated in header":    (lambda text: text[:text.index("No. Variables: 7")], "ends inside a header"),
    "no points line":         (_drop_line(r"No\. Points: 41"), "header 'No. Points' is missing"),
    "flags before plotname":  (_swap_lines("Plotname: AC", "Flags: complex"), "expected header 'Plotname'"),
    "points too many":        (_replace_once("No. Points: 41", "No. Points: 42"), "'No. Points' is 42"),
    "points too few":         (_replace_once("No. Points: 41", "No. Points: 40"), "'No. Points' is 40"),
    "points not a number":    (_replace_once("No. Points: 41", "No. Points: 4l"), "not an integer"),
    "variables too many":     (_replace_once("No. Variables: 7", "No. Variables: 8"), "but 7 are listed"),
    "variable line lost":     (_drop_line(r"\t3\tv\(pad\)"), "expected variable 3"),
    "unknown flags":          (_replace_once("Flags: complex", "Flags: polar"), "neither real nor complex"),
    "stray header":           (_replace_once("Flags: complex", "Flags: complex\nGarbage: 1"), "unknown header"),
    "bad number":             (lambda text: _ac_value(7)(text, "6.3x65e-01,-1.33e-01"), "not a complex value"),
    "missing imaginary":      (lambda text: _ac_value(7)(text, "6.38e-01"), "not a complex value"),
    "nan":                    (lambda text: _ac_value(7)(text, "nan,0.000000000000000e+00"), "not finite"),
    "infinity":               (lambda text: _ac_value(7)(text, "1e999,0.000000000000000e+00"), "not finite"),
    "real nan":               (_replace_once("6.666666666666667e-01", "nan"), "not finite"),
}


@pytest.mark.parametrize("fault", list(ASCII_FAULTS))
def test_broken_ascii_fails(rc_match, tmp_path, fault):
    edit, phrase = ASCII_FAULTS[fault]
    path = tmp_path / "broken.raw"
    path.write_text(edit((rc_match / "rc_match.raw").read_text()))
    with pytest.raises(RawFileError) as caught:
        rawfile.read(path)
    message = str(caught.value)
    assert str(path) in message
    assert phrase in message


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawFileError, match=r"absent\.raw: no such file"):
        rawfile.read(path)


@pytest.mark.parametrize("cut", [0.5, 0.97])
def test_truncated_binary_fails(rc_match, tmp_path, cut):
    data = (rc_match / "rc_match_binary.raw").read_bytes()
    path = tmp_path / "short.raw"
    path.write_bytes(data[:int(len(data) * cut)])
    with pytest.raises(RawFileError, match=r"short\.raw.*(points|header)"):
        rawfile.read(path)


def test_binary_with_trailing_bytes_fails(rc_match, tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes((rc_match / "rc_match_binary.raw").read_bytes() + b"\x00" * 16)
    with pytest.raises(RawFileError, match="longer than"):
        rawfile.read(path)


def test_binary_nan_fails(rc_match, tmp_path):
    data = bytearray((rc_match / "rc_match_binary.raw").read_bytes())
    start = data.rindex(b"Binary:\n") + len(b"Binary:\n")
    data[start + 16:start + 24] = np.array([np.nan]).tobytes()
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="not finite"):
        rawfile.read(path)


def test_header_not_text_fails(tmp_path):
    path = tmp_path / "garbage.raw"
    path.write_bytes(b"\xff\xfe\x00garbage\n")
    with pytest.raises(RawFileError, match="not ASCII"):
        rawfile.read(path)


# ---------------------------------------------------------------- hand-written cases

BROKEN = {
    "count_mismatch.txt":            "values hold 2 points",
    "complex_without_imaginary.txt": "not a complex value",
    "no_values_marker.txt":          "expected 'Values:' or 'Binary:'",
    "points_out_of_sequence.txt":    "expected point index 0",
}


@pytest.mark.parametrize("name", list(BROKEN))
def test_hand_written_broken_files_fail(name):
    path = CASES / "broken" / name
    with pytest.raises(RawFileError) as caught:
        rawfile.read(path)
    assert name in str(caught.value)
    assert BROKEN[name] in str(caught.value)
