import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "flow" / "build.tcl"
RESULTS = "results/sky130hd/kirlock_ctrl/base"


def fake_flow(home, recipe):
    home.mkdir()
    (home / "Makefile").write_text(f"all:\n\techo run >> $(MARK)\n{recipe}")


def build(home, work, mark):
    return subprocess.run(["tclsh", str(BUILD), str(home), str(work)], capture_output=True, text=True,
                          env=dict(os.environ, MARK=str(mark)))


def test_route_is_made_once(tmp_path):
    home, work, mark = tmp_path / "flow", tmp_path / "work", tmp_path / "runs"
    files = " ".join(f"$(WORK_HOME)/{RESULTS}/6_final.{kind}" for kind in ("odb", "spef", "v"))
    fake_flow(home, f"\tmkdir -p $(WORK_HOME)/{RESULTS}\n\tfor f in {files}; do echo x > $$f; done\n")
    assert build(home, work, mark).returncode == 0
    assert build(home, work, mark).returncode == 0
    assert mark.read_text().count("run") == 1
    assert (work / "built").exists()


def test_failed_route_fails_again_at_once(tmp_path):
    home, work, mark = tmp_path / "flow", tmp_path / "work", tmp_path / "runs"
    fake_flow(home, "\texit 1\n")
    first = build(home, work, mark)
    second = build(home, work, mark)
    assert first.returncode != 0 and second.returncode != 0
    assert "failed before" in second.stderr
    assert mark.read_text().count("run") == 1
    assert not (work / "built").exists()


def test_route_missing_a_file_is_not_done(tmp_path):
    home, work, mark = tmp_path / "flow", tmp_path / "work", tmp_path / "runs"
    fake_flow(home, f"\tmkdir -p $(WORK_HOME)/{RESULTS}\n\techo x > $(WORK_HOME)/{RESULTS}/6_final.odb\n")
    result = build(home, work, mark)
    assert result.returncode != 0
    assert "wrote no 6_final.spef" in result.stderr
    assert not (work / "built").exists()
