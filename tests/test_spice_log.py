"""ngspice log reading"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.lib import spice  # noqa: E402

STEPPED = ("Note: Starting dynamic gmin stepping\n"
           "Warning: singular matrix:  check node n.xbias.nmpc4#di\n"
           "Note: Dynamic gmin stepping completed\n")


def test_singular_matrix_fails_a_plain_read():
    assert spice.failure_lines(STEPPED) == ["Warning: singular matrix:  check node n.xbias.nmpc4#di"]


def test_stepping_that_completed_passes_its_singular_matrix():
    assert spice.stepped_failures(STEPPED) == []


def test_stepping_that_did_not_complete_keeps_its_singular_matrix():
    text = STEPPED.replace("Note: Dynamic gmin stepping completed\n", "")
    assert spice.stepped_failures(text) == ["Warning: singular matrix:  check node n.xbias.nmpc4#di"]


def test_other_errors_still_fail_after_completed_stepping():
    text = STEPPED + "Error: Transient op failed, timestep too small\n"
    assert spice.stepped_failures(text) == ["Error: Transient op failed, timestep too small"]


def test_clean_log_has_no_failure():
    assert spice.stepped_failures("Note: Simulation executed from .control section\n") == []
    assert spice.failure_lines("") == []
