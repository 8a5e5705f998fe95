# ------------------------------------------------------------------------------
# filter2_model.py    reference model of the two-channel filter
# ------------------------------------------------------------------------------

from deglitch_model import DeglitchModel

DISCARDED_DECISIONS = 3


class Filter2Model:
    def __init__(self):
        self.channel1 = DeglitchModel()
        self.channel2 = DeglitchModel()
        self.rst_n = 0
        self.en2 = 0
        self.decisions = 0

    @property
    def cleared(self):
        return not (self.rst_n and self.en2)

    def set_rst_n(self, value):
        self.rst_n = value
        if not value:
            self.channel1.reset()
        self.clear()

    def set_en2(self, value):
        self.en2 = value
        self.clear()

    def clear(self):
        if self.cleared:
            self.decisions = 0
            self.channel2.reset()

    # Called at the start of each gated pulse. Only pulses that begin while
    # neither reset is active count.
    def decision_begins(self):
        if not self.cleared:
            self.decisions += 1

    @property
    def rst2_n(self):
        return int(not self.cleared and self.decisions > DISCARDED_DECISIONS)

    def clock(self, flags1, flags2):
        if self.rst_n:
            self.channel1.sample(*flags1)
        if self.rst2_n:
            self.channel2.sample(*flags2)

    @property
    def pgood(self):
        return self.channel1.pgood if self.rst_n else 0

    @property
    def pgood2(self):
        return self.channel2.pgood if self.rst2_n else 0
