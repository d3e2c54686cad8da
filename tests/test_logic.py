import shutil

import pytest

from benches import logic

LOG = """unknown at 375000: trim 100000 half 0 sel 1 pair 1 cf 0 rst x hold 1 smp x strobe 0 pd 0 done 0
search after power-up: done on edge 38, code 20
search after reset in a search: done on edge 38, code 20
search after reset at done: done on edge 38, code 20
checked 3223 samples, 7 unknown
"""

# Deliberate test bug, applied to a copy of the RTL: the falling-edge reset flag
# keeps no reset value, so rst and smp are unknown until the first falling edge
# after the synchroniser releases.
UNRESET_FLAG = ("      reset_late   <= 1'b0;\n", "")


def icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"Icarus Verilog is needed for the reset testbench: {', '.join(missing)} not on PATH")


def test_known_log():
    assert logic.parse_reset(LOG) == 7


@pytest.mark.parametrize("log", [
    LOG.replace("7 unknown", "seven unknown"),
    LOG.replace("checked 3223 samples, 7 unknown\n", ""),
    LOG.replace("checked 3223 samples, 7 unknown", "checked 3223 samples, 7 unknown\nchecked 3223 samples, 7 unknown"),
    LOG.replace("search after reset in a search: done on edge 38, code 20\n", ""),
    LOG.replace("search after reset at done: done on edge 38, code 20", "search after reset at done: no done within 60 edges"),
    LOG.replace("3223 samples", "0 samples"),
    LOG[:len(LOG) // 2],
    "",
], ids=["garbled count", "no closing line", "two closing lines", "search missing", "no done", "no samples",
        "truncated", "empty"])
def test_bad_log_fails(log):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(log)


def test_rtl_has_no_unknown_output(tmp_path):
    icarus()
    assert logic.reset_test(tmp_path) == {"unknown_outputs": 0}


def test_unreset_flop_is_counted(tmp_path):
    icarus()
    source = (logic.ROOT / "rtl" / "sequencer.sv").read_text()
    original, replacement = UNRESET_FLAG
    assert source.count(original) == 1, "the deliberate test bug no longer matches the RTL"
    mutant = tmp_path / "sequencer.sv"
    mutant.write_text(source.replace(original, replacement))
    log = logic.simulate(tmp_path, "mutant", [mutant, "benches/sequencer_reset_tb.sv"])
    assert logic.parse_reset(log) > 0


def test_build_failure_fails(tmp_path):
    icarus()
    broken = tmp_path / "sequencer.sv"
    broken.write_text("module sequencer (input logic clk\n")
    with pytest.raises(logic.BenchError):
        logic.simulate(tmp_path, "broken", [broken, "benches/sequencer_reset_tb.sv"])
