"""Loop-gain margins of the buffer and V-to-I converter"""

import cmath
import dataclasses
import math
import os
import sys
from pathlib import Path

# Tables that benches/bufloop.sp and benches/loop.sp write, one for each loop and input
COLUMNS = ("frequency", "loop_re", "loop_im")
START_HZ, STOP_HZ = 1.0, 1e9
LEAST_POINTS_PER_DECADE = 20

# Inputs in mV. The buffer bench applies none above VDD - 50 mV.
BUFFER_INPUTS_MV = (50, 300, 350, 400, 450, 500, 550, 600, 650, 700, 1750)
CONVERTER_INPUTS_MV = tuple(range(200, 1650, 50))
HEADROOM_MV = 50

# A larger turn of the phase between neighbouring points could have gone either way, and is read as a
# crossing of -180 deg at the higher |T| of the two
LARGEST_TURN_DEG = 120


class BenchError(ValueError):
    """A table that is missing, garbled or incomplete, or a run that can't be placed."""


@dataclasses.dataclass
class Loop:
    """One loop of a bench: its name in the lines, its table prefix and its figure names."""

    label: str
    table: str
    key: str

    def name(self, kind, rest):
        """A figure name: pm_700mv or pm_buf_700mv, pm_deg or pm_buf_deg."""
        return "_".join(part for part in (kind, self.key, rest) if part)


@dataclasses.dataclass
class Reading:
    """What one input's loop gain gives."""

    gain_db: float
    margin: float = None
    ugf: float = None
    gain_margin: float = None
    uncrossed: bool = False
    faults: list = dataclasses.field(default_factory=list)


def read_table(path):
    """Frequencies and complex loop gains of one table, written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None

    # Check the header, then every row
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise BenchError(f"{path}: the header must read {' '.join(COLUMNS)}")
    if not text.endswith("\n"):
        raise BenchError(f"{path}: the last line is cut off")
    frequencies, gains = [], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise BenchError(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        try:
            frequency, real, imaginary = (float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path}, line {number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise BenchError(f"{path}, line {number}: a field is not finite")
        if real == 0 and imaginary == 0:
            raise BenchError(f"{path}, line {number}: the loop gain is zero")
        if frequencies and frequency <= frequencies[-1]:
            raise BenchError(f"{path}, line {number}: the frequency does not rise")
        frequencies.append(frequency)
        gains.append(complex(real, imaginary))

    # Check that the sweep runs from 1 Hz to 1 GHz, densely enough to interpolate
    decades = math.log10(STOP_HZ / START_HZ)
    if len(frequencies) < LEAST_POINTS_PER_DECADE * decades + 1:
        raise BenchError(f"{path}: {len(frequencies)} points, fewer than {LEAST_POINTS_PER_DECADE} a decade")
    for which, found, wanted in (("starts", frequencies[0], START_HZ), ("ends", frequencies[-1], STOP_HZ)):
        if abs(found / wanted - 1) > 1e-6:
            raise BenchError(f"{path}: the sweep {which} at {found:g} Hz, not {wanted:g} Hz")
    return frequencies, gains


def unwrapped_phases(gains):
    """Phase in degrees, unwrapped from the lowest frequency by the smaller turn between neighbouring points."""
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def odd_multiples(low, high):
    """The odd multiples c of 180 deg with low <= c < high."""
    j = math.ceil((low / 180 - 1) / 2)
    while 180 * (2 * j + 1) < high:
        yield 180 * (2 * j + 1)
        j += 1


def hertz(frequency):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:.4g} {unit}"
    return f"{frequency:.4g} Hz"


def read_input(frequencies, gains, label, millivolts):
    """Margins of one input's loop gain, with a line for each reason it has none."""
    logs = [math.log(frequency) for frequency in frequencies]
    magnitudes = [abs(gain) for gain in gains]
    phases = unwrapped_phases(gains)
    reading = Reading(gain_db=20 * math.log10(magnitudes[0]))
    where = f"the {label} at {millivolts} mV"

    # Falls and rises of |T| through unity, interpolated in log frequency and log |T|
    falls, rises = [], []
    for k in range(1, len(gains)):
        was_above, is_above = magnitudes[k - 1] >= 1, magnitudes[k] >= 1
        if was_above == is_above:
            continue
        start, end = math.log(magnitudes[k - 1]), math.log(magnitudes[k])
        share = start / (start - end)
        frequency = math.exp(logs[k - 1] + share * (logs[k] - logs[k - 1]))
        phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
        (falls if was_above else rises).append((frequency, phase))

    # Crossings of every odd multiple of 180 deg, interpolated in phase
    crossings = []
    for k in range(1, len(gains)):
        levels = [20 * math.log10(magnitudes[k - 1]), 20 * math.log10(magnitudes[k])]
        if abs(phases[k] - phases[k - 1]) > LARGEST_TURN_DEG:
            crossings.append((math.sqrt(frequencies[k - 1] * frequencies[k]), None, max(levels)))
            continue
        for multiple in odd_multiples(min(phases[k - 1], phases[k]), max(phases[k - 1], phases[k])):
            share = (phases[k - 1] - multiple) / (phases[k - 1] - phases[k])
            frequency = math.exp(logs[k - 1] + share * (logs[k] - logs[k - 1]))
            crossings.append((frequency, multiple, levels[0] + share * (levels[1] - levels[0])))

    # Refuse an input that rises back through unity, passes -180 deg at or above unity, or ends above it
    if falls:
        for frequency, _ in rises:
            if frequency > falls[0][0]:
                reading.faults.append(f"{where} rises back through unity at {hertz(frequency)} after falling through "
                                      f"it at {hertz(falls[0][0])}, so that input has no margin")
                break
    passes = [(frequency, multiple, level_db) for frequency, multiple, level_db in crossings if level_db >= 0]
    if known := [f"{multiple} deg at {hertz(frequency)} ({level_db:.2f} dB)" for frequency, multiple, level_db in passes
                 if multiple is not None]:
        reading.faults.append(f"{where} passes {' and '.join(known)} with |T| at or above unity, so that input has "
                              "no margin")
    for frequency, _, level_db in (crossing for crossing in passes if crossing[1] is None):
        reading.faults.append(f"{where} turns its phase too far between two points near {hertz(frequency)} to tell "
                              f"whether it passes -180 deg, with |T| up to {level_db:.2f} dB, so that input has no margin")
    if magnitudes[-1] >= 1:
        reading.faults.append(f"{where} does not fall through unity below {hertz(frequencies[-1])}, so that input "
                              "can't be judged")
    if reading.faults:
        return reading

    # Phase margin: the least distance from an odd multiple of 180 deg at any fall through unity
    for frequency, phase in falls:
        wrapped = phase - 360 * round(phase / 360)
        margin = 180 - abs(wrapped)
        if reading.margin is None or margin < reading.margin:
            reading.margin, reading.ugf = margin, frequency
    if not falls:
        reading.uncrossed = True

    # Gain margin: the least over every crossing, each below unity here
    for _, _, level_db in crossings:
        if reading.gain_margin is None or -level_db < reading.gain_margin:
            reading.gain_margin = -level_db
    return reading


def uncrossed_line(frequencies, gains, label, millivolts):
    peak_db = 20 * math.log10(max(abs(gain) for gain in gains))
    return f"the {label} stays below unity at {millivolts} mV, by {-peak_db:.2f} dB at least"


def loop_figures(loop, tables):
    """Figures and lines of one loop from its tables, keyed by input in mV."""
    figures, lines = {}, []
    readings = {}
    for millivolts, (frequencies, gains) in tables.items():
        try:
            reading = read_input(frequencies, gains, loop.label, millivolts)
        except BenchError as error:
            raise BenchError(f"{loop.table}_{millivolts}mv.txt: {error}") from None
        readings[millivolts] = reading

        # Print the input's gain at 1 Hz and its margins
        figures[loop.name("gain", f"{millivolts}mv_db")] = reading.gain_db
        lines += reading.faults
        if reading.uncrossed:
            lines.append(uncrossed_line(frequencies, gains, loop.label, millivolts))
        if reading.margin is not None:
            figures[loop.name("pm", f"{millivolts}mv")] = reading.margin
            figures[loop.name("ugf", f"{millivolts}mv_hz")] = reading.ugf
        if reading.gain_margin is not None:
            figures[loop.name("gm", f"{millivolts}mv_db")] = reading.gain_margin

    # Withhold both margins of a loop that an input could not give
    refused = [millivolts for millivolts, reading in readings.items() if reading.faults]
    uncrossed = sum(reading.uncrossed for reading in readings.values())
    if refused:
        lines.append(f"the {loop.label} has no phase or gain margin, because {len(refused)} input(s) gave none "
                     f"({', '.join(f'{millivolts} mV' for millivolts in refused)})")
        figures[loop.name("uncrossed", "")] = uncrossed
        return figures, lines

    # Least phase margin, where it falls and its unity-gain frequency
    margins = {millivolts: reading for millivolts, reading in readings.items() if reading.margin is not None}
    if margins:
        worst = min(margins, key=lambda millivolts: margins[millivolts].margin)
        figures[loop.name("pm", "deg")] = margins[worst].margin
        figures[loop.name("pm", "at_v")] = worst / 1000
        if loop.key:
            figures[loop.name("ugf", "hz")] = margins[worst].ugf
    else:
        lines.append(f"the {loop.label} crosses unity at no input, so it has no phase margin")

    # Least gain margin and where it falls
    gain_margins = {millivolts: reading for millivolts, reading in readings.items() if reading.gain_margin is not None}
    if gain_margins:
        worst = min(gain_margins, key=lambda millivolts: gain_margins[millivolts].gain_margin)
        figures[loop.name("gm", "db")] = gain_margins[worst].gain_margin
        figures[loop.name("gm", "at_v")] = worst / 1000
    else:
        lines.append(f"the {loop.label} passes -180 deg below {hertz(STOP_HZ)} at no input, so it has no gain margin")
    figures[loop.name("uncrossed", "")] = uncrossed
    return figures, lines


@dataclasses.dataclass
class Bench:
    """A loop-gain bench: its loops and the inputs whose tables it must have written."""

    loops: tuple
    inputs_mv: tuple


def buffer_bench(vdd):
    top_mv = 1000 * vdd - HEADROOM_MV
    inputs = tuple(millivolts for millivolts in BUFFER_INPUTS_MV if millivolts <= top_mv + 1e-6)
    return Bench((Loop("buffer loop", "bufloop", ""),), inputs)


def converter_bench():
    return Bench((Loop("buffer loop", "loop_buf", "buf"), Loop("copy loop", "loop_copy", "copy")), CONVERTER_INPUTS_MV)


def supply():
    """VDD of the run, from SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise BenchError("SIGNOFF_VDD is not set, so the inputs that the bench applied are not known")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is '{text}', not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD is '{text}', not a supply")
    return vdd


def tables(folder, loop, inputs_mv):
    """Each input's table of one loop. A table of an input the bench should not have applied is refused."""
    expected = {f"{loop.table}_{millivolts}mv.txt" for millivolts in inputs_mv}
    if stray := sorted(path.name for path in Path(folder).glob(f"{loop.table}_*mv.txt") if path.name not in expected):
        raise BenchError(f"{folder}: {', '.join(stray)} is not a table of an input applied at this supply")
    return {millivolts: read_table(Path(folder) / f"{loop.table}_{millivolts}mv.txt") for millivolts in inputs_mv}


def figures(folder, bench):
    """Figures and lines of a bench from the tables in a folder."""
    if not Path(folder).is_dir():
        raise BenchError(f"{folder} is not a folder")
    result, lines = {}, []
    for loop in bench.loops:
        found, said = loop_figures(loop, tables(folder, loop, bench.inputs_mv))
        result |= found
        lines += said

    # Lower margin of both loops, where each gave its own
    if len(bench.loops) > 1:
        for kind, unit, words in (("pm", "deg", "phase"), ("gm", "db", "gain")):
            names = [loop.name(kind, unit) for loop in bench.loops]
            if all(name in result for name in names):
                result[f"{kind}_{unit}"] = min(result[name] for name in names)
            else:
                missing = [loop.label for loop, name in zip(bench.loops, names) if name not in result]
                lines.append(f"no overall {words} margin, because the {' and the '.join(missing)} gave none")
    return result, lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("bufloop", "loop") or len(argv) > 2:
        print("usage: python3 -m visal.loopbench bufloop|loop [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        bench = buffer_bench(supply()) if argv[0] == "bufloop" else converter_bench()
        result, lines = figures(folder, bench)
    except BenchError as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
