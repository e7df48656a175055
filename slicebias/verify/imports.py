# ==========================================================================
# imports.py  import layers of the slicebias package
# ==========================================================================

import argparse
import ast
import sys
from pathlib import Path

PACKAGE = "slicebias"

# ---------------------------------------------------------------------------
# Layers, lowest first
# ---------------------------------------------------------------------------
LAYERS = {
    "slicebias.tech":      0,
    "slicebias.cell":      0,
    "slicebias.config":    0,
    "slicebias.netlist":   0,
    "slicebias.draw":      0,
    "slicebias.hand":      0,
    "slicebias.hdl21":     0,
    "slicebias.prim":      1,
    "slicebias.blocks":    2,
    "slicebias.catalogue": 3,
    "slicebias.analysis":  4,
    "slicebias.verify":    4,
    "slicebias.views":     4,
    "slicebias.cli":       4,
}

# The package's own __init__ holds only the version. It is checked as the
# lowest layer, so a plain `import slicebias` is allowed from anywhere.
ROOT_LAYER = 0


# ===========================================================================
# Modules and their layers
# ===========================================================================

def layer_of(module):
    """Layer of a dotted slicebias module, or None when the map does not name it."""
    if module == PACKAGE:
        return ROOT_LAYER
    parts = module.split(".")
    for count in range(len(parts), 1, -1):
        prefix = ".".join(parts[:count])
        if prefix in LAYERS:
            return LAYERS[prefix]
    return None


def module_of(path, root):
    """(dotted module, is a package) of a .py file under root."""
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        return ".".join(parts[:-1]), True
    return ".".join(parts), False


def in_package(module):
    return module == PACKAGE or module.startswith(PACKAGE + ".")


# ===========================================================================
# Imports of one file
# ===========================================================================

def imported(tree, module, is_package):
    """[(line, target or None, text)] of every slicebias import in tree, those
    inside functions and classes included. target is None for an import that
    cannot be resolved, and text then says why."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if in_package(alias.name):
                    found.append((node.lineno, alias.name, ""))
            continue
        if not isinstance(node, ast.ImportFrom):
            continue

        # relative imports resolve against the file's own package
        if node.level:
            package = module.split(".") if is_package else module.split(".")[:-1]
            keep = len(package) - (node.level - 1)
            if keep < 1:
                found.append((node.lineno, None, f"climbs out of {PACKAGE} by a relative import"))
                continue
            base = ".".join(package[:keep] + ([node.module] if node.module else []))
        else:
            base = node.module
        if not in_package(base):
            continue

        # names taken from the bare package are its subpackages
        if base == PACKAGE:
            for alias in node.names:
                if alias.name == "*":
                    found.append((node.lineno, None, f"imports {PACKAGE} as a bare package"))
                else:
                    found.append((node.lineno, f"{PACKAGE}.{alias.name}", ""))
        else:
            found.append((node.lineno, base, ""))
    return sorted(found, key=lambda entry: entry[0])


def check_file(path, root):
    """Problems of one file, each a line of text naming the file."""
    name = path.relative_to(root).as_posix()
    module, is_package = module_of(path, root)
    own = layer_of(module)
    if own is None:
        return [f"{name}: module {module} is not in the layer map"]

    try:
        tree = ast.parse(path.read_text(encoding="utf-8"), filename=name)
    except SyntaxError as error:
        return [f"{name}:{error.lineno}: does not parse ({error.msg})"]
    except (OSError, UnicodeDecodeError, ValueError) as error:
        return [f"{name}: cannot be read ({error})"]

    problems = []
    for line, target, text in imported(tree, module, is_package):
        if target is None:
            problems.append(f"{name}:{line}: {text}")
            continue
        layer = layer_of(target)
        if layer is None:
            problems.append(f"{name}:{line}: imports {target}, which is not in the layer map")
        elif layer > own:
            problems.append(f"{name}:{line}: imports {target} (layer {layer} above layer {own})")
    return problems


# ===========================================================================
# Whole tree
# ===========================================================================

def check(root):
    """Problems of every .py file under root/slicebias, an empty list when
    no import climbs."""
    root = Path(root)
    package = root / PACKAGE
    files = sorted(package.rglob("*.py"))
    if not files:
        return [f"{package.as_posix()}: no Python files"]
    problems = []
    for path in files:
        problems += check_file(path, root)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m slicebias.verify.imports")
    parser.add_argument("root", nargs="?", default=str(Path(__file__).resolve().parents[2]),
                        help="folder that holds the slicebias package (default this tree)")
    args = parser.parse_args(argv)

    problems = check(args.root)
    for problem in problems:
        print(problem)
    if problems:
        print(f"imports: {len(problems)} problems", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
