# ----------------------------------------------------------------------------
# points.py
# Operating points and their names
# ----------------------------------------------------------------------------

from dataclasses import dataclass

MODEL_RANGE = (-40.0, 125.0)


# Names keep four decimal places. Rounding comes before the split into
# whole and fraction, so 1.99999 V carries to 2v00 rather than reading 1v10.
def _steps(value: float) -> int:
    return round(value * 10000)


def _number_text(value: float, width: int) -> str:
    whole, fraction = divmod(abs(_steps(value)), 10000)
    text = f"{whole:0{width}d}"
    if fraction:
        text += "p" + f"{fraction:04d}".rstrip("0")
    return text


def temperature_text(temperature: float) -> str:
    if _steps(temperature) < 0:
        return f"n{_number_text(temperature, 2)}C"
    return f"{_number_text(temperature, 3)}C"


def voltage_text(voltage: float) -> str:
    whole, fraction = divmod(_steps(voltage), 10000)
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
