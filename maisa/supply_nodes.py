"""Inner nodes of the stage around a 100 mV supply edge 1 ns before P2E, at full scale.

The stage runs ten cycles of a +FS sample to its periodic steady state, then takes the
eleventh sample once on a quiet supply and once with a rising edge from 50 mV under the
corner's supply to 50 mV over it. Each node's move over the edge is the edge run's change
from 1 ns before the edge to P2E, less the quiet run's change over the same interval.
"""

import os
import sys

from maisa import kit
from maisa.kit import ROOT, header, simulate
from maisa.waveform import MeasureError, column, exit_status, load, samples, value_at

CORNERS = ("ss_hot", "ff_hot")
CELLS = ("ota_core", "bias", "cmfb", "switch_sample", "switch_loop", "well_filter")
NODES = ("fp1", "fp2", "gp1", "gp2", "fn1", "fn2", "otp", "otn")
CYCLES = 11
P2E_FALLS = 96.9e-9
LEAD = 1e-9
WRITTEN = "v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd)"


def deck(corner, way=1):
    head = header(corner)
    supply = kit.CORNERS[corner][1]
    edge = (CYCLES - 1) * 100e-9 + P2E_FALLS - LEAD
    low, high = supply - 0.05 * way, supply + 0.05 * way
    probes = " ".join(f"v(xdut.xota.{node})" if node[0] in "fg" else f"v(xdut.{node})" for node in NODES)
    lines = [f"supply edge with inner nodes at {corner}", head]
    lines += [f".include {os.path.join(ROOT, 'build', 'cells', cell + '.spice')}" for cell in CELLS]
    lines += [
        ".include benches/stage_load.inc",
        f"vsup vdd 0 pwl(0 {supply} 1 {supply})",
        ".include benches/clocks.inc",
        "vinp vinp 0 1.05",
        "vinn vinn 0 0.65",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {CYCLES * 100}n",
        f"wrdata quiet.dat {WRITTEN} {probes}",
        f"alter @vsup[pwl] = [ 0 {low} {edge - 0.5e-9:.4e} {low} {edge + 0.5e-9:.4e} {high} ]",
        f"tran 0.1n {CYCLES * 100}n",
        f"wrdata edge.dat {WRITTEN} {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def moves(quiet, edge, start, end):
    """Each node's change over [start, end] in the edge run, less its change in the quiet run."""
    time_quiet, time_edge = column(quiet, "time"), column(edge, "time")
    result = {}
    for name in [key for key in edge if key.startswith("v(x")]:
        changed = value_at(time_edge, edge[name], end) - value_at(time_edge, edge[name], start)
        still = value_at(time_quiet, column(quiet, name), end) - value_at(time_quiet, column(quiet, name), start)
        result[name.split(".")[-1].rstrip(")")] = changed - still
    if not result:
        raise MeasureError("no inner node in the record")
    return result


def report(folder, corner, way=1):
    quiet, edge = load(os.path.join(folder, "quiet.dat")), load(os.path.join(folder, "edge.dat"))
    held_quiet, held_edge = samples(quiet)[-1].steady(), samples(edge)[-1].steady()
    if abs(held_quiet.vin - 0.4) > 1e-3 or abs(held_edge.vin - 0.4) > 1e-3:
        raise MeasureError("the last sample is not a +FS sample")
    p2e = held_edge.held_at - 0.4e-9
    centre = p2e - LEAD
    supply = column(edge, "v(vdd)")
    step = value_at(column(edge, "time"), supply, p2e) - value_at(column(edge, "time"), supply, centre - 1e-9)
    if abs(step - 0.1 * way) > 0.005:
        raise MeasureError(f"the supply moves {step * 1e3:+.1f} mV, not the 100 mV edge")
    moved = moves(quiet, edge, centre - 1e-9, p2e)
    print(f"{corner}: held +FS sample {held_quiet.held:.6f} V, shifted {1e3 * (held_edge.held - held_quiet.held):+.3f} mV by the edge")
    for node in sorted(moved):
        print(f"{corner}:   {node:4s} {1e3 * moved[node]:+8.2f} mV")
    return moved


def main(argv):
    corners = argv or CORNERS

    def work():
        for corner in corners:
            folder = os.path.join(ROOT, "build", "checks", "supply_nodes", corner)
            simulate(folder, corner, deck(corner))
            report(folder, corner)
    return exit_status(work)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
