# Behavioural model of the converter

from dataclasses import dataclass

import numpy as np

BITS = 10
GROUP_UNITS = (16, 8, 4, 2, 1)

# Number the floating nodes, cxp joined to topx and cxn to topy
TOP_X, TOP_Y, MID_X, MID_Y = range(4)


@dataclass(frozen=True)
class Array:
    upper: tuple
    lower: tuple
    scaling: float
    mid_parasitic: float = 0.0
    mid_coupling: float = 0.0
    top_parasitic: float = 0.0

    @property
    def bridge(self):
        return self.scaling + self.mid_coupling


@dataclass(frozen=True)
class Converter:
    x: Array
    y: Array
    vref: float = 1.8
    vcm: float = 0.9
    cpp: float = 0.0
    cpn: float = 0.0
    offset: float = 0.0
    noise: float = 0.0
    drift: float = 0.0


# Build arrays from unit counts

def array_of(unit, upper=GROUP_UNITS, lower=GROUP_UNITS, scaling=1, deviation=None, **parasitics):
    counts = np.array([*upper, *lower, scaling], dtype=float)
    factors = np.ones(len(counts)) if deviation is None else 1.0 + np.asarray(deviation, dtype=float)
    values = unit * counts * factors
    return Array(tuple(values[:5]), tuple(values[5:10]), float(values[10]), **parasitics)


def ideal_converter(unit, **settings):
    return Converter(array_of(unit), array_of(unit), **settings)


# Weigh the array seen at its top plate

def array_weights(array):
    lower_total = sum(array.lower) + array.mid_parasitic
    attenuation = array.bridge / (lower_total + array.bridge)
    seen = [*array.upper, *(value * attenuation for value in array.lower)]
    total = sum(array.upper) + array.bridge * lower_total / (lower_total + array.bridge)
    return np.array(seen), total


def weights(converter):
    return array_weights(converter.x)


# Assemble the capacitance matrix of the floating nodes

def node_matrix(cx, converter):
    x, y = converter.x, converter.y
    count = len(cx)
    matrix = np.zeros((count, 4, 4))
    matrix[:, TOP_X, TOP_X] = sum(x.upper) + x.bridge + x.top_parasitic + converter.cpp + cx
    matrix[:, TOP_Y, TOP_Y] = sum(y.upper) + y.bridge + y.top_parasitic + converter.cpn + cx
    matrix[:, MID_X, MID_X] = sum(x.lower) + x.bridge + x.mid_parasitic
    matrix[:, MID_Y, MID_Y] = sum(y.lower) + y.bridge + y.mid_parasitic
    matrix[:, TOP_X, TOP_Y] = matrix[:, TOP_Y, TOP_X] = -cx
    matrix[:, TOP_X, MID_X] = matrix[:, MID_X, TOP_X] = -x.bridge
    matrix[:, TOP_Y, MID_Y] = matrix[:, MID_Y, TOP_Y] = -y.bridge
    return matrix


# Sum the charge each bottom plate drives onto the nodes

def driven_charge(converter, x_bottoms, y_bottoms):
    x, y = converter.x, converter.y
    charge = np.zeros((len(x_bottoms), 4))
    charge[:, TOP_X] = x_bottoms[:, :5] @ np.array(x.upper)
    charge[:, MID_X] = x_bottoms[:, 5:] @ np.array(x.lower)
    charge[:, TOP_Y] = y_bottoms[:, :5] @ np.array(y.upper)
    charge[:, MID_Y] = y_bottoms[:, 5:] @ np.array(y.lower)
    return charge


# Take the charge held at the end of sampling

def sampled_charge(cx, k, converter):
    x, y = converter.x, converter.y
    vref, vcm = converter.vref, converter.vcm

    # Charge the sensor to k VREF about VREF/2, so k = 1 is VREF and ground
    cxp = vref * (1 + k) / 2
    cxn = vref * (1 - k) / 2

    # Take the floating midx and midy at VCM; any constant charge cancels
    middle = vcm
    charge = np.zeros((len(cx), 4))
    charge[:, TOP_X] = (sum(x.upper) * (vcm - vref) + x.bridge * (vcm - middle)
                        + x.top_parasitic * vcm + converter.cpp * cxp + cx * (cxp - cxn))
    charge[:, TOP_Y] = (sum(y.upper) * vcm + y.bridge * (vcm - middle)
                        + y.top_parasitic * vcm + converter.cpn * cxn + cx * (cxn - cxp))
    charge[:, MID_X] = sum(x.lower) * (middle - vref) + x.bridge * (middle - vcm) + x.mid_parasitic * middle
    charge[:, MID_Y] = sum(y.lower) * middle + y.bridge * (middle - vcm) + y.mid_parasitic * middle
    return charge


# Solve the node voltages for a set of switched bits

def node_voltages(inverse, sampled, converter, switched):
    x_bottoms = converter.vref * (1.0 - switched)
    y_bottoms = converter.vref * switched
    total = sampled + driven_charge(converter, x_bottoms, y_bottoms)
    return np.einsum("nij,nj->ni", inverse, total)


# Run the successive approximation

def convert(cx, k, converter, rng):
    single = np.ndim(cx) == 0
    cx = np.atleast_1d(np.asarray(cx, dtype=float))
    inverse = np.linalg.inv(node_matrix(cx, converter))
    sampled = sampled_charge(cx, k, converter)
    kept = np.zeros((len(cx), BITS))
    for step in range(BITS):
        trial = kept.copy()
        trial[:, step] = 1.0
        voltages = node_voltages(inverse, sampled, converter, trial)
        difference = voltages[:, TOP_X] - voltages[:, TOP_Y]

        # Add offset, noise and the drift grown by this bit cycle
        difference = difference + converter.offset + converter.drift * (step + 1)
        if converter.noise > 0:
            difference = difference + rng.normal(0.0, converter.noise, len(cx))
        kept[:, step] = difference > 0
    codes = kept.astype(np.int64) @ (1 << np.arange(BITS - 1, -1, -1))
    return int(codes[0]) if single else codes


# Solve the differential input of one trial code

def trial_difference(cx, k, converter, code):
    cx = np.atleast_1d(np.asarray(cx, dtype=float))
    switched = np.tile((code >> np.arange(BITS - 1, -1, -1)) & 1, (len(cx), 1)).astype(float)
    inverse = np.linalg.inv(node_matrix(cx, converter))
    voltages = node_voltages(inverse, sampled_charge(cx, k, converter), converter, switched)
    return voltages[:, TOP_X] - voltages[:, TOP_Y]
