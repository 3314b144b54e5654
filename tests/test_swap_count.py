import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def rtl_count():
    text = (ROOT / "rtl" / "bauxite_sequencer.sv").read_text()
    found = re.findall(r"parameter int unsigned SWAP_SETTLE_COUNT = (\d+)", text)
    assert len(found) == 1, "SWAP_SETTLE_COUNT not found once in the sequencer"
    return int(found[0])


def deck_count():
    text = (ROOT / "benches" / "swap_settling.sp").read_text()
    found = re.findall(r"^\.param swap_count = (\d+)$", text, re.M)
    assert len(found) == 1, "swap_count not found once in the swap deck"
    return int(found[0])


# The swap deck places READY where the sequencer raises it.
def test_deck_reads_the_sequencer_count():
    assert deck_count() == rtl_count()
