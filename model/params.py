"""Link model parameters"""

import json
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

UI = 62.5e-12
CYCLE = 4 * UI
SLICES = 4
CODES = 64
AGGRESSORS = 2
DAC_LSB = 1.5e-3
PI_STEP = CYCLE / CODES
TRIM_STEP = 0.5e-12
TRIM_MID = 32

# every array field with its shape, None where the length is free
SHAPES = {
    "rise": (None,), "fall": (None,), "crosstalk": (AGGRESSORS, None),
    "offset": (SLICES,), "dac": (SLICES, CODES), "pi": (SLICES, CODES), "trim": (SLICES, CODES),
    "aperture": (SLICES,),
}


class ParameterError(ValueError):
    pass


def dac_signed(raw):
    """Signed magnitude of a raw 6-bit DAC port value, positive where it raises the threshold."""
    magnitude = raw & 0x1F
    return -magnitude if raw & 0x20 else magnitude


def dac_raw(signed):
    """The raw 6-bit DAC port value of a signed magnitude from -31 to 31, the sign in bit 5."""
    if not -31 <= signed <= 31:
        raise ParameterError(f"DAC code {signed} is outside -31 to 31")
    return abs(signed) | (0x20 if signed < 0 else 0)


@dataclass
class Parameters:
    """Figures of one corner, in volts and seconds.

    Voltages are differential at the slicer inputs. rise and fall are the normalised responses (0 to 1) to a
    full-swing edge launched by the DRAM at time 0, sampled every dt. crosstalk is the slicer-input response in
    volts to one aggressor's full-swing rising edge. pi is the clock edge of each slice's interpolator at each
    binary code within the cycle, trim each trim code's delay against mid-scale, aperture the slicer-input
    instant at which a slice decides against its clock edge, and dac the threshold shift of each raw DAC code.
    """
    corner: str
    dt: float
    rise: np.ndarray
    fall: np.ndarray
    crosstalk: np.ndarray
    low: float
    high: float
    reference: float
    cal_tau: float
    cal_level: float
    launch: float
    offset: np.ndarray
    dac: np.ndarray
    pi: np.ndarray
    trim: np.ndarray
    aperture: np.ndarray
    runs: list = field(default_factory=list)
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.check()

    @property
    def swing(self):
        return self.high - self.low

    def check(self):
        """Raise ParameterError on a missing, misshapen or non-finite figure."""
        for name, shape in SHAPES.items():
            try:
                array = np.asarray(getattr(self, name), dtype=float)
            except (TypeError, ValueError) as error:
                raise ParameterError(f"parameter {name} is not numeric: {error}") from None
            if array.ndim != len(shape) or any(want is not None and got != want
                                               for got, want in zip(array.shape, shape)):
                raise ParameterError(f"parameter {name} has shape {array.shape}, not {shape}")
            if array.size == 0 or not np.all(np.isfinite(array)):
                raise ParameterError(f"parameter {name} is empty or holds NaN or infinite values")
            setattr(self, name, array)
        for name in ("dt", "low", "high", "reference", "cal_tau", "cal_level", "launch"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ParameterError(f"parameter {name} is not a finite number: {value!r}")
            setattr(self, name, float(value))
        if self.dt <= 0 or self.cal_tau <= 0:
            raise ParameterError("dt and cal_tau must be positive")
        if self.high <= self.low:
            raise ParameterError(f"high level {self.high} is not above the low level {self.low}")
        if self.rise.size != self.fall.size or self.crosstalk.shape[1] != self.rise.size:
            raise ParameterError("rise, fall and crosstalk must share one time axis")
        for name in ("rise", "fall"):
            response = getattr(self, name)
            if abs(response[0]) > 0.02 or abs(response[-1] - 1) > 0.02:
                raise ParameterError(f"{name} response runs from {response[0]:.3f} to {response[-1]:.3f}, "
                                     "not from 0 to 1")
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner is missing")

    def threshold(self, slice_index, raw):
        return self.offset[slice_index] + self.dac[slice_index, raw]

    # JSON
    def to_dict(self):
        data = asdict(self)
        for name in SHAPES:
            data[name] = np.asarray(getattr(self, name)).tolist()
        return data

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_dict(), indent=1) + "\n")
        return path

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.exists():
            raise ParameterError(f"parameter file {path} is missing")
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ParameterError(f"parameter file {path} can't be parsed: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"parameter file {path} holds no parameter table")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.name not in ("runs", "notes")}
        missing = sorted(required - data.keys())
        unknown = sorted(data.keys() - names)
        if missing or unknown:
            raise ParameterError(f"parameter file {path}: missing {missing}, unknown {unknown}")
        try:
            return cls(**data)
        except ParameterError as error:
            raise ParameterError(f"parameter file {path}: {error}") from None

    # analytic figures with known answers
    @classmethod
    def ideal(cls, swing=0.2, edge=15e-12, dt=0.25e-12, length=200e-12, tap=0.0, delay=20e-12):
        """Clean NRZ edges of the given swing about zero, a linear ramp of the given length centred delay after
        launch, with an optional first post-cursor tap (as a fraction of the swing), zero offsets and skews,
        a linear DAC of 1.5 mV a code, a linear PI of 3.90625 ps a code and a linear trim of 0.5 ps a code."""
        time = np.arange(int(round(length / dt)) + 1) * dt
        ramp = np.clip((time - delay) / edge + 0.5, 0.0, 1.0)
        later = np.clip((time - delay - UI) / edge + 0.5, 0.0, 1.0)
        step = (1 - tap) * ramp + tap * later
        codes = np.arange(CODES)
        dac = np.array([DAC_LSB * dac_signed(raw) for raw in codes])
        return cls(corner="ideal", dt=dt, rise=step, fall=step.copy(), crosstalk=np.zeros((AGGRESSORS, time.size)),
                   low=-swing / 2, high=swing / 2, reference=0.0, cal_tau=2e-9, cal_level=0.0, launch=0.0,
                   offset=np.zeros(SLICES), dac=np.tile(dac, (SLICES, 1)), pi=np.tile(codes * PI_STEP, (SLICES, 1)),
                   trim=np.tile((codes - TRIM_MID) * TRIM_STEP, (SLICES, 1)), aperture=np.zeros(SLICES),
                   runs=["analytic"], notes={"swing": swing, "edge": edge, "tap": tap, "delay": delay})
