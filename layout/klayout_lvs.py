"""The kit's KLayout LVS deck on each drawn block, outside signoff."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402

ROOT = draw.ROOT
OUT = ROOT / "build" / "klayout_lvs"
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs"


def comparison_netlist(block):
    """The schematic as the deck reads it.

    The deck takes each ntap1 as a device between its supply and the well, and reads
    neither inline '$' comments nor devices written as subcircuit calls. So the copy
    drops the comments, writes the transistors as M lines and the MIMs as C lines,
    moves the PMOS bulks onto their well, and adds one ntap1 for each drawn rail. The
    dummies are in the schematic, since this deck keeps them where netgen drops them.
    """
    rails = {rail.net: rail for rail in block.rails}
    lines = []
    for line in (ROOT / "spice" / ("%s.spice" % block.name)).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        words = line.split()
        if len(words) > 5 and words[5] in ("sg13_lv_pmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_hv_nmos"):
            words[0] = "M" + words[0][1:]
            if words[5].endswith("pmos") and words[4] in rails:
                words[4] = "WELL_" + words[4]
            line = " ".join(words)
        if len(words) > 3 and words[3] == "cap_cmim":
            line = " ".join(["C" + words[0][1:]] + words[1:])
        if line.lower().startswith(".ends"):
            for rail in block.rails:
                length = rail.x1 - rail.x0
                lines.append("RTAP_%s %s WELL_%s ntap1 A=%gp P=%gu"
                             % (rail.net, rail.net, rail.net, length, 2 * (length + 1)))
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(name):
    block = draw.BLOCKS[name]
    gds = ROOT / "build" / "layout" / ("%s.gds" % name)
    if not gds.is_file():
        print("%s: %s is missing; run make layout" % (name, gds))
        return False
    OUT.mkdir(parents=True, exist_ok=True)
    netlist = OUT / ("%s.cdl" % name)
    netlist.write_text(comparison_netlist(block))
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run(
        [python, "run_lvs.py", "--layout=%s" % gds, "--netlist=%s" % netlist,
         "--run_dir=%s" % (OUT / name), "--topcell=%s" % name],
        cwd=DECK, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (OUT / ("%s.log" % name)).write_text(log)
    outcome = re.search(r"Outcome\s*\|\s*(.*?)\s*\|", log)
    text = outcome.group(1) if outcome else "no outcome line (exit %d)" % result.returncode
    print("%s: %s" % (name, text))
    return "PASS (netlists match)" in text


def main(names):
    if not names:
        print("klayout_lvs: no block given", file=sys.stderr)
        return 2
    results = [run(name) for name in names]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
