import math
from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import hann

from venro.analysis.roots import WINDOWS
from venro.measure import MeasureError
from venro.measure.records import uniform

STEP = 2.5e-12
PADDING = 16

# peaks closer than this many bins of the unpadded window to a stronger one are its own leakage,
# which keeps the first four Hann sidelobes (down to about -48 dB) out of the rejection
GUARD = 5


@dataclass(frozen=True)
class Spectrum:
    hertz: np.ndarray
    amplitude: np.ndarray
    resolution: float


@dataclass(frozen=True)
class Tone:
    """The strongest peak, its band, and the asked band's peak over the largest other peak.

    Frequencies are in GHz; selected, other and rejection are None when the asked window holds no peak.
    """

    asked: str
    gigahertz: float
    amplitude: float
    band: str | None
    selected: float | None
    other: float | None
    rejection: float | None
    reason: str | None


def band_of(gigahertz):
    """The band whose window holds a frequency in GHz. The shared edge at 2.2 GHz belongs to the low band."""
    low, high = WINDOWS["low"], WINDOWS["high"]
    if low[0] <= gigahertz <= low[1]:
        return "low"
    if high[0] < gigahertz <= high[1]:
        return "high"
    return None


def spectrum(time, volts, start, stop, step=STEP):
    """Amplitude spectrum of the record from start to stop with a Hann window, in volts of a sine a bin."""
    grid, values = uniform(time, volts, start, stop, step)
    taper = hann(grid.size, sym=False)
    transform = np.fft.rfft((values - values.mean()) * taper, n=PADDING * grid.size)
    hertz = np.fft.rfftfreq(PADDING * grid.size, step)
    return Spectrum(hertz, 2 * np.abs(transform) / taper.sum(), 1 / (grid.size * step))


def peaks(found):
    """Local maxima away from DC as (GHz, amplitude), each placed by the parabola through its neighbours."""
    level = found.amplitude
    inner = np.flatnonzero((level[1:-1] > level[:-2]) & (level[1:-1] >= level[2:])) + 1
    inner = inner[found.hertz[inner] > GUARD * found.resolution]
    below, centre, above = level[inner - 1], level[inner], level[inner + 1]
    curvature = below - 2 * centre + above
    with np.errstate(divide="ignore", invalid="ignore"):
        offset = np.where(curvature < 0, 0.5 * (below - above) / curvature, 0.0)
    spacing = found.hertz[1] - found.hertz[0]
    return (found.hertz[inner] + offset * spacing) / 1e9, centre


def tone(time, volts, start, stop, asked, step=STEP):
    """Band assignment and rejection of the record from start to stop, for the asked band.

    Rejection is the strongest peak in the asked window over the largest other peak: any peak in
    either window, and any peak anywhere that is stronger than the selected one. Weaker peaks
    within GUARD bins of the selected one are its leakage.
    """
    if asked not in WINDOWS:
        raise MeasureError(f"the asked band must be one of {', '.join(WINDOWS)}, got {asked!r}")
    found = spectrum(time, volts, start, stop, step)
    gigahertz, level = peaks(found)
    if gigahertz.size == 0 or not np.any(level > 0):
        raise MeasureError(f"the spectrum from {start:g} to {stop:g} s holds no peak")
    strongest = int(np.argmax(level))
    fields = {"asked": asked, "gigahertz": float(gigahertz[strongest]), "amplitude": float(level[strongest]),
              "band": band_of(gigahertz[strongest])}

    bands = [band_of(value) for value in gigahertz]
    inside = np.flatnonzero([band == asked for band in bands])
    if inside.size == 0:
        low, high = WINDOWS[asked]
        return Tone(**fields, selected=None, other=None, rejection=None,
                    reason=f"no peak lies in the {asked} window, {low:g} to {high:g} GHz")
    selected = inside[np.argmax(level[inside])]

    guard = GUARD * found.resolution / 1e9
    near = np.abs(gigahertz - gigahertz[selected]) <= guard
    windowed = np.array([band is not None for band in bands])
    candidates = (windowed & ~(near & (level <= level[selected]))) | (level > level[selected])
    candidates[selected] = False
    if not np.any(candidates):
        raise MeasureError("the spectrum holds no peak besides the selected one, so rejection is undecided")
    other = np.flatnonzero(candidates)[np.argmax(level[candidates])]
    if level[other] <= 0:
        raise MeasureError("the largest other peak is zero, so rejection is undecided")
    rejection = 20 * math.log10(level[selected] / level[other])
    return Tone(**fields, selected=float(gigahertz[selected]), other=float(gigahertz[other]),
                rejection=rejection, reason=None)
