import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import deck  # noqa: E402
import enc_sweep  # noqa: E402

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
op
print v(b)
.endc
.end
"""


def test_good_deck_runs(tmp_path):
    path = tmp_path / "divider.sp"
    path.write_text(DIVIDER)
    deck.run(path)
    assert "v(b) = 5.000000e-01" in (tmp_path / "divider.log").read_text()


@pytest.mark.parametrize("change", [
    ("r2 b 0 1k\n", "r2 b 0 1k\n.include absent.spice\n"),
    ("print v(b)", "print v(nowhere)"),
])
def test_failed_deck_raises(tmp_path, change):
    path = tmp_path / "divider.sp"
    path.write_text(DIVIDER.replace(*change))
    with pytest.raises(deck.SimulationError):
        deck.run(path)


def test_includes_are_inlined(tmp_path):
    (tmp_path / "part.spice").write_text("r3 b 0 2k\n")
    path = tmp_path / "top.sp"
    path.write_text(f"top\n.include {tmp_path / 'part.spice'}\n.end\n")
    assert deck.inline(path) == "top\nr3 b 0 2k\n\n.end\n"


def test_sweep_needs_the_bench_figures(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        enc_sweep.read_figures(tmp_path / "command.log")
    log = tmp_path / "command.log"
    figures = {name: 500.0 for name in enc_sweep.FIGURES}
    figures["peak_error_pct"] = 0.57
    log.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()
                           if name != "transistor_enc_20p_e"))
    with pytest.raises(ValueError, match="transistor_enc_20p_e"):
        enc_sweep.read_figures(log)
    log.write_text(log.read_text() + "transistor_enc_20p_e = garbled\n")
    with pytest.raises(ValueError, match="transistor_enc_20p_e"):
        enc_sweep.read_figures(log)
    log.write_text(log.read_text().replace("garbled", "768.0"))
    assert enc_sweep.read_figures(log)["peak_error_pct"] == 0.57
