"""Mutation pass over the waveform measurements: each slip is planted in a copy and the tests must fail."""

import argparse
import ast
import concurrent.futures
import pathlib
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGETS = ("tinquell/pulses.py", "tinquell/waves.py")
TESTS = ("tests/test_pulses.py", "tests/test_waves.py", "tests/test_stress.py")

# a mutant whose tests run longer than this counts as caught, with a note, s
TIMEOUT = 120

COMPARE = {
    ast.Lt: (ast.LtE, ast.GtE), ast.LtE: (ast.Lt, ast.Gt), ast.Gt: (ast.GtE, ast.LtE),
    ast.GtE: (ast.Gt, ast.Lt), ast.Eq: (ast.NotEq,), ast.NotEq: (ast.Eq,), ast.In: (ast.NotIn,),
    ast.NotIn: (ast.In,), ast.Is: (ast.IsNot,), ast.IsNot: (ast.Is,),
}
ARITHMETIC = {
    ast.Add: (ast.Sub,), ast.Sub: (ast.Add,), ast.Mult: (ast.Div,), ast.Div: (ast.Mult,),
    ast.FloorDiv: (ast.Mult,), ast.Mod: (ast.FloorDiv,), ast.Pow: (ast.Mult,), ast.LShift: (ast.RShift,),
    ast.RShift: (ast.LShift,), ast.BitAnd: (ast.BitOr,), ast.BitOr: (ast.BitAnd,),
}
BOOLEAN = {ast.And: ast.Or, ast.Or: ast.And}
SWAPPED_WORDS = {"rise": "fall", "fall": "rise"}


def sites(tree):
    """Every slip in a module, as (node path, kind, replacement maker, line, label)."""
    found = []
    skipped = set()
    for node in ast.walk(tree):
        # messages, docstrings and the command-line guard change no figure
        if isinstance(node, ast.JoinedStr):
            skipped.update(id(inner) for inner in ast.walk(node))
        if isinstance(node, ast.Expr) and isinstance(node.value, ast.Constant) and isinstance(node.value.value, str):
            skipped.add(id(node.value))
        if isinstance(node, ast.If) and "__name__" in ast.unparse(node.test):
            skipped.update(id(inner) for inner in ast.walk(node))
    for node in ast.walk(tree):
        if id(node) in skipped:
            continue
        line = getattr(node, "lineno", 0)
        if isinstance(node, ast.Compare):
            for index, op in enumerate(node.ops):
                for other in COMPARE.get(type(op), ()):
                    found.append((node, ("compare", index, other), line,
                                  f"{type(op).__name__} -> {other.__name__}"))
        elif isinstance(node, (ast.BinOp, ast.AugAssign)):
            for other in ARITHMETIC.get(type(node.op), ()):
                found.append((node, ("operator", other), line, f"{type(node.op).__name__} -> {other.__name__}"))
        elif isinstance(node, ast.BoolOp):
            other = BOOLEAN[type(node.op)]
            found.append((node, ("operator", other), line, f"{type(node.op).__name__} -> {other.__name__}"))
        elif isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.Not, ast.Invert, ast.USub)):
            found.append((node, ("drop",), line, f"{type(node.op).__name__} removed"))
        elif isinstance(node, ast.Constant):
            value = node.value
            if isinstance(value, bool):
                found.append((node, ("constant", not value), line, f"{value} -> {not value}"))
            elif isinstance(value, int):
                found.append((node, ("constant", value + 1), line, f"{value} -> {value + 1}"))
            elif isinstance(value, float):
                other = 1.0 if value == 0 else value * 2
                found.append((node, ("constant", other), line, f"{value!r} -> {other!r}"))
            elif isinstance(value, str) and value in SWAPPED_WORDS:
                found.append((node, ("constant", SWAPPED_WORDS[value]), line,
                              f"{value!r} -> {SWAPPED_WORDS[value]!r}"))
    return found


class Planter(ast.NodeTransformer):
    """Applies one slip to the node that it names."""

    def __init__(self, target, change):
        self.target = target
        self.change = change

    def generic_visit(self, node):
        node = super().generic_visit(node)
        if node is not self.target:
            return node
        kind = self.change[0]
        if kind == "compare":
            node.ops[self.change[1]] = self.change[2]()
        elif kind == "operator":
            node.op = self.change[1]()
        elif kind == "drop":
            return node.operand
        elif kind == "constant":
            node.value = self.change[1]
        return node


def mutants(relative):
    source = (ROOT / relative).read_text()
    original = ast.unparse(ast.parse(source))
    lines = source.splitlines()
    count = len(sites(ast.parse(source)))
    for index in range(count):
        tree = ast.parse(source)
        node, change, line, label = sites(tree)[index]
        planted = Planter(node, change).visit(tree)
        text = ast.unparse(ast.fix_missing_locations(planted))
        if text != original:
            yield relative, line, label, lines[line - 1].strip() if line else "", text


def run_tests(folder):
    command = [sys.executable, "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider", *TESTS]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return "timed out"
    return "passed" if done.returncode == 0 else "failed"


def copy_project(folder):
    for part in ("tinquell", "tests", "benches"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))


def try_mutant(mutant):
    relative, line, label, before, text = mutant
    with tempfile.TemporaryDirectory(prefix="mutant-") as folder:
        folder = pathlib.Path(folder)
        copy_project(folder)
        (folder / relative).write_text(text)
        return mutant, run_tests(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plant one slip at a time in the measurement code and run its tests.")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/mutation/survivors.txt")
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="mutant-clean-") as folder:
        copy_project(pathlib.Path(folder))
        if run_tests(folder) != "passed":
            print("error: the tests fail on the unchanged code", file=sys.stderr)
            return 1

    planted = [mutant for relative in TARGETS for mutant in mutants(relative)]
    survivors, timed_out = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for mutant, outcome in pool.map(try_mutant, planted):
            if outcome == "passed":
                survivors.append(mutant)
            elif outcome == "timed out":
                timed_out.append(mutant)

    survivors.sort(key=lambda mutant: (mutant[0], mutant[1]))
    lines = [f"{relative}:{line}  {label}  in: {before}" for relative, line, label, before, _ in survivors]
    lines += [f"{relative}:{line}  {label}  timed out (counted as caught)"
              for relative, line, label, _, _ in timed_out]
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + ("\n" if lines else ""))
    for line in lines:
        print(line)
    print(f"slips tried = {len(planted)}")
    print(f"slips caught = {len(planted) - len(survivors)}")
    print(f"slips surviving = {len(survivors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
