import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "glue"))

import sim  # noqa: E402

CELLS = os.environ.get("ELV_CELL_VERILOG", str(ROOT / "verilog"))
RESULTS = Path(os.environ.get("RESULTS", str(sim.RESULTS)))
LIBERTY = os.environ.get("ELV_LIBS", str(ROOT / "lib"))


@pytest.fixture(scope="module")
def rtl():
    return sim.compile_bench(sim.GLUE / "elv_pipe2.v", CELLS, "test_rtl")


@pytest.fixture(scope="module")
def rtl_undelayed():
    return sim.compile_bench(sim.GLUE / "elv_pipe2.v", CELLS, "test_rtl_undelayed", delays=False)


def tokens_passed(code, lines):
    summary = [line for line in lines if line.startswith("power-up")]
    errors = [line for line in lines if line.startswith("ERROR")]
    assert code == 0, "\n".join(errors[:10]) or "\n".join(lines[-5:])
    assert summary and f"{sim.TOKENS} of {sim.TOKENS} tokens, 0 errors" in summary[0]


# RTL NETLIST
@pytest.mark.parametrize("state", sim.POWER_UP_STATES)
def test_rtl_from_every_power_up_state(rtl, state):
    tokens_passed(*sim.run(rtl, [f"+power={state}", f"+seed={sim.SEED}", f"+tokens={sim.TOKENS}"]))


@pytest.mark.parametrize("case", sim.MUST_FAIL)
def test_broken_run_fails(rtl, rtl_undelayed, case):
    plusargs, message = sim.MUST_FAIL[case]
    code, lines = sim.run(rtl_undelayed if case == sim.NO_DELAYS else rtl, plusargs)
    assert code != 0
    assert any(line.startswith("ERROR") and re.search(message, line) for line in lines)


def test_missing_cell_model_is_refused(tmp_path):
    with pytest.raises(sim.SimError, match="no cell model"):
        sim.compile_bench(sim.GLUE / "elv_pipe2.v", tmp_path, "test_missing")


# ROUTED NETLIST
# A missing routed block fails these tests, because `make glue` runs before them.
@pytest.fixture(scope="module")
def routed():
    netlist = RESULTS / "6_final.v"
    assert netlist.is_file(), f"no routed block in {RESULTS}; run make glue first"
    return netlist


@pytest.mark.parametrize("state", sim.POWER_UP_STATES)
def test_routed_from_every_power_up_state(routed, state):
    vvp = sim.compile_bench(routed, CELLS, "test_routed")
    tokens_passed(*sim.run(vvp, [f"+power={state}", f"+seed={sim.SEED}", f"+tokens={sim.TOKENS}"]))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_routed_with_parasitics(routed, corner):
    sdf = sim.write_sdf(corner, RESULTS, LIBERTY, f"test_routed_{corner}")
    vvp = sim.compile_bench(routed, CELLS, f"test_routed_{corner}", sdf=sdf)
    for state in sim.POWER_UP_STATES:
        tokens_passed(*sim.run(vvp, [f"+power={state}", f"+seed={sim.SEED}", f"+tokens={sim.TOKENS}", "+strict"]))
