# ----------------------------------------------------------------------------
# points.py
# Operating points and their names
# ----------------------------------------------------------------------------

from dataclasses import dataclass

MODEL_RANGE = (-40.0, 125.0)


def _number_text(value: float, width: int) -> str:
    whole = int(abs(value))
    fraction = abs(value) - whole
    text = f"{whole:0{width}d}"
    if fraction > 1e-9:
        text += "p" + f"{fraction:.4f}"[2:].rstrip("0")
    return text


def temperature_text(temperature: float) -> str:
    if temperature < 0:
        return f"n{_number_text(temperature, 2)}C"
    return f"{_number_text(temperature, 3)}C"


def voltage_text(voltage: float) -> str:
    whole = int(voltage)
    fraction = round((voltage - whole) * 10000)
    digits = f"{fraction:04d}".rstrip("0")
    return f"{whole}v{digits.ljust(2, '0')}"


@dataclass(frozen=True, order=True)
class Point:
    section:     str
    temperature: float
    vdd:         float

    @property
    def name(self) -> str:
        return f"{self.section}_{temperature_text(self.temperature)}_{voltage_text(self.vdd)}"

    @property
    def extrapolated(self) -> bool:
        return not MODEL_RANGE[0] <= self.temperature <= MODEL_RANGE[1]

    def label(self) -> str:
        text = f"{self.section} {self.temperature:g} C {self.vdd:g} V"
        if self.extrapolated:
            text += f" (extrapolated, {self.temperature:g} C)"
        return text
