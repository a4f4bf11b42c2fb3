# ==================================================================================================
# tiq5/trim.py -- the production trim procedure
# ==================================================================================================
"""The production trim of tiq5: one search per part, at 27 C and 1.2 V.

The input is held at 460 mV (mid-scale: the 15/16 transition T16 should sit there). Raising TRIM
raises the array's rail VREG and with it every threshold (dT16/dVREG is about 0.5), so the code
read at 460 mV falls as TRIM rises. The search finds the boundary: the lowest TRIM whose code is
15 or less, i.e. the first rail at which T16 has reached 460 mV. The residual offset is then
between 0 and one trim step of T16 (s x 6.45 mV, about 0.55 LSB), on the positive side.

Search: successive approximation over TRIM[4:0], MSB first, keeping a bit while the code is still
16 or more (T16 still below 460 mV), which gives the highest TRIM whose code is >= 16; the chosen
TRIM is the next one. Where even TRIM 0 reads 15 or less, or TRIM 31 still reads 16 or more, the
part lies beyond the trim's reach: the procedure reports the end code and the offset left, so that
the part is judged unmet rather than voided.

Reads: every code is read through the plant's serial output. After a change of TRIM or of the
input, the first word may be stale (captured while the rail moved), so it is dropped; a code is
accepted only as two equal words in a row, trying at most MAX_WORDS words. An absent word (no
SYNC) or a garbled one (a bit that is neither 0 nor 1, or a wrong length) stops the procedure with
TrimError: no trim is applied.

The plant interface (a simulation or, in tests, a fake):
    set_trim(code)         drive TRIM[4:0]
    set_input(mv)          drive the input, in mV; approach='up' or 'down' first takes the input
                           to the bottom or top of the range for one conversion (the state the
                           comparators come from)
    read_words(n)          the next n serial words, in order, as received: each a string of five
                           '0'/'1' characters, LSB first, or None where no word came
"""
from dataclasses import dataclass, field

LSB_MV = 6.25
MID_MV = 460.0
TRIM_BITS = 5
TRIM_MAX = (1 << TRIM_BITS) - 1
UNTRIMMED = 16          # TRIM at reset: the MSB alone, VREG about 0.823 V
MAX_WORDS = 6           # the stale first word, then up to five for two equal ones in a row


class TrimError(RuntimeError):
    """The plant gave no usable code: the part is not trimmed."""


@dataclass
class TrimResult:
    code: int                       # the TRIM applied
    in_reach: bool                  # False: the boundary lies beyond TRIM 0 or 31
    offset_before_lsb: float = None
    offset_after_lsb: float = None
    reads: list = field(default_factory=list)   # (trim, code) in the order read


def decode_word(word):
    """A received word (five '0'/'1' characters, LSB first) as an integer; TrimError otherwise."""
    if word is None:
        raise TrimError("absent read: no word came where one was due")
    if len(word) != TRIM_BITS or any(ch not in "01" for ch in word):
        raise TrimError(f"garbled read: {word!r}")
    return sum(1 << i for i, ch in enumerate(word) if ch == "1")


def read_code(plant):
    """One code: the first word after a change dropped, then words until two equal ones come in
    a row (three words at least, MAX_WORDS at most)."""
    words = plant.read_words(3)
    if len(words) < 3:
        raise TrimError(f"absent read: {len(words)} words where 3 were asked")
    codes = [decode_word(w) for w in words[1:]]
    while codes[-1] != codes[-2]:
        if len(words) >= MAX_WORDS:
            raise TrimError(f"no two equal words in a row: {codes}")
        more = plant.read_words(1)
        if len(more) != 1:
            raise TrimError("absent read: no word where one was asked")
        words += more
        codes.append(decode_word(more[0]))
    return codes[-1]


def code_at(plant, trim, reads):
    plant.set_trim(trim)
    c = read_code(plant)
    reads.append((trim, c))
    return c


def search(plant):
    """Sets and returns the TRIM code; the plant holds the input at 460 mV. On TrimError the
    plant is put back to the untrimmed code before the error goes on."""
    try:
        return _search(plant)
    except TrimError:
        plant.set_trim(UNTRIMMED)
        raise


def _search(plant):
    plant.set_input(MID_MV)
    reads = []
    high = 0                        # highest TRIM known to read >= 16 (if any is)
    found_high = False
    for bit in reversed(range(TRIM_BITS)):
        trial = high | (1 << bit)
        if code_at(plant, trial, reads) >= 16:
            high = trial
            found_high = True
    if not found_high and code_at(plant, 0, reads) < 16:
        # T16 is above 460 mV even on the lowest rail
        plant.set_trim(0)
        return TrimResult(code=0, in_reach=False, reads=reads)
    if high == TRIM_MAX:
        # T16 is below 460 mV even on the highest rail
        plant.set_trim(TRIM_MAX)
        return TrimResult(code=TRIM_MAX, in_reach=False, reads=reads)
    chosen = high + 1
    plant.set_trim(chosen)
    return TrimResult(code=chosen, in_reach=True, reads=reads)


def t16_sampled(plant, lo_mv, hi_mv, approach, steps, read=read_code):
    """T16 in sampled mode by bisection between lo_mv (reads <= 15) and hi_mv (reads >= 16);
    each read comes after a conversion at the bottom ('up') or top ('down') of the range.
    read(plant) gives the code of the input last set (by default through the serial words)."""
    for _ in range(steps):
        mid = 0.5 * (lo_mv + hi_mv)
        plant.set_input(mid, approach=approach)
        if read(plant) >= 16:
            hi_mv = mid
        else:
            lo_mv = mid
    return 0.5 * (lo_mv + hi_mv)


def offset_lsb(t16_mv):
    return (t16_mv - MID_MV) / LSB_MV


def trim(plant, measure=None):
    """The whole procedure: offset before trim (if measure is given: a function of the plant that
    returns T16 in mV), the search, and the offset after it."""
    before = None
    if measure is not None:
        plant.set_trim(UNTRIMMED)
        before = offset_lsb(measure(plant))
    result = search(plant)
    result.offset_before_lsb = before
    if measure is not None:
        result.offset_after_lsb = offset_lsb(measure(plant))
    return result
