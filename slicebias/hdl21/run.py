# ==========================================================================
# run.py  netlist described cells through Hdl21, JSON in and out
# ==========================================================================

import io
import json
import sys
from importlib import metadata

import hdl21 as h

from slicebias.hdl21.cells import generate

PACKAGES = ("hdl21", "sky130-hdl21")


def main():
    request = json.load(sys.stdin)
    modules = [generate(cell) for cell in request["cells"]]

    text = io.StringIO()
    h.netlist(h.to_proto(modules), text, fmt="spice")

    answer = {"versions": {name: metadata.version(name) for name in PACKAGES},
              "spice": text.getvalue()}
    json.dump(answer, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
