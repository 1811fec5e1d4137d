"""Waveform files with known answers, written the way the stage benches write theirs."""

PERIOD = 100e-9


def cycle_edges(start, amplify=45e-9):
    """P1E falls at 49.4 ns, P2 rises at 51.9 ns, P2E falls 45 ns (or amplify) later."""
    return start + 49.4e-9, start + 51.9e-9, start + 51.9e-9 + amplify


def write(path, cycles, supply=1.8, vdd=None, step=0.1e-9, hold_lag=0.0):
    """cycles: list of (vin, held, amplify) in order; held is the value the array keeps after P2E."""
    rows = []
    time = 0.0
    starts = []
    start = 0.0
    for vin, held, amplify in cycles:
        starts.append(start)
        start += max(PERIOD, 52e-9 + amplify + 3e-9)
    end = start
    count = int(end / step) + 1
    for index in range(count):
        time = index * step
        number = max(i for i, s in enumerate(starts) if s <= time + 1e-15)
        begin = starts[number]
        vin, held, amplify = cycles[number]
        sample_edge, amplify_start, amplify_end = cycle_edges(begin, amplify)
        p1e = supply if time < sample_edge else 0.0
        p2 = supply if amplify_start <= time < amplify_end + 0.5e-9 else 0.0
        p2e = supply if amplify_start <= time < amplify_end else 0.0
        previous = cycles[number - 1][1] if number else 0.0
        value = held if time >= amplify_end - hold_lag else previous
        rows.append((time, p1e, p2, p2e, value, vin, value, vdd(time) if vdd else supply))
    with open(path, "w") as handle:
        handle.write(" time v(p1e_drv) v(p2_drv) v(p2e_drv) v(held) v(vin) v(vout) v(vdd)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
