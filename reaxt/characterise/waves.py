"""Waveforms written by ngspice's wrdata"""

import pathlib

import numpy as np


class WaveError(Exception):
    pass


class Waves:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        if name not in self.columns:
            raise WaveError(f"no column {name} in the waveform")
        return self.columns[name]

    def at(self, name, moment):
        if not self.time[0] <= moment <= self.time[-1]:
            raise WaveError(f"{moment:.4g} s lies outside the waveform")
        return float(np.interp(moment, self.time, self[name]))

    def crossings(self, name, level, rising, start, stop):
        """Times at which the column crosses level in the given sense between start and stop."""
        window = (self.time >= start) & (self.time <= stop)
        time, volts = self.time[window], self[name][window]
        over = (volts - level) * (1 if rising else -1)
        at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
        return list(time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1]))

    def charge(self, name, start, stop):
        """What a source delivered between start and stop, less the current it carries at stop."""
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
        grid = self.time[(self.time > start) & (self.time < stop)]
        time = np.concatenate([[start], grid, [stop]])
        amperes = np.interp(time, self.time, self[name])
        amperes = amperes - amperes[-1]
        return float(np.sum((amperes[1:] + amperes[:-1]) / 2 * np.diff(time)))


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale: time, then one column for each name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"waveform not found: {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path} holds a line that is no row of numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise WaveError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows; expected {len(names) + 1} columns")
    if not np.isfinite(data).all():
        raise WaveError(f"{path} holds a value that is not finite")
    if (np.diff(data[:, 0]) < 0).any():
        raise WaveError(f"{path} goes back in time")
    return Waves(data[:, 0], dict(zip(names, data[:, 1:].T)))
