"""Benches of the wake-pattern correlator: its testbench on din streams from the envelope model, and its reset test."""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np

from coswake import bench, icarus, measure, model, model_bench
from coswake.ngspice import SimulationError

PATTERN = int(model.PATTERN, 2)
# longest gap and flat run of this pattern sit at the limits of the datasheet
LIMIT_PATTERN = 0x81E4
PATTERN_BITS = 16
CLOCK_PERIOD = 500e-9
CLOCK_ERRORS = (-0.05, 0.0, 0.05)
PHASES = 16

# Clock limits of a pattern or of data at a 5% clock error, in bits: from one rising
# edge to the next, and ones in a row.
LONGEST_GAP = 7
LONGEST_RUN = 4

# The correlator reads a bit near its middle, up to a quarter bit earlier or later
# over a long gap with the clock 5% off, and wake follows the read after a few clock
# cycles. A wake for a match on bit j is therefore expected from a quarter bit before
# the end of bit j to three quarters after it, and a wake one bit early or late falls
# outside.
LATENCY = (-0.25 * model.BIT_PERIOD, 0.75 * model.BIT_PERIOD)

# The clock limits bind the whole stream, so bits sent just before the pattern count
# too. One preamble leaves four ones in a row through the pattern's first bit, the
# other 7 bits from its last rising edge to that bit. The last two break the run rule
# alone, with runs of 5 and 6. No window before the pattern's end comes within 3 bits
# of the pattern.
BOUNDARY_PREAMBLES = {"run": "1100100111", "gap": "1101000000"}
OVER_PREAMBLES = {"run of 5": "1100101111", "run of 6": "1100011111"}

SWEEP_LEVELS = model.levels_dbm(-46, -10)
STRONG_LEVEL = -30.0
HIGH_LEVEL = -10.0
TAIL_BITS = 3
FLIP_SETS = 3
FLIP_PHASES = (0, 4, 8, 12)
CONTROL_PHASES = (0, 5, 10, 15)
# Random data goes in short streams, each from reset, because a step of the model's
# time loop costs about 0.2 ms whatever the number of streams in the call. 780 streams
# of 64 bits give about 20 matches at max_errors 1, since the clock limits make a match
# about 1.5 times as likely as on free random bits.
RANDOM_STREAMS = 780
RANDOM_BITS = 64
RANDOM_LEVELS = (STRONG_LEVEL, HIGH_LEVEL)
RANDOM_MAX_ERRORS = (1, 2, 3)
SEED = 7

# stream-samples in one call of the model, about 1.8 GB at its peak
CHUNK = 30_000_000

# event codes of the stimulus file
DIN = 0
CLEAR = 2
RESET = 4
EXPECT = 6

TESTBENCH = "benches/logic/cw_correlator_tb.sv"
RESET_TESTBENCH = "benches/logic/cw_correlator_reset_tb.sv"
RTL = "rtl/cw_correlator.sv"


class BenchError(RuntimeError):
    pass


def bits_of(word, width=PATTERN_BITS):
    """The bits of word, MSB first."""
    return [(word >> (width - 1 - k)) & 1 for k in range(width)]


# ideal correlator

def ideal_matches(bits, pattern, max_errors, restarts=()):
    """Indices of the bits after which the last 16 sent bits are within max_errors of pattern.

    The window holds zeros before the first bit, and before each bit index in restarts
    (a reset of the correlator).
    """
    window = 0
    matches = []
    for index, bit in enumerate(bits):
        if index in restarts:
            window = 0
        window = ((window << 1) | int(bit)) & 0xFFFF
        if bin(window ^ pattern).count("1") <= max_errors:
            matches.append(index)
    return matches


def rising_edges(bits):
    return [k for k, bit in enumerate(bits) if bit and (k == 0 or not bits[k - 1])]


def within_limits(bits, longest_gap=LONGEST_GAP, longest_run=LONGEST_RUN):
    """True where no two rising edges are more than longest_gap bits apart and no run of ones is longer than longest_run."""
    edges = rising_edges(bits)
    if any(later - earlier > longest_gap for earlier, later in zip(edges, edges[1:])):
        return False
    run = 0
    for bit in bits:
        run = run + 1 if bit else 0
        if run > longest_run:
            return False
    return True


def random_bits(rng, count, longest_gap=LONGEST_GAP, longest_run=LONGEST_RUN):
    """Seeded random bits within the clock limits.

    A bit that would make a run of ones longer than longest_run is sent as 0, and a bit
    that ends a gap of longest_gap bits after the last rising edge with no new one is
    sent as 1. The first bit counts as a gap from a rising edge just before the stream.
    """
    bits = []
    last_rise = -1
    run = 0
    for index, draw in enumerate(rng.integers(0, 2, size=count)):
        bit = int(draw)
        previous = bits[-1] if bits else 0
        if run == longest_run:
            bit = 0
        elif not previous and index - last_rise >= longest_gap:
            bit = 1
        if bit and not previous:
            last_rise = index
        run = run + 1 if bit else 0
        bits.append(bit)
    return bits


# din edges

def din_edges(time, dout, vdd):
    """Times at which dout crosses vdd/2, with the level after each, by linear interpolation.

    A record that starts high gets a rising edge at its first sample.
    """
    time = np.asarray(time, float)
    dout = np.asarray(dout, float)
    if time.ndim != 1 or time.shape != dout.shape or time.size < 2:
        raise BenchError("din_edges needs one time and one dout record of the same length")
    threshold = vdd / 2
    rising = measure.crossings(time, dout, threshold, rising=True)
    falling = measure.crossings(time, dout, threshold, rising=False)
    times = np.concatenate([rising, falling])
    levels = np.concatenate([np.ones(rising.size, int), np.zeros(falling.size, int)])
    order = np.argsort(times, kind="stable")
    times, levels = times[order], levels[order]
    if dout[0] > threshold:
        times = np.concatenate([[time[0]], times])
        levels = np.concatenate([[1], levels])
    return times, levels


# streams

@dataclass
class Stream:
    case: str
    bits: list
    level: float
    pattern: int = PATTERN
    max_errors: int = 0
    clock_error: float = 0.0
    phase: int = 0
    auto_clear: bool = True
    # scheduled events (time from the origin in s, code) and bit indices where reset restarts the window
    events: list = field(default_factory=list)
    restarts: tuple = ()
    # bits over which the model's delivery is judged; None for the whole stream
    judged_bits: int = None
    # a stream whose bits the model lost expects no wake, but may wake after its last sent bit
    may_miss: bool = False
    last_bit: int = PATTERN_BITS - 1
    # from the model
    edge_times: np.ndarray = None
    edge_levels: np.ndarray = None
    model_errors: int = None
    # from the ideal correlator
    windows: list = field(default_factory=list)
    length: float = 0.0


def bit_end(index):
    return model.LEAD + (index + 1) * model.BIT_PERIOD


def bit_start(index):
    return model.LEAD + index * model.BIT_PERIOD


def read_bits(bits):
    """Bits that the correlator reads within the clock limits: up to LONGEST_GAP after the last rising edge."""
    edges = rising_edges(bits)
    if not edges:
        raise BenchError("a stream without a rising edge tests nothing")
    return min(len(bits), edges[-1] + LONGEST_GAP + 1)


def trailing_matches(bits, pattern, max_errors, restarts=()):
    """Matches that zeros after the bits a stream checks would complete.

    The check ends with the stream or LONGEST_GAP bits after its last rising edge. Beyond
    that the correlator may read one zero too many or too few, so a stream must not
    hold such a match.
    """
    considered = read_bits(bits)
    extended = list(bits[:considered]) + [0] * PATTERN_BITS
    return [index for index in ideal_matches(extended, pattern, max_errors, restarts) if index >= considered]


def expect(stream):
    """Wake windows (low, high, must) in s from the ideal correlator, and the stream's length."""
    considered = read_bits(stream.bits)
    stream.length = bit_end(considered - 1) + LATENCY[1]
    if stream.may_miss and stream.model_errors:
        # Only a wake before the end of the last sent bit is wrong.
        stream.windows = [(bit_end(stream.last_bit) + LATENCY[0], stream.length, 0)]
        return
    if trailing_matches(stream.bits, stream.pattern, stream.max_errors, stream.restarts):
        raise BenchError(f"a {stream.case} stream matches in the zeros beyond the clock limit")
    matches = ideal_matches(stream.bits[:considered], stream.pattern, stream.max_errors, stream.restarts)
    stream.windows = [(bit_end(index) + LATENCY[0], bit_end(index) + LATENCY[1], 1) for index in matches]


def run_model(parameters, streams, seed):
    """Model dout of every stream, kept as din edges and bit errors.

    Every stream is padded with zeros to the longest, so one call of the model's time
    loop serves them all, and the calls are split to hold about CHUNK stream-samples.
    """
    count_bits = max(len(stream.bits) for stream in streams)
    count = int(round((model.LEAD + count_bits * model.BIT_PERIOD) / model.TIME_STEP)) + 1
    t = np.arange(count) * model.TIME_STEP
    calls = math.ceil(len(streams) * count / CHUNK)
    size = math.ceil(len(streams) / calls)
    for call, first in enumerate(range(0, len(streams), size)):
        chunk = streams[first:first + size]
        bits = np.array([stream.bits + [0] * (count_bits - len(stream.bits)) for stream in chunk])
        amplitude = model.gate_amplitude_each([stream.level for stream in chunk], parameters.passive_gain,
                                              len(chunk))
        drive = amplitude[:, None] * model.envelope(bits, t)
        noise = model.noise_record(parameters, count, len(chunk), model.TIME_STEP, seed + call)
        _, _, dout = model.simulate(parameters, drive, noise)
        del drive, noise
        for stream, row in zip(chunk, dout):
            stream.edge_times, stream.edge_levels = din_edges(t, row, parameters.vdd)
            judged = stream.bits[:stream.judged_bits] if stream.judged_bits else stream.bits
            stream.model_errors = measure.bit_errors(t, row, judged, model.BIT_PERIOD, model.LEAD,
                                                     parameters.vdd).errors
        del dout


# cases

def sweep_streams():
    streams = []
    for level in SWEEP_LEVELS:
        for error in CLOCK_ERRORS:
            for phase in range(PHASES):
                streams.append(Stream("sweep", bits_of(PATTERN) + [0] * TAIL_BITS, level, clock_error=error,
                                      phase=phase, judged_bits=PATTERN_BITS, may_miss=True))
    return streams


def flipped_patterns(rng):
    """The pattern with 0 to 3 bits wrong, FLIP_SETS position sets each, every one within the clock limits
    and with no match in the zeros after it at any max_errors."""
    sets = [()]
    for flips in (1, 2, 3):
        found = []
        while len(found) < FLIP_SETS:
            positions = tuple(sorted(rng.choice(PATTERN_BITS, size=flips, replace=False).tolist()))
            word = PATTERN
            for position in positions:
                word ^= 1 << (PATTERN_BITS - 1 - position)
            bits = bits_of(word) + [0] * TAIL_BITS
            if positions not in found and within_limits(bits) and not trailing_matches(bits, PATTERN, 3):
                found.append(positions)
        sets += found
    return sets


def flip_streams(rng):
    streams = []
    for positions in flipped_patterns(rng):
        bits = bits_of(PATTERN)
        for position in positions:
            bits[position] ^= 1
        for max_errors in range(4):
            for phase in FLIP_PHASES:
                streams.append(Stream(f"flip{len(positions)}", bits + [0] * TAIL_BITS, STRONG_LEVEL,
                                      max_errors=max_errors, phase=phase))
    return streams


def random_streams(rng):
    """Random data, each stream from reset, with its clock and level taken in turn and a random phase.

    A stream is drawn again where the zeros after it would complete a match beyond the
    clock limit, which happens in about one stream of 200.
    """
    streams = []
    for index in range(RANDOM_STREAMS):
        bits = random_bits(rng, RANDOM_BITS) + [0] * TAIL_BITS
        while trailing_matches(bits, PATTERN, max(RANDOM_MAX_ERRORS)):
            bits = random_bits(rng, RANDOM_BITS) + [0] * TAIL_BITS
        error = CLOCK_ERRORS[index % len(CLOCK_ERRORS)]
        level = RANDOM_LEVELS[(index // len(CLOCK_ERRORS)) % len(RANDOM_LEVELS)]
        streams.append(Stream("random", bits, level, clock_error=error, phase=int(rng.integers(PHASES))))
    return streams


def limit_streams(levels):
    streams = []
    for level in levels:
        for error in CLOCK_ERRORS:
            for phase in range(PHASES):
                streams.append(Stream("limit", bits_of(LIMIT_PATTERN) + [0] * TAIL_BITS, level,
                                      pattern=LIMIT_PATTERN, clock_error=error, phase=phase,
                                      judged_bits=PATTERN_BITS, may_miss=True))
    return streams


def boundary(preamble, pattern=PATTERN):
    """The run of ones through the pattern's first bit and the gap across its start, with preamble sent just before it.

    The gap runs from the last rising edge of the preamble to the first one in the pattern.
    """
    bits = list(preamble) + bits_of(pattern)
    start = len(preamble)
    run = 0
    if bits[start]:
        first = start
        while first > 0 and bits[first - 1]:
            first -= 1
        last = start
        while last + 1 < len(bits) and bits[last + 1]:
            last += 1
        run = last - first + 1
    edges = rising_edges(bits)
    before = [edge for edge in edges if edge < start]
    after = [edge for edge in edges if edge >= start]
    gap = after[0] - before[-1] if before and after else None
    return run, gap


def preamble_bits(text):
    if not text or set(text) - {"0", "1"}:
        raise BenchError(f"a preamble is a string of 0 and 1, not {text!r}")
    return [int(bit) for bit in text]


def boundary_streams(levels, preambles, over_limit=False):
    """The pattern after each preamble, at every level, clock error and phase.

    The ideal correlator must wake on the pattern's last bit alone at every
    max_errors, and the whole stream must keep to the clock limits, or break them
    where over_limit is set.
    """
    streams = []
    for name, text in preambles.items():
        preamble = preamble_bits(text)
        bits = preamble + bits_of(PATTERN) + [0] * TAIL_BITS
        last = len(preamble) + PATTERN_BITS - 1
        run, gap = boundary(preamble)
        if not over_limit and run != LONGEST_RUN and gap != LONGEST_GAP:
            raise BenchError(f"the {name} preamble leaves the stream short of both clock limits at the pattern")
        if within_limits(bits) == over_limit:
            raise BenchError(f"the stream after the {name} preamble is {'within' if over_limit else 'beyond'} "
                             "the clock limits")
        if ideal_matches(bits, PATTERN, max(RANDOM_MAX_ERRORS)) != [last]:
            raise BenchError(f"the {name} preamble matches the pattern before the pattern's last bit")
        for level in levels:
            for error in CLOCK_ERRORS:
                for phase in range(PHASES):
                    streams.append(Stream(f"boundary {name}", list(bits), level, clock_error=error, phase=phase,
                                          judged_bits=last + 1, may_miss=True, last_bit=last))
    return streams


def control_streams():
    """clear and rst_n against a running pattern, each scenario at every clock and four phases."""
    pattern = bits_of(PATTERN)
    # Three zeros between two patterns keep the gap between rising edges at 6 bits.
    twice = pattern + [0] * 3 + pattern + [0] * TAIL_BITS
    once = pattern + [0] * TAIL_BITS
    end = bit_end(PATTERN_BITS - 1)
    scenarios = {
        # clear for two cycles in the middle of the pattern: the wake still comes at its end
        "clear_mid": (once, [(bit_start(8) + 1.0e-6, CLEAR + 1), (bit_start(8) + 2.0e-6, CLEAR),
                             (end + 3.2e-6, EXPECT + 1)], ()),
        # clear while wake is high, then the next pattern wakes again
        "clear_high": (twice, [(end + 3.2e-6, EXPECT + 1), (end + 4.0e-6, CLEAR + 1), (end + 5.0e-6, CLEAR),
                               (end + 5.6e-6, EXPECT)], ()),
        # rst_n low for 1 us in the zero bit 5: no wake from this pattern, the next one wakes
        "reset_mid": (twice, [(bit_start(5) + 1.5e-6, RESET), (bit_start(5) + 2.5e-6, RESET + 1),
                              (end + 3.2e-6, EXPECT)], (6,)),
        # clear held from the start of the last bit past the wake: the match wins for one cycle
        "clear_match": (once, [(bit_start(PATTERN_BITS - 1), CLEAR + 1), (end + model.BIT_PERIOD, CLEAR),
                               (end + model.BIT_PERIOD + 0.6e-6, EXPECT)], ()),
    }
    streams = []
    for name, (bits, events, restarts) in scenarios.items():
        for error in CLOCK_ERRORS:
            for phase in CONTROL_PHASES:
                streams.append(Stream(name, list(bits), STRONG_LEVEL, clock_error=error, phase=phase,
                                      auto_clear=False, events=list(events), restarts=restarts))
    return streams


# stimulus file and Icarus

def picoseconds(seconds):
    return int(round(seconds * 1e12))


def clock_period(error):
    return CLOCK_PERIOD / (1 + error)


def write_stimulus(path, streams, first_id=1):
    lines = []
    for number, stream in enumerate(streams, first_id):
        period = picoseconds(clock_period(stream.clock_error))
        events = [(picoseconds(t), DIN + int(level)) for t, level in zip(stream.edge_times, stream.edge_levels)
                  if t < stream.length]
        events += [(picoseconds(t), code) for t, code in stream.events]
        events.sort()
        lines.append(f"stream {number} {stream.pattern:04x} {stream.max_errors} {period} "
                     f"{period * stream.phase // PHASES} {int(stream.auto_clear)} {picoseconds(stream.length)} "
                     f"{len(stream.windows)} {len(events)}")
        lines += [f"{picoseconds(low)} {picoseconds(high)} {must}" for low, high, must in stream.windows]
        lines += [f"{at} {code}" for at, code in events]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def compile_testbench(root, workdir, testbench, name):
    try:
        return icarus.compile_sources([root / RTL, root / testbench], pathlib.Path(workdir) / name)
    except icarus.IcarusError as error:
        raise BenchError(str(error)) from None


def run_vvp(compiled, arguments=(), timeout=600):
    try:
        result = subprocess.run(["vvp", "-n", str(compiled), *arguments], capture_output=True, text=True,
                                timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"vvp did not run: {error}") from None
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}: {(result.stderr or result.stdout).strip()[-2000:]}")
    return result.stdout


@dataclass
class Results:
    streams: int
    wakes: dict
    counted: dict
    failures: list


_WAKE = re.compile(r"wake (\d+) (\d+)")
_DONE = re.compile(r"done (\d+) (\d+)")
_FAIL = re.compile(r"FAIL stream (\d+): (.+)")
_SUMMARY = re.compile(r"summary: (\d+) streams, (\d+) wakes, (\d+) failures")


def parse_results(text, expected_streams):
    """Wake times (s) and counts of each stream and the failure lines from the testbench; anything unparsed raises."""
    wakes, counted, failures, summary = {}, {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        if summary is not None:
            raise BenchError(f"testbench line {number} follows the summary: {line!r}")
        if match := _WAKE.fullmatch(line):
            wakes.setdefault(int(match[1]), []).append(int(match[2]) * 1e-12)
        elif match := _DONE.fullmatch(line):
            counted[int(match[1])] = int(match[2])
        elif match := _FAIL.fullmatch(line):
            failures.append(line)
        elif match := _SUMMARY.fullmatch(line):
            summary = tuple(int(value) for value in match.groups())
        else:
            raise BenchError(f"testbench line {number} is not understood: {line!r}")
    if summary is None:
        raise BenchError("the testbench printed no summary")
    streams, total, failed = summary
    if streams != expected_streams or len(counted) != streams:
        raise BenchError(f"the testbench ran {streams} streams ({len(counted)} reported) of {expected_streams}")
    if total != sum(len(times) for times in wakes.values()) or total != sum(counted.values()):
        raise BenchError(f"the testbench summary gives {total} wakes, its lines "
                         f"{sum(len(times) for times in wakes.values())}")
    if failed != len(failures):
        raise BenchError(f"the testbench summary gives {failed} failures, its lines {len(failures)}")
    return Results(streams, wakes, counted, failures)


# the logic bench

def in_window(times, window):
    return any(window[0] <= t <= window[1] for t in times)


def split(results, sizes):
    """Results of consecutive groups of streams, numbered from 1 in each."""
    parts, offset = [], 0
    for size in sizes:
        numbers = range(offset + 1, offset + size + 1)
        parts.append(Results(
            size,
            {number - offset: results.wakes[number] for number in numbers if number in results.wakes},
            {number - offset: results.counted[number] for number in numbers if number in results.counted},
            [line for line in results.failures if int(_FAIL.fullmatch(line)[1]) in numbers]))
        offset += size
    return parts


def latencies(streams, results):
    """Delay of each wake in a MUST window from the end of its matching bit."""
    found = []
    for number, stream in enumerate(streams, 1):
        for low, high, must in stream.windows:
            if must:
                found += [t - (low - LATENCY[0]) for t in results.wakes.get(number, []) if low <= t <= high]
    return found


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def labelled(results, streams, stimulus):
    """The testbench's failure lines with the case and conditions of each stream."""
    lines = []
    for line in results.failures:
        match = _FAIL.fullmatch(line)
        number = int(match[1])
        if not 0 < number <= len(streams):
            lines.append(line)
            continue
        stream = streams[number - 1]
        lines.append(f"FAIL {stream.case} at {stream.level:g} dBm, clock {stream.clock_error * 100:+g}%, "
                     f"phase {stream.phase} of {PHASES}, max_errors {stream.max_errors} "
                     f"({stimulus} stream {number}): {match[2]}")
    return lines


def report_failures(failures, limit=40):
    for line in failures[:limit]:
        print(line, flush=True)
    if len(failures) > limit:
        print(f"{len(failures) - limit} more failures not shown", flush=True)


def lowest_wake(streams, results):
    """Lowest level from which every stream of the sweep, at every higher level too, woke in time."""
    end = bit_end(PATTERN_BITS - 1)
    woke = {}
    for number, stream in enumerate(streams, 1):
        ok = in_window(results.wakes.get(number, []), (end + LATENCY[0], end + LATENCY[1]))
        woke[stream.level] = woke.get(stream.level, True) and ok
    lowest = None
    for level in sorted(woke, reverse=True):
        if not woke[level]:
            break
        lowest = level
    return lowest


def describe(name, streams, results):
    delays = latencies(streams, results)
    delay_text = (f", wake {min(delays) * 1e6:.2f} to {max(delays) * 1e6:.2f} us after the end of the matching bit"
                  if delays else "")
    print(f"{name}: {len(streams)} streams, {len(results.failures)} failures, "
          f"{sum(results.counted.values())} wakes{delay_text}", flush=True)


def describe_boundary(streams, results, preambles, levels, note):
    """One line for each preamble and level, in the order of boundary_streams."""
    size = len(CLOCK_ERRORS) * PHASES
    keys = [(name, level) for name in preambles for level in levels]
    if len(streams) != size * len(keys):
        raise BenchError(f"{len(streams)} streams after preambles, not {size} for each of {len(keys)}")
    for index, ((name, level), part) in enumerate(zip(keys, split(results, [size] * len(keys)))):
        group = streams[index * size:(index + 1) * size]
        lost = sum(1 for stream in group if stream.model_errors)
        lost_text = f", model lost bits in {lost}" if lost else ""
        describe(f"pattern after the {name} preamble {preambles[name]} at {level:g} dBm ({note}{lost_text})",
                 group, part)


def start_testbench(compiled, workdir, name, streams):
    """Write the stimulus and start Icarus on it; finish_testbench waits for the result."""
    path = pathlib.Path(workdir) / f"{name}.txt"
    write_stimulus(path, streams)
    try:
        process = subprocess.Popen(["vvp", "-n", str(compiled), f"+stimulus={path}"], stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True)
    except OSError as error:
        raise BenchError(f"vvp did not run: {error}") from None
    return process, pathlib.Path(workdir) / f"{name}.out", len(streams)


def finish_testbench(started, timeout=600):
    process, log, count = started
    try:
        output, errors = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise BenchError(f"vvp ran longer than {timeout} s") from None
    log.write_text(output)
    if process.returncode != 0:
        raise BenchError(f"vvp exited with {process.returncode}: {(errors or output).strip()[-2000:]}")
    return parse_results(output, count)


def logic(parameters, workdir, root):
    began = time.process_time()
    rng = np.random.default_rng(SEED)
    compiled = compile_testbench(root, workdir, TESTBENCH, "cw_correlator_tb.vvp")

    # the pattern over level, clock and phase, the flipped bits and the limit pattern at -10 dBm
    sweep = sweep_streams()
    flips = flip_streams(rng)
    limits_high = limit_streams([HIGH_LEVEL])
    first = sweep + flips + limits_high
    run_model(parameters, first, SEED)
    for stream in first:
        expect(stream)
    first_run = start_testbench(compiled, workdir, "first", first)

    # random data and the clear and reset scenarios, while Icarus runs
    random = random_streams(rng)
    controls = control_streams()
    run_model(parameters, random + controls, SEED + 100)
    model_failures = [f"FAIL model: a {stream.case} stream at {stream.level:g} dBm lost {stream.model_errors} "
                      "bits, so it can't test the correlator"
                      for stream in flips + limits_high + random + controls if stream.model_errors
                      and not stream.may_miss]
    for stream in controls:
        expect(stream)
    random_runs = []
    for max_errors in RANDOM_MAX_ERRORS:
        for stream in random:
            run = replace(stream, max_errors=max_errors)
            expect(run)
            random_runs.append(run)

    first_results = finish_testbench(first_run)
    sweep_results, flip_results, limit_high_results = split(first_results, [len(sweep), len(flips), len(limits_high)])
    lowest = lowest_wake(sweep, sweep_results)
    sweep_failures = []
    if lowest is None:
        sweep_failures.append(f"FAIL sweep: the pattern did not wake at every clock and phase even at "
                              f"{HIGH_LEVEL:g} dBm")

    # the limit pattern at the lowest level that woke
    limits_low = limit_streams([lowest]) if lowest is not None else []
    if limits_low:
        run_model(parameters, limits_low, SEED + 200)
    for stream in limits_low:
        expect(stream)
    # the pattern after preambles at the clock limits and beyond, at the same two levels
    boundary_levels = sorted({HIGH_LEVEL, lowest} - {None}, reverse=True)
    boundaries = boundary_streams(boundary_levels, BOUNDARY_PREAMBLES)
    overs = boundary_streams(boundary_levels, OVER_PREAMBLES, over_limit=True)
    run_model(parameters, boundaries + overs, SEED + 300)
    for stream in boundaries + overs:
        expect(stream)

    # Streams beyond the limits run on their own, so their failures are only printed.
    second = limits_low + controls + random_runs + boundaries
    second_run = start_testbench(compiled, workdir, "second", second)
    over_results = finish_testbench(start_testbench(compiled, workdir, "over", overs))
    second_results = finish_testbench(second_run)
    limit_low_results, control_results, random_results, boundary_results = split(
        second_results, [len(limits_low), len(controls), len(random_runs), len(boundaries)])

    # results by case
    describe("pattern from -46 to -10 dBm", sweep, sweep_results)
    for level in SWEEP_LEVELS:
        lost = sum(1 for stream in sweep if stream.level == level and stream.model_errors)
        if lost:
            print(f"model lost bits of the pattern in {lost} of {len(CLOCK_ERRORS) * PHASES} streams at "
                  f"{level:g} dBm", flush=True)
    if lowest is not None:
        print(f"lowest level with every wake: {lowest:g} dBm", flush=True)
    describe("flipped bits", flips, flip_results)
    describe(f"pattern {LIMIT_PATTERN:#06x} at {HIGH_LEVEL:g} dBm", limits_high, limit_high_results)
    if lowest is not None:
        describe(f"pattern {LIMIT_PATTERN:#06x} at {lowest:g} dBm", limits_low, limit_low_results)
    describe_boundary(boundaries, boundary_results, BOUNDARY_PREAMBLES, boundary_levels, "at the limits")
    describe_boundary(overs, over_results, OVER_PREAMBLES, boundary_levels, "beyond the limits, not judged")
    describe("clear and reset", controls, control_results)
    describe(f"random data, {len(random)} streams of {RANDOM_BITS} bits at each max_errors", random_runs,
             random_results)

    expected_wakes, counted_wakes = {}, {}
    for number, stream in enumerate(random_runs, 1):
        expected_wakes[stream.max_errors] = expected_wakes.get(stream.max_errors, 0) + len(stream.windows)
        counted_wakes[stream.max_errors] = counted_wakes.get(stream.max_errors, 0) + random_results.counted[number]

    failures = (labelled(first_results, first, "first.txt") + labelled(second_results, second, "second.txt")
                + model_failures + sweep_failures)
    report_failures(failures)
    figure("failures", len(failures))
    figure("cases", len(first) + len(second))
    if lowest is not None:
        figure("lowest_wake_dbm", f"{lowest:g}")
    for max_errors in RANDOM_MAX_ERRORS:
        figure(f"wakes_expected_max{max_errors}", expected_wakes[max_errors])
        figure(f"wakes_counted_max{max_errors}", counted_wakes[max_errors])
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1e6
    print(f"timing: model and checks {time.process_time() - began:.1f} s, Icarus "
          f"{children.ru_utime + children.ru_stime:.1f} s (CPU), peak memory {peak:.1f} GB", flush=True)
    return 0


# the reset test

_UNKNOWN = re.compile(r"unknown_outputs = (\d+)")
_RESET_NOTE = re.compile(r"reset test: \d+ clock cycles checked, wake rose \d+ times?")


def parse_reset(text):
    """Count of unknown outputs from the reset test's output; anything else unparsed raises."""
    found = []
    for line in text.splitlines():
        if match := _UNKNOWN.fullmatch(line):
            found.append(int(match[1]))
        elif not _RESET_NOTE.fullmatch(line):
            raise BenchError(f"reset test line not understood: {line!r}")
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} counts of unknown outputs, not one")
    return found[0]


def reset(workdir, root):
    compiled = compile_testbench(root, workdir, RESET_TESTBENCH, "cw_correlator_reset_tb.vvp")
    output = run_vvp(compiled, timeout=120)
    (pathlib.Path(workdir) / "reset.out").write_text(output)
    unknown = parse_reset(output)
    for line in output.splitlines():
        if _RESET_NOTE.fullmatch(line):
            print(line, flush=True)
    figure("unknown_outputs", unknown)
    return 0


# false wakes at max_errors 0

def false_wake_batch(parameters, compiled, workdir, batch, count):
    """One batch of random streams at max_errors 0, each batch with its own seeds.

    The bits are free random bits, as the rate of 1.5e-5 a bit assumes. The clock is
    nominal, where no read point drifts, so the clock limits on gaps and runs do not apply.
    """
    rng = np.random.default_rng([SEED, batch])
    streams = []
    for _ in range(count):
        bits = rng.integers(0, 2, size=RANDOM_BITS).tolist() + [0] * TAIL_BITS
        while not rising_edges(bits) or trailing_matches(bits, PATTERN, 0):
            bits = rng.integers(0, 2, size=RANDOM_BITS).tolist() + [0] * TAIL_BITS
        streams.append(Stream("random", bits, STRONG_LEVEL, phase=int(rng.integers(PHASES))))
    run_model(parameters, streams, SEED + 1000 + batch)
    for stream in streams:
        expect(stream)
    name = f"false_wakes_{batch}"
    results = finish_testbench(start_testbench(compiled, workdir, name, streams))
    failures = labelled(results, streams, f"{name}.txt")
    failures += [f"FAIL model: a random stream lost {stream.model_errors} bits" for stream in streams
                 if stream.model_errors]
    if not failures:
        for suffix in (".txt", ".out"):
            (pathlib.Path(workdir) / f"{name}{suffix}").unlink()
    # windows of 16 sent bits, the only ones that can match a pattern whose first bit is 1
    windows = sum(read_bits(stream.bits) - PATTERN_BITS + 1 for stream in streams)
    return (RANDOM_BITS * count, windows, sum(len(stream.windows) for stream in streams),
            sum(results.counted.values()), failures)


def false_wakes(parameters, workdir, root, total_bits, batch_streams):
    compiled = compile_testbench(root, workdir, TESTBENCH, "cw_correlator_tb.vvp")
    batches = math.ceil(total_bits / (RANDOM_BITS * batch_streams))
    sent = windows = expected = counted = 0
    failures = []
    # two batches at a time, each in its own process with about 1.1 GB for the model
    with ProcessPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(false_wake_batch, parameters, compiled, workdir, batch, batch_streams)
                for batch in range(batches)]
        for batch, job in enumerate(jobs, 1):
            bits, batch_windows, batch_expected, batch_counted, batch_failures = job.result()
            sent += bits
            windows += batch_windows
            expected += batch_expected
            counted += batch_counted
            failures += batch_failures
            print(f"batch {batch} of {batches}: {sent} bits, {expected} wakes expected, {counted} counted",
                  flush=True)
    report_failures(failures)
    result = (f"false wakes at max_errors 0 in {sent} random bits at {STRONG_LEVEL:g} dBm, tt, nominal clock: "
              f"{counted} counted by the correlator and {expected} by the ideal correlator in {windows} full "
              f"windows, {counted / windows:.3g} a window against {1 / 2 ** PATTERN_BITS:.3g} for free random "
              f"bits, {len(failures)} failures")
    print(result, flush=True)
    (pathlib.Path(workdir) / "false_wakes.txt").write_text(result + "\n")
    return 1 if failures else 0


# entry

def parameters_for(args):
    if args.record:
        return model.load(args.record)
    root, workdir, ng = bench.start("logic.log")
    path, _, _ = model_bench.block_record(ng, root, workdir, levels=())
    return model.load(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coswake.logic_bench")
    parser.add_argument("bench", nargs="?", default="logic", choices=["logic", "reset", "false-wakes"])
    parser.add_argument("--record", help="an existing block-run record (model_parameters.json) in place of "
                                         "the block runs")
    parser.add_argument("--out", help="working folder, by default $SIGNOFF_DIR")
    parser.add_argument("--bits", type=int, default=2_000_000, help="false-wakes: random bits in all")
    parser.add_argument("--batch", type=int, default=300, help="false-wakes: streams in one batch")
    args = parser.parse_args(argv)
    root = pathlib.Path.cwd()
    try:
        workdir = pathlib.Path(args.out or os.environ["SIGNOFF_DIR"])
        workdir.mkdir(parents=True, exist_ok=True)
        if args.bench == "reset":
            return reset(workdir, root)
        if args.bench == "false-wakes" and not args.record:
            raise BenchError("false-wakes needs --record")
        parameters = parameters_for(args)
        if args.bench == "false-wakes":
            return false_wakes(parameters, workdir, root, args.bits, args.batch)
        return logic(parameters, workdir, root)
    except KeyError as error:
        print(f"bench {args.bench} failed: {error} is not set", file=sys.stderr, flush=True)
    except (BenchError, SimulationError, model.ParameterError, measure.MeasurementError, OSError,
            ValueError) as error:
        print(f"bench {args.bench} failed: {error}", file=sys.stderr, flush=True)
    return 1


if __name__ == "__main__":
    sys.exit(main())
