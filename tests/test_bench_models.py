import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "benches" / "lib"
CASES = ROOT / "tests" / "cases"

# bench models that may sit around the slice: the package's traces and far ends, the TX die's
# supply network, the neighbouring drivers and the other lanes' clock inputs. Every other block
# of the lane comes from circuits/
MODELS = {"channel.sp", "aggressor.sp", "neighbour.sp", "tx_supply.sp", "clock_fanout.sp"}

# lane, detector and model-block decks, as files or as the scripts that write them
DECKS = ["benches/lane.sp", "benches/lane.py", "benches/detector_path.sp",
         "benches/phase_detector.py", "golane/block_runs.py", "scripts/detector_spread.py",
         *sorted(str(path.relative_to(ROOT)) for path in (ROOT / "benches/blocks").glob("*.sp"))]


def library_subcircuits(folder):
    """Subcircuit name (lower case) to the file of benches/lib that defines it."""
    found = {}
    for path in sorted(folder.glob("*.sp")):
        for match in re.finditer(r"(?im)^\.subckt\s+(\S+)", path.read_text()):
            found[match[1].lower()] = path.name
    return found


def stand_ins(text, subcircuits, models=MODELS):
    """Lines of a deck or deck-writing script that place a subcircuit of a bench-library file
    other than the models, or include such a file."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        for name in re.findall(r"benches/lib/([\w.]+\.sp)", line):
            if name not in models:
                found.append((number, name))
        body = line.strip().lstrip("+(['f").lstrip("\"'")
        if not re.match(r"(?i)x\S*\s", body):
            continue
        words = [word for word in re.split(r"[\s\"',\])]+", body) if word and "=" not in word]
        if len(words) < 2:
            continue
        file = subcircuits.get(words[-1].lower())
        if file is not None and file not in models:
            found.append((number, words[-1]))
    return found


def test_models_exist():
    present = {path.name for path in LIBRARY.glob("*.sp")}
    assert MODELS <= present


@pytest.mark.parametrize("deck", DECKS)
def test_decks_take_slice_blocks_from_circuits(deck):
    subcircuits = library_subcircuits(LIBRARY)
    assert stand_ins((ROOT / deck).read_text(), subcircuits) == []


def test_stand_in_is_found():
    subcircuits = {"detector_logic": "detector_logic.sp", "channel": "channel.sp",
                   "aggressor_end": "aggressor.sp"}
    text = (CASES / "bench_stand_in.sp").read_text()
    found = stand_ins(text, subcircuits)
    assert [name for _, name in found] == ["detector_logic.sp", "detector_logic",
                                           "detector_logic", "DETECTOR_LOGIC"]
    assert stand_ins(text, subcircuits, MODELS | {"detector_logic.sp"}) == []

