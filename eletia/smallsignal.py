# -----------------------------------------------------------------------------
# smallsignal.py  ac and noise benches from a swept working point
# -----------------------------------------------------------------------------
"""Command bench of the TIA's ac and noise decks.

Usage: python3 -m eletia.smallsignal {ac,noise} [FOLDER]

Run from the project root by signoff, once for each corner, sample and DC
current (SIGNOFF_IDC). With a DC current the deck starts from the last point
of a sweep of the photocurrent from the dark, because at -40 C and 3.0 V the
operating points at 0.3 and 2 uA were not found from the nodesets alone. In
the dark the deck runs with its generated nodesets. The figures are those of
eletia.post.
"""

import os
import sys
from pathlib import Path

from eletia import post
from eletia.measure import MeasureError
from eletia.runs import Chain, compose, corner_header, generated, simulate, swept, warm_nodesets

BENCHES = ("ac", "noise")


def run(bench, folder):
    current = float(os.environ.get("SIGNOFF_IDC", "0"))
    chain = Chain(folder, "tia")
    header = corner_header(folder)
    deck = f"{bench}.sp"
    if current > 0:
        nodesets = warm_nodesets(swept(folder, chain, "sweep", current, header))
    else:
        nodesets = generated(deck, chain)
    # The deck runs in the run folder itself, where the plots and records look.
    return post.BENCHES[bench](simulate(folder, bench, compose(deck, chain, header, nodesets, {"idc": current}), here=True))


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m eletia.smallsignal {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = run(argv[1], folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
