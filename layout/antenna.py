"""The kit's KLayout antenna deck on each drawn block, outside signoff."""

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "antenna"
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"


def violations(report):
    """(rule, count) of every rule with items in a KLayout report database."""
    root = ElementTree.parse(str(report)).getroot()
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ValueError("%s is not a KLayout report database" % report)
    if not list(root.find("categories")):
        raise ValueError("%s lists no rule, so the deck checked nothing" % report)
    counts = {}
    for item in root.find("items"):
        category = (item.findtext("category") or "").strip("'")
        counts[category] = counts.get(category, 0) + 1
    return sorted(counts.items())


def run(name):
    gds = ROOT / "build" / "layout" / ("%s.gds" % name)
    if not gds.is_file():
        print("%s: %s is missing; run make layout" % (name, gds))
        return False
    run_dir = OUT / name
    run_dir.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run(
        [python, "run_drc.py", "--path=%s" % gds, "--topcell=%s" % name, "--antenna_only",
         "--mp=1", "--run_dir=%s" % run_dir],
        cwd=DECK, capture_output=True, text=True)
    (OUT / ("%s.log" % name)).write_text(result.stdout + result.stderr)
    reports = sorted(run_dir.glob("*_antenna.lyrdb"))
    if result.returncode != 0 or len(reports) != 1:
        print("%s: the antenna deck gave no report (exit %d)" % (name, result.returncode))
        return False
    found = violations(reports[0])
    for rule, count in found:
        print("%s: %s: %d" % (name, rule, count))
    print("%s: %d antenna violations" % (name, sum(count for _, count in found)))
    return not found


def main(names):
    if not names:
        print("antenna: no block given", file=sys.stderr)
        return 2
    results = [run(name) for name in names]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
