"""lvf: a teaching and sign-off kit for a foreground-calibrated flash ADC on SKY130."""

__version__ = "0.1.0"
