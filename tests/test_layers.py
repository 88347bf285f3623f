"""Import levels of the adcgen modules."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "adcgen"

# Bottom first. A module imports only modules of its own layer or below, and no two modules of
# one layer import each other, directly or through others.
LAYERS = (
    ("__init__", "kit"),
    ("spice",),
    ("gmid", "drift"),
    ("cells",),
    ("netlist",),
    ("frontend",),
    ("stagecell",),
    ("comparator",),
    ("sizing",),
    ("bias", "chain"),
    ("layout", "tiles", "layoutcheck", "pictures"),
    ("stagebench", "nodecap", "mirrors", "driftcell", "mismatch", "behaviour", "chainbench", "sampletime"),
    ("decision",),
    ("report",),
    ("cli",),
)
LEVELS = {module: level for level, layer in enumerate(LAYERS) for module in layer}

class LayerError(Exception):
    pass


def package_sources(folder=PACKAGE):
    sources = {path.stem: path.read_text() for path in sorted(Path(folder).glob("*.py"))}
    if not sources:
        raise LayerError(f"no modules found in {folder}")
    return sources


def imported(tree):
    """The adcgen modules that a module imports anywhere in its text, with their lines."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == "adcgen":
                    found.append((parts[1] if len(parts) > 1 else "__init__", node.lineno))
        elif isinstance(node, ast.ImportFrom):
            parts = (node.module or "").split(".")
            if node.level == 0 and parts[0] == "adcgen":
                parts = parts[1:]
            elif node.level != 1:
                continue
            if parts and parts[0]:
                found.append((parts[0], node.lineno))
            else:
                found += [(alias.name, node.lineno) for alias in node.names]
    return found


def circles(graph):
    """Groups of modules that import one another, directly or through others."""
    reach = {}
    for start in graph:
        seen, stack = set(), [start]
        while stack:
            for name in graph.get(stack.pop(), ()):
                if name not in seen:
                    seen.add(name)
                    stack.append(name)
        reach[start] = seen
    groups = {tuple(sorted(other for other in graph if other in reach[module] and module in reach[other]))
              for module in graph if module in reach[module]}
    return sorted(groups)


def problems(sources, levels=LEVELS):
    """Every breach of the levels by module texts given by module name."""
    found = [f"{module} is in the table but has no file"
             for module in sorted(set(levels) - set(sources))]
    graph = {}
    for module, text in sorted(sources.items()):
        if module not in levels:
            found.append(f"{module} has no level: place it in the table")
        try:
            tree = ast.parse(text, filename=f"{module}.py")
        except SyntaxError as error:
            found.append(f"{module} does not parse: {error}")
            continue
        graph[module] = set()
        for name, line in imported(tree):
            if name == module:
                continue
            graph[module].add(name)
            if name not in levels:
                found.append(f"{module}, line {line}: imports {name}, which has no level")
            elif module in levels and levels[name] > levels[module]:
                found.append(f"{module}, line {line}: imports {name} of level {levels[name]} "
                             f"from level {levels[module]}")
    found += [f"import circle: {', '.join(group)}" for group in circles(graph)]
    return found


# The package

def test_every_module_keeps_its_level():
    assert problems(package_sources()) == []


def test_table_places_every_module_once():
    placed = [module for layer in LAYERS for module in layer]
    assert len(placed) == len(set(placed))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(LayerError, match="no modules"):
        package_sources(tmp_path)


# The check on made-up modules

SMALL = {"low": 0, "middle": 1, "peer": 1, "high": 2}


def small(**texts):
    sources = {name: "" for name in SMALL}
    sources.update(texts)
    return problems(sources, SMALL)


@pytest.mark.parametrize("text", ["from . import high\n", "from .high import name\n", "import adcgen.high\n",
                                  "from adcgen import high\n", "from adcgen.high import name\n"])
def test_import_one_level_up_fails(text):
    assert small(middle=text) == ["middle, line 1: imports high of level 2 from level 1"]


@pytest.mark.parametrize("text", ["from . import peer\n", "from . import low\n", "import adcgen.low as low\n",
                                  "import math\nfrom pathlib import Path\n"])
def test_same_level_and_lower_imports_pass(text):
    assert small(middle=text) == []


def test_function_level_import_counts():
    text = "def main():\n    if True:\n        from . import high\n"
    assert small(low=text) == ["low, line 3: imports high of level 2 from level 0"]


def test_unlisted_module_fails():
    assert small(extra="") == ["extra has no level: place it in the table"]
    assert small(low="from . import extra\n") == ["low, line 1: imports extra, which has no level"]


def test_entry_without_file_fails():
    sources = {name: "" for name in SMALL if name != "high"}
    assert problems(sources, SMALL) == ["high is in the table but has no file"]


def test_garbled_file_fails():
    found = small(peer="from . import low\ndef broken(:\n")
    assert len(found) == 1 and found[0].startswith("peer does not parse")


def test_same_level_circle_fails():
    assert small(middle="from . import peer\n", peer="from . import middle\n") == ["import circle: middle, peer"]
