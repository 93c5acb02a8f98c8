# ----------------------------------------------------------------------------
# errors.py
# Exceptions raised by the bench
# ----------------------------------------------------------------------------


class DovetError(Exception):
    """Base of every error the bench raises on purpose."""


class KitError(DovetError):
    """A kit is unknown, or one of its files is missing or garbled."""


class DigestError(DovetError):
    """A package file that the index digest or the cache key takes is missing or cannot be read."""


class ConfigError(DovetError):
    """A bench configuration cannot be read."""


class SimulationError(DovetError):
    """An ngspice run failed or gave an outcome its deck does not expect."""


class MeasurementError(SimulationError):
    """A waveform lacks the crossing or settling that a figure needs."""


class CharacterisationError(DovetError):
    """A table or library cannot be completed."""


class MappingError(DovetError):
    """Yosys cannot map a design onto a library using only its cells."""
