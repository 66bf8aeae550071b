# The 1:8 npn13G2 array: site roles, the committed placement, bad sides, generated views

import re
from fractions import Fraction

import pytest

from obeyspec import array

ROLES = {"q1", "q2", "dummy"}
CELL_FILES = ("xschem/hbt_array/hbt_array.sch",
              "xschem/hbt_array/hbt_array.sym",
              "layout/hbt_array/placement.tcl")


# ---------------------------------------------------------------- helpers

class PlacementError(ValueError):
    """The placement text is not the form the Magic script reads."""


def _tcl_tokens(text):
    # braces and bare words; a Tcl comment runs from '#' at a line start to the line end
    body = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("#"))
    return re.findall(r"[{}]|[^\s{}]+", body)


def parse_placement(text):
    """Read `set side`, `set sites` and `set roles {...}` from placement.tcl text.

    Returns (side, sites, rows), rows bottom row first. Raises PlacementError on anything else.
    """
    tokens = _tcl_tokens(text)
    values = {}
    rows = None
    at = 0
    while at < len(tokens):
        if tokens[at] != "set" or at + 2 >= len(tokens):
            raise PlacementError(f"expected 'set NAME VALUE' at token {at}: {tokens[at:at + 3]}")
        name = tokens[at + 1]
        if name in values or (name == "roles" and rows is not None):
            raise PlacementError(f"'set {name}' appears twice")
        if name in ("side", "sites"):
            word = tokens[at + 2]
            if not re.fullmatch(r"[0-9]+", word):
                raise PlacementError(f"'set {name}' has no whole number: {word!r}")
            values[name] = int(word)
            at += 3
        elif name == "roles":
            if tokens[at + 2] != "{":
                raise PlacementError("'set roles' is not followed by a braced list")
            at += 3
            rows = []
            while True:
                if at >= len(tokens):
                    raise PlacementError("the roles list is not closed")
                if tokens[at] == "}":
                    at += 1
                    break
                if tokens[at] != "{":
                    raise PlacementError(f"a roles row must be braced, found {tokens[at]!r}")
                at += 1
                row = []
                while at < len(tokens) and tokens[at] != "}":
                    if tokens[at] == "{":
                        raise PlacementError("a roles row holds a nested list")
                    if tokens[at] not in ROLES:
                        raise PlacementError(f"unknown role {tokens[at]!r} in row {len(rows)}")
                    row.append(tokens[at])
                    at += 1
                if at >= len(tokens):
                    raise PlacementError(f"roles row {len(rows)} is not closed")
                at += 1
                rows.append(row)
        else:
            raise PlacementError(f"unexpected 'set {name}'")
    for name in ("side", "sites"):
        if name not in values:
            raise PlacementError(f"no 'set {name}' line")
    if rows is None:
        raise PlacementError("no 'set roles' list")
    side, sites = values["side"], values["sites"]
    if side < 1:
        raise PlacementError(f"side {side} is below 1")
    if sites != 3 * side + 2:
        raise PlacementError(f"sites {sites} is not 3 x side + 2 = {3 * side + 2}")
    if len(rows) != sites:
        raise PlacementError(f"{len(rows)} roles rows, expected {sites}")
    for number, row in enumerate(rows):
        if len(row) != sites:
            raise PlacementError(f"roles row {number} has {len(row)} sites, expected {sites}")
    return side, sites, rows


def tally(rows):
    found = {role: 0 for role in ROLES}
    for row in rows:
        for role in row:
            found[role] += 1
    return found


def expected_counts(side):
    return {"q1": side ** 2, "q2": 8 * side ** 2, "dummy": 4 * (3 * side + 1)}


def exact_centroid(rows, which):
    """Centroid (column, row) of the sites of one role, as exact fractions."""
    chosen = [(column, row) for row, cells in enumerate(rows)
              for column, role in enumerate(cells) if role == which]
    if not chosen:
        raise AssertionError(f"no site has the role {which!r}")
    return (Fraction(sum(column for column, _ in chosen), len(chosen)),
            Fraction(sum(row for _, row in chosen), len(chosen)))


def centroids_match(rows):
    return exact_centroid(rows, "q1") == exact_centroid(rows, "q2")


def ring_problems(rows):
    """Sites that break the rule: border sites are dummies, inner sites are not."""
    last = len(rows) - 1
    problems = []
    for row, cells in enumerate(rows):
        assert len(cells) == len(rows), f"row {row} is not square"
        for column, role in enumerate(cells):
            border = column in (0, last) or row in (0, last)
            if border != (role == "dummy"):
                problems.append((column, row, role))
    return problems


def q1_sites(rows):
    return {(column, row) for row, cells in enumerate(rows)
            for column, role in enumerate(cells) if role == "q1"}


def centre_block(side):
    return {(column, row) for row in range(side + 1, 2 * side + 1)
            for column in range(side + 1, 2 * side + 1)}


def names_value(message, value):
    """True if the message names the bad value: the repr of a string, else the value itself."""
    shown = repr(value) if isinstance(value, str) else str(value)
    return re.search(rf"(?<![\w.]){re.escape(shown)}(?![\w.])", message) is not None


# ---------------------------------------------------------------- counts and the ring

@pytest.mark.parametrize("side", [1, 2, 3, 5])
def test_device_counts(side):
    counts = array.counts(side)
    assert counts == expected_counts(side)
    assert tally(array.role_rows(side)) == expected_counts(side)
    assert array.sites_across(side) == 3 * side + 2


def test_device_counts_side_5_by_hand():
    assert array.counts(5) == {"q1": 25, "q2": 200, "dummy": 64}


@pytest.mark.parametrize("side", [1, 2, 3, 5])
def test_full_dummy_ring(side):
    rows = array.role_rows(side)
    assert len(rows) == 3 * side + 2
    assert ring_problems(rows) == []


@pytest.mark.parametrize("side", [1, 2, 3, 5])
def test_q1_is_the_centre_block_and_centroids_match(side):
    rows = array.role_rows(side)
    assert q1_sites(rows) == centre_block(side)
    assert exact_centroid(rows, "q1") == exact_centroid(rows, "q2")
    # the package's own centroid agrees with the exact one
    for which in ("q1", "q2"):
        assert array.centroid(side, which) == tuple(float(v) for v in exact_centroid(rows, which))


# ---------------------------------------------------------------- the committed placement

@pytest.fixture
def committed_placement(repo_root):
    """The committed placement.tcl as (text, parse result or PlacementError, path).

    _parsed() turns a garbled file into a test failure (not a fixture error).
    """
    path = repo_root / "layout" / "hbt_array" / "placement.tcl"
    if not path.is_file():
        pytest.fail(f"the committed placement {path} is missing")
    text = path.read_text()
    try:
        parsed = parse_placement(text)
    except PlacementError as error:
        parsed = error
    return text, parsed, path


def _parsed(committed):
    text, parsed, path = committed
    if isinstance(parsed, PlacementError):
        pytest.fail(f"{path} is garbled: {parsed}")
    return text, parsed


def test_committed_placement_names_its_command(committed_placement):
    text, _ = _parsed(committed_placement)
    assert "obeyspec array --side 5" in text.splitlines()[0]


def test_committed_placement_counts(committed_placement):
    _, (side, sites, rows) = _parsed(committed_placement)
    assert (side, sites) == (5, 17)
    assert tally(rows) == {"q1": 25, "q2": 200, "dummy": 64}


def test_committed_placement_dummy_ring(committed_placement):
    _, (_, _, rows) = _parsed(committed_placement)
    assert ring_problems(rows) == []


def test_committed_placement_q1_is_centre_block(committed_placement):
    _, (side, _, rows) = _parsed(committed_placement)
    assert q1_sites(rows) == centre_block(side)


def test_committed_placement_common_centroid(committed_placement):
    _, (_, _, rows) = _parsed(committed_placement)
    q1, q2 = exact_centroid(rows, "q1"), exact_centroid(rows, "q2")
    assert q1 == q2 == (Fraction(8), Fraction(8))


def test_committed_placement_is_role_rows_5(committed_placement):
    _, (_, _, rows) = _parsed(committed_placement)
    assert rows == array.role_rows(5)


def _placement_text(side=1, sites=None, rows=None):
    sites = 3 * side + 2 if sites is None else sites
    rows = array.role_rows(side) if rows is None else rows
    body = "\n".join("  { " + " ".join(row) + " }" for row in rows)
    return f"# test\nset side {side}\nset sites {sites}\nset roles {{\n{body}\n}}\n"


def test_parser_reads_a_good_text():
    assert parse_placement(_placement_text(1)) == (1, 5, array.role_rows(1))


@pytest.mark.parametrize("garble", [
    "drop side", "side not a number", "sites wrong", "row short", "row missing",
    "unknown role", "unclosed roles", "unclosed row", "stray word", "empty",
])
def test_parser_fails_clearly_on_garbled_text(garble):
    good = _placement_text(1)
    rows = array.role_rows(1)
    text = {
        "drop side": good.replace("set side 1\n", ""),
        "side not a number": good.replace("set side 1", "set side one"),
        "sites wrong": _placement_text(1, sites=6),
        "row short": _placement_text(1, rows=rows[:2] + [rows[2][:-1]] + rows[3:]),
        "row missing": _placement_text(1, rows=rows[:-1]),
        "unknown role": _placement_text(1, rows=rows[:2] + [["dummy", "q1", "q3", "q2", "dummy"]]
                                        + rows[3:]),
        "unclosed roles": good.rstrip().rstrip("}"),
        "unclosed row": good.replace("q1 q2 dummy }", "q1 q2 dummy", 1),
        "stray word": good + "oops\n",
        "empty": "",
    }[garble]
    with pytest.raises(PlacementError):
        parse_placement(text)


# ---------------------------------------------------------------- the centroid check catches a fault

def _moved(rows, q2_site, dummy_site):
    grid = [list(cells) for cells in rows]
    (qc, qr), (dc, dr) = q2_site, dummy_site
    assert grid[qr][qc] == "q2" and grid[dr][dc] == "dummy"
    grid[qr][qc], grid[dr][dc] = "dummy", "q2"
    return grid


@pytest.mark.parametrize("side", [1, 2, 5])
@pytest.mark.parametrize("direction", ["left", "right", "down", "up"])
def test_centroid_check_catches_one_q2_site_moved(side, direction):
    rows = array.role_rows(side)
    last = len(rows) - 1
    middle = last // 2  # the centre line, so the move is along one axis only
    q2_site, dummy_site, axis, sign = {
        "left": ((1, middle), (0, middle), 0, -1),
        "right": ((last - 1, middle), (last, middle), 0, +1),
        "down": ((middle, 1), (middle, 0), 1, -1),
        "up": ((middle, last - 1), (middle, last), 1, +1),
    }[direction]
    assert centroids_match(rows)
    faulty = _moved(rows, q2_site, dummy_site)
    # the counts are unchanged, so only the placement is wrong
    assert tally(faulty) == tally(rows)
    assert not centroids_match(faulty), f"moving one Q2 site {direction} went unseen"
    q1, q2 = exact_centroid(faulty, "q1"), exact_centroid(faulty, "q2")
    shift = q2[axis] - q1[axis]
    assert shift == Fraction(sign, 8 * side ** 2)
    assert q2[1 - axis] == q1[1 - axis]


# ---------------------------------------------------------------- bad sides

@pytest.mark.parametrize("bad", [0, -1, 2.5, True, None, "3"])
def test_check_side_refuses(bad):
    with pytest.raises(array.ArrayError) as caught:
        array.check_side(bad)
    assert names_value(str(caught.value), bad), str(caught.value)


@pytest.mark.parametrize("bad", ["2.5", "abc", "", "0", "-1", "1_0", " 5 ", "\uff15"])
def test_parse_side_refuses(bad):
    with pytest.raises(array.ArrayError) as caught:
        array.parse_side(bad)
    message = str(caught.value)
    # a number that parsed but is too small is named as the number
    assert names_value(message, bad) or names_value(message, int(bad)), message


def test_array_error_is_a_value_error():
    assert issubclass(array.ArrayError, ValueError)


@pytest.mark.parametrize("good", [1, 2, 5])
def test_good_sides_pass(good):
    assert array.check_side(good) == good
    assert array.parse_side(str(good)) == good


@pytest.mark.parametrize("bad", [0, -1, 2.5, True, "3"])
def test_generate_refuses_bad_side_and_writes_nothing(bad, tmp_path, files_under):
    with pytest.raises(array.ArrayError):
        array.generate(bad, root=tmp_path)
    assert files_under(tmp_path) == []


# ---------------------------------------------------------------- generated views

def test_generate_side_3(tmp_path):
    written = array.generate(3, root=tmp_path)
    assert sorted(map(str, written)) == sorted(str(tmp_path / name) for name in CELL_FILES)
    for name in CELL_FILES:
        first = (tmp_path / name).read_text().splitlines()[0]
        assert re.search(r"obeyspec array --side 3(?!\d)", first), f"{name}: {first!r}"
    schematic = (tmp_path / CELL_FILES[0]).read_text()
    for bus in ("Q1[8:0]", "Q2[71:0]"):
        assert bus in schematic
    # the dummy ring is drawn in the layout only, and the schematic says so
    assert "QD[" not in schematic
    assert "40 devices in the layout only" in schematic
    side, sites, rows = parse_placement((tmp_path / CELL_FILES[2]).read_text())
    assert (side, sites) == (3, 11)
    assert rows == array.role_rows(3)
    assert not list(tmp_path.rglob("*.partial"))


def test_generate_is_deterministic(tmp_path):
    def texts(root):
        return {name: (root / name).read_text() for name in CELL_FILES}

    array.generate(3, root=tmp_path / "a")
    first = texts(tmp_path / "a")
    array.generate(3, root=tmp_path / "a")
    array.generate(3, root=tmp_path / "b")
    assert texts(tmp_path / "a") == first
    assert texts(tmp_path / "b") == first
