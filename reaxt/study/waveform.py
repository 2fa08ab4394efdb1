"""Waveforms written by ngspice's wrdata"""

import math
import pathlib

import numpy


class WaveformError(Exception):
    pass


class Waveform:
    """Time and named vectors of one transient, names in lower case."""

    def __init__(self, names, columns, source="waveform"):
        self.source = source
        self.time = columns[0]
        self.vectors = dict(zip((name.lower() for name in names[1:]), columns[1:]))

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise WaveformError(f"{self.source} has no vector {name}") from None

    def at(self, name, time):
        """Value of a vector at a time inside the run, linear between points."""
        self.check_inside(time, time)
        return float(numpy.interp(time, self.time, self[name]))

    def integral(self, name, start, end):
        """Trapezoidal integral of a vector from start to end, the ends interpolated."""
        self.check_inside(start, end)
        values = self[name]
        inside = (self.time > start) & (self.time < end)
        times = numpy.concatenate(([start], self.time[inside], [end]))
        points = numpy.concatenate(([numpy.interp(start, self.time, values)], values[inside],
                                    [numpy.interp(end, self.time, values)]))
        return float(numpy.sum((times[1:] - times[:-1]) * (points[1:] + points[:-1]) / 2))

    def crossings(self, name, level, start, end):
        """Times at which a vector passes a level inside (start, end], each with its sense (True rising).

        A vector that reaches the level and turns back has not crossed it."""
        self.check_inside(start, end)
        values = self[name] - level
        time = self.time
        found = []
        apart = numpy.nonzero(values)[0]
        for before, after in zip(apart[:-1], apart[1:]):
            if numpy.sign(values[before]) == numpy.sign(values[after]):
                continue
            if after == before + 1:
                moment = time[before] + (time[after] - time[before]) * values[before] / (values[before] - values[after])
            else:
                moment = time[before + 1]
            if start < moment <= end:
                found.append((float(moment), bool(values[after] > 0)))
        return found

    def check_inside(self, start, end):
        if start > end:
            raise WaveformError(f"window of {self.source} starts after it ends ({start:g} s > {end:g} s)")
        if start < self.time[0] or end > self.time[-1]:
            raise WaveformError(f"{self.source} covers {self.time[0]:g} s to {self.time[-1]:g} s, "
                                f"not {start:g} s to {end:g} s")


def read(path, wanted=()):
    """Read a wrdata file with one time column and a header of vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform at {path}")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    if not lines or not lines[0].strip():
        raise WaveformError(f"waveform {path} is empty")

    # header
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time":
        raise WaveformError(f"waveform {path} starts with {names[0]!r}, not a time column")
    if len(set(names)) != len(names):
        raise WaveformError(f"waveform {path} names a vector twice")
    missing = [name for name in wanted if name.lower() not in names]
    if missing:
        raise WaveformError(f"waveform {path} lacks {', '.join(missing)}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"line {number} of {path} holds {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"line {number} of {path} holds a value that is not a number: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"line {number} of {path} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"waveform {path} holds {len(rows)} time points, at least 2 are needed")

    columns = numpy.array(rows).T
    if numpy.any(numpy.diff(columns[0]) <= 0):
        step = int(numpy.argmax(numpy.diff(columns[0]) <= 0))
        raise WaveformError(f"time of {path} does not rise at point {step + 2}")
    return Waveform(names, list(columns), str(path))
