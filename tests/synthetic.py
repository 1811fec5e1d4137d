"""Waveform files with known answers, written the way the stage benches write theirs."""

PERIOD = 100e-9
PARASITIC = 0.04
KICK = (0.30, -0.25)


def cycle_edges(start, amplify=45e-9):
    """P1E falls at 49.4 ns, P2 rises at 51.9 ns, P2E falls 45 ns (or amplify) later."""
    return start + 49.4e-9, start + 51.9e-9, start + 51.9e-9 + amplify


def write(path, cycles, supply=1.8, vdd=None, step=0.1e-9, hold_lag=0.0, common=None, cases=None):
    """cycles: list of (vin, held, amplify) in order; held is the charge that the array keeps after P2E.

    The top plates sit at 0.85 V until P2E falls; 0.5 ns later the P2 switches kick the bottom
    plates by KICK, and the floating top plates follow by KICK / (1 + PARASITIC). common gives
    each cycle's output common mode (0.85 V if None), taken up by the outputs when P2 rises;
    cases, a flag a cycle, writes the marker v(cases), high from 5 ns to 60 ns into each marked
    cycle, and the OTA outputs v(xdut.otp) and v(xdut.otn) at that cycle's common mode."""
    starts = []
    start = 0.0
    for vin, held, amplify in cycles:
        starts.append(start)
        start += max(PERIOD, 52e-9 + amplify + 3e-9)
    count = int(start / step) + 1
    levels = common or [0.85] * len(cycles)
    with open(path, "w") as handle:
        marker = " v(cases) v(xdut.otp) v(xdut.otn)" if cases is not None else ""
        handle.write(" time v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd)" + marker + "\n")
        for index in range(count):
            time = index * step
            number = max(i for i, s in enumerate(starts) if s <= time + 1e-15)
            vin, held, amplify = cycles[number]
            sample_edge, amplify_start, amplify_end = cycle_edges(starts[number], amplify)
            p1e = supply if time < sample_edge else 0.0
            p2 = supply if amplify_start <= time < amplify_end + 0.5e-9 else 0.0
            p2e = supply if amplify_start <= time < amplify_end else 0.0
            now = time >= amplify_end - hold_lag
            previous = number - 1 if number else None
            value = held if now else (cycles[previous][1] if previous is not None else 0.0)
            middle = levels[number] if time >= amplify_start else (levels[previous] if previous is not None else 0.85)
            outp, outn, topp, topn = middle + value / 2, middle - value / 2, 0.85, 0.85
            if time >= amplify_end + 0.5e-9:
                outp, outn = outp + KICK[0], outn + KICK[1]
                topp, topn = topp + KICK[0] / (1 + PARASITIC), topn + KICK[1] / (1 + PARASITIC)
            row = (time, p1e, p2, p2e, outp, topp, outn, topn, vin, vdd(time) if vdd else supply)
            if cases is not None:
                begin = starts[number]
                row += (1.0 if cases[number] and begin + 5e-9 <= time < begin + 60e-9 else 0.0, levels[number], levels[number])
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
