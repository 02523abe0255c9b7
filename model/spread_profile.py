"""The ck_div side of the spread, bit for bit with rtl/sscg_spread_profile.sv and rtl/sscg_divider.sv."""

import mash

WIDTH = mash.WIDTH
CODE_MODULUS = 1 << (WIDTH + 5)     # ratio code: 5 integer bits and 24 fraction bits
HALF_MODULUS = 1 << 16
STOP_FEED = 1 << (WIDTH - 10)       # 2^-10 below the ratio while the stop rule waits
STOP_WINDOW = 1 << (WIDTH - 5)      # phase error within 1/32 of a VCO period

OFF, RUN, WAIT = "off", "run", "wait"


class SpreadDivider:
    """Triangle profile, stop rule, MASH and divider code on ck_div.

    ratio, step and half are the RATIO and SPREAD settings as ck_div sees them, and run is
    spread_en and spread_allowed after their synchronisers. Each may change between ticks.
    The ratio code walks from ratio x 2^24 down by step for half cycles and back up, and
    a triangle's settings are taken at its top. A cleared run takes effect at the next top.
    The MASH is then fed ratio - 2^-10 and stopped on the first edge whose running phase
    error lies within 1/32 of a VCO period, which clears it and the ratio's delay line.
    """

    def __init__(self, ratio=20, step=2097, half=800):
        self.ratio, self.step, self.half = ratio, step, half
        self.run = False
        self.divider = mash.Divider()

        # registers of the profile, at their reset values
        self.mode = OFF
        self.code = mash.RESET_RATIO << WIDTH
        self.taken = (mash.RESET_RATIO, 2097, 800)     # ratio, step and half of this triangle
        self.count = 0
        self.rising = False

        self.waited = 0
        self.stop_wait = None

    @property
    def spreading(self):
        return self.mode != OFF

    @property
    def phase(self):
        return self.divider.mash.phase / mash.MODULUS

    @property
    def p(self):
        return self.divider.p

    def tick(self):
        """One rising ck_div edge; p after it."""
        within = abs(self.divider.mash.phase) <= STOP_WINDOW
        stopping = self.mode == WAIT and within
        enable = self.mode == RUN or (self.mode == WAIT and not within)
        p = self.divider.tick(self.code >> WIDTH, self.code & (mash.MODULUS - 1), enable)

        ratio, step, half = self.taken
        count = (self.count + 1) % HALF_MODULUS
        at_top = self.mode == RUN and self.rising and count == half

        if self.run and (self.mode == OFF or at_top):
            # top of a triangle
            self.mode = RUN
            self.code = self.ratio << WIDTH
            self.taken = (self.ratio, self.step, self.half)
            self.count = 0
            self.rising = False
        elif self.mode == OFF:
            self.code = self.ratio << WIDTH
        elif at_top:
            self.mode = WAIT
            self.code = ((ratio << WIDTH) - STOP_FEED) % CODE_MODULUS
            self.waited = 0
        elif self.mode == RUN:
            self.count = count
            if self.rising:
                self.code = (self.code + step) % CODE_MODULUS
            else:
                self.code = (self.code - step) % CODE_MODULUS
                if count == half:
                    self.rising = True
                    self.count = 0
        else:
            self.waited += 1
            if stopping:
                self.mode = OFF
                self.code = self.ratio << WIDTH
                self.stop_wait = self.waited
        return p

    def ratios(self):
        """16 + p of each divider period in turn, for model/loop.py's Loop."""
        while True:
            yield 16 + self.tick()
