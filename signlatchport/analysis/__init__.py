"""Hand analysis as code (issue 3): kit.py (device data measured by ngspice), latch.py (StrongARM
phases, offset, energy, kickback, metastability), sh.py (kT/C, Ron, injection, SFDR), predict.py
(predictions(params) -> {measure: (value, unit, factor)}). Run `python -m signlatchport.analysis`."""
from .predict import agrees, predictions  # noqa: F401
