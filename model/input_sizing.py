"""Pick W, L and ID of the preamp input device for least ENC.

The ENC terms are those of model/enc_model.py for an ideal CR-(RC)^m shaper, which follow
"Calculation of the ENC for Charge Sensitive Amplifiers (CSA) built with CMOS devices": G(I_f) and
I_S of section I.A, the noise sources of section I.B and the ENC of sections I.C and I.D. Device
data (gm, gate capacitances, gamma n from the white drain noise, flicker) come from the gm/ID
table that model/gmid_table.py writes.
"""

import argparse
import functools
import math
import pathlib
import sys

import numpy as np

import enc_model

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "model" / "gmid_nmos_tt.csv"

k = 1.380649e-23
q = 1.602176634e-19
T = 300.15
U_T = k * T / q

C_F = 150e-15
c_d = 2e-12
t_peak = 25e-9
m = 2
FINGER_WIDTH_UM = 5.0
ID_MAX = 0.9e-3

REQUIRED = ["length_um", "width_um", "vgs_v", "id_a", "gm_s", "cgs_f", "cgd_f", "cgb_f",
            "cox_f", "white_a2_hz", "flicker_a2"]
MIN_POINTS = 8


def load_table(path=TABLE):
    """Per-length arrays scaled to 1 um of width, sorted by current density."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"gm/ID table {path} is missing; run python3 model/gmid_table.py")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated"):
        raise ValueError(f"{path}: first line must say how the table was generated")
    if len(lines) < 2:
        raise ValueError(f"{path}: no column header")
    header = lines[1].split(",")
    missing = [name for name in REQUIRED if name not in header]
    if missing:
        raise ValueError(f"{path}: columns missing: {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = dict(zip(header, (float(field) for field in fields)))
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise ValueError(f"{path}:{number}: value not finite")
        rows.append(values)

    table = {}
    for length in sorted({row["length_um"] for row in rows}):
        points = sorted((row for row in rows if row["length_um"] == length),
                        key=lambda row: row["id_a"] / row["width_um"])
        if len(points) < MIN_POINTS:
            raise ValueError(f"{path}: only {len(points)} points at L = {length} um")
        width = np.array([row["width_um"] for row in points])
        entry = {
            "density": np.array([row["id_a"] for row in points]) / width,
            "gm_id": np.array([row["gm_s"] / row["id_a"] for row in points]),
            "vgs": np.array([row["vgs_v"] for row in points]),
        }
        for name in ("cgs_f", "cgd_f", "cgb_f", "cox_f", "white_a2_hz", "flicker_a2"):
            entry[name] = np.array([row[name] for row in points]) / width
        if np.any(entry["density"] <= 0) or np.any(np.diff(entry["density"]) <= 0):
            raise ValueError(f"{path}: drain current not rising with vgs at L = {length} um")
        if np.any(entry["gm_id"] <= 0) or np.any(entry["white_a2_hz"] <= 0):
            raise ValueError(f"{path}: gm or white noise not positive at L = {length} um")
        fit_slope_and_specific_current(entry, length)
        table[length] = entry
    if not table:
        raise ValueError(f"{path}: no data rows")
    return table


def G(I_f):
    """Transconductance interpolation of section I.A, equation (2)."""
    return 1.0 / math.sqrt(I_f + 0.5 * math.sqrt(I_f) + 1.0)


def inversion_from_G(value):
    """Invert G(I_f) by bisection on log I_f."""
    low, high = 1e-4, 1e4
    for _ in range(80):
        middle = math.sqrt(low * high)
        if G(middle) > value:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_slope_and_specific_current(entry, length):
    """Slope factor n and I_S for a square (W = L) from the gm/ID curve.

    n starts from the weak-inversion plateau, which reads a few percent high because G is still
    below one there, so n and I_S are refined together a fixed number of times.
    """
    n = 1.0 / (U_T * entry["gm_id"].max())
    for _ in range(8):
        estimates = []
        for density, gm_id in zip(entry["density"], entry["gm_id"]):
            ratio = gm_id * n * U_T
            if 0.3 < ratio < 0.8:
                estimates.append(density * length / inversion_from_G(ratio))
        if not estimates:
            raise ValueError(f"no moderate-inversion points at L = {length} um")
        I_S = float(np.median(estimates))
        n = G(entry["density"][0] * length / I_S) / (U_T * entry["gm_id"][0])
    entry["n"] = n
    entry["specific_current"] = I_S


def device(table, length, width, I_D):
    """Small-signal and noise parameters of one device, W and L in um."""
    if length not in table:
        raise KeyError(f"L = {length} um is not in the table")
    entry = table[length]
    density = I_D / width
    if not entry["density"][0] <= density <= entry["density"][-1]:
        raise ValueError(f"I_D/W = {density:.3g} A/um is outside the table at L = {length} um")
    log_density = np.log(entry["density"])

    def at(name, log_scale=False):
        values = entry[name]
        if log_scale:
            return float(np.exp(np.interp(math.log(density), log_density, np.log(values))))
        return float(np.interp(math.log(density), log_density, values))

    g_m = at("gm_id") * I_D
    c_gs = at("cgs_f") * width
    c_gd = at("cgd_f") * width
    c_gb = at("cgb_f") * width
    n = entry["n"]
    white = at("white_a2_hz", log_scale=True) * width
    return {
        "W": width, "L": length, "I_D": I_D, "ng": max(1, round(width / FINGER_WIDTH_UM)),
        "vgs": at("vgs"), "g_m": g_m, "gm_id": g_m / I_D,
        "IC": density * length / entry["specific_current"],
        "c_gs": c_gs, "c_gd": c_gd, "c_gb": c_gb,
        # the input cascode holds the drain, so Cgd sees a Miller gain near one
        "c_g": c_gs + c_gb + 2 * c_gd,
        "C_OX": entry["cox_f"][0] * width,
        "n": n, "gamma": white / (4 * k * T * g_m) / n,
        "K_drain": at("flicker_a2", log_scale=True) * width,
    }


@functools.lru_cache(maxsize=None)
def shaper_factors(t_peak, m):
    frequency = np.geomspace(1e-5 / t_peak, 1e4 / t_peak, 3000)
    transfer, peak, _ = enc_model.cr_rc(frequency, t_peak / m, m)
    return enc_model.weighting(frequency, transfer, peak, t_peak)


def enc_terms(point, c_d=c_d, C_F=C_F, t_peak=t_peak, m=m):
    """ENC in electrons of the input device behind an ideal CR-(RC)^m shaper, from model/enc_model.py.

    The table's white drain density holds the channel noise; the gate-induced term is equation (8)
    of section I.B.
    """
    C_T = c_d + point["c_g"] + C_F
    factors = shaper_factors(t_peak, m)
    n, gamma, g_m = point["n"], point["gamma"], point["g_m"]
    device = {
        "g_m": g_m, "g_mb": (n - 1) * g_m, "C_OX": point["C_OX"],
        "S_white": 4 * k * T * gamma * n * g_m,
        "S_induced": enc_model.induced_density(gamma, n, g_m, point["C_OX"], C_T, T),
        "K_drain": point["K_drain"],
    }
    terms = enc_model.enc_electrons(enc_model.input_terms(device, C_T, factors, T))
    return terms


def optimise(table, c_d=c_d, id_max=ID_MAX, widths=None, currents=None):
    """Least total ENC over the table's lengths, a width grid and a current grid."""
    if widths is None:
        widths = np.geomspace(20.0, 5000.0, 241)
    if currents is None:
        currents = np.linspace(0.1e-3, id_max, 17)
    best = None
    for length in table:
        for I_D in currents:
            for width in widths:
                try:
                    point = device(table, length, float(width), float(I_D))
                except ValueError:
                    continue
                terms = enc_terms(point, c_d=c_d)
                if best is None or terms["total"] < best[1]["total"]:
                    best = (point, terms)
    if best is None:
        raise ValueError("no grid point lies inside the table")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="input device sizing for least ENC")
    parser.add_argument("--table", type=pathlib.Path, default=TABLE)
    parser.add_argument("--cd", type=float, default=c_d, help="detector capacitance, F")
    parser.add_argument("--id-max", type=float, default=ID_MAX, help="drain current bound, A")
    args = parser.parse_args(argv)

    table = load_table(args.table)
    point, terms = optimise(table, c_d=args.cd, id_max=args.id_max)
    print(f"c_d = {args.cd * 1e12:.2f} pF, C_F = {C_F * 1e15:.0f} fF, "
          f"t_peak = {t_peak * 1e9:.0f} ns, CR-RC{m}")
    print(f"W = {point['W']:.0f} um, L = {point['L']:.2f} um, ng = {point['ng']}, "
          f"I_D = {point['I_D'] * 1e3:.3f} mA")
    print(f"vgs = {point['vgs']:.3f} V, gm = {point['g_m'] * 1e3:.2f} mS, "
          f"gm/ID = {point['gm_id']:.1f} /V, IC = {point['IC']:.2f}, n = {point['n']:.2f}, "
          f"gamma = {point['gamma']:.2f}")
    print(f"Cgs = {point['c_gs'] * 1e15:.0f} fF, Cgd = {point['c_gd'] * 1e15:.0f} fF, "
          f"Cgb = {point['c_gb'] * 1e15:.0f} fF, C_OX = {point['C_OX'] * 1e15:.0f} fF")
    for name in ("thermal", "gic", "correlation", "flicker", "total"):
        print(f"enc_{name} = {terms[name]:.1f} e-")


if __name__ == "__main__":
    sys.exit(main())
