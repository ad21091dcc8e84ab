# ============================================================================
# kit.py    locating the IHP SG13G2 kit for ngspice
# ============================================================================

import os
import shutil
from dataclasses import dataclass
from pathlib import Path

KIT_NAME     = "ihp-sg13g2"
MOS_SECTIONS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
RES_SECTIONS = ("res_typ", "res_bcs", "res_wcs")
CAP_SECTIONS = ("cap_typ", "cap_bcs", "cap_wcs")
MOS_LIBRARY  = "cornerMOSlv.lib"
RES_LIBRARY  = "cornerRES.lib"
CAP_LIBRARY  = "cornerCAP.lib"
SPICEINIT    = Path("libs.tech") / "ngspice" / ".spiceinit"
MODELS       = Path("libs.tech") / "ngspice" / "models"
THREADS_LINE = "set num_threads=1"


class KitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    root:     Path
    pdk_root: Path

    @property
    def name(self):
        return KIT_NAME

    @property
    def spiceinit(self):
        return self.root / SPICEINIT

    @property
    def models(self):
        return self.root / MODELS

    def env(self, base=None):
        # The machine's default PDK names another kit, so PDK is always set.
        environ = dict(os.environ if base is None else base)
        environ["PDK"]      = KIT_NAME
        environ["PDK_ROOT"] = str(self.pdk_root)
        return environ

    def copy_spiceinit(self, folder):
        target = Path(folder) / ".spiceinit"
        shutil.copyfile(self.spiceinit, target)
        text = target.read_text()
        if text and not text.endswith("\n"):
            text += "\n"
        target.write_text(text + THREADS_LINE + "\n")
        return target

    def corner_lines(self, process="tt", res="typ", cap="typ", mismatch=False):
        # The kit's mismatch sections draw every device afresh from .option seed
        tail = "_mismatch" if mismatch else ""
        return [
            f".lib {MOS_LIBRARY} {section('mos', process, MOS_SECTIONS)}{tail}",
            f".lib {RES_LIBRARY} {section('res', res, RES_SECTIONS)}{tail}",
            f".lib {CAP_LIBRARY} {section('cap', cap, CAP_SECTIONS)}{tail}",
        ]


def section(prefix, corner, sections):
    name = f"{prefix}_{corner}"
    if name not in sections:
        known = ", ".join(entry.split("_", 1)[1] for entry in sections)
        raise KitError(f"{KIT_NAME}: no {prefix} corner {corner!r}, known are {known}")
    return name


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

def find_kit(name=KIT_NAME, environ=None):
    if name != KIT_NAME:
        raise KitError(f"kit {name!r} is not supported, titrate runs on {KIT_NAME} only")

    environ = os.environ if environ is None else environ
    pdk_root = environ.get("PDK_ROOT", "")
    if not pdk_root.strip():
        raise KitError(f"PDK_ROOT is not set, it must name the folder that holds {KIT_NAME}")

    pdk_root = Path(pdk_root)
    root = pdk_root / KIT_NAME
    if not root.is_dir():
        raise KitError(f"{root}: kit folder not found under PDK_ROOT")
    if not (root / SPICEINIT).is_file():
        raise KitError(f"{root / SPICEINIT}: ngspice init file of the kit not found")
    return Kit(root=root, pdk_root=pdk_root)
