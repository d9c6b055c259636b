"""The loop benches measure R and C on copies of the comparator's reference devices: same kind, same sizes."""

import re
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).parent.parent


def instances(path, prefix, model):
    found = Counter()
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or not re.fullmatch(prefix + r"\d*", fields[0], re.IGNORECASE) or model not in fields:
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        found[(model, sizes.get("w"), sizes.get("l"), sizes.get("b", "0"))] += 1
    return found


def test_reference_resistor_copy():
    block = instances("blocks/comp.spice", "XR", "rppd")
    copy = instances("benches/reference.spice", "XRref", "rppd")
    assert block and block == copy


def test_reference_capacitor_copy():
    copy = instances("benches/reference.spice", "XCref", "cap_cmim")
    assert sum(copy.values()) == 1
    for prefix, units in [("XCS", 4), ("XCE", 12)]:
        block = instances("blocks/comp.spice", prefix, "cap_cmim")
        assert set(block) == set(copy) and sum(block.values()) == units


def test_loop_decks_include_the_copies():
    for deck in ["regulate", "relock"]:
        assert ".include benches/reference.spice" in (ROOT / "benches" / f"{deck}.sp").read_text()
