"""Jitter of the project's fa64 runs against signoff's own runs"""

from pathlib import Path

import pytest

from ember.benches import agree

ROOT = Path(__file__).parent.parent.parent
RESULTS = ROOT / "build" / "benches" / "figures.json"
LIMITS = [ROOT / "signoff" / "central.limits.toml", ROOT / "signoff" / "ember.limits.toml"]


@pytest.mark.parametrize("bench", ["fa64_fadb", "fa64_famir"])
@pytest.mark.parametrize("config", ["central", "ember"])
def test_fa64_jitter_agrees_with_signoff(config, bench):
    report = ROOT / "build" / "signoff" / config / "report.json"
    theirs = agree.signoff_figures(report, f"{bench}.jitter_ps", LIMITS)
    own = agree.own_figures(RESULTS, bench, "jitter_ps")
    for corner, value in sorted(theirs.items()):
        limit = agree.tolerance(own[corner], value)
        print(f"{config}, {bench} at {corner}: make benches {own[corner]:.2f} ps, signoff "
              f"{value:.2f} ps, within {limit:.2f} ps")
        assert agree.agrees(own[corner], value)
