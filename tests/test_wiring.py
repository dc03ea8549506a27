"""The loop-gain bench carries the same top-level wiring as the circuit."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BROKEN = {"refsense_loop": "refsense", "trimsense_loop": "trimsense", "tail_loop": "tail"}


def instances(text):
    lines = re.sub(r"\n\+", " ", text).lower().splitlines()
    return sorted(re.sub(r"\s+", " ", line).strip() for line in lines if line.startswith("x"))


def test_stb_wiring_equals_the_top_level():
    top = re.search(r"(?ms)^\.subckt rouvane.*?^\.ends", (ROOT / "ip" / "rouvane.sp").read_text())[0]
    expected = [re.sub(r"\bgnd\b", "0", line) for line in instances(top)]
    deck = instances((ROOT / "bench" / "stb.sp").read_text())
    for loop, net in BROKEN.items():
        deck = [re.sub(rf"\b{loop}\b", net, line) for line in deck]
    fixture = instances((ROOT / "bench" / "fixture.inc").read_text())
    assert sorted(line for line in deck if line not in fixture) == expected
