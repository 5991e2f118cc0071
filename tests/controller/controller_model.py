"""Reference model of the test-mode controller."""

SWITCHES = 16
PATHS = 8


def gray(index):
    return index ^ (index >> 1)


class ControllerModel:
    """Event-level model: apply each new set of input levels, then read the outputs."""

    def __init__(self):
        self.reset_n = 0
        self.test = 0
        self.strobe = 0
        self.index = 0

    @property
    def active(self):
        return self.reset_n == 1 and self.test == 1

    def apply(self, reset_n, test, strobe):
        rising = strobe == 1 and self.strobe == 0
        self.reset_n, self.test, self.strobe = reset_n, test, strobe

        # Clear while inactive, step on a strobe rising edge
        if not self.active:
            self.index = 0
        elif rising:
            self.index = (self.index + 1) % SWITCHES

    @property
    def index_gray(self):
        return gray(self.index)

    @property
    def run(self):
        return int(self.reset_n == 1 and self.test == 0)

    @property
    def plate_sel(self):
        return 1 << self.index if self.active else 0

    @property
    def hold_n(self):
        held = 0
        for switch in range(SWITCHES):
            if self.plate_sel >> switch & 1:
                held |= 1 << (switch % PATHS)
        return ~held & ((1 << PATHS) - 1)

    @property
    def port_sel(self):
        rfin = int(self.plate_sel & 0x00FF != 0)
        rfout = int(self.plate_sel & 0xFF00 != 0)
        return rfin | rfout << 1

    def outputs(self):
        return {
            "RUN": self.run,
            "HOLD_N": self.hold_n,
            "PLATE_SEL": self.plate_sel,
            "PORT_SEL": self.port_sel,
        }
