"""Planted faults in copies of the kit's model files"""

import shutil
from pathlib import Path

FILES = ("cornerRES.lib", "resistors_mod.lib", "resistors_mod_mismatch.lib",
         "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib", "cornerCAP.lib", "capacitors_mod.lib")

# name: (file, text in the kit, planted text, reading that must fail, expected message)
GARBLED = {
    "delvto_value": ("sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm  = 0.0039",
                     "sg13g2_lv_nmos_delvto_mm  = 0.00x39", "mismatch", "garbled parameter line"),
    "delvto_scaling": ("sg13g2_moslv_mod_mismatch.lib", "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
                       "sg13g2_lv_nmos_delvto_mm/sqrt(l*w*1e12)", "mismatch", "does not scale"),
    "sheet_value": ("cornerRES.lib", ".param rsh_rppd  = 260.0", ".param rsh_rppd  = 26O.0",
                    "bar", "garbled parameter line"),
    "tc1_pair": ("resistors_mod.lib", "+tc1=170e-6", "+tc1 170e-6", "bar", "garbled parameter line"),
    "smm_value": ("resistors_mod_mismatch.lib", "+smm_rsh=1.5 ;", "+smm_rsh=1..5 ;", "bar_sigma",
                  "garbled expression"),
    "carea_value": ("cornerCAP.lib", ".param cap_carea = 1.5E-15", ".param cap_carea = 1.5f",
                    "plate", "garbled expression"),
    "cjsw_missing": ("capacitors_mod.lib", "CJSW=40E-18", "CJSX=40E-18", "plate", "sets no cjsw"),
    "cmim_model_open": ("capacitors_mod.lib", "CJSW=40E-18)", "CJSW=40E-18", "plate",
                        "garbled parameter line"),
}


def copy(models, folder):
    """Copy the model files that the device models read into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in FILES:
        shutil.copy(Path(models) / name, folder / name)
    return folder


def plant(folder, file_name, old, new):
    """Replace every occurrence of old in one copied file, which must hold it."""
    path = Path(folder) / file_name
    text = path.read_text()
    if old not in text:
        raise ValueError(f"{path} does not hold '{old}'")
    path.write_text(text.replace(old, new))
    return path
