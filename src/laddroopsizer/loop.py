import math
import os
import sys
from pathlib import Path

import numpy as np

from . import spice
from .errors import LadderError

TABLE = "loop_gain.txt"  # written by benches/loop.sp in its run folder
COLUMNS = ["frequency", "loop_gain", "loop_gain"]
NO_CROSSING = -999.0  # deg, printed when the loop gain never reaches unity, so every margin row fails


class LoopError(LadderError):
    pass


def read_loop_gain(path):
    """Frequencies and complex loop gains from a wrdata table of the loop bench."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != COLUMNS:
        raise LoopError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    frequencies, gains = [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 3:
            raise LoopError(f"{path}:{number}: {len(words)} values, expected 3")
        try:
            frequency, real, imaginary = (spice.number(word, f"{path}:{number}") for word in words)
        except spice.SpiceError as error:
            raise LoopError(str(error)) from None
        frequencies.append(frequency)
        gains.append(complex(real, imaginary))
    if len(frequencies) < 2:
        raise LoopError(f"{path} holds fewer than two frequencies")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise LoopError(f"{path}: frequency does not rise")
    if frequencies[0] <= 0:
        raise LoopError(f"{path}: the sweep starts at {frequencies[0]:g} Hz")
    return np.array(frequencies), np.array(gains)


def crossings(frequencies, gains):
    """(frequency, phase margin in deg) at every unity crossing of the loop gain, either way."""
    size = np.abs(gains)
    if np.any(size == 0):
        raise LoopError("the loop gain is zero at some frequency")
    magnitude = 20 * np.log10(size)
    phase = np.degrees(np.unwrap(np.angle(gains)))
    found = []
    for index in range(len(magnitude) - 1):
        before, after = magnitude[index], magnitude[index + 1]
        if (before >= 0) == (after >= 0):
            continue

        # linear in dB and phase against log frequency
        share = before / (before - after)
        low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
        frequency = 10 ** (low + share * (high - low))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((frequency, 180.0 + angle))
    return found


def phase_margin(frequencies, gains):
    """The smallest margin over every unity crossing, its frequency and the crossing count.

    A loop that never reaches unity gives NO_CROSSING and no frequency.
    """
    if abs(gains[-1]) >= 1:
        raise LoopError(f"the loop gain is still {abs(gains[-1]):.3g} at {frequencies[-1]:g} Hz, the end of the sweep")
    found = crossings(frequencies, gains)
    if not found:
        return NO_CROSSING, None, 0
    frequency, margin = min(found, key=lambda pair: pair[1])
    return margin, frequency, len(found)


def report(folder):
    margin, frequency, count = phase_margin(*read_loop_gain(Path(folder) / TABLE))
    lines = [f"crossings = {count}"]
    if frequency is None:
        lines.append("the loop gain never reaches unity")
    else:
        lines.append(f"crossing_hz = {frequency:.6g}")
    lines.append(f"pm_deg = {margin:.3f}")
    return lines


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    try:
        if folder is None:
            raise LoopError("give the run folder, or set SIGNOFF_DIR")
        print("\n".join(report(folder)))
    except LadderError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
