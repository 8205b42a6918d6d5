"""SG13G2 kit facts."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RESISTOR = "rppd"
LOW_RESISTOR = "rsil"
MIM = "cap_cmim"

# cap_cmim at the typical corner: cap_carea, and CJSW on the perimeter, of the kit's capacitor models
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18

# section names of the corner libraries, by process and passive corner
MOS_SECTION = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
RES_SECTION = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}
CAP_SECTION = {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise KitError(f"{KIT} is not installed under {root}")
    return Path(root)


def ngspice_dir():
    return pdk_root() / KIT / "libs.tech" / "ngspice"


def model_dir():
    return ngspice_dir() / "models"


def spiceinit():
    path = ngspice_dir() / ".spiceinit"
    if not path.is_file():
        raise KitError(f"missing {path}")
    return path


def klayout_dir():
    return pdk_root() / KIT / "libs.tech" / "klayout"


def mos_library():
    path = model_dir() / "cornerMOSlv.lib"
    if not path.is_file():
        raise KitError(f"missing {path}")
    return path


def mos_sections():
    """Process sections of the thin-oxide corner library, without mismatch and statistical ones."""
    path = mos_library()
    names = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            names.append(words[1])
    nominal = [name for name in names if not name.endswith(("_mismatch", "_stat"))]
    if not nominal:
        raise KitError(f"{path}: no process sections found")
    return nominal


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; this tool runs on {KIT} only")
    pdk_root()


def model_lines(process, res="typ", cap="typ", mismatch=False):
    """Library lines for one corner; mismatch sections carry the local variation."""
    if process not in MOS_SECTION:
        raise KitError(f"unknown process corner {process!r}")
    if res not in RES_SECTION or cap not in CAP_SECTION:
        raise KitError(f"unknown passive corner {res!r}/{cap!r}")
    suffix = "_mismatch" if mismatch else ""
    models = model_dir()
    return [
        f".lib {models}/cornerMOSlv.lib {MOS_SECTION[process]}{suffix}",
        f".lib {models}/cornerRES.lib {RES_SECTION[res]}{suffix}",
        f".lib {models}/cornerCAP.lib {CAP_SECTION[cap]}{suffix}",
    ]


def run_environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env
