#-------------------------------------------------------------------------------
# kit.py  kit paths and corners of the design sweeps
#-------------------------------------------------------------------------------
import os

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# the sign-off corners, and tt at 85 C for the density sweep
CORNERS = {
    "tt":        {"process": "tt", "res": "typ", "cap": "typ", "hbt": "typ",
                  "temp": 27, "vdd": 1.2},
    "tt_85":     {"process": "tt", "res": "typ", "cap": "typ", "hbt": "typ",
                  "temp": 85, "vdd": 1.2},
    "slow_cold": {"process": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs",
                  "temp": -20, "vdd": 1.08},
    "slow_hot":  {"process": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs",
                  "temp": 85, "vdd": 1.08},
    "fast_cold": {"process": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs",
                  "temp": -20, "vdd": 1.32},
}
SIGNOFF_CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]


def corner_libs(corner):
    """The kit's .lib lines of one corner."""
    settings = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerHBT.lib hbt_{settings['hbt']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{settings['process']}",
        f".lib {MODELS}/cornerRES.lib res_{settings['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{settings['cap']}",
    ])
