# Rows of the resistor row cell: the order, the centroid check and the chains

import tomllib
from fractions import Fraction
from types import SimpleNamespace

import pytest

from obeyspec import reference, resistor_row, views
from obeyspec.resistor_row import DUMMY, RowError

CELLS = ("ref_pmu", "ref_sensor")
CORE = ("r1", "r2a", "r2b", "r3")
MIRROR = ("rsd", "rsa", "rsb", "rsc", "rst", "rc")


def design_rows(repo_root, cell):
    path = repo_root / "design" / f"{cell}.toml"
    assert path.is_file(), f"{path} is missing; run obeyspec size ref first"
    resistors = tomllib.loads(path.read_text())["resistors"]
    return resistors["row"], resistors["mirror_row"]


@pytest.fixture(scope="module", params=CELLS)
def rows(request, repo_root):
    return (request.param, *design_rows(repo_root, request.param))


def moved_to_end(row, name):
    """A copy of a row with the segment of name nearest the centre of its part moved to the
    end of that part."""
    positions = [index for index, entry in enumerate(row) if entry == name]
    centre = (positions[0] + positions[-1]) / 2
    middle = min(positions, key=lambda index: abs(index - centre))
    end = next(index for index in range(positions[-1], len(row)) if row[index] == DUMMY)
    copy = list(row)
    copy.insert(end, name)
    del copy[middle]
    return copy


# ---------------------------------------------------------------- the design's rows

def test_the_design_rows_hold_every_centroid_within_one_segment(rows, report):
    cell, core, mirror = rows
    for row, names in ((core, CORE), (mirror, MIRROR)):
        offsets = resistor_row.offsets(row, names)
        report(f"{cell}: " + ", ".join(f"{name} {float(offset):+.3f}"
                                       for name, offset in offsets.items()))
        assert resistor_row.off_centre(row, names) == {}


def test_the_design_rows_begin_and_end_with_a_dummy_and_count_every_segment(rows, repo_root):
    cell, core, mirror = rows
    design = tomllib.loads((repo_root / "design" / f"{cell}.toml").read_text())
    counts = design["resistors"]
    assert core[0] == core[-1] == mirror[0] == mirror[-1] == DUMMY
    assert [core.count(name) for name in CORE] == [
        counts["r1_segments"], counts["r2a_segments"], counts["r2b_segments"],
        counts["r3_segments"]]
    assert [mirror.count(name) for name in MIRROR] == [
        counts["diode_degeneration_segments"], counts["degeneration_segments"],
        counts["degeneration_segments"], counts["degeneration_segments"],
        counts["tail_degeneration_segments"], design["compensation"]["rc_segments"]]
    assert mirror.count(DUMMY) == 3


SMALL_SHIFT = ("listed miss: one segment of a resistor this long, moved from the middle to the "
               "end, shifts its centroid by less than one segment, since the segments behind it "
               "close up, so the row still passes the check")
MOVES = [pytest.param(cell, name, marks=pytest.mark.xfail(reason=SMALL_SHIFT, strict=False))
         if (cell, name) in (("ref_pmu", "r2a"), ("ref_pmu", "r2b"), ("ref_sensor", "r2a"),
                             ("ref_sensor", "r2b"), ("ref_sensor", "rst"))
         else (cell, name) for cell in CELLS for name in CORE + MIRROR[:5]]


@pytest.mark.parametrize("cell, name", MOVES)
def test_a_segment_moved_to_the_end_of_its_part_fails(repo_root, cell, name, report):
    core, mirror = design_rows(repo_root, cell)
    row, names = (core, CORE) if name in CORE else (mirror, MIRROR)
    moved = moved_to_end(row, name)
    assert moved.count(DUMMY) == row.count(DUMMY) and moved.index(DUMMY, 1) >= \
        max(index for index, entry in enumerate(moved) if entry == name)
    found = resistor_row.offsets(moved, names)
    report(f"{cell}: {name} moved, {float(found[name]):+.3f} segments off centre")
    assert name in resistor_row.off_centre(moved, names)


def resistor_moved_to_end(row, name):
    """A copy of a row with every segment of name taken out and placed together at the end
    of its part, before the part's closing dummy."""
    positions = [index for index, entry in enumerate(row) if entry == name]
    end = next(index for index in range(positions[-1], len(row)) if row[index] == DUMMY)
    kept = [entry for index, entry in enumerate(row[:end]) if index not in positions]
    return kept + [name] * len(positions) + list(row[end:])


@pytest.mark.parametrize("cell, name", [(cell, name) for cell in CELLS
                                        for name in CORE + MIRROR[:5]])
def test_a_resistor_moved_to_the_end_of_its_part_fails(repo_root, cell, name, report):
    core, mirror = design_rows(repo_root, cell)
    row, names = (core, CORE) if name in CORE else (mirror, MIRROR)
    moved = resistor_moved_to_end(row, name)
    assert sorted(moved) == sorted(row)
    found = resistor_row.offsets(moved, names)
    report(f"{cell}: all of {name} moved to the end, {float(found[name]):+.3f} segments "
           f"off centre")
    assert name in resistor_row.off_centre(moved, names)


@pytest.mark.parametrize("cell", CELLS)
def test_the_check_measures_each_move_as_worked_by_hand(repo_root, cell):
    # the moved segment travels to the end, and those behind it close up by one site each
    core, mirror = design_rows(repo_root, cell)
    for row, names in ((core, CORE), (mirror, MIRROR[:5])):
        for name in names:
            positions = [index for index, entry in enumerate(row) if entry == name]
            centre = (positions[0] + positions[-1]) / 2
            middle = min(positions, key=lambda index: abs(index - centre))
            end = next(index for index in range(positions[-1], len(row)) if row[index] == DUMMY)
            behind = sum(1 for index in positions if index > middle)
            shift = Fraction(end - 1 - middle - behind, len(positions))
            before = resistor_row.offsets(row)[name]
            assert resistor_row.offsets(moved_to_end(row, name))[name] == before + shift


# ---------------------------------------------------------------- the limit

@pytest.mark.parametrize("row, offset, fails", [
    (["dummy", "b", "a", "a", "dummy"], Fraction(-1), False),
    (["dummy", "a", "a", "b", "dummy"], Fraction(1), False),
    (["dummy", "b", "a", "a", "a", "dummy"], Fraction(-3, 2), True),
    (["dummy", "a", "a", "a", "b", "dummy"], Fraction(3, 2), True),
    # b at sites 1, 3 and 4 of a part from 1 to 7 lies 4/3 off, the least step past the limit
    (["dummy", "b", "a", "b", "b", "a", "a", "a", "dummy"], Fraction(-4, 3), True),
    (["dummy", "b", "a", "a", "b", "b", "a", "a", "dummy"], Fraction(-2, 3), False),
])
def test_the_limit_is_one_segment_either_side(row, offset, fails):
    assert resistor_row.offsets(row)["b"] == offset
    assert ("b" in resistor_row.off_centre(row)) is fails


def test_each_part_has_its_own_centre():
    # rc alone after the middle dummy is centred in its part, not in the row
    row = ["dummy", "a", "b", "a", "dummy", "rc", "rc", "dummy"]
    assert resistor_row.offsets(row) == {"a": 0, "b": 0, "rc": 0}


@pytest.mark.parametrize("row, words", [
    ("dummy a dummy", "a list of names"),
    ([], "begin and end with a dummy"),
    (["a", "b", "dummy"], "begin and end with a dummy"),
    (["dummy", "a", "b"], "begin and end with a dummy"),
    (["dummy", "R1", "dummy"], "lower-case names"),
    (["dummy", 3, "dummy"], "lower-case names"),
    (["dummy", "", "dummy"], "lower-case names"),
    (["dummy", "dummy"], "no resistor"),
    (["dummy", "a", "dummy", "a", "dummy"], "a lies in two parts"),
])
def test_a_garbled_row_is_refused(row, words):
    with pytest.raises(RowError, match=words):
        resistor_row.offsets(row)


def test_a_row_without_an_expected_resistor_is_refused():
    with pytest.raises(RowError, match=r"lacks \['c'\]"):
        resistor_row.offsets(["dummy", "a", "b", "dummy"], ("a", "b", "c"))
    with pytest.raises(RowError, match=r"holds \['b'\]"):
        resistor_row.offsets(["dummy", "a", "b", "dummy"], ("a",))


# ---------------------------------------------------------------- the order

@pytest.mark.parametrize("counts", [
    {"r1": 16, "r2a": 134, "r2b": 134, "r3": 77},
    {"r1": 5, "r2a": 43, "r2b": 43, "r3": 25},
    {"rsd": 39, "rsa": 39, "rsb": 39, "rsc": 39, "rst": 39},
    {"rsd": 12, "rsa": 12, "rsb": 12, "rsc": 12, "rst": 24},
    {"a": 1, "b": 1, "c": 1, "d": 8},
])
def test_the_common_centroid_order_keeps_every_count_and_centroid(counts):
    order = resistor_row.common_centroid(counts)
    assert {name: order.count(name) for name in counts} == counts
    assert resistor_row.off_centre([DUMMY] + order + [DUMMY], tuple(counts)) == {}


def test_the_order_does_not_depend_on_which_resistor_is_named_first():
    for counts in ({"a": 3, "b": 1, "c": 7}, {"c": 7, "b": 1, "a": 3}):
        order = [DUMMY] + resistor_row.common_centroid(counts) + [DUMMY]
        assert resistor_row.off_centre(order) == {}


def test_four_single_segments_cannot_all_sit_within_one_segment_of_the_centre():
    order = [DUMMY] + resistor_row.common_centroid(dict.fromkeys("abcd", 1)) + [DUMMY]
    assert sorted(resistor_row.off_centre(order).values()) == [Fraction(-3, 2), Fraction(3, 2)]


@pytest.mark.parametrize("count", [0, -1, 1.5, True, "4"])
def test_a_bad_segment_count_is_refused(count):
    with pytest.raises(RowError, match="whole number of segments"):
        resistor_row.common_centroid({"a": 4, "b": count})


def test_the_mirror_row_puts_rc_after_its_own_dummy():
    row = resistor_row.mirror_row(dict(zip(resistor_row.DEGENERATION, (2, 2, 2, 2, 4))), 3)
    assert row[-5:] == [DUMMY, "rc", "rc", "rc", DUMMY]
    assert row.count(DUMMY) == 3
    without = resistor_row.mirror_row(dict(zip(resistor_row.DEGENERATION, (2,) * 5)), 0)
    assert "rc" not in without and without.count(DUMMY) == 2


# ---------------------------------------------------------------- size ref's use of the check

def sizing(row, mirror=(3, 3, 3, 3, 3), rc_segments=2):
    resistors = dict(row=row, diode_degeneration_segments=mirror[0],
                     degeneration_segments=mirror[1], tail_degeneration_segments=mirror[4])
    design = reference.Design("ref_test", "test", values={"resistors": resistors})
    return SimpleNamespace(design=design, rc_segments=rc_segments)


def test_size_ref_passes_a_centred_row():
    work = sizing(reference.interleave({"r1": 4, "r2a": 8, "r2b": 8, "r3": 5}))
    reference.arrange_rows(work)
    assert work.design.misses == []
    assert work.design.values["resistors"]["mirror_row"][-4:] == ["dummy", "rc", "rc", "dummy"]


def test_size_ref_lists_an_off_centre_resistor_as_a_miss(report):
    row = moved_to_end(reference.interleave({"r1": 4, "r2a": 8, "r2b": 8, "r3": 5}), "r1")
    work = sizing(row)
    reference.arrange_rows(work)
    report(work.design.misses[0])
    assert len(work.design.misses) == 1 and "centroid of r1" in work.design.misses[0]


def test_size_ref_refuses_a_row_that_lacks_a_resistor():
    work = sizing(["dummy", "r1", "r2a", "r2b", "dummy"])
    with pytest.raises(reference.SizingError, match=r"core row .*lacks \['r3'\]"):
        reference.arrange_rows(work)


# ---------------------------------------------------------------- the chains of the cell

def segment(name, top, bottom):
    return (name, "sg13g2_pr/rppd.sym", (top, bottom), [("w", "1u"), ("l", "2u")])


def test_the_chains_take_their_ends_from_the_first_and_last_segments():
    devices = [segment("R1_1", "n1", "vq2"), segment("R1_0", "vb", "n1"),
               segment("RC", "vo1", "vc"), ("MP1", "sg13g2_pr/sg13_hv_pmos.sym", (), [])]
    found = resistor_row.chains(devices, "rppd")
    assert list(found) == ["r1", "rc"]
    assert (found["r1"]["a"], found["r1"]["b"]) == ("vb", "vq2")
    assert [name for name, _ in found["r1"]["segments"]] == ["R1_0", "R1_1"]
    assert resistor_row.ports(found) == ["r1_a", "r1_b", "rc_a", "rc_b", "vss"]


@pytest.mark.parametrize("devices, words", [
    ([segment("R1_0", "vb", "n1"), segment("R1_2", "n1", "vq2")], "without a gap"),
    ([segment("R1_0", "vb", "n1"), segment("R1_1", "n2", "vq2")], "do not join in series"),
    ([segment("R9_0", "vb", "n1")], "R9_0 is no resistor"),
    ([segment("r1_0", "vb", "n1")], "r1_0 is no resistor"),
])
def test_a_chain_that_is_no_row_resistor_is_refused(devices, words):
    with pytest.raises(RowError, match=words):
        resistor_row.chains(devices, "rppd")


# ---------------------------------------------------------------- the rows against the schematic

@pytest.mark.parametrize("cell", CELLS)
def test_the_rows_hold_every_segment_of_the_schematic(repo_root, cell):
    values = tomllib.loads((repo_root / "design" / f"{cell}.toml").read_text())
    design = reference.Design(cell, "test", values)
    found, _ = views.row_cell(design)
    resistor_row.check_counts([values["resistors"]["row"], values["resistors"]["mirror_row"]],
                              found, values["compensation"]["rc_segments"])


@pytest.mark.parametrize("cut", ["r1", "rsd", "rc"])
def test_a_row_short_of_a_segment_is_refused(repo_root, tmp_path, cut):
    values = tomllib.loads((repo_root / "design" / "ref_pmu.toml").read_text())
    key = "row" if cut == "r1" else "mirror_row"
    values["resistors"][key].remove(cut)
    design = reference.Design("ref_pmu", "test", values)
    with pytest.raises(reference.SizingError, match=rf"segments of \['{cut}'\]"):
        views.row_cell_views(design, tmp_path, "test")
    assert not list(tmp_path.iterdir())
