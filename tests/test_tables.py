# ============================================================================
# test_tables.py    device tables against direct operating points
# ============================================================================

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from titrate import spice, tables
from titrate.kit import find_kit
from titrate.tables import Corner, TableError

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / tables.LIMITS
FOLDER = ROOT / tables.FOLDER
CASES  = Path(__file__).resolve().parent / "cases"
TT     = Corner("tt", "tt", 27.0)


@pytest.fixture(scope="module")
def built():
    tables.build(LIMITS, FOLDER, tables.workers_default(), progress=lambda line: None)
    return FOLDER


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_follow_the_limits():
    found = tables.corners(LIMITS)
    assert [corner.name for corner in found] == \
        ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"]
    assert found[1] == Corner("ss_cold", "ss", -40.0, "wcs", "wcs")
    assert found[4] == Corner("ff_hot", "ff", 125.0, "bcs", "bcs")


@pytest.mark.parametrize("case, words", [
    ("limits_no_corner.toml",   "no [[corner]]"),
    ("limits_bad_process.toml", "'typ' is not a MOS corner"),
    ("limits_text_temp.toml",   "temp must be a number"),
    ("limits_garbled.toml",     "limits_garbled.toml"),
    ("limits_absent.toml",      "not found"),
])
def test_bad_limits_fail(case, words):
    with pytest.raises(TableError) as error:
        tables.corners(CASES / case)
    assert words in str(error.value)


# ----------------------------------------------------------------------------
# Raw reader
# ----------------------------------------------------------------------------

def raw_bytes(points, names, values):
    header = [
        "Title: * test",
        "Plotname: DC transfer characteristic",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
        *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)),
        "Binary:",
    ]
    return ("\n".join(header) + "\n").encode() + np.asarray(values, "<f8").tobytes()


def test_raw_reader_reads_columns(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(raw_bytes(3, ["v(v-sweep)", "i(a)"], [[1, 10], [2, 20], [3, 30]]))
    columns = tables.read_raw(path)
    assert list(columns["v(v-sweep)"]) == [1, 2, 3]
    assert list(columns["i(a)"]) == [10, 20, 30]


@pytest.mark.parametrize("cut", [1, 8, 40])
def test_truncated_raw_fails(tmp_path, cut):
    path = tmp_path / "sweep.raw"
    path.write_bytes(raw_bytes(3, ["v(v-sweep)", "i(a)"], [[1, 10], [2, 20], [3, 30]])[:-cut])
    with pytest.raises(TableError, match="data bytes"):
        tables.read_raw(path)


def test_raw_without_binary_section_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(raw_bytes(1, ["a"], [[1.0]]).replace(b"Binary:", b"Values:"))
    with pytest.raises(TableError, match="no binary section"):
        tables.read_raw(path)


def test_raw_with_wrong_count_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(raw_bytes(1, ["a", "b"], [[1.0, 2.0]])
                     .replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(TableError, match="2 variables listed"):
        tables.read_raw(path)


# ----------------------------------------------------------------------------
# Tables against ngspice
# ----------------------------------------------------------------------------

# VGS and VDS lie between grid points, L = 0.45 um between two lengths
POINTS = [(1.0, 0.555, 0.455, 0.1), (0.45, 0.555, 0.455, 0.1), (0.13, 0.705, 0.235, 0.0)]


def operating_point(device, length, vgs, vds, vsb, folder):
    kit = find_kit()
    model = tables.MODELS[device]
    sign = 1 if device == "nmos" else -1
    deck = "\n".join([
        f"* {device} operating point",
        *kit.corner_lines("tt"),
        ".temp 27",
        f"vd d 0 {sign * vds}",
        f"vg g 0 {sign * vgs}",
        f"vb b 0 {-sign * vsb}",
        f"x1 d g 0 b {model} w=1u l={length}u ng=1",
        ".control",
        "op",
        *(f"let {name} = @n.x1.n{model}[{name}]" for name in ("ids", "gm", "gds")),
        "print ids gm gds",
        ".endc",
        ".end",
    ])
    return spice.run(deck, folder, ("ids", "gm", "gds"), kit)


@pytest.mark.ngspice
@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("point", POINTS)
def test_table_matches_operating_point(built, device, point, tmp_path):
    length, vgs, vds, vsb = point
    direct = operating_point(device, length, vgs, vds, vsb, tmp_path / "op")
    found = tables.load(TT, device, built).lookup(length, vgs, vds, vsb)

    # The kit reports pmos ids, gm and gds as positive figures too
    assert found.id_w == pytest.approx(direct["ids"] / 1.0, rel=0.02)
    assert found.gm_id == pytest.approx(direct["gm"] / direct["ids"], rel=0.02)
    assert found.gds_id == pytest.approx(direct["gds"] / direct["ids"], rel=0.02)


@pytest.mark.ngspice
@pytest.mark.parametrize("where", [
    dict(length=5.0, vgs=0.6, vds=0.6),
    dict(length=0.12, vgs=0.6, vds=0.6),
    dict(length=1.0, vgs=1.4, vds=0.6),
    dict(length=1.0, vgs=0.6, vds=0.0005),
    dict(length=1.0, vgs=0.6, vds=0.6, vsb=0.7),
    dict(length=1.0, vgs=-0.1, vds=0.6),
])
def test_point_outside_table_raises(built, where):
    with pytest.raises(TableError, match="outside the table"):
        tables.load(TT, "nmos", built).lookup(**where)


# ----------------------------------------------------------------------------
# Stored tables
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_truncated_table_fails(built, tmp_path):
    path = tmp_path / "tt_nmos.npz"
    data = (built / "tt_nmos.npz").read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(TableError, match="cannot be read"):
        tables.Table(path)
    with pytest.raises(TableError, match="cannot be read"):
        tables.stale(tmp_path, TT, "nmos")


@pytest.mark.ngspice
def test_table_older_than_generator_is_stale(built, tmp_path):
    shutil.copyfile(built / "tt_nmos.npz", tmp_path / "tt_nmos.npz")
    assert not tables.stale(tmp_path, TT, "nmos")
    before = tables.GENERATOR.stat().st_mtime - 10
    os.utime(tmp_path / "tt_nmos.npz", (before, before))
    assert tables.stale(tmp_path, TT, "nmos")


@pytest.mark.ngspice
def test_table_of_another_corner_is_refused(built, tmp_path):
    shutil.copyfile(built / "ss_cold_nmos.npz", tmp_path / "tt_nmos.npz")
    assert tables.stale(tmp_path, TT, "nmos")
    with pytest.raises(TableError, match="expected nmos at tt 27 C"):
        tables.load(TT, "nmos", tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="run titrate tables"):
        tables.load(TT, "nmos", tmp_path)
