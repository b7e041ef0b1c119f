"""symmetry: extracted wiring capacitance of matched nets, OUTP against OUTM and SA against SB in
vga_core, and the outputs, inputs and quad gate lines of the whole drawn vga."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.capacitance import asymmetry, net_capacitance  # noqa: E402

PAIRS = {"vga_core": (("OUTP", "OUTM", "out"), ("SA", "SB", "sa")),
         "vga": (("OUTP", "OUTM", "out"), ("INP", "INM", "in"), ("VCTRLP", "VCTRLM", "ctrl"))}


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        sys.exit("symmetry: SIGNOFF_NETLIST is not set; run this bench through signoff")
    cell = sys.argv[1] if len(sys.argv) > 1 else "vga_core"
    if cell not in PAIRS:
        sys.exit(f"symmetry: no matched nets are listed for {cell}")
    try:
        nets = [net for first, second, _ in PAIRS[cell] for net in (first, second)]
        total = net_capacitance(netlist, cell, nets)
    except ValueError as error:
        sys.exit(f"symmetry: {error}")
    for first, second, name in PAIRS[cell]:
        print(f"c_{first.lower()}_ff = {total[first] * 1e15:.3f}")
        print(f"c_{second.lower()}_ff = {total[second] * 1e15:.3f}")
        print(f"{name}_asymmetry = {asymmetry(total[first], total[second]):.4f}")


if __name__ == "__main__":
    main()
