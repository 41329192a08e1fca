# ------------------------------------------------------------------------------
# tests/test_spice.py   ngspice runner and parser
# ------------------------------------------------------------------------------

import pytest

from muthra import spice
from muthra.spice import SpiceError

INVERTER = """\
* inverter rails
.lib cornerMOSlv.lib mos_tt
.temp 25
vdd vdd 0 1.2
vin in 0 0
XN out in 0 0 sg13_lv_nmos w=0.74u l=0.13u
XP out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.control
set num_threads=1
op
let out_low_in = v(out)
print out_low_in
alter vin dc=1.2
op
let out_high_in = v(out)
print out_high_in
.endc
.end
"""

DIVIDER = """\
* divider current
.options num_threads=1
vsupply top 0 1.2
rupper top middle 1k
rlower middle 0 3k
.control
op
let current = -i(vsupply)
let middle = v(middle)
print current middle
{extra}
.endc
.end
"""


def divider(extra=""):
    return DIVIDER.replace("{extra}", extra)


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def test_parse_figures_and_measure_tail():
    text = "tf                  =  6.45e-11 targ=  2.06e-10 trig=  1.41e-10\n" \
           "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" \
           "v(out) = 1.2\n"
    assert spice.parse(text, ["tf", "v(out)"]) == {"tf": 6.45e-11, "v(out)": 1.2}


@pytest.mark.parametrize("line", ["vout = 1.2.3", "vout = 1.2x", "vout = ",
                                  "vout = failed", "tf = 1e-10 targ= oops"])
def test_garbled_line_fails(line):
    with pytest.raises(SpiceError):
        spice.parse(f"first = 1\n{line}\n")


def test_measure_failed_line_fails():
    with pytest.raises(SpiceError, match="failed"):
        spice.parse(" meas tran tbad trig v(in) val=0.6 rise=3 failed!\n")


def test_repeated_figure_fails():
    with pytest.raises(SpiceError, match="twice"):
        spice.parse("vout = 1\nvout = 2\n")


def test_missing_expected_figure_fails():
    with pytest.raises(SpiceError, match="missing: vlow"):
        spice.parse("vhigh = 1.2\n", ["vhigh", "vlow"])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_inverter_rails(tmp_path):
    result = spice.run(INVERTER, tmp_path / "inverter",
                       expect=["out_low_in", "out_high_in"])
    assert result.figures["out_low_in"] == pytest.approx(1.2, abs=1e-3)
    assert result.figures["out_high_in"] == pytest.approx(0.0, abs=1e-3)
    assert result.analyses == 2
    assert (tmp_path / "inverter" / ".spiceinit").is_file()


def test_divider_current_is_v_over_r(tmp_path):
    figures = spice.run(divider(), tmp_path / "divider",
                        expect=["current", "middle"]).figures
    assert figures["current"] == pytest.approx(1.2 / 4000, rel=1e-6)
    assert figures["middle"] == pytest.approx(1.2 * 3 / 4, rel=1e-6)


def test_missing_figure_from_run_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing: power"):
        spice.run(divider(), tmp_path / "divider", expect=["current", "power"])


def test_garbled_figure_from_run_fails(tmp_path):
    with pytest.raises(SpiceError, match="garbled"):
        spice.run(divider('echo "power = 0.3m0"'), tmp_path / "divider")


def test_failed_measure_from_run_fails(tmp_path):
    deck = INVERTER.replace(
        "op\nlet out_low_in",
        "tran 1p 100p\nmeas tran never when v(out)=5\nop\nlet out_low_in")
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path / "measure", expect=["out_low_in"])


def test_unknown_model_fails(tmp_path):
    deck = INVERTER.replace("sg13_lv_pmos", "nokit_pmos")
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path / "model")


def test_analysis_count_limit(tmp_path):
    spice.run(INVERTER, tmp_path / "at", analyses=2)
    with pytest.raises(SpiceError, match="more than 1 analyses"):
        spice.run(INVERTER, tmp_path / "over", analyses=1)


def test_missing_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="not found"):
        spice.run(divider(), tmp_path / "divider")
    (tmp_path / "nokit").mkdir()
    with pytest.raises(SpiceError, match=r"\.spiceinit not found"):
        spice.run(divider(), tmp_path / "divider", kit="nokit")


def test_missing_deck_input_fails(tmp_path):
    with pytest.raises(SpiceError, match="deck input not found"):
        spice.run(divider(), tmp_path / "divider",
                  files=[tmp_path / "absent.cdl"])


def test_hang_guard_fails_loudly(tmp_path):
    deck = INVERTER.replace("op\nlet out_low_in",
                            "tran 1f 1u 0 1f\nop\nlet out_low_in")
    with pytest.raises(SpiceError, match="hung"):
        spice.run(deck, tmp_path / "hang", hang_seconds=1)


def test_recovered_singular_start_passes():
    spice.check_stderr("Note: Starting dynamic gmin stepping\n"
                       "Note: Dynamic gmin stepping completed\n"
                       "Warning: singular matrix:  check node x1.t1\n\n"
                       "Note: Starting dynamic gmin stepping\n"
                       "Note: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("text", [
    "Warning: singular matrix:  check node x1.t1\n",
    "Warning: singular matrix:  check node x1.t1\n"
    "Warning: Dynamic gmin stepping failed\n"
    "Note: Source stepping completed\n",
    "Note: Starting source stepping\nWarning: source stepping failed\n",
    "Error: measure  tbad  trig(TRIG) : out of interval\n",
])
def test_unrecovered_stderr_fails(text):
    with pytest.raises(SpiceError):
        spice.check_stderr(text)


def test_parallel_keeps_order_and_reports_progress(capsys):
    tasks = [lambda value=value: value * value for value in range(25)]
    assert spice.parallel(tasks, 3, "squares") == [value * value for value in range(25)]
    lines = capsys.readouterr().out.splitlines()
    # every third of 25 done, and the last
    assert [line.split(":")[1].split(" runs")[0].strip() for line in lines] == [
        f"{done} of 25" for done in (3, 6, 9, 12, 15, 18, 21, 24, 25)]
    assert all(line.startswith("squares: ") and line.endswith(" s") for line in lines)


def test_parallel_without_a_stage_is_silent(capsys):
    assert spice.parallel([lambda: 1, lambda: 2], 2) == [1, 2]
    assert capsys.readouterr().out == ""


def test_parallel_passes_a_failure_on_and_needs_a_job():
    def fails():
        raise SpiceError("no run")

    with pytest.raises(SpiceError, match="no run"):
        spice.parallel([lambda: 1, fails], 2, "failing")
    with pytest.raises(SpiceError, match="at least 1"):
        spice.parallel([lambda: 1], 0)


@pytest.mark.parametrize("weights", [[1, 5, 3], [5, 3, 1]])
def test_parallel_starts_the_heaviest_first_and_keeps_order(weights):
    started = []
    tasks = [lambda index=index: started.append(index) or index for index in range(3)]
    assert spice.parallel(tasks, 1, None, weights) == [0, 1, 2]
    assert [weights[index] for index in started] == sorted(weights, reverse=True)


def test_parallel_with_a_weight_missing_fails():
    with pytest.raises(SpiceError, match="2 weights for 3 tasks"):
        spice.parallel([lambda: 1] * 3, 1, None, [1, 2])
