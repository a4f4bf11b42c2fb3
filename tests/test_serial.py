# ==================================================================================================
# tests/test_serial.py -- tests of the CODE, DOUT and SYNC readers
# ==================================================================================================
"""Reading CODE, DOUT and SYNC from an eprint listing, and the ramp's two figures."""
import pytest

from tiq5 import serial

CLK = 125e-9
FRAME = 1e-6
NAMES = ["sync", "dout", "c4", "c3", "c2", "c1", "c0"]


def listing(codes, sent=None, delay=30e-9):
    """An eprint listing of frames captured at 1.5 us + n us with these CODEs; sent: the words
    put on DOUT (default: the codes), None for a frame without SYNC."""
    sent = codes if sent is None else sent
    rows = {0.0: [0] * 7}
    for n, (code, word) in enumerate(zip(codes, sent)):
        t_cap = 1.5e-6 + n * FRAME + delay
        rows[t_cap] = [0, 0] + [(code >> b) & 1 for b in range(4, -1, -1)]
        if word is None:
            continue
        for b in range(5):
            rows[t_cap + (b + 1) * CLK] = [1 if b == 0 else 0, (word >> b) & 1]
        rows[t_cap + 6 * CLK] = [0, 0]
    state, lines = [0] * 7, ["**** Results Data ****", "", "Time or Step"] + NAMES + [""]
    for t in sorted(rows):
        state[:len(rows[t])] = rows[t]
        lines.append(f"{t:.9e} " + " ".join(f"{b}s" for b in state))
    return "\n".join(lines) + "\n"


def read(text):
    return serial.words(serial.parse_eprint(text, NAMES), CLK, FRAME)


def test_known_answer():
    codes = [0, 0, 1, 5, 17, 31]
    frames = read(listing(codes))
    assert [c for _, c, _ in frames] == codes
    assert [w for _, _, w in frames] == codes
    assert frames[2][0] == pytest.approx(3.5e-6 + 30e-9)
    assert serial.serial_matches([c for _, c, _ in frames], [w for _, _, w in frames]) == 1


def test_every_code_in_order():
    codes = sorted(list(range(32)) * 4)
    assert serial.codes_in_order(codes) == 1
    assert serial.serial_matches(codes, list(codes)) == 1


def test_swapped_codes_fail():
    codes = sorted(list(range(32)) * 4)
    codes[39], codes[40] = codes[40], codes[39]        # 9, 10 -> 10, 9
    assert serial.codes_in_order(codes) == 0


def test_missing_code_fails():
    codes = [c for c in sorted(list(range(32)) * 4) if c != 0]
    assert serial.codes_in_order(codes) == 0


def test_swapped_word_fails():
    codes = [3, 4, 5]
    frames = read(listing(codes, sent=[3, 5, 4]))
    assert [c for _, c, _ in frames] == codes
    assert serial.serial_matches([c for _, c, _ in frames], [w for _, _, w in frames]) == 0


def test_word_a_frame_late_fails():
    codes = [3, 4, 5, 6]
    assert serial.serial_matches(codes, [None, 3, 4, 5]) == 0


def test_missing_sync_reads_as_missing_word():
    codes = [3, 4, 5]
    frames = read(listing(codes, sent=[3, None, 5]))
    assert [w for _, _, w in frames] == [3, None, 5]
    assert serial.serial_matches(codes, [w for _, _, w in frames]) == 0


def test_unknown_bit_is_no_word():
    text = listing([7]).replace("1s 1s 0s 0s 1s 1s 1s", "1s Uu 0s 0s 1s 1s 1s")
    frames = read(text)
    assert frames[0][2] is None
    assert serial.serial_matches([7], [None]) == 0


def test_empty_or_garbled_listing_fails():
    with pytest.raises(ValueError):
        serial.parse_eprint("no such vector\n", NAMES)
    assert serial.codes_in_order([]) == 0
    assert serial.serial_matches([], []) == 0
    assert serial.codes_in_order([0, None, 31]) == 0
