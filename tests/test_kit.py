# ============================================================================
# test_kit.py    kit lookup, environment and corner lines
# ============================================================================

import re

import pytest

from titrate import kit
from titrate.kit import KIT_NAME, Kit, KitError, find_kit

CORNER_LIBRARIES = (
    (kit.MOS_LIBRARY, "mos", kit.MOS_SECTIONS),
    (kit.RES_LIBRARY, "res", kit.RES_SECTIONS),
    (kit.CAP_LIBRARY, "cap", kit.CAP_SECTIONS),
)


def fake_kit(tmp_path):
    root = tmp_path / KIT_NAME
    spiceinit = root / kit.SPICEINIT
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* kit init\nosdi 'psp103.osdi'")
    return Kit(root=root, pdk_root=tmp_path)


def library_sections(path):
    pattern = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
    found = set()
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            found.add(match.group(1).lower())
    return found


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

def test_missing_pdk_root_is_named():
    with pytest.raises(KitError, match="PDK_ROOT"):
        find_kit(environ={"PDK": KIT_NAME})


def test_empty_pdk_root_is_named():
    with pytest.raises(KitError, match="PDK_ROOT"):
        find_kit(environ={"PDK_ROOT": ""})


def test_pdk_root_without_kit_names_the_path(tmp_path):
    with pytest.raises(KitError) as caught:
        find_kit(environ={"PDK_ROOT": str(tmp_path)})
    assert str(tmp_path / KIT_NAME) in str(caught.value)


def test_kit_without_spiceinit_names_the_path(tmp_path):
    (tmp_path / KIT_NAME).mkdir()
    with pytest.raises(KitError) as caught:
        find_kit(environ={"PDK_ROOT": str(tmp_path)})
    assert str(tmp_path / KIT_NAME / kit.SPICEINIT) in str(caught.value)


def test_other_kit_is_refused(tmp_path):
    (tmp_path / "nokit").mkdir()
    with pytest.raises(KitError, match="nokit"):
        find_kit("nokit", environ={"PDK_ROOT": str(tmp_path)})


def test_installed_kit_is_found():
    found = find_kit()
    assert found.root.name == KIT_NAME
    assert found.root.parent == found.pdk_root
    assert found.spiceinit.is_file()


def test_fake_kit_is_found(tmp_path):
    fake_kit(tmp_path)
    found = find_kit(environ={"PDK_ROOT": str(tmp_path)})
    assert found.root == tmp_path / KIT_NAME
    assert found.pdk_root == tmp_path


# ----------------------------------------------------------------------------
# Environment and init file
# ----------------------------------------------------------------------------

def test_env_overrides_pdk(tmp_path):
    base = {"PDK": "nokit", "PDK_ROOT": "/elsewhere", "HOME": "/home/titrate"}
    environ = fake_kit(tmp_path).env(base)
    assert environ["PDK"] == KIT_NAME
    assert environ["PDK_ROOT"] == str(tmp_path)
    assert environ["HOME"] == "/home/titrate"
    assert base["PDK"] == "nokit"


def test_env_defaults_to_process_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("TITRATE_PROBE", "kept")
    environ = fake_kit(tmp_path).env()
    assert environ["PDK"] == KIT_NAME
    assert environ["TITRATE_PROBE"] == "kept"


def test_spiceinit_copy_runs_single_thread(tmp_path):
    source = fake_kit(tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    copied = source.copy_spiceinit(run)
    lines = copied.read_text().splitlines()
    assert copied == run / ".spiceinit"
    assert lines[:2] == ["* kit init", "osdi 'psp103.osdi'"]
    assert lines[-1] == "set num_threads=1"


# ----------------------------------------------------------------------------
# Corner lines
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("process", [name.split("_", 1)[1] for name in kit.MOS_SECTIONS])
def test_process_corner_lines(process):
    lines = find_kit().corner_lines(process=process)
    assert lines == [f".lib cornerMOSlv.lib mos_{process}",
                     ".lib cornerRES.lib res_typ",
                     ".lib cornerCAP.lib cap_typ"]


@pytest.mark.parametrize("res", ["typ", "bcs", "wcs"])
def test_resistor_corner_lines(res):
    assert find_kit().corner_lines(res=res)[1] == f".lib cornerRES.lib res_{res}"


@pytest.mark.parametrize("cap", ["typ", "bcs", "wcs"])
def test_capacitor_corner_lines(cap):
    assert find_kit().corner_lines(cap=cap)[2] == f".lib cornerCAP.lib cap_{cap}"


def test_mismatch_corner_lines_name_sections_of_the_kit():
    lines = find_kit().corner_lines("ff", "bcs", "wcs", mismatch=True)
    assert lines == [".lib cornerMOSlv.lib mos_ff_mismatch",
                     ".lib cornerRES.lib res_bcs_mismatch",
                     ".lib cornerCAP.lib cap_wcs_mismatch"]
    for line in lines:
        library, name = line.split()[1:]
        assert name in library_sections(find_kit().models / library)


@pytest.mark.parametrize("library, prefix, sections", CORNER_LIBRARIES)
def test_sections_exist_in_kit_libraries(library, prefix, sections):
    path = find_kit().models / library
    assert path.is_file(), f"{path} not found"
    assert set(sections) <= library_sections(path)
    assert all(name.startswith(prefix + "_") for name in sections)


@pytest.mark.parametrize("corner", [
    {"process": "xx"},
    {"process": "mos_tt"},
    {"process": "TT"},
    {"res": "nom"},
    {"res": "tt"},
    {"cap": "max"},
    {"cap": ""},
])
def test_unknown_corner_is_refused(corner):
    with pytest.raises(KitError):
        find_kit().corner_lines(**corner)
