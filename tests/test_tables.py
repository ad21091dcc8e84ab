# ============================================================================
# test_tables.py    device tables against direct operating points
# ============================================================================

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from titrate import sizer, spice, tables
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

# W, VGS, VDS and VSB lie between grid points, and L on each swept length
POINTS = [
    (5.085, 1.0,  0.555, 0.455, 0.1),
    (0.53,  1.0,  0.555, 0.455, 0.1),
    (0.45,  0.4,  0.555, 0.455, 0.1),
    (1.78,  0.13, 0.705, 0.235, 0.0),
    (2.0,   2.0,  0.555, 0.455, 0.1),
    (0.625, 3.0,  0.555, 0.455, 0.1),
    (7.5,   3.0,  0.555, 0.455, 0.1),
]


def operating_point(device, width, length, vgs, vds, vsb, folder):
    kit = find_kit()
    model = tables.MODELS[device]
    sign = 1 if device == "nmos" else -1
    deck = "\n".join([
        f"* {device} operating point",
        *kit.corner_lines("tt"),
        ".temp 27",
        f".param width={width}u",
        f"vd d 0 {sign * vds}",
        f"vg g 0 {sign * vgs}",
        f"vb b 0 {-sign * vsb}",
        f"x1 d g 0 b {model} w={{width}} l={length}u ng=1",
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
    width, length, vgs, vds, vsb = point
    direct = operating_point(device, width, length, vgs, vds, vsb, tmp_path / "op")
    table = tables.load(TT, device, built)
    found = table.lookup(width, length, vgs, vds, vsb)

    # The kit reports pmos ids, gm and gds as positive figures too
    assert found.id_w * width == pytest.approx(direct["ids"], rel=0.02)
    assert table.current(width, length, vgs, vds, vsb) == pytest.approx(direct["ids"], rel=0.02)
    assert found.gm_id == pytest.approx(direct["gm"] / direct["ids"], rel=0.02)
    assert found.gds_id == pytest.approx(direct["gds"] / direct["ids"], rel=0.02)


@pytest.mark.ngspice
@pytest.mark.parametrize("where", [
    dict(width=0.1,   length=1.0,   vgs=0.6,  vds=0.6),
    dict(width=0.299, length=1.0,   vgs=0.6,  vds=0.6),
    dict(width=10.01, length=1.0,   vgs=0.6,  vds=0.6),
    dict(width=12.0,  length=1.0,   vgs=0.6,  vds=0.6),
    dict(width=1.0,   length=12.0,  vgs=0.6,  vds=0.6),
    dict(width=1.0,   length=3.01,  vgs=0.6,  vds=0.6),
    dict(width=1.0,   length=2.01,  vgs=0.6,  vds=0.6),
    dict(width=1.0,   length=0.12,  vgs=0.6,  vds=0.6),
    dict(width=1.0,   length=0.45,  vgs=0.6,  vds=0.6),
    dict(width=1.0,   length=1.4,   vgs=0.6,  vds=0.6),
    dict(width=1.0,   length=1.0,   vgs=1.4,  vds=0.6),
    dict(width=1.0,   length=1.0,   vgs=0.6,  vds=0.0005),
    dict(width=1.0,   length=1.0,   vgs=0.6,  vds=0.6, vsb=0.7),
    dict(width=1.0,   length=1.0,   vgs=-0.1, vds=0.6),
    dict(width=float("nan"), length=1.0, vgs=0.6, vds=0.6),
    dict(width=1.0,   length=float("nan"), vgs=0.6, vds=0.6),
])
def test_point_outside_table_raises(built, where):
    table = tables.load(TT, "nmos", built)
    with pytest.raises(TableError, match="outside the table"):
        table.lookup(**where)
    with pytest.raises(TableError, match="outside the table"):
        table.current(**where)


@pytest.mark.ngspice
@pytest.mark.parametrize("width, length", [(0.3, 0.13), (10.0, 3.0), (0.3, 3.0), (10.0, 0.13)])
def test_grid_corners_lie_inside(built, width, length):
    table = tables.load(TT, "nmos", built)
    assert table.current(width, length, 0.6, 0.6) > 0
    assert table.lookup(width, length, 0.6, 0.6).gm_id > 0


def test_every_device_that_the_sizer_reads_is_swept():
    start = sizer.starting_sizes()["sizing"]
    stage, logic = start["ring_stage"], start["logic"]
    lengths = {stage[name]["l"] for name in ("inv_nmos", "inv_pmos", "reset_nmos")}
    lengths |= {logic[name]["l"] for name in ("nmos", "pmos")}

    # Driver at 0.13 um, loop device at 2 um, and every unit length of the
    # sizer's plans of the mirror banks
    lengths |= {sizer.DRIVER_L, 2.0, *(length for plan in sizer.PLANS for length in plan[:2])}
    assert lengths <= set(tables.LENGTHS)
    assert tables.WIDTHS[0] <= min(sizer.BOUNDS["width"][0], sizer.DRIVER_MIN,
                                   stage["reset_nmos"]["w"])
    assert tables.WIDTHS[-1] >= sizer.DRIVER_MAX


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def test_grid_is_exact_for_a_plane():
    axes = ([0.0, 1.0, 3.0], [-1.0, 2.0], [0.5, 0.6, 0.9, 1.5])
    mesh = np.meshgrid(*axes, indexing="ij")
    values = np.stack([2.0 * mesh[0] - 3.0 * mesh[1] + 5.0 * mesh[2],
                       -mesh[0] + 0.5 * mesh[2] + 1.0], axis=-1).astype(np.float32)
    grid = tables.Grid(axes, values)
    for point in ([0.3, 1.1, 0.75], [3.0, -1.0, 1.5], [0.0, 2.0, 0.5], [2.2, 0.0, 1.2]):
        found = grid(point)
        assert found[0] == pytest.approx(2 * point[0] - 3 * point[1] + 5 * point[2], abs=1e-5)
        assert found[1] == pytest.approx(-point[0] + 0.5 * point[2] + 1.0, abs=1e-5)


def test_grid_weights_both_neighbours():
    grid = tables.Grid(([0.0, 1.0],), np.array([[1.0], [3.0]]))
    assert grid([0.25])[0] == pytest.approx(1.5)
    grid = tables.Grid(([0.0, 1.0],), np.array([[3.0], [1.0]]))
    assert grid([0.25])[0] == pytest.approx(2.5)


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


def small_table(path, **changes):
    shape = (2, 2, 2, 3, 3)
    arrays = {name: np.full(shape, 1e-6, dtype=np.float32) for name in tables.STORED}
    keys = {"device": "nmos", "process": "tt", "temp": 27.0, "width": np.array([0.3, 10.0]),
            "length": np.array([0.13, 1.0]), "vsb": np.array([0.0, 0.6]),
            "vds": np.array([0.001, 0.6, 1.32]), "vgs": np.array([0.0, 0.6, 1.32])}
    for name, value in changes.items():
        (arrays if name in arrays else keys)[name] = value
    np.savez(path, **arrays, **{f"key_{name}": value for name, value in keys.items()})
    return path


def test_small_table_reads(tmp_path):
    table = tables.Table(small_table(tmp_path / "tt_nmos.npz"))
    assert table.current(2.0, 1.0, 0.3, 0.3) == pytest.approx(2e-6, rel=1e-5)


@pytest.mark.parametrize("short, long", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_each_length_reads_its_own_figures(tmp_path, short, long):
    ids = np.empty((2, 2, 2, 3, 3), dtype=np.float32)
    ids[:, 0], ids[:, 1] = short, long
    table = tables.Table(small_table(tmp_path / "tt_nmos.npz", ids=ids))
    assert table.current(2.0, 0.13, 0.3, 0.3) == pytest.approx(2 * short, rel=1e-5)
    assert table.current(2.0, 1.0, 0.3, 0.3) == pytest.approx(2 * long, rel=1e-5)
    assert table.lookup(2.0, 1.0, 0.3, 0.3).id_w == pytest.approx(long, rel=1e-5)


@pytest.mark.parametrize("length, inside", [
    (1.0 + 5e-10, True),
    (1.0 + 2e-9,  False),
    (0.13 - 2e-9, False),
    (0.5,         False),
])
def test_length_between_or_beside_the_swept_lengths_fails(tmp_path, length, inside):
    table = tables.Table(small_table(tmp_path / "tt_nmos.npz"))
    if inside:
        assert table.current(2.0, length, 0.3, 0.3) == pytest.approx(2e-6, rel=1e-5)
    else:
        with pytest.raises(TableError, match="lies outside the table, which holds the "
                                             "lengths 0.13, 1 um alone"):
            table.current(2.0, length, 0.3, 0.3)


def test_table_without_width_axis_is_stale_and_refused(tmp_path):
    # The single-width layout stored the width as one number and no gate or
    # drain sums
    path = tmp_path / "tt_nmos.npz"
    shape = (2, 2, 3, 3)
    np.savez(path, **{name: np.ones(shape, dtype=np.float32) for name in tables.PARAMS},
             key_device="nmos", key_process="tt", key_temp=27.0, key_width=1.0,
             key_length=np.array([0.13, 4.0]), key_vsb=np.array([0.0, 0.6]),
             key_vds=np.array([0.001, 0.6, 1.32]), key_vgs=np.array([0.0, 0.6, 1.32]))
    assert tables.stale(tmp_path, TT, "nmos")
    with pytest.raises(TableError, match="table lacks cgate, cdrain"):
        tables.Table(path)


@pytest.mark.parametrize("changes, words", [
    (dict(width=np.array([10.0, 0.15])),          "width axis"),
    (dict(width=np.array(1.0)),                   "width axis"),
    (dict(length=np.array([0.0, 12.0])),          "length axis"),
    (dict(vgs=np.array([0.0, 0.6, 0.6])),         "vgs axis"),
    (dict(ids=np.full((2, 2, 2, 3, 3), -1e-6, dtype=np.float32)), "ids is not positive"),
    (dict(gds=np.full((2, 2, 2, 3, 3), np.nan, dtype=np.float32)), "gds is not positive"),
    (dict(gm=np.full((2, 2, 2, 3, 3), np.nan, dtype=np.float32)), "not finite"),
    (dict(gds=np.ones((2, 2, 2, 3), dtype=np.float32)), "gds has shape"),
])
def test_garbled_table_fails(tmp_path, changes, words):
    with pytest.raises(TableError, match=words):
        tables.Table(small_table(tmp_path / "tt_nmos.npz", **changes))


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="run titrate tables"):
        tables.load(TT, "nmos", tmp_path)
