# ============================================================================
# test_merge_fingers.py    Finger merging of extracted netlists
# ============================================================================

import importlib.util
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "layout" / "merge_fingers.py"
_spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(merge_fingers)


def devices(text):
    """{name: (nodes, model, {key: value text})} of every instance line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            positional = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = (positional[1:-1], positional[-1], params)
    return found


def number(text):
    return merge_fingers.value(text, "test")[0]


@pytest.fixture(scope="module")
def merged():
    return merge_fingers.merge((CASES / "merge_fingers_small.spice").read_text())


# ---------------------------------------------------------------- known answer

def test_counts(merged):
    _, before, after = merged
    assert (before, after) == (8, 5)


def test_fingers_add_up_with_swapped_areas(merged):
    nodes, model, params = devices(merged[0])["X0"]
    assert nodes == ["A", "G", "B", "VSS"] and model == "sg13_lv_nmos"
    assert number(params["w"]) == pytest.approx(6e-6)
    assert number(params["l"]) == pytest.approx(0.13e-6)
    assert params["ng"] == "3"
    # X1 has drain and source swapped, so its as and ps belong to A.
    assert number(params["ad"]) == pytest.approx(13e-12)
    assert number(params["as"]) == pytest.approx(16e-12)
    assert number(params["pd"]) == pytest.approx(30e-6)
    assert number(params["ps"]) == pytest.approx(34e-6)
    assert params["pre_layout"] == "0"
    assert "X1" not in devices(merged[0]) and "X2" not in devices(merged[0])


def test_bulk_side_becomes_source(merged):
    nodes, _, params = devices(merged[0])["X7"]
    assert nodes == ["C", "G2", "VSS", "VSS"]
    assert number(params["ad"]) == pytest.approx(1.0e-12)
    assert number(params["as"]) == pytest.approx(0.625e-12)
    assert number(params["pd"]) == pytest.approx(7e-6)
    assert number(params["ps"]) == pytest.approx(4e-6)
    assert number(params["w"]) == pytest.approx(2e-6)


@pytest.mark.parametrize("order", [("B A", "A B", "A B"), ("A B", "B A", "A B"), ("A B", "A B", "B A")])
def test_most_fingers_set_the_drain_in_any_order(order):
    lines = [f"X{index} {pair.split()[0]} G {pair.split()[1]} VSS sg13_lv_nmos w=1u l=0.13u"
             for index, pair in enumerate(order)]
    text, _, after = merge_fingers.merge("\n".join([".subckt s A B G VSS", *lines, ".ends s"]))
    assert after == 1
    (nodes, _, params), = devices(text).values()
    assert nodes == ["A", "G", "B", "VSS"]
    assert params["ng"] == "3"


def test_devices_on_other_nets_length_or_model_stay_apart(merged):
    found = devices(merged[0])
    assert found["X3"][0] == ["A", "B", "B", "VSS"]
    assert number(found["X3"][2]["w"]) == pytest.approx(5e-6)
    assert number(found["X4"][2]["l"]) == pytest.approx(0.5e-6)
    assert found["X5"][1] == "sg13_lv_pmos"
    for name in ("X3", "X4", "X5"):
        assert found[name][2]["ng"] == "1"


def test_capacitors_and_other_devices_kept(merged):
    lines = merged[0].splitlines()
    assert "Cw0 A B 1.5e-15" in lines
    assert "Cw1 G VSS 2e-15" in lines
    assert "X6 A VSS cap_cmim l=10u w=10u" in lines
    assert lines[1].startswith(".subckt small A B G G2 C VSS")
    assert lines[-1] == ".ends small"


def test_merging_twice_changes_nothing(merged):
    again, before, after = merge_fingers.merge(merged[0])
    assert (before, after) == (5, 5)
    assert devices(again) == devices(merged[0])


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("text, message", [
    (".subckt s A\nX0 A A sg13_lv_nmos w=1u l=0.13u\n.ends s\n", "four nodes"),
    (".subckt s A\nX0 A A A A sg13_lv_nmos w=abc l=0.13u\n.ends s\n", "not a number"),
    (".subckt s A\nX0 A A A A sg13_lv_nmos w=1u\n.ends s\n", "no l"),
    (".subckt s A\nX0 A A A A sg13_lv_nmos w=1u l=0.13u\n", "no .ends"),
    (".subckt s A\nCw0 A\n.ends s\n", "too few fields"),
    (".subckt s A B\nCw0 A B 1f\n.ends s\n", "no MOS device"),
])
def test_garbled_text_fails(text, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(text)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_command_writes_the_merged_copy(tmp_path, merged):
    target = tmp_path / "small.merged.spice"
    result = run(CASES / "merge_fingers_small.spice", target)
    assert result.returncode == 0, result.stderr
    assert "8 MOS fingers merged into 5 devices" in result.stdout
    assert target.read_text() == merged[0]


def test_command_fails_on_a_garbled_line(tmp_path):
    target = tmp_path / "garbled.merged.spice"
    result = run(CASES / "merge_fingers_garbled.spice", target)
    assert result.returncode != 0
    assert "line 4 (X1)" in result.stderr and "four nodes" in result.stderr
    assert not target.exists()


def test_command_fails_on_a_missing_file(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "error:" in result.stderr


# ---------------------------------------------------------------- orientation

SCHEMATIC = """
.subckt small A B G G2 C VSS
XM0 B G A VSS sg13_lv_nmos w=6u l=0.13u ng=3
XM7 C G2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends small
"""


def test_schematic_sets_the_orientation():
    sources = merge_fingers.schematic_sources(SCHEMATIC.replace("small", "hokdec_core"))
    text, _, _ = merge_fingers.merge((CASES / "merge_fingers_small.spice").read_text(), sources)
    nodes, _, params = devices(text)["X0"]
    # Two of three fingers have A as drain, but the schematic draws B there.
    assert nodes == ["B", "G", "A", "VSS"]
    assert number(params["ad"]) == pytest.approx(16e-12)
    assert number(params["as"]) == pytest.approx(13e-12)
    assert devices(text)["X7"][0] == ["C", "G2", "VSS", "VSS"]


def test_schematic_sources_drop_a_device_drawn_both_ways():
    both = SCHEMATIC.replace("small", "hokdec_core").replace(
        "XM7 C G2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2",
        "XM7 C G2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2\nXM8 VSS G2 C VSS sg13_lv_nmos w=2u l=0.13u ng=2")
    sources = merge_fingers.schematic_sources(both)
    assert ("sg13_lv_nmos", "g2", frozenset(("c", "vss"))) not in sources
    assert sources[("sg13_lv_nmos", "g", frozenset(("a", "b")))] == "a"
