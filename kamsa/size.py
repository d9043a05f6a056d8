"""Each device's W, L and gm/ID, from the blocks' design targets and the gm/ID tables.

circuits/targets.toml holds one entry per device, [CELL.INSTANCE]:
- a device sized by gm/ID gives its type (nmos or pmos), drain current id (A), gm_id (1/V) and l (um);
  its width is W = id / (ID/W at that gm/ID and L), read on the strong-inversion side of the table's
  gm/ID peak at the typical corner, and rounded to the grid below;
- any other device (a switch, a logic gate, a triode load, a capacitor's plate) gives w and l (um) and a
  reason.
The netlists in circuits/ take the printed sizes: tests/test_sizes.py holds every device there to them.

    python -m kamsa.size [--corner tt]
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from kamsa import spice, tables

TARGETS = spice.ROOT / "circuits" / "targets.toml"
CIRCUITS = spice.ROOT / "circuits"


def grid(width_um):
    """Widths are drawn on 0.05 um up to 2 um, on 0.1 um above, and on 1 um above 20 um."""
    step = 0.05 if width_um < 2 else 0.1 if width_um < 20 else 1.0
    return round(round(width_um / step) * step, 3)


def density(table, gm_id):
    """ID/W (uA/um) at a gm/ID on the strong-inversion side of the peak."""
    ratio, per_width = table["gm_id_per_v"], table["id_per_w_ua_um"]
    peak = int(np.argmax(ratio))
    side_ratio, side_density = ratio[peak:], per_width[peak:]
    if not side_ratio.min() <= gm_id <= side_ratio.max():
        raise ValueError(f"gm/ID {gm_id} /V is outside the table's {side_ratio.min():.1f} .. {side_ratio.max():.1f}")
    # gm/ID falls with VGS past the peak, so interpolate over the reversed arrays
    return float(np.interp(gm_id, side_ratio[::-1], side_density[::-1]))


def gm_id_of(table, per_width):
    """The inverse: gm/ID at a current density (uA/um), strong side."""
    ratio, dens = table["gm_id_per_v"], table["id_per_w_ua_um"]
    peak = int(np.argmax(ratio))
    return float(np.interp(per_width, dens[peak:], ratio[peak:]))


def load_targets(path=TARGETS):
    data = tomllib.loads(Path(path).read_text())
    found = {}
    for cell, devices in data.items():
        for instance, entry in devices.items():
            key = f"{cell}.{instance}"
            if "gm_id" in entry:
                missing = [name for name in ("type", "id", "gm_id", "l") if name not in entry]
                if missing or entry["type"] not in ("nmos", "pmos"):
                    raise ValueError(f"{key}: a gm/ID target needs type (nmos or pmos), id, gm_id and l")
            elif not {"w", "l", "reason"} <= set(entry):
                raise ValueError(f"{key}: give type, id, gm_id and l, or w, l and a reason")
            found[key] = entry
    return found


def sizes(corner="tt", targets=None, build_missing=True):
    """{CELL.INSTANCE: (w_um, l_um, gm_id or None, how)} for every target."""
    targets = targets if targets is not None else load_targets()
    found = {}
    for key, entry in targets.items():
        if "gm_id" not in entry:
            found[key] = (float(entry["w"]), float(entry["l"]), None, entry["reason"])
            continue
        path = tables.table_path(corner, entry["type"], float(entry["l"]))
        if not path.is_file() and build_missing:
            tables.sweep(corner, entry["type"], float(entry["l"]))
        table = tables.read(path)
        per_width = density(table, float(entry["gm_id"]))
        width = grid(float(entry["id"]) * 1e6 / per_width)
        found[key] = (width, float(entry["l"]), float(entry["gm_id"]), f"{entry['id'] * 1e6:g} uA at gm/ID {entry['gm_id']:g}")
    return found


DEVICE = re.compile(r"^(X\S+)\s+(\S+\s+){4}(sg13_lv_[np]mos)\b(.*)$", re.I)


def netlist_devices(folder=CIRCUITS):
    """{CELL.INSTANCE: (w_um, l_um, model)} of every sg13_lv MOS in the leaf netlists."""
    found = {}
    for path in sorted(Path(folder).glob("kamsa_*.spice")):
        cell = None
        for line in path.read_text().split("\n"):
            words = line.split()
            if words[:1] == [".subckt"]:
                cell = words[1]
            elif words[:1] == [".ends"]:
                cell = None
            match = DEVICE.match(line.strip())
            if match and cell:
                values = dict(re.findall(r"(\w+)\s*=\s*([\d.]+)u", match[4]))
                if "w" not in values or "l" not in values:
                    raise ValueError(f"{path.name}: {match[1]} has no w or l in um")
                found[f"{cell}.{match[1]}"] = (float(values["w"]), float(values["l"]), match[3])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="device sizes from the design targets")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        found = sizes(args.corner)
    except (ValueError, spice.SimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# sizes from {TARGETS.relative_to(spice.ROOT)} and the {args.corner} gm/ID tables (|VDS| = {tables.VDS0} V)")
    print(f"{'device':<28} {'W/um':>8} {'L/um':>6} {'gm/ID':>6}  basis")
    for key, (width, length, ratio, how) in found.items():
        shown = f"{ratio:6.1f}" if ratio else "     -"
        print(f"{key:<28} {width:8.3g} {length:6.3g} {shown}  {how}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
