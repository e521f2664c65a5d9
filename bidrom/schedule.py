# -----------------------------------------------------------------------------
# schedule.py  Address and enable sequences of the read and access benches
# -----------------------------------------------------------------------------
"""Each bench sequence is a list of steps (start time in seconds, address, en).

The decks take their stimulus from include files written here, and the post
scripts take their windows from the same lists, so the two cannot drift apart.
"""

import sys
from pathlib import Path

from bidrom import rom

US = 1e-6
EDGE = 1e-9
BENCHES = Path(__file__).resolve().parent.parent / "benches"
RULE = "* " + "-" * 77

# Read bench
# The run starts from the settled sleep with en low, so the first wake starts
# from vddv at its lowest level. en then rises, the sixteen words are read in
# order at 1 MHz, and en falls at words whose OR holds every output that the
# code ever sets, with the address changed in every sleep.
READ_WAKE = 0.2 * US
READ_FIRST_EDGE = 1.2 * US
READ_PERIOD = 1.0 * US
SLEEP_ADDRESS_DELAY = 0.3 * US
SLEEP = 0.8 * US
SAMPLE_BEFORE_EDGE = 50e-9

# Each run goes on past the end of its last window, so that no judged instant
# falls on the run's own last time point.
RUN_TAIL = 0.1 * US


def clamp_words(words):
    """Fewest words, taken greedily, whose OR covers every bit that is 1 in
    some word. An output that is 0 in every word cannot be high at an en
    fall, so its clamp is judged only on staying low."""
    wanted = 0
    for word in words:
        wanted |= word
    chosen, covered = [], 0
    while covered != wanted:
        best = max(range(len(words)), key=lambda index: (bin(words[index] & ~covered).count("1"), -index))
        chosen.append(best)
        covered |= words[best]
    return tuple(chosen) or (0,)


def read_steps(words):
    sleeps = clamp_words(words)
    last_wake = 15 - sleeps[-1]
    steps = [(0.0, 0, 0), (READ_WAKE, 0, 1)]
    for word in range(1, 16):
        steps.append((READ_FIRST_EDGE + (word - 1) * READ_PERIOD, word, 1))
    time = READ_FIRST_EDGE + 15 * READ_PERIOD
    steps.append((time, 0, 1))
    time += READ_PERIOD
    if sleeps[0] != 0:
        steps.append((time, sleeps[0], 1))
        time += READ_PERIOD
    for word in sleeps[1:] + (last_wake,):
        steps.append((time, steps[-1][1], 0))
        steps.append((time + SLEEP_ADDRESS_DELAY, word, 0))
        steps.append((time + SLEEP, word, 1))
        time += SLEEP + READ_PERIOD
    return steps, time


# Access bench
# The run starts from the operating point with en high at word 0, so the first
# edge (word 0 to word 1) sees stack nodes settled by an arbitrarily long stay.
# Every word is then entered from its complement address and from word 0.
ACCESS_FIRST_EDGE = 0.1 * US
ACCESS_PERIOD = 1.0 * US


def access_words():
    required = {(15 - word, word) for word in range(16)} | {(0, word) for word in range(1, 16)}
    words = [0, 1]
    while required:
        current = words[-1]
        onward = sorted(pair for pair in required if pair[0] == current)
        if onward:
            pair = onward[0]
        else:
            pair = min(required)
            words.append(pair[0])
        required.discard(pair)
        words.append(pair[1])
    return words


def access_steps():
    words = access_words()
    steps = [(0.0, words[0], 1)]
    for index, word in enumerate(words[1:]):
        steps.append((ACCESS_FIRST_EDGE + index * ACCESS_PERIOD, word, 1))
    stop = steps[-1][0] + ACCESS_PERIOD
    return steps, stop


# Wake bench
# The run starts from the settled sleep at the complement address, and en
# rises with the address changing on the same edge into the word with the
# most 0 bits. The window is longer at 0.7 V, where the wake is slowest.
WAKE_EDGE = 5e-9
WAKE_WINDOW = 0.06 * US
WAKE_WINDOW_LOW = 0.2 * US
WAKE_LOW_SUPPLY = 0.75


def wake_word(words):
    """Lowest address of the words with the most 0 bits."""
    return min(range(len(words)), key=lambda address: (bin(words[address]).count("1"), address))


def wake_steps(words):
    word = wake_word(words)
    return [(0.0, len(words) - 1 - word, 0), (WAKE_EDGE, word, 1)]


# Stimulus files
def pwl(steps, value_of):
    points = []
    level = value_of(steps[0])
    points.append(f"0 {level}")
    for start, *_ in steps[1:]:
        new = value_of((start, *_))
        if new != level:
            points.append(f"{start:.4e} {level}")
            points.append(f"{start + EDGE:.4e} {new}")
            level = new
    return points


# Time points through each wake of the read
# ngspice takes a time point at every corner of a PWL source. With the
# read's 20 ns largest step alone, a step that crossed the start of the vddv
# ramp stopped the read at tt and ss with "timestep too small", so en carries
# a corner every 2 ns for the first 100 ns after each rise.
WAKE_POINT = 2e-9
WAKE_POINTS = 50


def wake_points(points, steps):
    """The en corners with a corner every WAKE_POINT after each rise."""
    rises = [start for (start, _, awake), (_, _, before) in zip(steps[1:], steps) if awake and not before]
    extra = [f"{start + EDGE + WAKE_POINT * index:.4e} {{vdd}}" for start in rises for index in range(1, WAKE_POINTS + 1)]
    return sorted(points + extra, key=lambda point: float(point.split()[0]))


def stimulus(name, steps, stop, stop_time=None, en_points=None):
    stop_time = stop_time or f"{stop + RUN_TAIL:.4e}"
    lines = [RULE, f"* {name}_stimulus.sp  Generated {name} bench address and enable sources", RULE,
             "* Written by `python3 -m bidrom.schedule` from bidrom/schedule.py and",
             "* rom/code.hex. Do not edit.",
             f".param stop_time={stop_time}", ""]
    sources = [("en", lambda step: "{vdd}" if step[2] else "0")]
    for bit in range(4):
        sources.append((f"a{bit}", lambda step, bit=bit: "{vdd}" if (step[1] >> bit) & 1 else "0"))
    for pin, value_of in sources:
        points = pwl(steps, value_of)
        if pin == "en" and en_points:
            points = en_points(points, steps)
        lines.append(f"vsource_{pin} source_{pin} 0 pwl(")
        lines += [f"+ {point}" for point in points]
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def write_stimuli(folder=BENCHES, words=None):
    words = rom.load() if words is None else words
    read, read_stop = read_steps(words)
    access, access_stop = access_steps()
    wake = wake_steps(words)
    wake_stop = (f"{{vdd < {WAKE_LOW_SUPPLY} ? {WAKE_EDGE + WAKE_WINDOW_LOW:.4e} : "
                 f"{WAKE_EDGE + WAKE_WINDOW:.4e}}}")
    (Path(folder) / "read_stimulus.sp").write_text(stimulus("read", read, read_stop, en_points=wake_points))
    (Path(folder) / "access_stimulus.sp").write_text(stimulus("access", access, access_stop))
    (Path(folder) / "wake_stimulus.sp").write_text(stimulus("wake", wake, None, wake_stop))


if __name__ == "__main__":
    write_stimuli(sys.argv[1] if len(sys.argv) > 1 else BENCHES)
