# Valgap reference model

import dataclasses
import math
import re

import numpy as np
from scipy.optimize import curve_fit

from valgap import Error
from valgap.measure import box_tc_ppm, noise_rms

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Reference temperature of the Vbe equation, the card's tnom
T0_C = 27.0

# Emitter-area ratio of Q1 to Q2, the specification's 1:8
AREA_RATIO = 8.0


class ModelError(Error):
    pass


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + KELVIN


def thermal_voltage(temp_c):
    return BOLTZMANN * kelvin(temp_c) / CHARGE


def emission_coefficient(temp_c, nf, tnf, tnom_c=T0_C):
    """NF(T) = NF (1 + TNF (T - Tnom)), as the VBIC card scales it."""
    return nf * (1.0 + tnf * (np.asarray(temp_c, dtype=float) - tnom_c))


def vbe_equation(temp_c, vg0, xti, vbe0, t0_c=T0_C):
    """Vbe(T) = VG0 - (VG0 - Vbe0) T/T0 - (XTI - 1) VT ln(T/T0) at a PTAT collector current."""
    ratio = kelvin(temp_c) / kelvin(t0_c)
    return vg0 - (vg0 - vbe0) * ratio - (xti - 1.0) * thermal_voltage(temp_c) * np.log(ratio)


def vbe_at_current(vbe, current, wanted, emission, temp_c):
    """Vbe moved from the current it was simulated at to the wanted one, along NF VT ln(I)."""
    current, wanted = np.asarray(current, dtype=float), np.asarray(wanted, dtype=float)
    if np.any(current <= 0) or np.any(wanted <= 0):
        raise ModelError("a collector current is not positive")
    return vbe + emission * thermal_voltage(temp_c) * np.log(wanted / current)


@dataclasses.dataclass
class VbeFit:
    vg0: float
    xti: float
    vbe0: float
    residual_v: float

    def __call__(self, temp_c):
        return vbe_equation(temp_c, self.vg0, self.xti, self.vbe0)


def fit_vbe(temp_c, vbe, t0_c=T0_C):
    """VG0 and XTI fitted to Vbe over temperature, with Vbe0 read off the data at T0."""
    temp_c, vbe = np.asarray(temp_c, dtype=float), np.asarray(vbe, dtype=float)
    if temp_c.shape != vbe.shape or temp_c.ndim != 1 or temp_c.size < 4:
        raise ModelError("the Vbe fit needs at least four points of temperature and Vbe")
    if not (np.all(np.isfinite(temp_c)) and np.all(np.isfinite(vbe))):
        raise ModelError("the Vbe data holds NaN or infinity")
    order = np.argsort(temp_c)
    temp_c, vbe = temp_c[order], vbe[order]
    if np.any(np.diff(temp_c) <= 0):
        raise ModelError("the Vbe sweep repeats a temperature")
    if not temp_c[0] <= t0_c <= temp_c[-1]:
        raise ModelError(f"the Vbe sweep from {temp_c[0]:g} to {temp_c[-1]:g} C does not hold T0 = {t0_c:g} C")
    vbe0 = float(np.interp(t0_c, temp_c, vbe))

    def equation(temp, vg0, xti):
        return vbe_equation(temp, vg0, xti, vbe0, t0_c)

    try:
        (vg0, xti), _ = curve_fit(equation, temp_c, vbe, p0=(1.2, 3.0))
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"the Vbe fit did not converge: {error}") from None
    residual = float(np.max(np.abs(equation(temp_c, vg0, xti) - vbe)))
    return VbeFit(float(vg0), float(xti), vbe0, residual)


def delta_vbe_excess(temp_c, delta_vbe, emission, ratio=AREA_RATIO):
    """Delta Vbe of units at a 1:N current density less NF VT ln(N), the part that the ideal law leaves out."""
    return np.asarray(delta_vbe, dtype=float) - emission * thermal_voltage(temp_c) * math.log(ratio)


def ptat_term(temp_c, r1, r2, emission, excess=0.0, ratio=AREA_RATIO):
    """2 (R1/R2) [NF(T) VT ln(N) + excess], the PTAT part of VB with equal collector currents."""
    delta_vbe = emission * thermal_voltage(temp_c) * math.log(ratio) + excess
    return 2.0 * (np.asarray(r1) / np.asarray(r2)) * delta_vbe


def base_current_factor(beta_q1, beta_q2):
    """R1 carries both emitter currents while R2 sets Q1's, so the PTAT term scales by this."""
    beta_q1, beta_q2 = np.asarray(beta_q1, dtype=float), np.asarray(beta_q2, dtype=float)
    if np.any(beta_q1 <= 0) or np.any(beta_q2 <= 0):
        raise ModelError("a current gain is not positive")
    return (1.0 + 0.5 / beta_q1 + 0.5 / beta_q2) / (1.0 + 1.0 / beta_q1)


def branch_current(temp_c, r2, emission, beta_q1, excess=0.0, ratio=AREA_RATIO):
    """Collector current of each branch, Delta Vbe across R2 carrying Q1's emitter current."""
    delta_vbe = emission * thermal_voltage(temp_c) * math.log(ratio) + excess
    return delta_vbe / (np.asarray(r2) * (1.0 + 1.0 / np.asarray(beta_q1)))


def bandgap_voltage(vbe2, ptat, r4, r5, base_current, gain=0.0, offset=0.0):
    """VBG = (1 + R4/R5)(Vbe2 + PTAT) + Ib R4 + G Vos, the bases' current drawn from the divider's tap."""
    return (1.0 + np.asarray(r4) / np.asarray(r5)) * (vbe2 + ptat) + base_current * np.asarray(r4) + gain * offset


def largest_error(model, reference):
    """Largest magnitude of model less reference, in the same unit."""
    model, reference = np.asarray(model, dtype=float), np.asarray(reference, dtype=float)
    if model.shape != reference.shape or model.size == 0:
        raise ModelError("the model and the transistors differ in length or are empty")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise ModelError("the model or the transistors hold NaN or infinity")
    return float(np.max(np.abs(model - reference)))


# Mismatch

@dataclasses.dataclass
class Mismatch:
    """One-sigma local variations, each a relative figure unless it is in volts."""
    npn_unit_is: float
    q2_units: int
    q1_units: int
    mirror_ratio: float
    r1: float
    r2: float
    r4: float
    r5: float
    amplifier_offset_v: float
    buffer_offset_v: float


def pelgrom(coefficient, width_um, length_um, count=1):
    """Sigma of coefficient / sqrt(W L) for one device, or the mean of count equal devices."""
    return coefficient / math.sqrt(width_um * length_um * count)


def series_sigma(parts):
    """Relative sigma of resistors in series, from (resistance, relative sigma) pairs."""
    total = sum(resistance for resistance, _ in parts)
    return math.sqrt(sum((resistance * sigma) ** 2 for resistance, sigma in parts)) / total


def draw_mismatch(mismatch, count, seed):
    """count samples of every term, from one fixed-seed generator."""
    if count < 2:
        raise ModelError("a mismatch run needs at least two samples")
    generator = np.random.default_rng(seed)

    # Sum each group's unit areas, since the kit draws Is per instance
    q2 = 1.0 + mismatch.npn_unit_is * generator.standard_normal((count, mismatch.q2_units))
    q1 = 1.0 + mismatch.npn_unit_is * generator.standard_normal((count, mismatch.q1_units))
    normal = generator.standard_normal((count, 7))
    return {
        "q2_log_is": np.log(q2.mean(axis=1)),
        "q1_log_is": np.log(q1.mean(axis=1)),
        "mirror": mismatch.mirror_ratio * normal[:, 0],
        "r1": mismatch.r1 * normal[:, 1],
        "r2": mismatch.r2 * normal[:, 2],
        "r4": mismatch.r4 * normal[:, 3],
        "r5": mismatch.r5 * normal[:, 4],
        "amplifier_offset_v": mismatch.amplifier_offset_v * normal[:, 5],
        "buffer_offset_v": mismatch.buffer_offset_v * normal[:, 6],
    }


def reference_samples(temp_c, nominal, draws, gain):
    """VREF(T) of every mismatch sample, one row each.

    nominal holds the model's arrays over temp_c: vbe2, emission, excess, r1, r2, r4, r5, beta_factor,
    base_current and buffer_offset_v. Q1 carries (1 + mirror) times Q2's collector current.
    """
    temp = np.asarray(temp_c, dtype=float)[None, :]
    emission = nominal["emission"][None, :]
    thermal = thermal_voltage(temp)
    mirror = draws["mirror"][:, None]

    # Delta Vbe and Q2's Vbe with the drawn Is of each group
    excess = nominal["excess"][None, :]
    delta_vbe = emission * thermal * (math.log(AREA_RATIO) + draws["q1_log_is"][:, None]
                                      - draws["q2_log_is"][:, None] - np.log1p(mirror)) + excess
    r1 = nominal["r1"][None, :] * (1.0 + draws["r1"][:, None])
    r2 = nominal["r2"][None, :] * (1.0 + draws["r2"][:, None])
    q1_current_change = (delta_vbe / r2) / ((emission * thermal * math.log(AREA_RATIO) + excess) / nominal["r2"][None, :])
    q2_current_change = q1_current_change / (1.0 + mirror)
    vbe2 = (nominal["vbe2"][None, :] - emission * thermal * draws["q2_log_is"][:, None]
            + emission * thermal * np.log(q2_current_change))

    # VB from both emitter currents in R1, then the divider, the offsets and the buffer
    ptat = (r1 / r2) * delta_vbe * (1.0 + 1.0 / (1.0 + mirror)) * nominal["beta_factor"][None, :]
    r4 = nominal["r4"][None, :] * (1.0 + draws["r4"][:, None])
    r5 = nominal["r5"][None, :] * (1.0 + draws["r5"][:, None])
    vbg = bandgap_voltage(vbe2, ptat, r4, r5, nominal["base_current"][None, :],
                          gain, draws["amplifier_offset_v"][:, None])
    return vbg + nominal["buffer_offset_v"][None, :] + draws["buffer_offset_v"][:, None]


def tc_statistics(temp_c, samples):
    """Mean, sigma and mean plus three sigma of the box TC in ppm/C over the samples."""
    figures = np.array([box_tc_ppm(temp_c, row) for row in np.atleast_2d(samples)])
    if figures.size < 2:
        raise ModelError("the TC statistics need at least two samples")
    mean, sigma = float(figures.mean()), float(figures.std(ddof=1))
    return mean, sigma, mean + 3.0 * sigma


# Noise budget

def flicker_of_group(total, variant, area_factor=4.0):
    """Flicker power density of a group whose variant multiplies its area by area_factor.

    The variant keeps W/L, so its thermal noise is unchanged and its flicker power falls by area_factor.
    A variant that reads higher than the design leaves no separable flicker, which is returned as zero.
    """
    total, variant = np.asarray(total, dtype=float), np.asarray(variant, dtype=float)
    if total.shape != variant.shape:
        raise ModelError("a noise variant differs in length from the design")
    return np.clip(total ** 2 - variant ** 2, 0.0, None) * area_factor / (area_factor - 1.0)


def group_rms(frequency, power, f_low=10.0, f_high=100e3):
    """Rms of a power density in V^2/Hz over the band."""
    return noise_rms(frequency, np.sqrt(np.clip(power, 0.0, None)), f_low, f_high)


# Model card

def card_value(text, model, name):
    """A number of a .model card in the kit's library text, such as nf of npn13G2_NX_vbic."""
    start = re.search(rf"^\.model\s+{re.escape(model)}\b", text, re.M | re.I)
    if start is None:
        raise ModelError(f"the library holds no model {model}")
    body = text[text.find("\n", start.end()) + 1:]
    end = re.search(r"^\s*[^+*\s]", body, re.M)
    card = body[:end.start()] if end else body
    match = re.search(rf"^\+\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", card, re.M | re.I)
    if match is None:
        raise ModelError(f"the card {model} holds no plain number for {name}")
    return float(match.group(1))
