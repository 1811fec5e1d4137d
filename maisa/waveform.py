"""Reading ngspice wrdata files and picking the stage's held samples out of them."""

import math


class MeasureError(Exception):
    pass


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = []
    for name in lines[0]:
        names.append(name + "#imag" if name in names else name)
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(data, name):
    for key in data:
        if key.lower() == name.lower():
            return data[key]
    raise MeasureError(f"no column {name} (have {', '.join(data)})")


def value_at(time, values, instant):
    """Linear interpolation, refusing an instant outside the record."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:.4g} s lies outside the record ({time[0]:.4g} s to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (instant - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def falling_edges(time, values, level):
    """Times at which values cross level going down."""
    edges = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before >= level > after:
            share = (before - level) / (before - after)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def rising_edges(time, values, level):
    return falling_edges(time, [-value for value in values], -level)


class Sample:
    """One held sample: the input at its sampling edge and the charge held on the array."""

    def __init__(self, sampled_at, held_at, vin, held, edge_output, amplify_ns, parasitic):
        self.sampled_at = sampled_at
        self.held_at = held_at
        self.vin = vin
        self.held = held
        self.edge_output = edge_output
        self.amplify_ns = amplify_ns
        self.parasitic = parasitic

    def __repr__(self):
        return f"Sample(vin={self.vin:+.4f}, held={self.held:+.6f}, at {self.held_at * 1e9:.1f} ns)"


def top_plate_share(before, after):
    """Parasitic of the top plates over the array's capacitance, from the kick that the P2
    switches give the bottom plates while the top-plate charge is conserved:
    C_a (dV_top - dV_bottom) + C_p dV_top = 0, fitted over both sides."""
    bottom = [b - a for a, b in zip(before[0::2], after[0::2])]
    top = [b - a for a, b in zip(before[1::2], after[1::2])]
    scale = sum(t * t for t in top)
    if scale < (10e-3) ** 2:
        raise MeasureError("the top plates do not move after P2 opens, so the array's parasitic is unknown")
    share = sum((b - t) * t for b, t in zip(bottom, top)) / scale
    if not 0.0 <= share < 0.3:
        raise MeasureError(f"top-plate parasitic of {share:.3f} times the array is not plausible")
    return share


def samples(data, hold_delay=0.4e-9, window=0.1e-9, drift=0.2e-3, settled_delay=0.4e-9, kick_delay=2.5e-9):
    """Every complete cycle: input taken when P1E falls, held sample read after P2E falls.

    The held sample is the differential charge on the converter's floating top plates over
    the array's capacitance, (OUTP - TOPP - k TOPP) - (OUTN - TOPN - k TOPN), where k is the
    top plates' parasitic over the array, fitted from the kick of the P2 switches. It is read
    hold_delay after P2E falls, once the converter's switch is open, and the reading is
    refused if it still moves by more than drift over the window before it.
    """
    time = column(data, "time")
    p1e = column(data, "v(p1e_drv)")
    p2 = column(data, "v(p2_drv)")
    p2e = column(data, "v(p2e_drv)")
    plates = [column(data, name) for name in ("v(outp)", "v(topp)", "v(outn)", "v(topn)")]
    vin = column(data, "v(vin)")
    supply = max(p2e)
    if supply < 1.0:
        raise MeasureError("P2E never rises: no amplify phase in the record")
    level = supply / 2
    sampling = falling_edges(time, p1e, level)
    amplify_starts = rising_edges(time, p2, level)
    result = []
    for edge in falling_edges(time, p2e, level):
        taken = [instant for instant in sampling if instant < edge]
        starts = [instant for instant in amplify_starts if instant < edge]
        if not taken or not starts:
            continue
        read = edge + hold_delay

        def voltages(instant):
            return [value_at(time, plate, instant) for plate in plates]

        share = top_plate_share(voltages(edge + settled_delay), voltages(edge + kick_delay))

        def held(instant):
            outp, topp, outn, topn = voltages(instant)
            return (outp - topp - share * topp) - (outn - topn - share * topn)

        moved = held(read) - held(read - window)
        if abs(moved) > drift:
            raise MeasureError(f"held sample at {read * 1e9:.2f} ns still moves {moved * 1e3:+.3f} mV")
        outp, _, outn, _ = voltages(edge)
        result.append(Sample(taken[-1], read, value_at(time, vin, taken[-1]), held(read), outp - outn,
                             (edge - starts[-1]) * 1e9, share))
    if not result:
        raise MeasureError("no complete sample in the record")
    return result
