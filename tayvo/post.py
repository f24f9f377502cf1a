"""Entry point of the testbench post scripts: python3 -m tayvo.post BENCH."""

import os
import sys

from tayvo import benches, measure


def main(argv):
    if len(argv) != 2 or argv[1] not in benches.FIGURES:
        print(f"usage: python3 -m tayvo.post {{{','.join(sorted(benches.FIGURES))}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        for name, value in benches.FIGURES[argv[1]](folder):
            measure.emit(name, value)
    except measure.MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
