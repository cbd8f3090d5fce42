"""Noise and calibration model of the readout channel.

The input-device terms follow "Calculation of the ENC for Charge Sensitive Amplifiers (CSA) built
with CMOS devices": the noise sources of section I.B, their output noise in section I.C and the ENC
integrals of section I.D, with the form factors of the channel's own weighting function instead of
the closed forms for a CR-(RC)^m shaper. The feedback transistor is a parallel source as in section
I.E. The folding source and the output sink are series sources through the input device's gm, the
pole-zero copies are parallel sources divided by the copy ratio, and the shaper is referred to the
preamplifier input through that ratio.

Every density is one-sided. A weighting function W(f) is the output for a unit input current over
the output peak for a unit input charge, so that, with t_p the peaking time,

    F_i = integral |W|^2 df / t_p
    F_v = t_p integral (2 pi f)^2 |W|^2 df
    F_f = integral (2 pi f)^2 |W|^2 / f df
    F_p = integral |W|^2 / f df / t_p^2

and a white series density e^2 at total input capacitance C_T gives ENC^2 = e^2 C_T^2 F_v / t_p,
a white parallel density i^2 gives ENC^2 = i^2 F_i t_p, a series flicker density K_v / f gives
ENC^2 = K_v C_T^2 F_f, and a parallel flicker density K_i / f gives ENC^2 = K_i F_p t_p^2.
"""

import math

import numpy as np

k = 1.380649e-23
q = 1.602176634e-19


class ModelError(ValueError):
    pass


def require(parameters, names):
    """The named parameters as floats; a missing, non-numeric or non-finite one fails."""
    values = {}
    for name in names:
        if name not in parameters:
            raise ModelError(f"parameter {name} is missing")
        try:
            value = float(parameters[name])
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name} is not a number: {parameters[name]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
        values[name] = value
    return values


def integral(frequency, values):
    """Trapezoidal integral over a rising frequency grid, taken on log f."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != values.shape:
        raise ModelError("frequency and values must be equal one-dimensional arrays")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency must be positive and rising")
    if not np.all(np.isfinite(values)):
        raise ModelError("integrand is not finite")
    return float(np.trapezoid(values * frequency, np.log(frequency)))


def weighting(frequency, transfer, peak, t_peak):
    """The weighting function |W|^2 = |transfer / peak|^2 on its grid, with its four form factors.

    transfer is the output per unit input current (V/A, magnitude or complex), peak the output
    peak per unit input charge (V/C), t_peak the peaking time.
    """
    if not peak > 0 or not t_peak > 0:
        raise ModelError("peak and peaking time must be positive")
    frequency = np.asarray(frequency, dtype=float)
    weight = np.abs(np.asarray(transfer)) ** 2 / peak ** 2
    omega = 2 * np.pi * frequency
    return {
        "frequency": frequency,
        "weight": weight,
        "t_peak": t_peak,
        "F_i": integral(frequency, weight) / t_peak,
        "F_v": t_peak * integral(frequency, omega ** 2 * weight),
        "F_f": integral(frequency, omega ** 2 * weight / frequency),
        "F_p": integral(frequency, weight / frequency) / t_peak ** 2,
    }


def cr_rc(frequency, tau, order=2):
    """Transfer of a CR-(RC)^order shaper after an ideal charge integrator, and its peak.

    A unit charge gives (t / tau)^order exp(-t / tau) / order!, which peaks at t = order tau.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    transfer = tau / (1 + s * tau) ** (order + 1)
    peak = order ** order * math.exp(-order) / math.factorial(order)
    return transfer, peak, order * tau


# input device, sections I.B to I.D

def input_terms(device, C_T, factors, T):
    """ENC^2 (C^2) of the input device: thermal, gate-induced, correlated and flicker.

    device holds g_m, g_mb, C_OX, the channel's white drain density S_white (A^2/Hz), the drain
    density S_induced of the induced gate noise, and the drain flicker coefficient K_drain (A^2,
    density K_drain / f). gamma comes from S_white = 4 k T gamma (g_m + g_mb), equation (6), with
    n = (g_m + g_mb) / g_m. The kit's transistor model carries the induced gate noise as its own
    generator between gate and channel, which the device bench sees at the drain; it enters as a
    series density, as the channel noise does. The correlation term is equation (9) through the
    same weighting.
    """
    p = require(device, ["g_m", "g_mb", "C_OX", "S_white", "S_induced", "K_drain"])
    g_m, C_OX = p["g_m"], p["C_OX"]
    if g_m <= 0 or p["S_white"] <= 0 or C_T <= 0:
        raise ModelError("input device gm, white density and C_T must be positive")
    n = (g_m + p["g_mb"]) / g_m
    gamma = p["S_white"] / (4 * k * T * n * g_m)
    F_v, F_f, t_p = factors["F_v"], factors["F_f"], factors["t_peak"]
    return {
        "thermal": 4 * k * T * gamma * n / g_m * C_T ** 2 * F_v / t_p,
        "gic": p["S_induced"] / g_m ** 2 * C_T ** 2 * F_v / t_p,
        "correlation": 4 / 3 * k * T * gamma / g_m * C_OX * C_T * F_v / t_p,
        "flicker": p["K_drain"] / g_m ** 2 * C_T ** 2 * F_f,
    }


def induced_density(gamma, n, g_m, C_OX, C_T, T):
    """The gate-induced current of equation (8), (32/45) gamma k T w^2 C_OX^2 / (n g_m), as the
    drain density that gives the same output with the gate on C_T."""
    return 32 / 45 * k * T * gamma * g_m * C_OX ** 2 / (n * C_T ** 2)


# current sources at the input

def parallel_term(source, factors, ratio=1.0):
    """ENC^2 of a current source at the input; a source at the pole-zero node counts 1 / ratio^2."""
    p = require(source, ["S_white", "K_drain"])
    t_p = factors["t_peak"]
    return (p["S_white"] * factors["F_i"] * t_p + p["K_drain"] * factors["F_p"] * t_p ** 2) / ratio ** 2


def enc_electrons(squares):
    """Electrons rms of each ENC^2 term, and their quadrature sum as 'total'."""
    terms = {name: math.sqrt(value) / q for name, value in squares.items()}
    terms["total"] = math.sqrt(sum(squares.values())) / q
    return terms


# bias lines

def line_term(density, coupling, factors):
    """ENC^2 of a voltage density (V^2/Hz, on the weighting grid) that reaches the input through a
    coupling, the input current per volt (A/V)."""
    return integral(factors["frequency"], np.asarray(density) * np.abs(coupling) ** 2 * factors["weight"])


def shaper_term(density, transfer, factors):
    """ENC^2 of the shaper's own output noise: its density over |transfer|^2, the channel's output
    per unit input current, is the shaper's noise referred to the input as a current."""
    current = np.asarray(density) / np.abs(transfer) ** 2
    return integral(factors["frequency"], current * factors["weight"])


def referred_term(frequency, density, transfer, peak):
    """ENC^2 of a line that reaches the channel's output through transfer (V/V): the output noise
    over the peak for a unit input charge."""
    return integral(frequency, np.asarray(density) * np.abs(transfer) ** 2) / peak ** 2


# calibration, from the decay law of Mf

def inversion(gm_slope):
    """Inversion coefficient from g_m n U_T / I_D = (1 - exp(-sqrt(IC))) / sqrt(IC), the EKV
    relation of section I.A, by bisection."""
    if not 0 < gm_slope < 1:
        raise ModelError(f"g_m n U_T / I_D of {gm_slope:.3f} is outside (0, 1)")
    low, high = 1e-6, 1e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        root = math.sqrt(middle)
        if (1 - math.exp(-root)) / root > gm_slope:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def forward_current(v):
    """EKV forward current over the specific current, ln^2(1 + exp(v / 2)), v in units of U_T."""
    return math.log1p(math.exp(v / 2)) ** 2 if v < 60 else (v / 2) ** 2


def decay(t, V0, feedback, steps=4000):
    """Output deviation at t after a step V0, discharged through Mf against its rest current.

    C_f dV/dt = -(I(V) - I_f), where the source and well of Mf ride on the output, so that a rise
    V moves its EKV control voltage by V / (n U_T) from the level that carries I_f.
    """
    p = require(feedback, ["C_f", "I_f", "I_spec", "n", "U_T"])
    rest = 2 * math.log(math.expm1(math.sqrt(p["I_f"] / p["I_spec"])))
    scale = p["n"] * p["U_T"]

    def slope(V):
        return -(p["I_spec"] * forward_current(rest + V / scale) - p["I_f"]) / p["C_f"]

    V, dt = V0, t / steps
    for _ in range(steps):
        k1 = slope(V)
        k2 = slope(V + dt / 2 * k1)
        k3 = slope(V + dt / 2 * k2)
        k4 = slope(V + dt * k3)
        V += dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return V


def minimum_current(V0, threshold, t, feedback):
    """The smallest If whose output falls from V0 to threshold within t, by bisection."""
    if not 0 < threshold < V0 or t <= 0:
        raise ModelError("the threshold must lie between zero and the step, and t be positive")
    low, high = 1e-12, 1e-5
    for _ in range(50):
        middle = math.sqrt(low * high)
        if decay(t, V0, dict(feedback, I_f=middle), steps=1000) > threshold:
            low = middle
        else:
            high = middle
    return high


def calibration(parameters, offset=0.0, bits=5):
    """Code and tau_f that the calibration finds, with a comparator offset added to its threshold.

    The DAC gives If = I_lsb (code + 1), and the code is the smallest whose If brings the output
    below the threshold in time, or full scale when none does. Mf's specific current is fixed, so
    its inversion follows If from code to code. tau_f is C_f over Mf's small-signal gm.
    """
    p = require(parameters, ["C_f", "Q_cal", "threshold", "t_decide", "I_lsb", "I_spec", "n", "U_T"])
    if min(p["C_f"], p["I_lsb"], p["I_spec"], p["n"], p["U_T"]) <= 0:
        raise ModelError("C_f, I_lsb, I_spec, n and U_T must be positive")
    V0 = p["Q_cal"] / p["C_f"]
    needed = minimum_current(V0, p["threshold"] + offset, p["t_decide"], p)
    top = 2 ** bits - 1
    code = min(max(math.ceil(needed / p["I_lsb"] - 1 - 1e-9), 0), top)
    current = p["I_lsb"] * (code + 1)
    root = math.sqrt(current / p["I_spec"])
    g_m = current * (1 - math.exp(-root)) / root / (p["n"] * p["U_T"])
    return {"code": code, "I_f": current, "tau_f": p["C_f"] / g_m, "I_min": needed}


# preamplifier response

def convolve(time, impulse, response):
    """A response on a uniform time grid after a block whose impulse response is given on it."""
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if time.size < 3 or np.any(steps <= 0) or not np.allclose(steps, steps[0]):
        raise ModelError("the responses need a uniform rising time grid")
    if np.shape(impulse) != time.shape or np.shape(response) != time.shape:
        raise ModelError("the responses and the time grid differ in length")
    size = 2 * time.size
    product = np.fft.rfft(impulse, size) * np.fft.rfft(response, size)
    return np.fft.irfft(product, size)[:time.size] * steps[0]
