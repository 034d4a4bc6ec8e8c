"""Command sequences of the macro benches, shared by the deck writer and the measurements."""

from dataclasses import dataclass

PERIOD_NS = 20.0
# Reset lets go 3 ns ahead of the first rising edge, which already registers a command.
FIRST_RISE_NS = 5.0
RESET_RELEASE_NS = 2.0
INPUT_LEAD_NS = 4.0
EDGE_NS = 0.1
HOT_WORDS = range(0, 4)
WIDTH = 16


@dataclass(frozen=True)
class Cycle:
    op: str
    address: int = 0
    data: int = 0
    measured: bool = False

    @property
    def hot(self):
        return self.address in HOT_WORDS


def idle():
    return Cycle("idle")


def write(address, data, measured=False):
    return Cycle("write", address, data, measured)


def read(address, measured=True):
    return Cycle("read", address, 0, measured)


def rise_ns(index):
    return FIRST_RISE_NS + index * PERIOD_NS


def fall_ns(index):
    return rise_ns(index) + PERIOD_NS / 2


def initial_words(cycles):
    """Word that every cell row holds at time zero: the complement of its first write, so every write must flip it."""
    words = {}
    for cycle in cycles:
        if cycle.op == "write" and cycle.address not in words:
            words[cycle.address] = ~cycle.data & ((1 << WIDTH) - 1)
    return {address: words.get(address, 0) for address in range(len(HOT_WORDS) + 12)}


def expected_reads(cycles):
    """Map each read cycle's index to the word that it must return."""
    memory = {}
    result = {}
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
        elif cycle.op == "read":
            if cycle.address not in memory:
                raise ValueError(f"cycle {index} reads word {cycle.address} before it is written")
            result[index] = memory[cycle.address]
    return result


# Q holds 0xAAAA from its initial condition, so the first hot read flips every bit. READ_ACCESS ends with two
# reads of one word back to back, where Q must not move, and a read of its complement.
INITIAL_Q = 0xAAAA

READ_ACCESS = [
    write(1, 0x5555),
    write(2, 0xAAAA),
    read(1),
    read(2),
    write(5, 0x5555),
    write(6, 0xAAAA),
    read(5),
    read(6),
    write(3, 0x5555),
    read(3),
    write(0, 0xAAAA),
    read(0),
    read(0, measured=False),
    read(3),
]

# The first four cycles of READ_ACCESS: a hot read after a hot write, then a hot read of the complement after it.
# At ss_cold with VDDH at 1.47 V the second read had the least hot split of the whole sequence on the circuits it
# was chosen on. On later circuits a read near the end of READ_ACCESS came out about 2 mV lower there (the
# simulation cost note). Its deck starts from READ_ACCESS's stored words.
HOT_SPLIT = READ_ACCESS[:4]


def march_data(address):
    """Address-unique data in which every bit column holds both values over the sixteen words."""
    low = address & 0xF
    return (low << 12) | ((~low & 0xF) << 8) | (low << 4) | (~low & 0xF)


MARCH = [write(a, march_data(a)) for a in range(16)] + [read(a) for a in range(16)]

READ_ENERGY = [
    write(1, 0x0000),
    write(2, 0xFFFF),
    write(5, 0x0000),
    write(6, 0xFFFF),
    read(1, False),
    read(2),
    read(1),
    read(2),
    read(5, False),
    read(6),
    read(5),
    read(6),
]

# The reads of READ_ENERGY, then steady hot writes and cold writes, each write flipping the word that it writes.
# Every measured cycle follows one of its own kind, whose bitlines its precharge restores, and comes before one
# of the same operation, whose inputs are set up inside it. READ_ENERGY ends on its last measured read, so one
# more read follows here.
ENERGY_BREAKDOWN = READ_ENERGY + [
    read(5, False),
    write(1, 0xFFFF),
    write(2, 0x0000, True),
    write(1, 0x0000, True),
    write(2, 0xFFFF, True),
    write(1, 0xFFFF, True),
    write(2, 0x0000),
    write(5, 0xFFFF),
    write(6, 0x0000, True),
    write(5, 0x0000, True),
    write(6, 0xFFFF, True),
    write(5, 0xFFFF, True),
    write(6, 0x0000),
]

SETTLE_CYCLES = 4
POWER_CYCLES = 8
POWER_HOT_WORD = 2
POWER_COLD_WORD = 7


def _active_power():
    """Write hot, read cold, write cold, read hot, with each word's data inverted on every write."""
    cycles = [write(POWER_COLD_WORD, 0xAAAA)]
    for step in range(SETTLE_CYCLES + POWER_CYCLES):
        flip = (step // 4) % 2
        phase = step % 4
        if phase == 0:
            cycles.append(write(POWER_HOT_WORD, 0xAAAA if flip else 0x5555))
        elif phase == 1:
            cycles.append(read(POWER_COLD_WORD, False))
        elif phase == 2:
            cycles.append(write(POWER_COLD_WORD, 0x5555 if flip else 0xAAAA))
        else:
            cycles.append(read(POWER_HOT_WORD, False))
    return cycles


ACTIVE_POWER = _active_power()
POWER_FIRST = len(ACTIVE_POWER) - POWER_CYCLES

# Hot word 2 is rewritten with its complement, and RST_N falls in the middle of that write's wordline pulse.
# At ff_hot the pulse runs from 0.7 ns to 3.1 ns after the clock falls, and RST_N reaches the macro 0.2 ns
# after its source.
RESET_WORD = 2
RESET_OLD = 0x0F0F
RESET_NEW = 0xF0F0
RESET_CYCLE = 6
RESET_AFTER_FALL_NS = 1.7
RESET_WIDTH_NS = 3.0

RESET_MID_WRITE = [
    write(0, 0x3C3C),
    write(1, 0x5555),
    write(RESET_WORD, RESET_OLD),
    write(3, 0xAAAA),
    write(5, 0x9669),
    write(10, 0x6996),
    write(RESET_WORD, RESET_NEW),
    idle(),
    read(0),
    read(1),
    read(3),
    read(5),
    read(10),
    read(RESET_WORD),
]


def reset_pulse_ns():
    """RST_N low and high again at the bench's source, inside the low phase of the interrupted write."""
    start = fall_ns(RESET_CYCLE) + RESET_AFTER_FALL_NS
    return start, start + RESET_WIDTH_NS


# Idle cycles with the clock running and CE low. The last STANDBY_MEASURED of them give the standby current.
STANDBY_MEASURED = 4
STANDBY = [idle() for _ in range(2 + STANDBY_MEASURED)]

SEQUENCES = {
    "read_access": READ_ACCESS,
    "hot_split": HOT_SPLIT,
    "march": MARCH,
    "read_energy": READ_ENERGY,
    "active_power": ACTIVE_POWER,
    "reset_mid_write": RESET_MID_WRITE,
    "standby": STANDBY,
}
