"""Reading ngspice wrdata files and picking the stage's held samples out of them."""

import math
import sys


COMMON_MODE_STEP = 0.5e-3


class MeasureError(Exception):
    pass


def exit_status(call, *arguments):
    """Runs call(*arguments) for a command's main: 0 when it returns, 1 with 'error: ...' on
    stderr when a measurement fails or a file or number cannot be read."""
    try:
        call(*arguments)
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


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
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")

    # ngspice can write a breakpoint twice; the later row holds the step's result
    kept = [index for index in range(len(time)) if index + 1 == len(time) or time[index + 1] != time[index]]
    if len(kept) < 2:
        raise MeasureError(f"{path} holds no waveform")
    return {name: [values[index] for index in kept] for name, values in columns.items()}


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

    def __init__(self, sampled_at, held_at, vin, held, edge_output, amplify_ns, moved,
                 common_mode=None, common_moved=None, case=False, converted_at=None):
        self.sampled_at = sampled_at
        self.converted_at = converted_at
        self.held_at = held_at
        self.vin = vin
        self.held = held
        self.edge_output = edge_output
        self.amplify_ns = amplify_ns
        self.moved = moved
        self.common_mode = common_mode
        self.common_moved = common_moved
        self.case = case

    def steady(self, drift=0.2e-3):
        """The sample itself, once its reading is known not to have missed the gap after P2E."""
        if abs(self.moved) > drift:
            raise MeasureError(f"held sample at {self.held_at * 1e9:.2f} ns still moves {self.moved * 1e3:+.3f} mV")
        return self

    def periodic(self, limit=COMMON_MODE_STEP):
        """The sample itself, once the output common mode at its sampling edge has moved less
        than limit since the cycle before."""
        if self.common_mode is None:
            raise MeasureError("the record has no v(xdut.otp) and v(xdut.otn) to show the output common mode")
        if self.common_moved is None:
            raise MeasureError(f"sample at {self.held_at * 1e9:.2f} ns has no cycle before it to show a steady common mode")
        if abs(self.common_moved) > limit:
            raise MeasureError(f"sample at {self.held_at * 1e9:.2f} ns: the output common mode still moves "
                               f"{self.common_moved * 1e3:+.3f} mV a cycle (limit {limit * 1e3:.1f} mV)")
        return self

    def __repr__(self):
        return f"Sample(vin={self.vin:+.4f}, held={self.held:+.6f}, at {self.held_at * 1e9:.1f} ns)"


def top_plate_share(kicks):
    """Parasitic of the top plates over the array's capacitance, from the kicks that the P2
    switches give the bottom plates while the top-plate charge is conserved:
    C_a (dV_top - dV_bottom) + C_p dV_top = 0, fitted over both sides of every cycle."""
    pairs = [(after[index] - before[index], after[index + 1] - before[index + 1])
             for before, after in kicks for index in (0, 2)]
    scale = sum(top * top for _, top in pairs)
    if scale < (10e-3) ** 2:
        raise MeasureError("the top plates do not move after P2 opens, so the array's parasitic is unknown")
    share = sum((bottom - top) * top for bottom, top in pairs) / scale
    if not 0.0 <= share < 0.3:
        raise MeasureError(f"top-plate parasitic of {share:.3f} times the array is not plausible")
    return share


def samples(data, hold_delay=0.4e-9, window=0.1e-9, settled_delay=0.4e-9, kick_delay=2.5e-9):
    """Every complete cycle: input taken when P1E falls, held sample read after P2E falls.

    The held sample is the differential charge on the converter's floating top plates over
    the array's capacitance, (OUTP - TOPP - k TOPP) - (OUTN - TOPN - k TOPN), where k is the
    top plates' parasitic over the array, fitted from the kicks of the P2 switches. It is
    read hold_delay after P2E falls, once the converter's switch is open; each sample keeps
    how far its reading moved over the window before it, for Sample.steady.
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

    def voltages(instant):
        return [value_at(time, plate, instant) for plate in plates]

    cycles = []
    for edge in falling_edges(time, p2e, level):
        taken = [instant for instant in sampling if instant < edge]
        starts = [instant for instant in amplify_starts if instant < edge]
        if taken and starts:
            cycles.append((edge, taken[-1], starts[-1]))
    if not cycles:
        raise MeasureError("no complete sample in the record")
    share = top_plate_share([(voltages(edge + settled_delay), voltages(edge + kick_delay)) for edge, _, _ in cycles])

    def held(instant):
        outp, topp, outn, topn = voltages(instant)
        return (outp - topp - share * topp) - (outn - topn - share * topn)

    named = {key.lower(): values for key, values in data.items()}
    marker = named.get("v(cases)")
    core = (named.get("v(xdut.otp)"), named.get("v(xdut.otn)"))
    result = []
    common_before = None
    for edge, taken, start in cycles:
        read = edge + hold_delay
        outp, _, outn, _ = voltages(edge)
        common = None
        if None not in core:
            common = (value_at(time, core[0], taken) + value_at(time, core[1], taken)) / 2
        case = marker is not None and value_at(time, marker, taken) > 0.5
        result.append(Sample(taken, read, value_at(time, vin, taken), held(read), outp - outn,
                             (edge - start) * 1e9, held(read) - held(read - window), common,
                             None if None in (common, common_before) else common - common_before, case, edge))
        common_before = common
    return result
