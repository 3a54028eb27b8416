import itertools
import sys

import numpy as np

from venro.measure import MeasureError
from venro.measure.envelope import FINAL, MINIMUM
from venro.measure.post import DIFFERENTIAL, VECTORS, amplitude, load, run
from venro.measure.spectrum import tone

# the band that each run ends in, and the one it starts in
CHANGES = {"low": "high", "high": "low"}
CHANGE = 300e-9
OBSERVE = 300e-9
SPAN = 100e-9

# after its window the run that ends in the high band holds vtune at 0 V and then at 1.8 V
HOLD = 150e-9
HOLDS = (0.0, 1.8)
STOPS = {"low": CHANGE + OBSERVE + SPAN / 2, "high": CHANGE + OBSERVE + SPAN / 2 + len(HOLDS) * HOLD}
STOP = max(STOPS.values())

# the band switch's nfet in the macro, drain ta, gate and source tb; its body is vss, the bench's ground
SWITCH = {"ta": "v(xdut.xswitch.ta)", "gate": "v(xdut.xswitch.gate)", "tb": "v(xdut.xswitch.tb)"}
BODY = "vss"


def file_name(band):
    return f"switch_to_{band}.txt"


def holds():
    """vtune, start and stop of each hold of the high band after the change to high."""
    first = CHANGE + OBSERVE + SPAN / 2
    return [(vtune, first + number * HOLD, first + (number + 1) * HOLD) for number, vtune in enumerate(HOLDS)]


def state(time, volts, band, start, stop):
    """The tone for the asked band from start to stop and the amplitude, each None when it cannot be read, and a
    comment on both."""
    words, found, level = [], None, None
    try:
        found = tone(time, volts, start, stop, band)
    except MeasureError as error:
        words.append(str(error))
    else:
        where = f"the {found.band}" if found.band else "neither"
        words.append(f"peak {found.gigahertz:.4f} GHz in {where} window")
        words.append(f"rejection {found.rejection:.1f} dB" if found.rejection is not None else found.reason)
    try:
        level = amplitude(time, volts, start, stop)
        words.append(f"{level:.4f} V")
    except MeasureError as error:
        words.append(str(error))
    return found, level, ", ".join(words)


def oscillating(found, level, band):
    """Why the record does not oscillate in band before the change, or None when it does."""
    if found is None or found.band != band:
        return f"the tone before the change does not lie in the {band} window"
    if level is None or level < MINIMUM:
        return f"the amplitude before the change is below {MINIMUM:g} V"
    return None


def device_voltage(time, columns):
    """The largest voltage between two terminals of the switch over the record, the pair and the time."""
    terminals = {name: columns[vector] for name, vector in SWITCH.items()}
    terminals[BODY] = np.zeros_like(time)
    worst = None
    # The kit states its ranges for Vgs, Vds and Vbs. Gate to body is left out, since the channel shields the oxide
    # from the body whenever the gate is high.
    pairs = [pair for pair in itertools.combinations(terminals, 2) if set(pair) != {"gate", BODY}]
    for first, second in pairs:
        across = np.abs(terminals[first] - terminals[second])
        index = int(np.argmax(across))
        if worst is None or across[index] > worst[0]:
            worst = (float(across[index]), f"{first} to {second}", float(time[index]))
    return worst


def figures(folder):
    records = {band: load(folder / file_name(band), STOPS[band], VECTORS + tuple(SWITCH.values())) for band in CHANGES}
    comments, found = [], {}
    for band, before in CHANGES.items():
        time, columns = records[band]
        differential = columns[DIFFERENTIAL]
        earlier, level, comment = state(time, differential, before, CHANGE - FINAL, CHANGE - 1e-9)
        comments.append(f"to {band}, before the change: {comment}")
        settled, _, comment = state(time, differential, band, CHANGE + OBSERVE - SPAN / 2, CHANGE + OBSERVE + SPAN / 2)
        comments.append(f"to {band}, {OBSERVE * 1e9:g} ns after it: {comment}")
        missing = oscillating(earlier, level, before)
        if missing:
            comments.append(f"no to_{band}_reject_db: {missing}")
        elif settled is None or settled.rejection is None:
            comments.append(f"no to_{band}_reject_db: " + (settled.reason if settled else "the window has no spectrum"))
        else:
            found[f"to_{band}_reject_db"] = settled.rejection

    for vtune, start, stop in holds():
        time, columns = records["high"]
        _, _, comment = state(time, columns[DIFFERENTIAL], "high", stop - SPAN, stop)
        comments.append(f"high band held at vtune {vtune:g} V: {comment}")

    worst = None
    for band in CHANGES:
        time, columns = records[band]
        volts, pair, moment = device_voltage(time, columns)
        lowest = min(float(np.min(columns[SWITCH["ta"]])), float(np.min(columns[SWITCH["tb"]])))
        comments.append(f"to {band}, switch: largest {volts:.4f} V from {pair} at {moment * 1e9:.2f} ns, "
                        f"terminals down to {lowest:.4f} V")
        worst = volts if worst is None else max(worst, volts)
    found["device_v"] = worst
    return comments, found


def main(argv=None):
    return run("venro.measure.switch", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
