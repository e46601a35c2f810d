"""Committed stimuli against their generator"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import stimuli


def test_committed_stimuli_match_generator(tmp_path):
    stimuli.main(tmp_path)
    for fresh in sorted(tmp_path.glob("prbs7_*.inc")):
        committed = ROOT / "tests" / "cases" / fresh.name
        assert committed.exists(), f"{committed} is missing; run make stimuli"
        assert committed.read_text() == fresh.read_text(), f"{committed} is stale; run make stimuli"
