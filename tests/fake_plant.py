# ==================================================================================================
# tests/fake_plant.py -- a fake converter for the trim tests
# ==================================================================================================
"""A fake converter for the trim procedure's tests: an ideal 5-bit transfer whose mid-scale
transition moves with the rail, a stale first word after every change, and optional faults."""
from tiq5.trim import LSB_MV, TRIM_MAX

VREG_STEP_MV = 200.0 / 31        # the ladder's rail step
UNTRIMMED = 16


class FakePlant:
    def __init__(self, t16_untrimmed_mv, s=0.53, stale="previous", hysteresis_mv=0.0,
                 words=None):
        self.t16_untrimmed = t16_untrimmed_mv   # T16 at TRIM 16
        self.s = s                              # dT16 / dVREG
        self.stale = stale                      # what the first word after a change carries
        self.hysteresis = hysteresis_mv         # a falling input trips this much lower
        self.words = words                      # a fixed list of words to return instead
        self.trim = UNTRIMMED
        self.vin = 460.0
        self.came_from_above = False
        self.last_code = 0
        self.trims_set = []
        self.changed = True                     # the next word is the stale one
        self.served = 0                         # words of a fixed list already served

    def t16(self, trim=None):
        trim = self.trim if trim is None else trim
        return self.t16_untrimmed + self.s * VREG_STEP_MV * (trim - UNTRIMMED)

    def code(self):
        shift = -self.hysteresis if self.came_from_above else 0.0
        base = self.t16() - 16 * LSB_MV + shift
        n = int((self.vin - base) // LSB_MV)
        return min(max(n, 0), 31)

    def set_trim(self, code):
        if not 0 <= code <= TRIM_MAX:
            raise ValueError(f"TRIM {code} does not exist")
        self.trim = code
        self.trims_set.append(code)
        self.changed = True

    def set_input(self, mv, approach=None):
        if approach is not None:
            self.came_from_above = approach == "down"
        self.vin = mv
        self.changed = True

    @staticmethod
    def word(code):
        return "".join("1" if code >> i & 1 else "0" for i in range(5))

    def read_words(self, n):
        if self.words is not None:
            out = list(self.words[self.served:self.served + n])
            self.served += len(out)
            return out
        c = self.code()
        out = [self.word(c)] * n
        if self.changed and n:
            out[0] = self.word({"previous": self.last_code, "zero": 0, "full": 31}[self.stale])
            self.changed = False
        self.last_code = c
        return out
