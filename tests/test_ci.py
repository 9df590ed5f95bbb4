import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LISTING = ROOT / ".ci" / "list-pending"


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
