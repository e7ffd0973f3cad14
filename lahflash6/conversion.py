import numpy as np

from .record import RecordError

BITS = 6
THRESHOLDS = 2**BITS - 1
BIT_THRESHOLD = 0.5  # volts, dac_bridge drives 0 V and 1 V


def falling_edges(time, clock, start=0.0):
    """Times where the clock falls through half of its high level, at or after start."""
    upper_half = clock[clock > 0.5 * clock.max()]
    if clock.max() <= 0 or upper_half.size == 0:
        raise RecordError("clock never rises")
    level = 0.5 * float(np.median(upper_half))

    above = clock >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[index] - level) / (clock[index] - clock[index + 1])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    return edges[edges >= start]


def sample(time, signal, instants):
    return np.interp(instants, time, signal)


def read_codes(record, instants):
    code = np.zeros(len(instants), dtype=int)
    for bit in range(BITS):
        level = sample(record.time, record.column(f"v(code{bit})"), instants)
        code += (level > BIT_THRESHOLD).astype(int) << bit
    return code


def ideal_codes(level, lsb):
    """Number of thresholds (k - 32) * lsb, k = 1..63, below each input level."""
    level = np.asarray(level, dtype=float)
    lsb = np.broadcast_to(np.asarray(lsb, dtype=float), level.shape)
    k = np.arange(1, THRESHOLDS + 1)
    thresholds = (k[None, :] - (THRESHOLDS + 1) // 2) * lsb[:, None]
    return np.sum(thresholds < level[:, None], axis=1)


class Conversions:
    """Sampling edges, input levels, pin LSB and output codes of a record."""

    def __init__(self, record, start=0.0, latency=2):
        self.record = record
        self.latency = latency
        time = record.time
        self.all_edges = falling_edges(time, record.column("v(clk)"), start)

        # A conversion counts only when its code edge is in the record
        count = max(len(self.all_edges) - latency, 0)
        self.edges = self.all_edges[:count]
        self.code_edges = self.all_edges[latency:latency + count]

        self.level = sample(time, record.column("v(srcp)") - record.column("v(srcn)"), self.edges)
        span = record.column("v(vrefh)") - record.column("v(vrefl)")
        self.lsb = sample(time, span, self.edges) / ((THRESHOLDS + 1) // 2)
        self.code = read_codes(record, self.code_edges)
        self.ideal = ideal_codes(self.level, self.lsb)

    def __len__(self):
        return len(self.edges)

    def require(self, count):
        if len(self) < count:
            raise RecordError(
                f"{self.record.path}: {len(self)} complete conversions, {count} asked (record truncated?)"
            )
