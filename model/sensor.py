# ---------------------------------------------------------------------------
# sensor.py  Trim at 30 C and the error after trim over temperature
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from model.core import Core
from model.modulator import Modulator

TRIM_TEMP_C = 30.0
TRIM_CYCLES = 8191
CYCLES = 2048
TEMPERATURES_C = tuple(range(-40, 126, 5))
TRIM_LOW = -128
TRIM_HIGH = 127

@dataclass(frozen=True)
class Sensor:
    """Front-end and modulator of one sample at one supply."""
    core: Core
    modulator: Modulator

    def reading(self, temp_c, readout, cycles, trim=0, rng=None):
        vbe, dvbe = self.core.voltages(temp_c)
        result = self.modulator.convert(vbe, dvbe, cycles, temp_c, trim=trim, rng=rng)
        return readout.temperature_c(result.mu)

def find_trim(sensor, readout, rng=None):
    """Signed word in -128..127 that puts the 8191-cycle reading at 30 C
    closest to 30 C. The reading rises with the word, so a bisection finds
    the crossing and its neighbours are compared."""
    vbe, dvbe = sensor.core.voltages(TRIM_TEMP_C)

    def error(word):
        result = sensor.modulator.convert(vbe, dvbe, TRIM_CYCLES, TRIM_TEMP_C, trim=word, rng=rng)
        return readout.temperature_c(result.mu) - TRIM_TEMP_C

    low, high = TRIM_LOW, TRIM_HIGH
    while high - low > 1:
        middle = (low + high) // 2
        if error(middle) < 0:
            low = middle
        else:
            high = middle

    candidates = range(max(TRIM_LOW, low - 2), min(TRIM_HIGH, high + 2) + 1)
    errors = {word: error(word) for word in candidates}
    return min(errors, key=lambda word: (abs(errors[word]), word))

def error_curve(sensor, readout, trim, cycles=CYCLES, rng=None):
    """(T, reading - T) after trim over -40 to 125 C."""
    return [(temp, sensor.reading(temp, readout, cycles, trim, rng) - temp)
            for temp in TEMPERATURES_C]

def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise ValueError("no errors to compare")
    return max(errors, key=abs)

def ideal_curve(sensor):
    """(T, mu) without quantization or noise, for the readout fit."""
    points = []
    for temp in TEMPERATURES_C:
        vbe, dvbe = sensor.core.voltages(temp)
        points.append((temp, sensor.modulator.ideal_mu(vbe, dvbe)))
    return points


def ideal_reading(sensor, readout, temp_c, trim, voltages=None):
    """The unquantized reading with a real-valued trim; voltages, where
    given, are the core's (V_BE, Delta V_BE) at temp_c."""
    vbe, dvbe = voltages or sensor.core.voltages(temp_c)
    effective = vbe - trim / 256 * sensor.modulator.network.trim_weight * dvbe
    return readout.temperature_c(sensor.modulator.ideal_mu(effective, dvbe))


def ideal_trim(sensor, readout):
    """Real-valued trim that puts the unquantized reading at 30 C on 30 C."""
    voltages = sensor.core.voltages(TRIM_TEMP_C)
    low, high = 2.0 * TRIM_LOW, 2.0 * TRIM_HIGH
    for _ in range(60):
        middle = (low + high) / 2
        if ideal_reading(sensor, readout, TRIM_TEMP_C, middle, voltages) < TRIM_TEMP_C:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ideal_error_curve(sensor, readout, trim):
    """(T, reading - T) without quantization or noise."""
    return [(temp, ideal_reading(sensor, readout, temp, trim) - temp) for temp in TEMPERATURES_C]
