# ==============================================================================
# ribstrand/sg13g2_fit.py  SG13G2 lv devices fitted at two corners
# ==============================================================================
# Written by python -m ribstrand.fit from benches/fit/mos_sweep.sp; do not edit.
# Plain numbers by corner, kind and length in um, which ribstrand.sizing turns into
# Mos records, with kp in A/V2, vt in V and ua in V/um. The file imports nothing, so
# that sizing reads it without a circular import.

RECORD = {
    "tt_27": {
        "nmos": {
            1.0 : {"kp": 2.8334e-04, "vt": 0.2132, "ua":   3.217, "n": 1.2275},
            2.0 : {"kp": 2.9514e-04, "vt": 0.1802, "ua":   1.965, "n": 1.2153},
            7.5 : {"kp": 3.0236e-04, "vt": 0.1565, "ua":   0.767, "n": 1.2120},
        },
        "pmos": {
            1.0 : {"kp": 6.8340e-05, "vt": 0.3217, "ua":  15.418, "n": 1.2250},
            2.0 : {"kp": 6.8639e-05, "vt": 0.3204, "ua":  12.316, "n": 1.2159},
            5.5 : {"kp": 7.0277e-05, "vt": 0.3193, "ua":   8.768, "n": 1.2115},
        },
    },
    "ff_m40": {
        "nmos": {
            1.0 : {"kp": 4.3802e-04, "vt": 0.2213, "ua":   2.840, "n": 1.2421},
            2.0 : {"kp": 4.7127e-04, "vt": 0.1939, "ua":   1.698, "n": 1.2240},
            7.5 : {"kp": 4.8816e-04, "vt": 0.1766, "ua":   0.656, "n": 1.2150},
        },
        "pmos": {
            1.0 : {"kp": 8.9392e-05, "vt": 0.3105, "ua":  14.622, "n": 1.2171},
            2.0 : {"kp": 8.8504e-05, "vt": 0.3062, "ua":  11.712, "n": 1.2017},
            5.5 : {"kp": 8.9622e-05, "vt": 0.3028, "ua":   8.384, "n": 1.1952},
        },
    },
}
