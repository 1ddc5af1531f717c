# ------------------------------------------------------------------------------
# ladder.py : elliptic prototype and doubly terminated LC ladder
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np
from numpy.polynomial import polynomial as P
from scipy import optimize, signal, special

# ------------------------------------------------------------------------------
# Filter targets
# ------------------------------------------------------------------------------

ORDER = 5
CLOCK_HZ = 8e6
PASSBAND_HZ = 612e3
STOPBAND_HZ = 1.1e6
REFLECTION = 0.10
RIPPLE_DB = -10 * np.log10(1 - REFLECTION**2)


def prewarp(frequency_hz, clock_hz=CLOCK_HZ):
    """Analog frequency (rad/s) that the bilinear transform maps onto frequency_hz."""
    return 2 * clock_hz * np.tan(np.pi * frequency_hz / clock_hz)


def stopband_floor_db(order=ORDER, passband_hz=PASSBAND_HZ, stopband_hz=STOPBAND_HZ, ripple_db=RIPPLE_DB):
    """Attenuation that an elliptic response of this order reaches at the prewarped stopband edge."""
    selectivity = prewarp(passband_hz) / prewarp(stopband_hz)
    ratio = order * special.ellipk(1 - selectivity**2) / special.ellipk(selectivity**2)

    # degree equation solved for the discrimination k1
    def degree(log_k1):
        k1 = np.exp(log_k1)
        return special.ellipk(1 - k1**2) / special.ellipk(k1**2) - ratio

    k1 = np.exp(optimize.brentq(degree, -40, -1e-9))
    epsilon_p = np.sqrt(10 ** (ripple_db / 10) - 1)
    return 10 * np.log10(1 + (epsilon_p / k1) ** 2)


def prototype(rescale=1.0):
    """Analog elliptic prototype as (zeros, poles, gain), frequencies in units of the prewarped passband edge."""
    floor_db = stopband_floor_db()
    return signal.ellip(ORDER, RIPPLE_DB, floor_db, 1.0 * rescale, analog=True, output="zpk")


# ------------------------------------------------------------------------------
# Ladder synthesis
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Ladder:
    """Shunt C1, series L2 || C2, shunt C3, series L4 || C4, shunt C5, both terminations 1 Ohm."""

    c1: float
    l2: float
    c2: float
    c3: float
    l4: float
    c4: float
    c5: float

    def response(self, s):
        """Voltage transfer from source to load, 0.5 at DC."""
        s = np.asarray(s, dtype=complex)
        y_tank2 = 1 / (s * self.l2) + s * self.c2
        y_tank4 = 1 / (s * self.l4) + s * self.c4
        out = []
        for point, tank2, tank4 in zip(s.ravel(), y_tank2.ravel(), y_tank4.ravel()):
            nodal = np.array([
                [1 + point * self.c1 + tank2, -tank2, 0],
                [-tank2, tank2 + point * self.c3 + tank4, -tank4],
                [0, -tank4, tank4 + point * self.c5 + 1],
            ])
            out.append(np.linalg.solve(nodal, [1, 0, 0])[2])
        return np.array(out).reshape(s.shape)


def _real_poly(roots, gain=1.0):
    return np.real(P.polyfromroots(roots)) * gain


def _reflection_zeros(transmission_zeros):
    """Passband frequencies where |S21| reaches 1. An elliptic function's zeros and poles multiply to its selectivity."""
    selectivity = prewarp(STOPBAND_HZ) / prewarp(PASSBAND_HZ)
    return [selectivity / zero for zero in transmission_zeros]


def synthesize():
    """Element values of the ladder whose response is the prototype's, for a 1 Ohm source and load."""
    zeros, poles, gain = prototype()
    denominator = _real_poly(poles)
    numerator = _real_poly(zeros, gain)
    numerator = numerator / abs(P.polyval(0, numerator) / P.polyval(0, denominator))

    # equal terminations: S21 = 2 V_out / V_source
    transmission_zeros = sorted({round(abs(z.imag), 12) for z in zeros})
    reflection = _reflection_zeros(transmission_zeros)
    characteristic = P.polyfromroots([0] + [sign * 1j * w for w in reflection for sign in (1, -1)]).real

    # |F|^2 = |D|^2 - |N|^2 fixes the scale of F
    def even_part(poly):
        mirrored = poly * (-1) ** np.arange(poly.size)
        return P.polymul(poly, mirrored)

    target = P.polysub(even_part(denominator), even_part(numerator))
    shape = even_part(characteristic)
    scale = np.sqrt(target[-1] / shape[-1]) if target.size == shape.size else None
    if scale is None or not np.isfinite(scale):
        raise ValueError("reflection polynomial does not match the prototype's degree")
    characteristic = characteristic * scale

    # shunt capacitor first: D + F loses its leading term
    if np.sign(characteristic[-1]) == np.sign(denominator[-1]):
        characteristic = -characteristic
    admittance = (P.polysub(denominator, characteristic), P.polyadd(denominator, characteristic))

    values = []
    for zero in transmission_zeros:
        shunt, admittance = _remove_shunt(admittance, zero)
        series_l, series_c, admittance = _remove_tank(admittance, zero)
        values += [shunt, series_l, series_c]
    numerator_rest, denominator_rest = admittance
    last = P.polydiv(P.polysub(numerator_rest, denominator_rest), denominator_rest)
    values.append(float(last[0][1]))
    return Ladder(*values)


def _trim(poly, tolerance=1e-9):
    poly = np.array(poly, dtype=float)
    while poly.size > 1 and abs(poly[-1]) < tolerance * np.max(np.abs(poly)):
        poly = poly[:-1]
    return poly


def _remove_shunt(admittance, zero):
    """Partial removal of a shunt C so that the rest of the admittance vanishes at j*zero."""
    numerator, denominator = admittance
    point = 1j * zero
    capacitance = float((P.polyval(point, numerator) / P.polyval(point, denominator) / point).real)
    rest = P.polysub(numerator, P.polymul([0, capacitance], denominator))
    quotient, remainder = P.polydiv(rest, [zero**2, 0, 1])
    if np.max(np.abs(remainder)) > 1e-7 * np.max(np.abs(rest)):
        raise ValueError("partial removal left no zero at the transmission zero")
    return capacitance, (_trim(quotient), denominator)


def _remove_tank(admittance, zero):
    """Series parallel-LC tank resonant at zero, taken out of the impedance 1 / admittance."""
    reduced_numerator, denominator = admittance
    # impedance = denominator / (reduced_numerator * (s^2 + zero^2)); residue at s^2 = -zero^2
    point = 1j * zero
    residue = float((P.polyval(point, denominator) / P.polyval(point, reduced_numerator) / point).real)
    inverse_c = residue
    capacitance = 1 / inverse_c
    inductance = 1 / (capacitance * zero**2)
    # remaining impedance = impedance - residue * s / (s^2 + zero^2)
    rest = P.polysub(denominator, P.polymul([0, residue], reduced_numerator))
    quotient, remainder = P.polydiv(rest, [zero**2, 0, 1])
    if np.max(np.abs(remainder)) > 1e-7 * np.max(np.abs(rest)):
        raise ValueError("tank extraction left a pole at the transmission zero")
    return inductance, capacitance, (reduced_numerator, _trim(quotient))
