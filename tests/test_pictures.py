# Pictures of the schematics and layouts

import importlib.util
import re
import struct
import zlib
from pathlib import Path

import pytest

REPO_ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("picture", REPO_ROOT / "layout" / "picture.py")
picture = importlib.util.module_from_spec(spec)
spec.loader.exec_module(picture)


def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def png_bytes(width=4, height=3, total=None):
    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    rows = b"".join(b"\x00" + b"\x80\x40\x20" * width for _ in range(height))
    head = picture.PNG_SIGNATURE + chunk(b"IHDR", header)
    tail = chunk(b"IDAT", zlib.compress(rows)) + chunk(b"IEND", b"")
    if total is None:
        return head + tail

    # pad with a text chunk to the exact size
    padding = total - len(head) - len(tail) - 12 - len(b"pad\x00")
    assert padding >= 0
    return head + chunk(b"tEXt", b"pad\x00" + b"x" * padding) + tail


def write(tmp_path, data, name="picture.png"):
    path = tmp_path / name
    path.write_bytes(data)
    return path


# ---------------------------------------------------------------- size limit

def test_a_picture_of_exactly_the_limit_passes(tmp_path):
    path = write(tmp_path, png_bytes(total=picture.LIMIT_BYTES))
    assert picture.check_picture(path) == (4, 3, 300_000)


def test_a_picture_one_byte_over_the_limit_fails(tmp_path):
    path = write(tmp_path, png_bytes(total=picture.LIMIT_BYTES + 1))
    with pytest.raises(picture.PictureError, match="300001 bytes, more than 300000"):
        picture.check_picture(path)


# ---------------------------------------------------------------- bad input

def test_a_missing_picture_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="no such picture"):
        picture.check_picture(tmp_path / "absent.png")


def garbled_cases():
    good = png_bytes()
    idat = good.index(b"IDAT")
    bad_crc = bytearray(good)
    bad_crc[idat + 6] ^= 0xFF
    not_zlib = picture.PNG_SIGNATURE + good[8:33] + chunk(b"IDAT", b"not zlib") + chunk(b"IEND", b"")
    empty = picture.PNG_SIGNATURE + chunk(b"IHDR", struct.pack(">IIBBBBB", 0, 3, 8, 2, 0, 0, 0)) \
        + good[33:]
    no_end = good[:-12]
    return {
        "text file": (b"not a picture\n", "not a PNG"),
        "empty file": (b"", "not a PNG"),
        "bad CRC": (bytes(bad_crc), "bad CRC in IDAT"),
        "truncated": (good[:-2], "truncated IEND"),
        "no IEND": (no_end, "IHDR to IEND"),
        "image data not zlib": (not_zlib, "does not decompress"),
        "zero width": (empty, "empty image"),
    }


@pytest.mark.parametrize("case", list(garbled_cases()))
def test_a_garbled_picture_fails(tmp_path, case):
    data, message = garbled_cases()[case]
    with pytest.raises(picture.PictureError, match=message):
        picture.check_picture(write(tmp_path, data))


def test_the_check_command_names_every_bad_file_and_exits_1(tmp_path, capsys):
    good = write(tmp_path, png_bytes(), "good.png")
    large = write(tmp_path, png_bytes(total=2000), "large.png")
    status = picture.main(["check", str(good), str(large), str(tmp_path / "absent.png"),
                           "--limit", "1999"])
    output = capsys.readouterr()
    assert status == 1
    assert "good.png: 4 x 3 px" in output.out
    assert "large.png: 2000 bytes, more than 1999" in output.err
    assert "absent.png: no such picture" in output.err
    assert "2 of 3 pictures failed" in output.err


def test_the_check_command_passes_good_files(tmp_path):
    assert picture.main(["check", str(write(tmp_path, png_bytes()))]) == 0


def test_a_missing_schematic_or_gds_fails(tmp_path):
    assert picture.main(["schematic", str(tmp_path / "absent.sch"), str(tmp_path / "a.png"),
                         "--rcfile", "xschemrc", "--library", str(tmp_path),
                         "--svg", str(tmp_path / "a.svg")]) == 1
    assert picture.main(["layout", str(tmp_path / "absent.gds"), str(tmp_path / "a.png"),
                         "--layer-properties", str(tmp_path / "a.lyp")]) == 1
    assert not (tmp_path / "a.png").exists()


# ---------------------------------------------------------------- committed pictures

def layout_cells():
    text = (REPO_ROOT / "Makefile").read_text()
    match = re.search(r"^LAYOUT_CELLS\s*:?=(.*)$", text, re.MULTILINE)
    assert match, "no LAYOUT_CELLS line in the Makefile"
    return match.group(1).split()


def expected_pictures():
    schematics = sorted((REPO_ROOT / "xschem").glob("*/*.sch"))
    assert schematics, "no schematic under xschem/"
    names = [f"{path.stem}_schematic.png" for path in schematics]
    names += [f"{cell}_layout.png" for cell in layout_cells()]
    return names


def test_every_schematic_and_layout_has_a_picture_within_the_limit(report):
    folder = REPO_ROOT / "doc" / "pictures"
    missing = [name for name in expected_pictures() if not (folder / name).is_file()]
    assert not missing, f"run make pictures, missing in doc/pictures: {', '.join(missing)}"
    for path in sorted(folder.glob("*.png")):
        width, height, size = picture.check_picture(path)
        report(f"{path.name}: {width} x {height} px, {size} bytes")
