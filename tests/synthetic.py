"""Waveform files with known answers, written the way the stage benches write theirs."""

PERIOD = 100e-9
PARASITIC = 0.04
KICK = (0.30, -0.25)


def cycle_edges(start, amplify=45e-9):
    """P1E falls at 49.4 ns, P2 rises at 51.9 ns, P2E falls 45 ns (or amplify) later."""
    return start + 49.4e-9, start + 51.9e-9, start + 51.9e-9 + amplify


def write(path, cycles, supply=1.8, vdd=None, step=0.1e-9, hold_lag=0.0):
    """cycles: list of (vin, held, amplify) in order; held is the charge that the array keeps after P2E.

    The top plates sit at 0.85 V until P2E falls; 0.5 ns later the P2 switches kick the bottom
    plates by KICK, and the floating top plates follow by KICK / (1 + PARASITIC)."""
    starts = []
    start = 0.0
    for vin, held, amplify in cycles:
        starts.append(start)
        start += max(PERIOD, 52e-9 + amplify + 3e-9)
    count = int(start / step) + 1
    with open(path, "w") as handle:
        handle.write(" time v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd)\n")
        for index in range(count):
            time = index * step
            number = max(i for i, s in enumerate(starts) if s <= time + 1e-15)
            vin, held, amplify = cycles[number]
            sample_edge, amplify_start, amplify_end = cycle_edges(starts[number], amplify)
            p1e = supply if time < sample_edge else 0.0
            p2 = supply if amplify_start <= time < amplify_end + 0.5e-9 else 0.0
            p2e = supply if amplify_start <= time < amplify_end else 0.0
            previous = cycles[number - 1][1] if number else 0.0
            value = held if time >= amplify_end - hold_lag else previous
            outp, outn, topp, topn = 0.85 + value / 2, 0.85 - value / 2, 0.85, 0.85
            if time >= amplify_end + 0.5e-9:
                outp, outn = outp + KICK[0], outn + KICK[1]
                topp, topn = topp + KICK[0] / (1 + PARASITIC), topn + KICK[1] / (1 + PARASITIC)
            row = (time, p1e, p2, p2e, outp, topp, outn, topn, vin, vdd(time) if vdd else supply)
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
