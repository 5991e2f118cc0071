# Controller cocotb tests

import random

import cocotb
from cocotb.triggers import Timer

from controller_model import PATHS, SWITCHES, ControllerModel

INPUTS = ("RESET_N", "TEST", "STROBE")
OUTPUTS = ("RUN", "HOLD_N", "PLATE_SEL", "PORT_SEL")
WIDTHS = {"RUN": 1, "HOLD_N": 8, "PLATE_SEL": 16, "PORT_SEL": 2}
SETTLE_NS = 2
STROBE_HIGH_NS = 5
STROBE_LOW_NS = 5
RANDOM_SEED = 7
RANDOM_STEPS = 2000


def read(handle, name, width):
    text = str(handle.value)
    assert len(text) == width, f"{name} reads {text}, expected {width} bits"
    assert all(bit in "01" for bit in text), f"{name} = {text} holds X or Z"
    return int(text, 2)


def hamming(first, second):
    return bin(first ^ second).count("1")


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.model = ControllerModel()
        self.levels = dict.fromkeys(INPUTS, 0)

    async def drive(self, name, level, settle_ns=SETTLE_NS):
        getattr(self.dut, name).value = level
        self.levels[name] = level
        self.model.apply(self.levels["RESET_N"], self.levels["TEST"], self.levels["STROBE"])
        await Timer(settle_ns, unit="ns")

    async def restart(self):
        # Drive every input and clear the index, whatever the last test left
        for name in INPUTS:
            getattr(self.dut, name).value = 0
        self.levels = dict.fromkeys(INPUTS, 0)
        self.model = ControllerModel()
        await Timer(5, unit="ns")
        self.check("after restart")

    async def enter_test(self):
        await self.restart()
        await self.drive("RESET_N", 1)
        await self.drive("TEST", 1)
        self.check("after TEST rose")

    async def strobe(self, count=1):
        for _ in range(count):
            await self.drive("STROBE", 1, STROBE_HIGH_NS)
            self.check("after STROBE rose")
            await self.drive("STROBE", 0, STROBE_LOW_NS)
            self.check("after STROBE fell")

    def outputs(self):
        return {name: read(getattr(self.dut, name), name, WIDTHS[name]) for name in OUTPUTS}

    def index_gray(self):
        return read(self.dut.index_gray, "index_gray", 4)

    def check(self, context):
        where = f"{context} (RESET_N={self.levels['RESET_N']} TEST={self.levels['TEST']} STROBE={self.levels['STROBE']}, model index {self.model.index})"
        actual = self.outputs()
        expected = self.model.outputs()
        for name in OUTPUTS:
            assert actual[name] == expected[name], f"{name} = {actual[name]:#x}, model {expected[name]:#x} {where}"
        gray = self.index_gray()
        assert gray == self.model.index_gray, f"index_gray = {gray:04b}, model {self.model.index_gray:04b} {where}"

    def check_normal(self, context):
        actual = self.outputs()
        assert actual["PLATE_SEL"] == 0, f"PLATE_SEL = {actual['PLATE_SEL']:#06x} {context}"
        assert actual["HOLD_N"] == 0xFF, f"HOLD_N = {actual['HOLD_N']:#04x} {context}"
        assert actual["PORT_SEL"] == 0, f"PORT_SEL = {actual['PORT_SEL']:#x} {context}"
        assert self.index_gray() == 0, f"index_gray = {self.index_gray():04b} {context}"


@cocotb.test()
async def reset_outputs_known(dut):
    """Every output bit is 0 or 1 during and after reset."""
    bench = Bench(dut)

    # Hold reset with every input driven
    for name in INPUTS:
        getattr(dut, name).value = 0
    await Timer(5, unit="ns")
    bench.check("in reset")

    # Move TEST and STROBE inside reset
    for name, level in (("TEST", 1), ("STROBE", 1), ("STROBE", 0), ("STROBE", 1), ("TEST", 0), ("STROBE", 0)):
        await bench.drive(name, level)
        bench.check(f"in reset after {name} went {level}")
        assert bench.outputs()["RUN"] == 0, "RUN high in reset"

    # Release reset in normal mode
    await bench.drive("RESET_N", 1)
    bench.check("after reset release, normal mode")
    assert bench.outputs()["RUN"] == 1, "RUN low after reset release"

    # Release reset in test mode
    await bench.drive("RESET_N", 0)
    await bench.drive("TEST", 1)
    bench.check("in reset, TEST high")
    await bench.drive("RESET_N", 1)
    bench.check("after reset release, test mode")
    await bench.strobe()


@cocotb.test()
async def step_all_switches(dut):
    """Sixteen strobes visit every switch in order and wrap to switch 0."""
    bench = Bench(dut)
    await bench.enter_test()
    visited = [bench.outputs()["PLATE_SEL"]]

    # Step twice round the ring
    for _ in range(2 * SWITCHES):
        await bench.strobe()
        visited.append(bench.outputs()["PLATE_SEL"])

    expected = [1 << (step % SWITCHES) for step in range(2 * SWITCHES + 1)]
    assert visited == expected, f"selection order {[f'{value:#06x}' for value in visited]}"


@cocotb.test()
async def test_fall_clears_at_every_index(dut):
    """TEST falling with STROBE idle low or high clears every select without a strobe."""
    bench = Bench(dut)
    for strobe_level in (0, 1):
        for index in range(SWITCHES):
            await bench.enter_test()
            if strobe_level == 0:
                await bench.strobe(index)
            else:
                await bench.strobe((index - 1) % SWITCHES)
                await bench.drive("STROBE", 1)
            bench.check(f"before TEST fell at index {index}")

            # Drop TEST and leave STROBE alone
            await bench.drive("TEST", 0, 1)
            context = f"1 ns after TEST fell at index {index}, STROBE idle {strobe_level}"
            bench.check(context)
            bench.check_normal(context)
            assert bench.outputs()["RUN"] == 1, f"RUN low {context}"

            await Timer(100, unit="ns")
            context = f"100 ns after TEST fell at index {index}, STROBE idle {strobe_level}"
            bench.check(context)
            bench.check_normal(context)


@cocotb.test()
async def one_select_per_step(dut):
    """Exactly one select is high after every step, and one index bit changes per step."""
    bench = Bench(dut)
    await bench.enter_test()
    previous = bench.index_gray()

    for step in range(2 * SWITCHES):
        await bench.drive("STROBE", 1, STROBE_HIGH_NS)
        selects = bench.outputs()["PLATE_SEL"]
        assert bin(selects).count("1") == 1, f"PLATE_SEL = {selects:#06x} after step {step + 1}"
        gray = bench.index_gray()
        changed = hamming(previous, gray)
        assert changed <= 1, f"index_gray {previous:04b} -> {gray:04b}, {changed} bits, at step {step + 1}"
        bench.check(f"after step {step + 1}")
        previous = gray
        await bench.drive("STROBE", 0, STROBE_LOW_NS)


@cocotb.test()
async def run_low_in_test_mode(dut):
    """RUN stays low throughout test mode and returns high when TEST falls."""
    bench = Bench(dut)
    await bench.restart()
    await bench.drive("RESET_N", 1)
    assert bench.outputs()["RUN"] == 1, "RUN low in normal mode"
    await bench.drive("TEST", 1)

    # Watch RUN for any change while stepping
    changes = []

    async def watch():
        while True:
            await dut.RUN.value_change
            changes.append(str(dut.RUN.value))

    watcher = cocotb.start_soon(watch())
    for _ in range(SWITCHES + 3):
        await bench.strobe()
        assert bench.outputs()["RUN"] == 0, "RUN high in test mode"
    watcher.cancel()
    assert not changes, f"RUN changed in test mode: {changes}"

    await bench.drive("TEST", 0)
    bench.check("after TEST fell")
    assert bench.outputs()["RUN"] == 1, "RUN low after TEST fell"


@cocotb.test()
async def hold_and_port_follow_select(dut):
    """HOLD_N and PORT_SEL match the selected switch, decoded from PLATE_SEL alone."""
    bench = Bench(dut)
    await bench.enter_test()

    for step in range(SWITCHES + 1):
        outputs = bench.outputs()
        selects = outputs["PLATE_SEL"]
        assert bin(selects).count("1") == 1, f"PLATE_SEL = {selects:#06x} at step {step}"
        switch = selects.bit_length() - 1
        assert switch == step % SWITCHES, f"switch {switch} selected at step {step}"

        # Expect RFIN for S1 and RFOUT for S2
        path = switch % PATHS
        hold = ~(1 << path) & 0xFF
        port = 0b01 if switch < PATHS else 0b10
        assert outputs["HOLD_N"] == hold, f"HOLD_N = {outputs['HOLD_N']:08b} for switch {switch}, expected {hold:08b}"
        assert outputs["PORT_SEL"] == port, f"PORT_SEL = {outputs['PORT_SEL']:02b} for switch {switch}, expected {port:02b}"
        await bench.strobe()

    # Check that normal mode holds no path
    await bench.drive("TEST", 0)
    bench.check_normal("after TEST fell")


@cocotb.test()
async def test_rise_with_strobe_high(dut):
    """TEST rising while STROBE is high selects switch 0 and takes no step."""
    bench = Bench(dut)
    await bench.restart()
    await bench.drive("RESET_N", 1)
    await bench.drive("STROBE", 1)
    bench.check("STROBE high in normal mode")

    await bench.drive("TEST", 1)
    bench.check("after TEST rose with STROBE high")
    assert bench.outputs()["PLATE_SEL"] == 1, "switch 0 not selected on entry"
    await bench.drive("STROBE", 0)
    bench.check("after STROBE fell")
    await bench.strobe(3)

    # Leave and re-enter test mode while STROBE stays high
    await bench.drive("STROBE", 1)
    bench.check("at index 4")
    await bench.drive("TEST", 0)
    bench.check("after TEST fell with STROBE high")
    await bench.drive("TEST", 1)
    bench.check("after TEST rose again with STROBE high")
    assert bench.outputs()["PLATE_SEL"] == 1, "switch 0 not selected on re-entry"
    await bench.drive("STROBE", 0)
    await bench.strobe()
    assert bench.outputs()["PLATE_SEL"] == 2, "first strobe after re-entry did not select switch 1"


@cocotb.test()
async def strobe_ignored_in_normal_mode(dut):
    """STROBE toggling while TEST is low changes nothing."""
    bench = Bench(dut)
    await bench.restart()
    await bench.drive("RESET_N", 1)

    for edge in range(20):
        await bench.strobe()
        context = f"after strobe {edge + 1} in normal mode"
        bench.check(context)
        bench.check_normal(context)
        assert bench.outputs()["RUN"] == 1, f"RUN low {context}"

    # Enter test mode at switch 0
    await bench.drive("TEST", 1)
    bench.check("after TEST rose")
    assert bench.outputs()["PLATE_SEL"] == 1, "switch 0 not selected on entry"


@cocotb.test()
async def reset_in_test_mode(dut):
    """RESET_N low in test mode clears every select, and strobes in reset do nothing."""
    bench = Bench(dut)
    for index in (0, 1, 7, 8, 15):
        await bench.enter_test()
        await bench.strobe(index)

        await bench.drive("RESET_N", 0, 1)
        context = f"after RESET_N fell at index {index}"
        bench.check(context)
        bench.check_normal(context)
        assert bench.outputs()["RUN"] == 0, f"RUN high {context}"

        # Strobe inside reset
        await bench.strobe(3)
        bench.check_normal(f"after strobes in reset at index {index}")

        await bench.drive("RESET_N", 1)
        bench.check(f"after RESET_N rose, index {index} before")
        assert bench.outputs()["PLATE_SEL"] == 1, "switch 0 not selected after reset release"


@cocotb.test()
async def random_sequence(dut):
    """A seeded random sequence of input changes follows the model."""
    bench = Bench(dut)
    await bench.restart()
    generator = random.Random(RANDOM_SEED)
    weights = {"STROBE": 14, "TEST": 4, "RESET_N": 2}
    names = list(weights)

    for step in range(RANDOM_STEPS):
        name = generator.choices(names, weights=[weights[key] for key in names])[0]
        delay = generator.randint(1, 6)
        await bench.drive(name, 1 - bench.levels[name], delay)
        bench.check(f"at random step {step}, {name} went {bench.levels[name]}")
