import logging
from dataclasses import dataclass

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

from channel import route
from sim.measure import MeasureError

SPEED_OF_LIGHT = 299792458.0
FIT_BAND = (10e6, 20e9)
FIT_POINTS = 400
DIFFERENTIAL_IMPEDANCE = 100.0
POLES_REAL = 2
POLES_COMPLEX = 14
FIT_TOLERANCE = 0.02

logging.getLogger("skrf").setLevel(logging.ERROR)


@dataclass
class FittedRoute:
    """vector fit of a route's differential two-port with the line delay taken out of the
    through terms; the delay goes back in as a matched line behind port 2"""
    name: str
    delay: float
    fit: VectorFitting
    rms_error: float

    def s(self, frequency):
        frequency = np.abs(np.asarray(frequency, dtype=float))
        matrix = np.empty((frequency.size, 2, 2), dtype=complex)
        for i in range(2):
            for j in range(2):
                matrix[:, i, j] = self.fit.get_model_response(i, j, frequency)
        line = np.exp(-2j * np.pi * frequency * self.delay)
        matrix[:, 1, 0] *= line
        matrix[:, 0, 1] *= line
        return matrix

    def z(self, frequency):
        scattering = self.s(frequency)
        unit = np.eye(2)[None, :, :]
        return DIFFERENTIAL_IMPEDANCE * np.linalg.solve(
            np.transpose(unit - scattering, (0, 2, 1)),
            np.transpose(unit + scattering, (0, 2, 1))).transpose(0, 2, 1)


def differential_network(name, frequency):
    """mixed-mode SDD two-port of the route with its pads, 100 ohm reference"""
    section = route.fitted(name)
    network = route.network(section, frequency, pads=True)
    network.se2gmm(p=2)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=network.s[:, :2, :2], z0=DIFFERENTIAL_IMPEDANCE, name=name)


def line_delay(name):
    section = route.fitted(name)
    return section.length * np.sqrt(section.eps_eff) / SPEED_OF_LIGHT


def fit_network(name, network, delay, poles_real=POLES_REAL, poles_complex=POLES_COMPLEX):
    """vector fit of a two-port whose through terms lag by delay"""
    frequency = network.f
    advanced = network.s.copy()
    turn = np.exp(2j * np.pi * frequency * delay)
    advanced[:, 1, 0] *= turn
    advanced[:, 0, 1] *= turn
    target = skrf.Network(frequency=network.frequency, s=advanced, z0=DIFFERENTIAL_IMPEDANCE)
    fit = VectorFitting(target)
    fit.vector_fit(n_poles_real=poles_real, n_poles_cmplx=poles_complex)
    fitted = FittedRoute(name=name, delay=delay, fit=fit, rms_error=0.0)
    error = fitted.s(frequency) - network.s
    fitted.rms_error = float(np.sqrt(np.mean(np.abs(error) ** 2)))
    if not fitted.rms_error < FIT_TOLERANCE:
        raise MeasureError(f"vector fit of {name} is off by {fitted.rms_error:.3g} rms")
    return fitted


def fit_route(name):
    frequency = np.linspace(FIT_BAND[0], FIT_BAND[1], FIT_POINTS)
    return fit_network(name, differential_network(name, frequency), line_delay(name))


def transfer(fitted, frequency, source_admittance, load_admittance):
    """far-end differential voltage over the Norton current at the near end, and the near-end
    voltage over the same current"""
    frequency = np.asarray(frequency, dtype=float)
    impedance = fitted.z(frequency)
    admittance = np.zeros_like(impedance)
    admittance[:, 0, 0] = source_admittance
    admittance[:, 1, 1] = load_admittance
    system = np.eye(2)[None, :, :] + impedance @ admittance
    drive = impedance[:, :, 0]
    voltage = np.linalg.solve(system, drive[:, :, None])[:, :, 0]
    return voltage[:, 1], voltage[:, 0]
