"""Small-signal model of the channel."""

import math
from dataclasses import dataclass

import numpy as np

from model.measure import BOLTZMANN, CHARGE, gain_at, integrated_noise, lower_edge, upper_edge

BAND = (200.0, 7e3)
ACTION_POTENTIAL = 200e-6
SWEEP = np.logspace(-3, 6, 9 * 40 + 1)


@dataclass
class Channel:
    """Parameters of one channel at one corner, in SI units.

    Each input has C1 to its electrode (1 nF with 10 kOhm) and C2 with the
    pseudo-resistor conductance g to vcm (xp) or out (xn); C2 holds every
    capacitance between its two nets. c_p and c_n are the rest of each
    input's capacitance to ground, c_pn the capacitance between the inputs
    (the pair's gates through the floating common source) and c_po the
    parasitic capacitance from xp to out. The bottom-plate capacitance of C1,
    under 1 pF against the electrode's 1 nF, is left out. r_series_p and
    r_series_n are the blanking switches between each pin and its C1, in
    series with the electrode, with their thermal noise.
    """
    c1_p: float
    c1_n: float
    c2_p: float
    c2_n: float
    c_p: float
    c_n: float
    c_pn: float
    c_po: float
    g_p: float
    g_n: float
    a0: float
    gbw_hz: float
    p2_hz: float
    white: float
    flicker: float
    slope: float
    shot_p: float
    shot_n: float
    temp_k: float
    c_electrode: float = 1e-9
    r_electrode: float = 10e3
    r_series_p: float = 0.0
    r_series_n: float = 0.0

    # OTA

    def ota_gain(self, freq):
        """A(f) = A0 / ((1 + jf A0/GBW) (1 + jf/p2))."""
        jf = 1j * np.asarray(freq, dtype=float)
        return self.a0 / ((1 + jf * self.a0 / self.gbw_hz) * (1 + jf / self.p2_hz))

    def ota_noise(self, freq):
        """Input noise of the OTA in V^2/Hz: white plus flicker / f^slope."""
        return self.white + self.flicker / np.asarray(freq, dtype=float) ** self.slope

    # Network

    def input_admittances(self, freq):
        """Y1 of each input: C1 in series with its blanking switch and the electrode."""
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        electrode = self.r_electrode + 1 / (s * self.c_electrode)
        return (1 / (electrode + self.r_series_p + 1 / (s * self.c1_p)),
                1 / (electrode + self.r_series_n + 1 / (s * self.c1_n)))

    def transfers(self, freq):
        """out per unit source: electrode source, a source in the inn branch, OTA input noise, current into xp and into xn.

        KCL at xp and xn with out = A (xp + vn - xn):
          xp (Yp - s Cpo A) + xn (s Cpo A - s Cpn) = Y1p vs + ip + s Cpo A vn
          xp (-s Cpn - Y2n A) + xn (Yn + Y2n A)   = in + Y2n A vn
        where Yp and Yn are the total admittances at each input.
        """
        freq = np.asarray(freq, dtype=float)
        s = 2j * math.pi * freq
        y1p, y1n = self.input_admittances(freq)
        y2p = s * self.c2_p + self.g_p
        y2n = s * self.c2_n + self.g_n
        gain = self.ota_gain(freq)
        y_p = y1p + y2p + s * (self.c_p + self.c_pn + self.c_po)
        y_n = y1n + y2n + s * (self.c_n + self.c_pn)

        # solve the two nodes
        a11, a12 = y_p - s * self.c_po * gain, s * self.c_po * gain - s * self.c_pn
        a21, a22 = -s * self.c_pn - y2n * gain, y_n + y2n * gain
        det = a11 * a22 - a12 * a21

        def out(rhs_p, rhs_n, vn):
            xp = (rhs_p * a22 - a12 * rhs_n) / det
            xn = (a11 * rhs_n - a21 * rhs_p) / det
            return gain * (xp - xn + vn)

        zero = np.zeros_like(s)
        one = np.ones_like(s)
        return {
            "source": out(y1p, zero, zero),
            "source_n": out(zero, y1n, zero),
            "ota": out(s * self.c_po * gain, y2n * gain, one),
            "current_p": out(one, zero, zero),
            "current_n": out(zero, one, zero),
        }

    # Figures

    def response(self, freq=SWEEP):
        return 20 * np.log10(np.abs(self.transfers(freq)["source"]))

    def gain_db(self):
        return gain_at(SWEEP, self.response())

    def edges(self):
        gain = self.response()
        return lower_edge(SWEEP, gain), upper_edge(SWEEP, gain)

    def noise_parts(self, freq):
        """Input-referred noise density in V^2/Hz, by source."""
        h = self.transfers(freq)
        source = np.abs(h["source"]) ** 2
        return {
            "ota": np.abs(h["ota"]) ** 2 * self.ota_noise(freq) / source,
            "input_p": np.abs(h["current_p"]) ** 2 * self.shot_p / source,
            "input_n": np.abs(h["current_n"]) ** 2 * self.shot_n / source,
            "switch_p": 4 * BOLTZMANN * self.temp_k * self.r_series_p * np.ones_like(source),
            "switch_n": np.abs(h["source_n"]) ** 2 * 4 * BOLTZMANN * self.temp_k * self.r_series_n / source,
        }

    def noise_vrms(self, band=BAND):
        """Input-referred noise in V rms over the band, in total and by source."""
        freq = np.logspace(math.log10(band[0]), math.log10(band[1]), 201)
        parts = self.noise_parts(freq)
        by_part = {name: integrated_noise(freq, np.sqrt(psd), *band) for name, psd in parts.items()}
        total = integrated_noise(freq, np.sqrt(sum(parts.values())), *band)
        return total, by_part


# Current noise at an input

def shot_noise(gate_parts, shunt_currents, conductance, temp_k):
    """Current noise in A^2/Hz that one input sees.

    2q times the sum of the magnitudes of the pair's gate-current parts (not
    the net), 2q times each shunt's channel current, and 4kTg of the
    pseudo-resistor at zero bias.
    """
    return (2 * CHARGE * sum(abs(part) for part in gate_parts)
            + 2 * CHARGE * sum(abs(current) for current in shunt_currents)
            + 4 * BOLTZMANN * temp_k * conductance)


# Figures of merit

def snr_db(noise_vrms, amplitude=ACTION_POTENTIAL):
    """Peak amplitude of an action potential over the rms noise of the band."""
    return 20 * math.log10(amplitude / noise_vrms)


def nef(noise_vrms, current, temp_k, band=BAND):
    """NEF = Vrms sqrt(2 I / (pi Ut 4kT BW)), with BW the noise band."""
    thermal = BOLTZMANN * temp_k / CHARGE
    bandwidth = band[1] - band[0]
    return noise_vrms * math.sqrt(2 * current / (math.pi * thermal * 4 * BOLTZMANN * temp_k * bandwidth))
