# ------------------------------------------------------------------------------
# deglitch_model.py    reference model of the deglitch filter
# ------------------------------------------------------------------------------

DEASSERT_SAMPLES = 4
ASSERT_SAMPLES   = 8


def in_window(above_uv, above_ov):
    return bool(above_uv) and not above_ov


class DeglitchModel:
    def __init__(self):
        self.reset()

    def reset(self):
        self.pgood = 0
        self.run = 0

    def sample(self, above_uv, above_ov):
        inside = in_window(above_uv, above_ov)
        if inside == bool(self.pgood):
            self.run = 0
            return self.pgood

        self.run += 1
        needed = DEASSERT_SAMPLES if self.pgood else ASSERT_SAMPLES
        if self.run == needed:
            self.pgood = int(inside)
            self.run = 0
        return self.pgood
