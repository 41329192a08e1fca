# ------------------------------------------------------------------------------
# tests/test_block.py   the flow runner on bad input
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from muthra.block import VIEWS, BlockError, first_error, missing_views, nickname, run_flow

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "block" / "muthra_demo"


def project_copy(tmp_path, views=VIEWS):
    """The design and the given built views in a folder of their own."""
    shutil.copytree(DESIGN, tmp_path / "block" / "muthra_demo")
    for view in views:
        source = ROOT / view
        if not source.is_file():
            pytest.fail(f"{source} missing: make library runs before the tests")
        (tmp_path / view).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, tmp_path / view)
    return tmp_path


def test_every_view_is_named_when_missing(tmp_path):
    assert missing_views(tmp_path, kit_only=False) == list(VIEWS)
    assert missing_views(tmp_path, kit_only=True) == []


@pytest.mark.parametrize("absent", VIEWS)
def test_block_without_a_view_fails_naming_it(tmp_path, absent):
    root = project_copy(tmp_path, [view for view in VIEWS if view != absent])
    with pytest.raises(BlockError, match=f"missing view {absent}"):
        run_flow(root, "block/muthra_demo", "build/block", "base", kit_only=False)


def test_missing_design_fails(tmp_path):
    with pytest.raises(BlockError, match="no such design configuration"):
        run_flow(tmp_path, "block/nokit", "build/block", "base", kit_only=True)


def test_failing_step_names_step_and_log(tmp_path):
    root = project_copy(tmp_path, [])
    (root / "block" / "muthra_demo" / "muthra_demo.v").write_text("module muthra_demo (;\n")
    with pytest.raises(BlockError) as caught:
        run_flow(root, "block/muthra_demo", "build/block", "kit", kit_only=True, steps=("synth",))
    message = str(caught.value)
    assert "flow step synth failed" in message
    log = Path(message.split("log ")[1].split(",")[0])
    assert log.is_file() and log.name == "make_synth.log"


def test_liberty_that_opensta_refuses_stops_the_flow(tmp_path):
    root = project_copy(tmp_path)
    slow = root / "build" / "lib" / "muthra_slow_1p08V_125C.lib"
    slow.write_text(slow.read_text().replace("cell (muthra_fa_1) {", "cell (muthra_fa_1) { {", 1))
    with pytest.raises(BlockError, match="flow step synth failed"):
        run_flow(root, "block/muthra_demo", "build/block", "base", kit_only=False,
                 steps=("synth", "floorplan"))
    log = root / "build" / "block" / "logs" / "ihp-sg13g2" / "muthra_demo" / "base" / "1_synth.log"
    assert re.search(r"ERROR STA-\d+\] \S+muthra_slow_1p08V_125C.lib line \d+, syntax error", log.read_text())


def test_cell_missing_from_one_corner_stops_the_flow(tmp_path):
    root = project_copy(tmp_path)
    slow = root / "build" / "lib" / "muthra_slow_1p08V_125C.lib"
    slow.write_text(slow.read_text().replace("cell (muthra_xor3_1)", "cell (muthra_xor3_2)"))
    # OpenSTA names either side of the mismatch first: xor3_2 missing at typ, or xor3_1 at slow
    says = r"flow step synth failed .*first error: \[ERROR STA-1112\] Liberty cell muthra_\w+/muthra_xor3_[12] for corner"
    with pytest.raises(BlockError, match=says):
        run_flow(root, "block/muthra_demo", "build/block", "base", kit_only=False, steps=("synth",))


def test_results_folder_follows_the_nickname(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export DESIGN_NAME = top\nexport DESIGN_NICKNAME = mult8\n")
    assert nickname(config) == "mult8"
    config.write_text("export DESIGN_NAME = top\n")
    assert nickname(config) == "top"
    config.write_text("export PLATFORM = nokit\n")
    with pytest.raises(BlockError, match="no DESIGN_NICKNAME"):
        nickname(config)


def test_first_error_of_a_log(tmp_path):
    log = tmp_path / "make_synth.log"
    log.write_text("read_liberty x.lib\n[ERROR STA-0164] x.lib line 5, syntax error\nError: synth_odb.tcl, 4 STA-0164\n")
    assert first_error(log) == "[ERROR STA-0164] x.lib line 5, syntax error"
    log.write_text("all well\n")
    assert first_error(log) is None
    assert first_error(tmp_path / "absent.log") is None


def test_missing_flow_or_tool_fails(tmp_path, monkeypatch):
    root = project_copy(tmp_path, [])
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(BlockError, match="FLOW_HOME"):
        run_flow(root, "block/muthra_demo", "build/block", "kit", kit_only=True)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlockError, match="missing tool: yosys"):
        run_flow(root, "block/muthra_demo", "build/block", "kit", kit_only=True)
