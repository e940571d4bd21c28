from . import wave, edges, frequency, phase, settling

__all__ = ["wave", "edges", "frequency", "phase", "settling"]
