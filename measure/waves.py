"""Waveform tables written by ngspice's wrdata"""

from pathlib import Path


class WaveError(Exception):
    """A waveform file that is missing or cannot be read."""


class Waves:
    """Columns of one transient run, with the time in 'time'."""

    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise WaveError(f"{path} is missing: the deck wrote no waveforms")
        with open(path) as handle:
            header = handle.readline().split()
            if not header or header[0] != "time":
                raise WaveError(f"{path}:1: header does not start with 'time'")
            names = [name.lower() for name in header]
            data = [[] for _ in names]
            for number, line in enumerate(handle, 2):
                fields = line.split()
                if len(fields) != len(names):
                    raise WaveError(f"{path}:{number}: expected {len(names)} columns, found {len(fields)}")
                try:
                    for column, field in zip(data, fields):
                        column.append(float(field))
                except ValueError:
                    raise WaveError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(data[0]) < 2:
            raise WaveError(f"{path}: fewer than two time points")
        return cls(dict(zip(names, data)))

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveError(f"no column {name} in the waveforms") from None

    def at(self, name, when):
        """Value of a column at a time, linearly interpolated."""
        values, times = self[name], self.time
        low, high = 0, len(times) - 1
        if not times[0] <= when <= times[-1]:
            raise WaveError(f"{when:.4g} s lies outside the run")
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= when:
                low = middle
            else:
                high = middle
        span = times[high] - times[low]
        share = 0.0 if span == 0 else (when - times[low]) / span
        return values[low] + share * (values[high] - values[low])

    def crossings(self, name, level, rising, start=None, reference=None):
        """Times at which a column crosses a level (or a share of a reference column) in one direction."""
        values, times = self[name], self.time
        scale = self[reference] if reference else None
        found = []
        for i in range(1, len(times)):
            if start is not None and times[i] < start:
                continue
            low = level * scale[i - 1] if scale else level
            high = level * scale[i] if scale else level
            before, after = values[i - 1] - low, values[i] - high
            if (rising and before < 0 <= after) or (not rising and before >= 0 > after):
                share = before / (before - after)
                found.append(times[i - 1] + share * (times[i] - times[i - 1]))
        return found

    def mean(self, name, start, stop):
        """Time average of a column between two times, by the trapezoid rule."""
        values, times = self[name], self.time
        if not times[0] <= start < stop <= times[-1]:
            raise WaveError(f"window {start:.4g} s to {stop:.4g} s lies outside the run")
        points = [(start, self.at(name, start))]
        points += [(t, v) for t, v in zip(times, values) if start < t < stop]
        points.append((stop, self.at(name, stop)))
        area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
        return area / (stop - start)

    def minimum(self, name, start):
        """Lowest value of a column from a time on."""
        return min(v for t, v in zip(self.time, self[name]) if t >= start)
