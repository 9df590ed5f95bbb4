import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LISTING = ROOT / ".ci" / "list-pending"
CORES = ROOT / ".ci" / "cores"


def listing(path):
    return subprocess.run(["bash", str(LISTING), str(path)], capture_output=True, text=True)


def test_empty_list_passes(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items of the dikeep library, one a line: KEY  reason\n\n# specification rows\n")
    result = listing(pending)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_rows_are_printed(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# header\n\ndikeep:routed  the block is not placed and routed yet\n\n"
                       "# next release\nnext:cell:dikeep_tmrdffr_1  next-release cell\n")
    result = listing(pending)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["dikeep:routed  the block is not placed and routed yet",
                                          "next:cell:dikeep_tmrdffr_1  next-release cell"]


def test_missing_list_fails(tmp_path):
    result = listing(tmp_path / "absent")
    assert result.returncode != 0
    assert result.stdout == ""


def test_run_script_uses_listing():
    script = (ROOT / ".ci" / "run").read_text()
    assert ".ci/list-pending signoff/pending" in script
    assert "grep -v '^#' signoff/pending" not in script


def test_run_script_pins_inherited_cores():
    script = (ROOT / ".ci" / "run").read_text()
    assert "cores=$(.ci/cores) || exit 1" in script
    assert "taskset -c 0,1" not in script


# choice of the two cores

def cores(*arguments, pin=None):
    command = ["bash", str(CORES), *arguments]
    if pin is not None:
        command = ["taskset", "-c", ",".join(map(str, pin)), *command]
    return subprocess.run(command, capture_output=True, text=True)


@pytest.mark.parametrize("allowed, chosen", [
    ("0-7", "0,1"),
    ("6-7", "6,7"),
    ("3,5", "3,5"),
    ("5,3", "3,5"),
    ("0-3,8", "0,1"),
    ("4,8-11", "4,8"),
    ("2-3,6", "2,3"),
    ("6,2-3", "2,3"),
    ("7,0-99999999", "0,1"),
])
def test_two_lowest_cores(allowed, chosen):
    result = cores(allowed)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{chosen}\n"


@pytest.mark.parametrize("allowed, cpu", [("5", 5), ("2,2", 2), ("4-4", 4)])
def test_one_core_fails(allowed, cpu):
    result = cores(allowed)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"cores: only CPU {cpu} is allowed ('{allowed}'), and CI needs two\n"


@pytest.mark.parametrize("allowed", ["", "a", "3-1", "0,,1", "0,1,", "0-", "-3", "1 2", "0-3:2", "0-3\n8"])
def test_garbled_list_fails(allowed):
    result = cores(allowed)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"cores: unreadable CPU list '{allowed}'\n"


# the affinity is read from the process, so these use CPUs the test run was itself given

def test_inherited_affinity():
    allowed = sorted(os.sched_getaffinity(0))
    if len(allowed) < 2:
        pytest.fail(f"the test run is allowed only CPU {allowed}, and this test needs two")
    pair = allowed[-2:]
    result = cores(pin=reversed(pair))
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{pair[0]},{pair[1]}\n"


def test_inherited_single_core_fails():
    cpu = max(os.sched_getaffinity(0))
    result = cores(pin=[cpu])
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == f"cores: only CPU {cpu} is allowed ('{cpu}'), and CI needs two\n"
