import os
import sys
from pathlib import Path

import numpy as np

from golane import detector
from golane.delay_steps import crossings
from golane.spice import WrdataError, read_wrdata

UI = 1.0 / 12e9
WORD = 16
BYTE = 8

# flop outputs in the order of the byte's bits, the even deserializer's q0 first
BYTE_FLOPS = ["v(fe0)", "v(fo0)", "v(fe1)", "v(fo1)", "v(fe2)", "v(fo2)", "v(fe3)", "v(fo3)"]
COLUMNS = (["v(stop)", "v(vdd)", "v(det_en)", "v(ck1g5)", "v(pad)", "v(ref)", "v(up)", "v(clk)",
            "v(decision)"] + BYTE_FLOPS + ["v(fsign)", "v(fvalid)"])

# rx_lane counts a sign against the bytes three and two ck1g5 edges before its strobe
STROBE_BYTES = 3

# fewest words compared when a latency is read from the signs
WORDS_COMPARED = 3

# the decision is read this long before the next word's clock
DECISION_BEFORE = 10e-12


class WordTimingError(ValueError):
    pass


def read_wave(path):
    """The bench's columns from a wrdata file, each present, finite and of the same length."""
    try:
        data = read_wrdata(path)
    except (FileNotFoundError, WrdataError) as error:
        raise WordTimingError(str(error)) from None
    missing = [name for name in COLUMNS if name not in data]
    if missing:
        raise WordTimingError(f"{path}: no column {', '.join(missing)}")
    wave = {"time": np.asarray(data["time"], dtype=float)}
    wave |= {name: np.asarray(data[name], dtype=float) for name in COLUMNS}
    if len(wave["time"]) < 2:
        raise WordTimingError(f"{path}: fewer than two rows")
    return wave


def rises(t, v, level):
    try:
        return detector.edges(t, v, level)
    except detector.DetectorError as error:
        raise WordTimingError(str(error)) from None


def levels_at(t, v, times, vdd):
    """Logic levels at times; a sample between a quarter and three quarters of vdd fails."""
    try:
        return detector.logic_levels(t, v, times, vdd)
    except detector.DetectorError as error:
        raise WordTimingError(str(error)) from None


def bit_grid(t, pad, ref, ui=UI):
    """Bit boundaries of the line: the time of boundary 0 (the first pad crossing), the indices
    of the boundaries that hold a transition, and the value of every whole bit after boundary 0.
    Bit b lies between boundaries b and b + 1."""
    line = np.asarray(pad, dtype=float) - np.asarray(ref, dtype=float)
    times, _ = crossings(t, line, 0.0)
    if len(times) < 2:
        raise WordTimingError(f"pad crosses ref {len(times)} times")
    position = (times - times[0]) / ui
    index = np.round(position).astype(int)
    residue = position - index
    if np.max(np.abs(residue)) > 0.25:
        worst = int(np.argmax(np.abs(residue)))
        raise WordTimingError(f"pad crossing at {times[worst] * 1e9:.4f} ns is "
                              f"{residue[worst]:+.2f} ui off the bit grid")
    if np.any(np.diff(index) < 1):
        raise WordTimingError("two pad crossings within one bit boundary")
    t0 = times[0] + ui * residue.mean()
    count = int(np.floor((t[-1] - t0) / ui))
    centres = t0 + (np.arange(count) + 0.5) * ui
    bits = (np.interp(centres, t, line) > 0).astype(int)
    return t0, index, bits


def byte_offset(captured, bits):
    """The bit c at which captured byte 0 starts, so that byte j holds bits c + 8j to c + 8j + 7.
    Bytes that reach outside the known bits are not compared; every other byte must match, and
    exactly one c may fit.

    A line longer than its PRBS7 period repeats, so an offset one period away matches the few
    bytes that it leaves inside the line. An offset has to place at least half the captured
    bytes on the line's bits to count."""
    least = max(2, (len(captured) + 1) // 2)
    captured = np.asarray(captured, dtype=int)
    bits = np.asarray(bits, dtype=int)
    if captured.ndim != 2 or captured.shape[1] != BYTE:
        raise WordTimingError(f"captured bytes have shape {captured.shape}")
    fits = []
    for offset in range(-BYTE * len(captured), len(bits)):
        starts = offset + BYTE * np.arange(len(captured))
        inside = (starts >= 0) & (starts + BYTE <= len(bits))
        if np.count_nonzero(inside) < least:
            continue
        expected = np.array([bits[start:start + BYTE] for start in starts[inside]])
        if np.array_equal(expected, captured[inside]):
            fits.append(offset)
    if not fits:
        raise WordTimingError("the captured bytes match the line's bits at no offset")
    if len(fits) > 1:
        raise WordTimingError(f"the captured bytes match the line's bits at offsets {fits}")
    return fits[0]


def transition_bits(up, t0, transitions, ui=UI, longest=3):
    """The boundary whose transition each up pulse answers. The pulses share one delay after
    their transitions, a fraction of a ui read from the pulses themselves plus a whole number
    of ui; that number must be the only one that puts every pulse on a transition."""
    up = np.asarray(up, dtype=float)
    if len(up) == 0:
        raise WordTimingError("no up pulse")
    position = (up - t0) / ui
    angle = 2 * np.pi * position
    fraction = (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1.0
    shifted = position - fraction
    whole = np.round(shifted).astype(int)
    if np.max(np.abs(shifted - whole)) > 0.3:
        raise WordTimingError("up pulses do not keep one delay after the line's transitions")
    transitions = set(int(b) for b in transitions)
    fits = [delay for delay in range(longest)
            if all(int(b) in transitions for b in whole - delay)]
    if not fits:
        raise WordTimingError("an up pulse follows no transition of the line")
    if len(fits) > 1:
        raise WordTimingError(f"up pulses fit delays of {[d + fraction for d in fits]} ui alike")
    return whole - fits[0]


def word_window(accepted):
    """First and last bit of word 0 that any word accepted a transition into, with word w
    taken 16 w bits later, from the bits that each word accepted (a list of lists, one a word).
    The first is the word's start as the detector sees it."""
    first, last = None, None
    for word, bits in enumerate(accepted):
        if len(bits) == 0:
            continue
        early = min(bits) - WORD * word
        late = max(bits) - WORD * word
        first = early if first is None else min(first, early)
        last = late if last is None else max(last, late)
    if first is None:
        raise WordTimingError("no word accepted a transition")
    return first, last


def first_bytes(start, offset, words):
    """Bits from the start of a byte pair to the word's start (-4 to 3), and the first byte of
    each word."""
    shift = (start - offset + 4) % BYTE - 4
    first = (start - shift - offset) // BYTE + 2 * np.arange(words)
    return shift, first


def check_pairs(accepted, offset, first):
    for word, bits in enumerate(accepted):
        held = sorted(set((int(b) - offset) // BYTE for b in bits))
        if any(byte not in (first[word], first[word] + 1) for byte in held):
            raise WordTimingError(f"word {word} accepted transitions from bytes {held}, "
                                  f"more than the pair from byte {first[word]}")


def strobe_edges(valid):
    """Edges that carry a strobe, checked to come on every other edge to the last."""
    edges = np.flatnonzero(np.asarray(valid, dtype=int))
    if len(edges) < 2:
        raise WordTimingError(f"{len(edges)} strobes")
    if np.any(np.diff(edges) != 2):
        raise WordTimingError(f"strobes at edges {edges.tolist()}, not every other edge")
    if len(valid) - 1 - edges[-1] > 1:
        raise WordTimingError(f"strobes stop at edge {edges[-1]} of {len(valid)}")
    return edges


def latency(first, decisions, edges, signs, least=WORDS_COMPARED):
    """Bytes from a word's first byte to the strobe that carries its decision: of the
    latencies of the strobes' parity from 0 to 5, the one whose signs match the decisions best.
    first and decisions run over words, signs over edges."""
    first = np.asarray(first, dtype=int)
    parity = int(edges[0] - first[0]) % 2
    strobed = set(int(e) for e in edges)
    scores = {}
    for bytes_after in (parity, parity + 2, parity + 4):
        pairs = [(decision, signs[f + bytes_after]) for f, decision in zip(first, decisions)
                 if f + bytes_after in strobed]
        if len(pairs) >= least:
            scores[bytes_after] = np.mean([d != s for d, s in pairs])
    if not scores:
        raise WordTimingError(f"fewer than {least} words have a strobe at any latency")
    best = min(scores.values())
    winners = [b for b, score in scores.items() if score == best]
    if len(winners) > 1:
        raise WordTimingError(f"the signs fit latencies of {winners} bytes alike")
    return winners[0]


def sign_mismatches(first, decisions, edges, signs, bytes_after=STROBE_BYTES):
    """Strobes whose sign differs from the decision of the word whose first byte lies
    bytes_after edges before them. A strobe whose bytes are no word's pair counts; one that
    names a word outside the run does not."""
    first = np.asarray(first, dtype=int)
    by_byte = {int(f): d for f, d in zip(first, decisions)}
    count = 0
    for edge in edges:
        named = int(edge) - bytes_after
        if (named - first[0]) % 2:
            count += 1
        elif named in by_byte:
            count += int(signs[edge] != by_byte[named])
    return count


def measure(wave, ui=UI):
    t = wave["time"]

    # run reached its stop
    stop = float(wave["v(stop)"][-1]) * 1e-9
    if abs(t[-1] - stop) > 1e-12:
        raise WordTimingError(f"run stopped at {t[-1] * 1e9:.4f} ns of {stop * 1e9:.4f} ns")
    vdd = float(np.median(wave["v(vdd)"]))
    if vdd <= 0:
        raise WordTimingError("supply is not up")
    half = 0.5 * vdd

    # enable
    enabled = rises(t, wave["v(det_en)"], half)
    if len(enabled) != 1:
        raise WordTimingError(f"det_en rises {len(enabled)} times")
    start = enabled[0]

    # bytes the logic captured, read halfway to the next edge
    edges = rises(t, wave["v(ck1g5)"], half)
    edges = edges[edges > start]
    if len(edges) < 2:
        raise WordTimingError(f"{len(edges)} ck1g5 edges after det_en")
    reads = np.append(0.5 * (edges[1:] + edges[:-1]), edges[-1] + 0.5 * (edges[-1] - edges[-2]))
    keep = reads < t[-1]
    edges, reads = edges[keep], reads[keep]
    captured = np.column_stack([1 - levels_at(t, wave[name], reads, vdd) for name in BYTE_FLOPS])
    signs = 1 - levels_at(t, wave["v(fsign)"], reads, vdd)
    valid = 1 - levels_at(t, wave["v(fvalid)"], reads, vdd)

    # bytes on the line's bits
    t0, transitions, bits = bit_grid(t, wave["v(pad)"], wave["v(ref)"], ui)
    offset = byte_offset(captured, bits)

    # words between the comparator's clocks
    clocks = rises(t, wave["v(clk)"], half)
    clocks = clocks[clocks > start]
    if len(clocks) < 3:
        raise WordTimingError(f"{len(clocks)} comparator clocks after det_en")
    spacing = np.diff(clocks) / ui
    if np.any(np.abs(spacing - WORD) > 1):
        raise WordTimingError(f"comparator clocks {spacing.min():.2f} to {spacing.max():.2f} "
                              "ui apart, not once a word")
    decisions = levels_at(t, wave["v(decision)"], clocks[1:] - DECISION_BEFORE, vdd)

    # transitions each word accepted
    up = rises(t, wave["v(up)"], half)
    up = up[up > start]
    answered = transition_bits(up, t0, transitions, ui)
    word = np.searchsorted(clocks, up, side="left")
    accepted = [answered[word == w].tolist() for w in range(len(clocks) + 1)]

    # word on the bytes
    first_bit, last_bit = word_window(accepted)
    shift, first = first_bytes(first_bit, offset, len(accepted))
    check_pairs(accepted, offset, first)

    # strobes and signs
    strobed = strobe_edges(valid)
    if decisions.min() == decisions.max():
        raise WordTimingError(f"all {len(decisions)} decisions are {decisions[0]}")
    bytes_after = latency(first[:len(decisions)], decisions, strobed, signs)
    return {
        "word_bits": shift,
        "window_bits": last_bit - first_bit + 1,
        "strobe_bytes": bytes_after,
        "sign_mismatches": sign_mismatches(first[:len(decisions)], decisions, strobed, signs),
        "strobes": len(strobed),
        "decisions_high": int(decisions.sum()),
        "decisions_low": int(len(decisions) - decisions.sum()),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(read_wave(folder / "word_timing.txt"))
    except WordTimingError as error:
        print(f"word_timing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
