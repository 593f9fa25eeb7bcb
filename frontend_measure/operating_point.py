"""Operating point of the receiver at the LO crossing: saturation margins and IB, as a signoff command bench."""
import sys

from .errors import MeasurementError
from .probed_run import run, signoff_paths
from .saturation import SATURATED, groups, margins, placed_cells, read_printed, smallest, total_current


def main(argv):
    if len(argv) != 1:
        raise MeasurementError("usage: python -m frontend_measure.operating_point DECK")
    folder, header, netlist = signoff_paths()
    deck = argv[0]

    # devices by their nets
    chosen = []
    for cell, placed in placed_cells(deck, netlist, list(SATURATED)).items():
        for instance, devices in placed:
            chosen += groups(cell, instance, devices)
    source = [group for group in chosen if group.instance == "xcore" and group.role == "mp"]
    if len(source) != 1:
        raise MeasurementError("no single MP in the core")
    vectors = [vector for group in chosen for quantity in ("vds", "vdsat", "id")
               for vector in group.vectors(quantity)]

    # one operating point
    log = run(deck, folder, header, netlist, {"op_vectors": vectors})
    values = read_printed(log, vectors)
    found = margins(chosen, values)

    for entry in sorted(found, key=lambda entry: entry.margin):
        current = total_current(entry.group.parts, values)
        print(f"{entry.group.label}: V_DS {abs(entry.vds):.3f} V, V_DSAT {entry.vdsat:.3f} V, "
              f"margin {1e3 * entry.margin:.1f} mV, I_D {1e6 * current:.2f} uA")
    worst = smallest(found)
    print(f"least margin in {worst.group.label}")
    print(f"saturation_margin_mv = {1e3 * worst.margin:.2f}")
    print(f"ib_ma = {1e3 * total_current(source[0].parts, values):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"operating_point: {error}")
