import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import restart_deck  # noqa: E402


def test_restart_deck_matches_its_generator():
    assert (ROOT / "benches/restart.sp").read_text() == restart_deck.deck()


def test_cell_start_states_match_their_generator():
    import cells_ic
    assert (ROOT / "benches/cells_ic.inc").read_text() == cells_ic.text()
