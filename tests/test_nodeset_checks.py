"""Every bench deck that sets .nodeset lines reads each of those nodes back after its first
operating point (D43: ngspice only warns on a nodeset that names no node, so the deck's own read
is what stops a bench whose node was renamed by extraction). The read list is written out in the
deck beside the .nodeset lines; this test holds the two lists equal, so neither drifts alone."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# bench/sens.sp runs on the schematic by tests/sens_run.sh, outside signoff: no extraction renames
# its nodes, and it checks each operating point against the follower's instead
EXEMPT = {"bench/sens.sp"}
NODE = re.compile(r"v\(([^)]+)\)")


def nodeset_nodes(text):
    """Nodes named by .nodeset lines (and their + continuations)."""
    nodes, inside = set(), False
    for line in text.splitlines():
        if line.startswith(".nodeset"):
            inside = True
        elif not line.startswith("+"):
            inside = False
        if inside:
            nodes.update(n.lower() for n in NODE.findall(line))
    return nodes


def read_nodes(text):
    """Nodes that the control section reads in its nodeset check (let ns_... = v(...) + ...)."""
    nodes = set()
    for line in text.splitlines():
        if re.match(r"\s*let ns_(c\d+|nodes)\s*=", line):
            nodes.update(n.lower() for n in NODE.findall(line))
    return nodes


def decks():
    out = []
    for p in sorted(list((ROOT / "bench").glob("*.sp")) + list((ROOT / "model").glob("*.sp"))):
        rel = p.relative_to(ROOT).as_posix()
        if rel not in EXEMPT and nodeset_nodes(p.read_text()):
            out.append(rel)
    return out


def test_parsers_known_answer():
    text = (".nodeset v(a)=1 v(x1.b)=0\n+ v(C)=2\n* v(comment)\n.control\nop\n"
            "let ns_c0 = v(a) + v(x1.b)\nlet ns_c1 = v(c)\n.endc\n")
    assert nodeset_nodes(text) == {"a", "x1.b", "c"}
    assert read_nodes(text) == {"a", "x1.b", "c"}


def test_parsers_catch_a_missing_read_either_way():
    set_only = ".nodeset v(a)=1 v(b)=0\n.control\nlet ns_c0 = v(a)\n.endc\n"
    read_only = ".nodeset v(a)=1\n.control\nlet ns_c0 = v(a) + v(b)\n.endc\n"
    assert nodeset_nodes(set_only) != read_nodes(set_only)
    assert nodeset_nodes(read_only) != read_nodes(read_only)


def test_every_deck_found():
    found = decks()
    assert "bench/ac.sp" in found and "bench/psrr.sp" in found and "bench/dac.sp" in found
    assert "bench/drift.sp" in found


@pytest.mark.parametrize("deck", decks())
def test_deck_reads_every_nodeset_node(deck):
    text = (ROOT / deck).read_text()
    assert read_nodes(text) == nodeset_nodes(text), deck
