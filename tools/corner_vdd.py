"""Print a corner's nominal supply, the model bench's characterisation supply (mirrortank.model).

    python3 tools/corner_vdd.py CORNER

The corner's [[corner]] vdd in signoff/mirrortank.toml and the files it includes. `make model-set` runs
the model bench at it (`--at vdd=...`), so that the rows that judge the model at the other end of the
supply range add no points to the set's runs. A corner not given once, or without a supply, fails.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mirrortank.common import MeasureError  # noqa: E402
from mirrortank.model import corner_supply, corner_table  # noqa: E402


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        print(corner_supply(argv[1], corner_table(argv[1]).get("process")))
    except MeasureError as error:
        sys.exit(f"corner_vdd: {error}")


if __name__ == "__main__":
    main(sys.argv)
