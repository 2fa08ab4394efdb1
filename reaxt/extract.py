"""Magic extraction of a drawn cell."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from reaxt import kit
from reaxt.build import BUILD

SCRIPT = Path(__file__).resolve().parent / "magic" / "extract.tcl"
RC_FILE = "libs.tech/magic/ihp-sg13g2.magicrc"


class ExtractError(Exception):
    pass


def tie_bodies(text, cell):
    """Tie the floating wells and substrate of a tapless cell to its rails, as the row's taps do."""
    lines = text.splitlines()
    header = [line for line in lines if line.lower().startswith(f".subckt {cell.lower()} ")]
    if len(header) != 1:
        raise ExtractError(f"the extraction holds no single .subckt {cell}")
    ports = header[0].split()[2:]
    if "VDD" not in ports or "VSS" not in ports:
        raise ExtractError(f"{cell} has no VDD and VSS ports in its extraction: {' '.join(ports)}")
    wells = set()
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5] == "sg13_lv_pmos" and words[4] not in ports:
            wells.add(words[4])
    names = {"sub": "VSS"} | {well: "VDD" for well in wells}
    pattern = re.compile(r"(?<![\w#])(" + "|".join(map(re.escape, names)) + r")(?![\w#])")
    return "\n".join(line if line.startswith("*") else pattern.sub(lambda match: names[match[1]], line) for line in lines) + "\n"


def extract(gds, cell, out):
    """Run Magic on one cell of a GDS and write a netlist whose bodies are tied to the rails."""
    gds, out = Path(gds).resolve(), Path(out).resolve()
    if not gds.is_file():
        raise ExtractError(f"no layout at {gds}")
    magic = shutil.which("magic")
    if not magic:
        raise ExtractError("magic is not on PATH")
    folder = out.parent / f"{cell}.magic"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    raw = folder / f"{cell}.spice"
    environment = dict(os.environ, REAXT_GDS=str(gds), REAXT_CELL=cell, REAXT_OUT=str(raw))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.path(RC_FILE)), str(SCRIPT)]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file():
        raise ExtractError(f"Magic failed on {cell} (exit {result.returncode}); see {folder / 'magic.log'}")
    out.write_text(tie_bodies(raw.read_text(), cell))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m reaxt.extract")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    gds = args.gds or BUILD / "gds" / f"{args.cell}.gds"
    out = args.out or BUILD / "magic" / f"{args.cell}.spice"
    try:
        print(f"extracting {args.cell} from {gds}")
        extract(gds, args.cell, out)
    except (ExtractError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
