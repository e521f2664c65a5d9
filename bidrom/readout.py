# -----------------------------------------------------------------------------
# readout.py  Figures of the read and access benches
# -----------------------------------------------------------------------------
"""Turns the waveforms of a whole-macro run into the bench figures.

Times come from the pins themselves (en and a[3:0] after their drivers) and
the windows from bidrom.schedule. Outputs are judged against the ROM code at
half the supply, and the clamp at a tenth of it.
"""

from . import measure
from .measure import MeasureError, Unmeasured

BITS = 16
CLAMP_GRACE = 20e-9
CLAMP_SHARE = 0.1
SUPPLY_UP = 0.95
EDGE_SEARCH = 100e-9


def output_names():
    return [f"v(q{bit})" for bit in range(BITS)]


def address_names():
    return [f"v(a{bit})" for bit in range(4)]


def expected(words, address, bit):
    return bool((words[address] >> bit) & 1)


def address_edge(waves, start, half):
    """Time at which the first address pin crosses half the supply after start."""
    time = waves["time"]
    found = []
    for name in address_names():
        found += measure.crossings(time, waves[name], half, start, start + EDGE_SEARCH)
    if not found:
        raise MeasureError(f"no address pin moves within {EDGE_SEARCH * 1e9:.0f} ns of {start:.4e} s")
    return min(found)


def settle_times(waves, words, address, start, stop, half):
    """Per output, the last instant on the wrong side of half the supply.

    An output still wrong at the end of its window is given the window's end,
    so the figure reads as at least the whole window and fails its limit.
    """
    time = waves["time"]
    return [measure.last_wrong_side_or_stop(time, waves[name], half, expected(words, address, bit), start, stop)
            for bit, name in enumerate(output_names())]


def power_good(time, vddv, half, rise, stop):
    """First instant from rise on at which vddv is at or above half the supply."""
    if measure.value_at(time, vddv, rise) >= half:
        return rise
    return measure.first_crossing(time, vddv, half, rise, stop, "rise")


def supply_up(time, supply, vdd):
    """First instant at which the macro's supply is within SUPPLY_UP of its
    level. Below that the outputs of a powering-up chip are not defined."""
    level = SUPPLY_UP * vdd
    if measure.value_at(time, supply, time[0]) >= level:
        return time[0]
    return measure.first_crossing(time, supply, level, time[0], time[-1], "rise")


def clamp_check(time, en, vddv, outputs, vdd, stop, constant=(), powered=0.0, untested=None):
    """Outputs held low while the header is off, and the slowest clamp.

    An output counts when it was high at some en fall and, in every en-low
    phase, stays below a tenth of the supply from CLAMP_GRACE after en falls
    (from the supply being up, at powered, for the first phase) until en rises and vddv is back at
    half the supply. An output high at no en fall is not tested, which is an
    error, unless its bit is in constant: the code holds it at 0 in every
    word, so it counts when it stays low and gives no clamp delay. An output
    that never clamps in a sleep is given the whole sleep as its delay. The
    delay is None when no output is high at any en fall. Given a list as
    untested, an untested output is put there instead of raising.
    """
    half = vdd / 2
    rises = measure.crossings(time, en, half, direction="rise")
    falls = measure.crossings(time, en, half, direction="fall")
    if not rises:
        raise MeasureError("en never rises")
    phases = [(powered, rises[0])]
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        if not later:
            raise MeasureError(f"en falls at {fall:.4e} s and never rises again")
        phases.append((fall + CLAMP_GRACE, later[0]))
    clamp_level = CLAMP_SHARE * vdd
    clamped = 0
    delays = []
    for bit, q in enumerate(outputs):
        high_falls = [fall for fall in falls if measure.value_at(time, q, fall) > half]
        if not high_falls and bit not in constant:
            if untested is None:
                raise MeasureError(f"q{bit} is high at no en fall, so its clamp is not tested")
            untested.append(bit)
        held = all(measure.stays_below(time, q, clamp_level, start, power_good(time, vddv, half, rise, stop))
                   for start, rise in phases)
        for fall in high_falls:
            later = [rise for rise in rises if rise > fall][0]
            below = measure.last_wrong_side_or_stop(time, q, clamp_level, False, fall, later)
            delays.append((below - fall, fall))
        clamped += int(held)
    if not delays:
        return clamped, None
    return clamped, measure.worst(delays)[0]


def constant_zero_bits(words):
    return {bit for bit in range(BITS) if not any(expected(words, address, bit) for address in range(len(words)))}


# Read bench
def read_figures(waves, steps, stop, words, sample_before=50e-9):
    time = waves["time"]
    vdd = measure.supply_level(waves)
    half = vdd / 2
    figures = {}

    # Pattern read
    correct = 0
    sequential = [index for index, step in enumerate(steps) if step[2] and index + 1 < len(steps)][:16]
    read_words = []
    for index in sequential:
        address = steps[index][1]
        at = steps[index + 1][0] - sample_before
        word = 0
        for bit, name in enumerate(output_names()):
            high = measure.value_at(time, waves[name], at) > half
            word |= int(high) << bit
            correct += int(high == expected(words, address, bit))
        read_words.append((address, word))
    if sorted(address for address, _ in read_words) != list(range(16)):
        raise MeasureError("the sequential read does not visit all sixteen words")
    figures["bits_correct"] = correct

    # Energy per access
    energies = []
    for index in range(1, len(steps)):
        start, address, en = steps[index]
        if en and steps[index - 1][2] and steps[index - 1][1] != address:
            window = start + 1e-6
            if window <= time[-1]:
                energies.append((measure.charge(time, waves["i(vmacro)"], start, window) * vdd, start))
    energy, _ = measure.worst(energies)
    figures["energy_per_access_pj"] = energy * 1e12

    # Enable to valid and clamp
    en = waves["v(en)"]
    vddv = waves["v(xdut.vddv)"]
    valid = [(settled - rise, rise) for rise, _, settled in wake_windows(waves, steps, stop, words)]
    figures["enable_valid_ns"] = measure.worst(valid)[0] * 1e9

    constant = constant_zero_bits(words)
    powered = supply_up(time, waves["v(vdd_macro)"], vdd)
    untested = []
    clamped, delay = clamp_check(time, en, vddv, [waves[name] for name in output_names()], vdd, stop, constant,
                                 powered, untested)
    figures["outputs_clamped"] = clamped
    if untested:
        reason = (f"{', '.join(f'q{bit}' for bit in untested)} high at no en fall, so "
                  f"{'its' if len(untested) == 1 else 'their'} clamp is not tested")
        figures["outputs_clamped"] = Unmeasured(reason)
        figures["clamp_delay_ns"] = Unmeasured(reason)
    elif delay is None:
        figures["clamp_delay_ns"] = Unmeasured("no output is high at any en fall, because the code holds every "
                                               "output at 0")
    else:
        figures["clamp_delay_ns"] = delay * 1e9
    figures["constant_outputs"] = len(constant)
    figures["first_wake_vddv_ratio"] = wakes(waves)[0][1] / vdd
    levels = wake_zero_levels(waves, steps, stop, words)
    figures["wake_zero_level_ratio"] = (max(level for _, _, level, _ in levels) if levels
                                        else Unmeasured("no wake reads a word with a 0 bit"))
    return figures, read_words


def peak(time, value, start, stop):
    """Highest level of value over [start, stop], the ends interpolated."""
    if not time[0] <= start <= stop <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    points = [v for t, v in zip(time, value) if start < t < stop]
    points += [measure.value_at(time, value, start), measure.value_at(time, value, stop)]
    return max(points)


def zero_level(waves, words, address, rise, valid):
    """(level, bit) of the highest output whose bit is 0 in word address,
    from the en rise to enable to valid. None when every bit is 1."""
    time = waves["time"]
    levels = [(peak(time, waves[name], rise, valid), bit) for bit, name in enumerate(output_names())
              if not expected(words, address, bit)]
    return measure.worst(levels) if levels else None


def wake_windows(waves, steps, stop, words):
    """(rise, address, valid) of each en rise, valid being the last wrong-side
    instant of any output before the next step."""
    time = waves["time"]
    half = measure.supply_level(waves) / 2
    windows = []
    for rise in measure.crossings(time, waves["v(en)"], half, direction="rise"):
        following = [step for step in steps if step[0] > rise]
        window_end = following[0][0] if following else stop
        address = [step for step in steps if step[0] <= rise][-1][1]
        settled = settle_times(waves, words, address, rise, window_end, half)
        windows.append((rise, address, max(settled)))
    if not windows:
        raise MeasureError("en never rises")
    return windows


def wake_zero_levels(waves, steps, stop, words):
    """Per wake, (rise, address, highest 0-output level over vdd, its bit)."""
    vdd = measure.supply_level(waves)
    levels = []
    for rise, address, valid in wake_windows(waves, steps, stop, words):
        found = zero_level(waves, words, address, rise, valid)
        if found is not None:
            levels.append((rise, address, found[0] / vdd, found[1]))
    return levels


# Wake bench
def wake_figures(waves, steps, words):
    """Figures of the wake from the settled sleep: enable to valid, the
    highest 0-output level over vdd before it, and the edges of pg."""
    time = waves["time"]
    vdd = measure.supply_level(waves)
    stop = float(time[-1])
    windows = wake_windows(waves, steps, stop, words)
    if len(windows) != 1:
        raise MeasureError(f"en rises {len(windows)} times, the wake bench has one wake")
    rise, address, valid = windows[0]
    figures = {"enable_valid_ns": (valid - rise) * 1e9}
    found = zero_level(waves, words, address, rise, valid)
    figures["zero_level_ratio"] = (found[0] / vdd if found is not None
                                   else Unmeasured(f"word {address} has no 0 bit"))
    figures["pg_edges"] = len(measure.crossings(time, waves["v(xdut.pg)"], vdd / 2))
    return figures, (address, found)


def wakes(waves):
    """Each en rise with the vddv level that its wake starts from."""
    time = waves["time"]
    half = measure.supply_level(waves) / 2
    rises = measure.crossings(time, waves["v(en)"], half, direction="rise")
    if not rises:
        raise MeasureError("en never rises")
    return [(rise, measure.value_at(time, waves["v(xdut.vddv)"], rise)) for rise in rises]


# Access bench
def access_figures(waves, steps, stop, words):
    time = waves["time"]
    half = measure.supply_level(waves) / 2
    delays = []
    changes = []
    glitches = 0
    for index in range(1, len(steps)):
        start, address, _ = steps[index]
        previous = steps[index - 1][1]
        end = steps[index + 1][0] if index + 1 < len(steps) else stop
        edge = address_edge(waves, start, half)
        settled = settle_times(waves, words, address, edge, end, half)
        for bit, at in enumerate(settled):
            delays.append((at - edge, (previous, address, bit)))
            if expected(words, previous, bit) == expected(words, address, bit) and at > edge:
                glitches += 1
            moved = measure.crossings(time, waves[f"v(q{bit})"], half, edge, end)
            if moved:
                changes.append((edge - moved[0], (previous, address, bit)))
    delay, (previous, address, bit) = measure.worst(delays)
    earliest, _ = measure.worst(changes)
    figures = {"worst_ns": delay * 1e9, "glitches": glitches, "earliest_ns": -earliest * 1e9}
    return figures, (previous, address, bit)
