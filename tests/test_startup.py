# ============================================================================
# test_startup.py    Start-up judge against expected states
# ============================================================================

import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES, ROOT, write_raw
from hokdec import startup
from hokdec.startup import StartupError, stuck_stages

US = 1e-6
TIME = np.linspace(0, 100e-6, 10001)
VDD = 1.2
CURRENT = 2e-3
VIL, VIH = 0.43, 0.73

# ---------------------------------------------------------------- plans
# Copy s steps EN. Copy r ramps EN down over 20 to 40 us and up over 50 to
# 70 us, with its thresholds taken from its own receiver output.

CHECK = {"early_us": 1, "settle_us": 9, "sample_us": 1, "tolerance": 0.05, "startup_share": 0.01,
         "window": [0.5, 2.0], "margin_v": 0.05, "off_a": 1e-6, "up_share": 0.95, "down_share": 0.1,
         "zero_share": 0.1}
STAGES = {"input": {"bias": {}, "reference": {}, "startup": {}}, "decap": {"bias": {}}}
STEPPED = {"name": "s", "events": [{"what": "ramp end", "at_us": 10}, {"what": "EN fall", "at_us": 40},
                                   {"what": "EN rise", "at_us": 60}]}
RAMPED = {"name": "r", "events": [
    {"what": "ramp end", "at_us": 10},
    {"what": "slow fall", "edge": "fall", "from_us": 20, "to_us": 40, "reference_us": 19},
    {"what": "slow rise", "edge": "rise", "from_us": 50, "to_us": 70, "reference_us": 79}]}


def plan(*copies):
    return {"check": CHECK, "copy": list(copies) or [STEPPED], "stage": STAGES,
            "current": {"tt": {"input": CURRENT, "decap": CURRENT}},
            "threshold": {"tt": {"vil_v": VIL, "vih_v": VIH}}}


def settling(final, tau, start):
    """A current that rises from zero at start with time constant tau."""
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-np.clip(TIME - start, 0, None) / tau)))


def pwl(points):
    return np.interp(TIME, [time * US for time, _ in points], [level for _, level in points])


def run(en, on_times, **changes):
    """Vectors of one copy whose stages are on over each (start, stop) of on_times."""
    current = np.zeros(TIME.shape)
    for start, stop in on_times:
        current += settling(CURRENT, 50e-9, start * US) - settling(CURRENT, 50e-9, stop * US)
    output = np.zeros(TIME.shape)
    for start, stop in on_times:
        output = np.where((TIME >= start * US) & (TIME < stop * US), VDD, output)
    found = {"time": TIME, "vdd": pwl([(0, 0), (5, VDD), (100, VDD)]), "vddq": pwl([(0, 0), (5, VDD), (100, VDD)]),
             "en": en, "env": output, "input": current, "ref_input": current / 20,
             "su_input": np.full(TIME.shape, 10e-9), "decap": current.copy()}
    found.update(changes)
    return found


STEPPED_EN = pwl([(0, 0), (5, VDD), (40, VDD), (40.001, 0), (60, 0), (60.001, VDD), (100, VDD)])
STEPPED_ON = [(5.5, 40.01), (60.01, 200)]
RAMPED_EN = pwl([(0, 0), (5, VDD), (20, VDD), (40, 0), (50, 0), (70, VDD), (100, VDD)])


def fall_time(level):
    """Time in us at which EN of copy r falls through level."""
    return 20 + 20 * (1 - level / VDD)


def rise_time(level):
    """Time in us at which EN of copy r rises through level."""
    return 50 + 20 * level / VDD


FALL_AT = fall_time(0.40)
RISE_AT = rise_time(0.75)
RAMPED_ON = [(5.5, FALL_AT), (RISE_AT, 200)]


def judge(copy=STEPPED, **vectors):
    findings, settled = stuck_stages({copy["name"]: vectors}, plan(copy), "tt", {"vdd": VDD, "vddq": VDD})
    return findings, settled


# ---------------------------------------------------------------- known answers

def test_started_circuit_has_no_stuck_stage():
    findings, settled = judge(**run(STEPPED_EN, STEPPED_ON))
    assert findings == []
    assert settled["input"] == pytest.approx(CURRENT, rel=1e-3)


def test_stage_held_at_zero_is_stuck():
    # Early and settled values agree at zero, so only the window sees it.
    findings, _ = judge(**run(STEPPED_EN, STEPPED_ON, decap=np.zeros(TIME.shape)))
    assert [(finding.event, finding.stage) for finding in findings] == [("ramp end", "decap"), ("EN rise", "decap")]
    assert all("window" in finding.reason for finding in findings)


def test_stage_on_while_expected_off_is_stuck():
    vectors = run(STEPPED_EN, STEPPED_ON)
    vectors["decap"] = np.where((TIME > 40.5 * US) & (TIME < 60 * US), 3e-6, vectors["decap"])
    findings, _ = judge(**vectors)
    assert [(finding.event, finding.stage) for finding in findings] == [("EN fall", "decap")]
    assert "expected off" in findings[0].reason


def test_stage_at_half_its_current_is_stuck():
    vectors = run(STEPPED_EN, STEPPED_ON)
    vectors["input"] = vectors["input"] * 0.45
    findings, _ = judge(**vectors)
    assert {finding.stage for finding in findings} == {"input"}


@pytest.mark.parametrize("tau, stuck", [(0.30e-6, False), (0.40e-6, True)])
def test_five_percent_at_one_microsecond(tau, stuck):
    # exp(-1/0.30) is 3.6 % short and exp(-1/0.40) is 8.2 % short.
    vectors = run(STEPPED_EN, STEPPED_ON)
    vectors["decap"] = run(STEPPED_EN, STEPPED_ON[:1])["decap"] + settling(CURRENT, tau, 60.001 * US)
    findings, _ = judge(**vectors)
    assert [finding.event for finding in findings] == (["EN rise"] if stuck else [])


@pytest.mark.parametrize("leak, stuck", [(15e-6, False), (25e-6, True)])
def test_startup_device_share(leak, stuck):
    # The reference branch carries 100 uA, so 1 % is 1 uA.
    findings, _ = judge(**run(STEPPED_EN, STEPPED_ON, su_input=np.full(TIME.shape, leak / 20)))
    assert bool(findings) is stuck
    if stuck:
        assert "start-up" in findings[0].reason


def test_sign_of_the_current_does_not_matter():
    vectors = run(STEPPED_EN, STEPPED_ON)
    vectors["input"] = -vectors["input"]
    vectors["ref_input"] = -vectors["ref_input"]
    assert judge(**vectors)[0] == []


# ---------------------------------------------------------------- slow ramps and the band

def test_ramped_copy_takes_its_own_thresholds():
    vectors = run(RAMPED_EN, RAMPED_ON)
    vil, vih, switched = startup.thresholds(vectors, RAMPED, plan(RAMPED), "tt", {"vdd": VDD}, {"vdd": VDD})
    assert vil == pytest.approx(0.40, abs=2e-3)
    assert vih == pytest.approx(0.75, abs=2e-3)
    assert switched == pytest.approx([FALL_AT * US, RISE_AT * US], abs=2e-8)


def test_ramped_copy_that_follows_its_receiver_passes():
    assert judge(RAMPED, **run(RAMPED_EN, RAMPED_ON))[0] == []


def test_mixed_state_in_the_band_is_stuck():
    # The decap turns off at 0.55 V while the receiver holds the input on
    # down to 0.40 V, so both sit inside the band in different states.
    vectors = run(RAMPED_EN, RAMPED_ON)
    early = fall_time(0.55)
    vectors["decap"] = run(RAMPED_EN, [(5.5, early), (RISE_AT, 200)])["decap"]
    findings, _ = judge(RAMPED, **vectors)
    assert [(finding.event, finding.stage) for finding in findings] == [("slow fall", "decap")]
    assert "window" in findings[0].reason


def test_all_off_in_the_band_passes():
    # Both stages off inside the band while the receiver output is still
    # high are unanimous, which the band allows.
    vectors = run(RAMPED_EN, RAMPED_ON)
    both = run(RAMPED_EN, [(5.5, 30.1), (RISE_AT, 200)])
    vectors.update(input=both["input"], decap=both["decap"], ref_input=both["ref_input"])
    assert judge(RAMPED, **vectors)[0] == []


def test_stage_off_above_vih_is_stuck_once_per_event():
    vectors = run(RAMPED_EN, RAMPED_ON)
    vectors["decap"] = np.where(TIME > 75 * US, 0.0, vectors["decap"])
    findings, _ = judge(RAMPED, **vectors)
    assert [(finding.event, finding.stage) for finding in findings] == [("slow rise", "decap")]


@pytest.mark.parametrize("level, stuck", [(0.76, False), (VDD, True)])
def test_slow_decision_counts_only_above_the_band(level, stuck):
    # The receiver decides 3 us after EN steps up. Inside the band that is
    # allowed, and above VIH plus the margin it leaves the stages late.
    en = pwl([(0, 0), (5, VDD), (40, VDD), (40.001, 0), (60, 0), (60.001, level), (100, level)])
    on = [(5.5, 40.01), (63, 200)]
    findings, _ = judge(**run(en, on))
    assert {finding.event for finding in findings} == ({"EN rise"} if stuck else set())


def test_receiver_that_never_switches_fails():
    vectors = run(RAMPED_EN, RAMPED_ON, env=np.full(TIME.shape, VDD))
    with pytest.raises(StartupError, match="never switched"):
        judge(RAMPED, **vectors)


# ---------------------------------------------------------------- worst of several

@pytest.mark.parametrize("order", [("s", "r"), ("r", "s")])
def test_findings_of_both_copies_count_in_either_order(order):
    copies = {"s": STEPPED, "r": RAMPED}
    runs = {"s": run(STEPPED_EN, STEPPED_ON), "r": run(RAMPED_EN, RAMPED_ON)}
    runs["s"]["input"] = runs["s"]["input"] * 3
    runs["r"]["decap"] = runs["r"]["decap"] * 0.3
    findings, settled = stuck_stages(runs, plan(*(copies[name] for name in order)), "tt", {"vdd": VDD, "vddq": VDD})
    assert sorted((finding.copy, finding.stage) for finding in findings) == \
        sorted([("s", "input")] * 2 + [("r", "decap")] * 3)
    first = order[0]
    assert settled["input"] == pytest.approx(CURRENT * (3 if first == "s" else 1), rel=1e-3)


# ---------------------------------------------------------------- supply dip
# Copy s with VDD down from 30 to 31 us, EN held high, judged from 30 us on.

DIPPED = {"name": "s", "events": [{"what": "ramp end", "at_us": 10},
                                  {"what": "VDD dip", "at_us": 31, "since_us": 30, "tolerance": 0.2}]}
DIPPED_EN = pwl([(0, 0), (5, VDD), (100, VDD)])
DIPPED_VDD = pwl([(0, 0), (5, VDD), (30, VDD), (30.01, 0.5), (31, 0.5), (31.01, VDD), (100, VDD)])


def dipped(**changes):
    vectors = run(DIPPED_EN, [(5.5, 200)], vdd=DIPPED_VDD)
    vectors.update(changes)
    return vectors


def gap(wave, start, stop):
    """wave with zero from start to stop in us, both ends on the 10 ns grid."""
    return np.where((TIME >= start * US - 1e-12) & (TIME <= stop * US + 1e-12), 0.0, wave)


def test_reference_held_through_the_dip_passes():
    assert judge(DIPPED, **dipped())[0] == []


def test_reference_at_zero_after_the_dip_is_stuck():
    # Zero on the points 31.10 to 31.15 us, 50 ns between the outer points
    # and 5 ns of each step beside them.
    vectors = dipped()
    vectors["ref_input"] = gap(vectors["ref_input"], 31.10, 31.15)
    findings, _ = judge(DIPPED, **vectors)
    assert [(finding.event, finding.stage) for finding in findings] == [("VDD dip", "input")]
    assert "at zero for about 60 ns" in findings[0].reason


def test_reference_at_zero_while_its_supply_is_down_passes():
    vectors = dipped()
    vectors["ref_input"] = gap(vectors["ref_input"], 30.2, 30.8)
    assert judge(DIPPED, **vectors)[0] == []


@pytest.mark.parametrize("share, tolerance, stuck", [(0.85, 0.2, False), (0.75, 0.2, True), (0.85, None, True)])
def test_dip_takes_its_own_tolerance(share, tolerance, stuck):
    # The decap is at share of its bias 1 us after the dip and settled by 40 us.
    copy = {"name": "s", "events": [dict(DIPPED["events"][0]), dict(DIPPED["events"][1])]}
    if tolerance is None:
        del copy["events"][1]["tolerance"]
    vectors = dipped()
    vectors["decap"] = np.where((TIME > 31 * US) & (TIME < 35 * US), share * CURRENT, vectors["decap"])
    findings, _ = judge(copy, **vectors)
    assert [finding.stage for finding in findings] == (["decap"] if stuck else [])


@pytest.mark.parametrize("order", [("input", "decap"), ("decap", "input")])
def test_both_references_at_zero_count_in_either_order(order):
    stages = {"input": STAGES["input"], "decap": {"bias": {}, "reference": {}, "supply": "vddq"}}
    chosen = plan(DIPPED)
    chosen["stage"] = {name: stages[name] for name in order}
    vectors = dipped()
    vectors["ref_input"] = gap(vectors["ref_input"], 31.10, 31.15)
    vectors["ref_decap"] = gap(vectors["decap"] / 20, 30.2, 30.25)
    findings, _ = stuck_stages({"s": vectors}, chosen, "tt", {"vdd": VDD, "vddq": VDD})
    assert sorted(finding.stage for finding in findings) == ["decap", "input"]


def test_dip_that_ends_before_it_starts_fails():
    copy = {"name": "s", "events": [{"what": "VDD dip", "at_us": 29, "since_us": 31}]}
    with pytest.raises(StartupError, match="since_us must lie before at_us"):
        judge(copy, **dipped())


def test_reference_on_an_unknown_supply_fails():
    chosen = plan(DIPPED)
    chosen["stage"] = {"input": {**STAGES["input"], "supply": "vbias"}, "decap": STAGES["decap"]}
    with pytest.raises(StartupError, match="no supply vbias"):
        stuck_stages({"s": dipped()}, chosen, "tt", {"vdd": VDD, "vddq": VDD})


def test_dip_with_a_missing_reference_fails():
    vectors = dipped()
    del vectors["ref_input"]
    with pytest.raises(StartupError, match="no vector ref_input"):
        judge(DIPPED, **vectors)


# ---------------------------------------------------------------- failures

def test_supply_not_up_fails():
    with pytest.raises(StartupError, match="disagree on the schedule"):
        judge(**run(STEPPED_EN, STEPPED_ON, vddq=pwl([(0, 0), (30, VDD), (100, VDD)])))


def test_supply_up_where_the_plan_wants_it_down_fails():
    copy = {"name": "s", "events": [{"what": "VDDQ up, VDD down", "at_us": 10, "down": ["vdd"]}]}
    with pytest.raises(StartupError, match="should be down"):
        judge(copy, **run(STEPPED_EN, STEPPED_ON))


def test_missing_vector_fails():
    vectors = run(STEPPED_EN, STEPPED_ON)
    del vectors["decap"]
    with pytest.raises(StartupError, match="no vector decap"):
        judge(**vectors)


def test_nan_fails():
    vectors = run(STEPPED_EN, STEPPED_ON)
    vectors["input"][100] = np.nan
    with pytest.raises(StartupError, match="not finite"):
        judge(**vectors)


def test_unknown_corner_fails():
    with pytest.raises(StartupError, match="no current windows"):
        stuck_stages({"s": run(STEPPED_EN, STEPPED_ON)}, plan(), "ss_cold", {"vdd": VDD, "vddq": VDD})


def test_missing_copy_fails():
    with pytest.raises(StartupError, match="no run of copy s"):
        stuck_stages({}, plan(), "tt", {"vdd": VDD, "vddq": VDD})


def test_event_outside_run_fails():
    short = {name: value[:5000] for name, value in run(STEPPED_EN, STEPPED_ON).items()}
    with pytest.raises(StartupError, match="outside the run"):
        judge(**short)


# ---------------------------------------------------------------- windows

def test_windows_rewrite_the_generated_part(tmp_path):
    plan_path = tmp_path / "plan.toml"
    plan_path.write_text('[stage.input]\nop = "m1_id_ma"\n\n' + startup.GENERATED + "\n[current.tt]\ninput = 1\n")
    out = tmp_path / "out"
    (out / "spec" / "op" / "tt").mkdir(parents=True)
    (out / "spec" / "enable" / "tt").mkdir(parents=True)
    (out / "spec" / "op" / "tt" / "command.log").write_text("m1_id_ma = 2.5\nm2_id_ma = 4\n")
    (out / "spec" / "enable" / "tt" / "run.log").write_text("vih_v = 7.3e-01\nvil_v = 4.3e-01\nstray text\n")
    calls = []
    startup.windows(plan_path, "config.toml", ["tt"], out,
                    run=lambda command, **_: calls.append(command) or SimpleNamespace(returncode=0, stdout="", stderr=""))
    assert calls[0][:5] == ["signoff", "sim", "config.toml", "op", "enable"]
    text = plan_path.read_text()
    assert text.count(startup.GENERATED) == 1
    import tomllib
    written = tomllib.loads(text)
    assert written["current"]["tt"]["input"] == pytest.approx(2.5e-3)
    assert written["threshold"]["tt"] == {"vil_v": pytest.approx(0.43), "vih_v": pytest.approx(0.73)}


def test_windows_fail_on_a_missing_figure(tmp_path):
    plan_path = tmp_path / "plan.toml"
    plan_path.write_text('[stage.input]\nop = "m1_id_ma"\n\n' + startup.GENERATED + "\n")
    out = tmp_path / "out"
    for bench, log in (("op", "command.log"), ("enable", "run.log")):
        (out / "spec" / bench / "tt").mkdir(parents=True)
        (out / "spec" / bench / "tt" / log).write_text("m2_id_ma = 4\nvih_v = 0.7\nvil_v = 0.4\n")
    with pytest.raises(StartupError, match="no m1_id_ma"):
        startup.windows(plan_path, "c", ["tt"], out, run=lambda *_, **__: SimpleNamespace(returncode=0))


def test_windows_fail_when_signoff_fails(tmp_path):
    plan_path = tmp_path / "plan.toml"
    plan_path.write_text(startup.GENERATED + "\n")
    with pytest.raises(StartupError, match="failed"):
        startup.windows(plan_path, "c", ["tt"], tmp_path,
                        run=lambda *_, **__: SimpleNamespace(returncode=1, stdout="", stderr="boom"))


# ---------------------------------------------------------------- command line

def command(directory):
    return subprocess.run([sys.executable, "-m", "hokdec.startup", "judge", str(directory),
                           "--plan", str(ROOT / "benches" / "startup.toml"), "--corner", "tt",
                           "--vdd", "1.2", "--vddq", "1.2"], cwd=ROOT, capture_output=True, text=True)


def test_command_fails_on_missing_raw(tmp_path):
    done = command(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("error:")


@pytest.mark.parametrize("case", ["count_mismatch.txt", "no_values_marker.txt"])
def test_command_fails_on_garbled_raw(tmp_path, case):
    import tomllib
    names = [copy["name"] for copy in tomllib.loads((ROOT / "benches" / "startup.toml").read_text())["copy"]]
    for name in names:
        (tmp_path / f"startup_{name}.raw").write_text((CASES / "broken" / case).read_text())
    done = command(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""


def test_command_fails_on_missing_vector(tmp_path):
    import tomllib
    names = [copy["name"] for copy in tomllib.loads((ROOT / "benches" / "startup.toml").read_text())["copy"]]
    for name in names:
        write_raw(tmp_path / f"startup_{name}.raw", {"time": TIME, "vdd": np.full(TIME.shape, 1.2)},
                  plotname="Transient Analysis")
    done = command(tmp_path)
    assert done.returncode == 1
    assert "no vector" in done.stderr
