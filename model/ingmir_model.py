import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
LEAD_RESISTANCE = 51e3
LEAD_CAPACITANCE = 47e-9
BALANCED_LEAD = 1e3
NOISE_BAND = (0.5, 150.0)


@dataclass
class Loop:
    """single-pole loop gain, dc gain and gain-bandwidth in Hz"""
    dc_gain: float
    bandwidth: float

    def __call__(self, frequency):
        return self.dc_gain / (1 + 1j * np.asarray(frequency) * self.dc_gain / self.bandwidth)

    @classmethod
    def from_points(cls, low, mid, frequency_mid):
        # a single pole through both points: |A|^2 = A0^2 / (1 + (f/fp)^2)
        dc_gain = abs(low)
        ratio = (dc_gain / abs(mid)) ** 2 - 1
        if not ratio > 0:
            raise ValueError(f"loop gain does not fall between its points ({abs(low):.4g} to {abs(mid):.4g})")
        return cls(dc_gain, dc_gain * frequency_mid / math.sqrt(ratio))


@dataclass
class Noise:
    """input-referred density white + flicker / f^exponent, in V^2/Hz"""
    white: float
    flicker: float
    exponent: float = 1.0

    def density(self, frequency):
        return self.white + self.flicker / np.asarray(frequency) ** self.exponent

    def power(self, band=NOISE_BAND):
        low, high = band
        if abs(self.exponent - 1) < 1e-9:
            flicker = math.log(high / low)
        else:
            flicker = (high ** (1 - self.exponent) - low ** (1 - self.exponent)) / (1 - self.exponent)
        return self.white * (high - low) + self.flicker * flicker


@dataclass
class Parameters:
    temperature: float
    r1: float
    r2: float
    copy1: float
    copy2: float
    turn_round: float
    buffer1: Loop
    buffer2: Loop
    a3: Loop
    common1: Loop = None
    common2: Loop = None
    admittance_inp: complex = 0j
    admittance_inn: complex = 0j
    buffer_rejection: complex = 0j
    copy_rejection: complex = 0j
    noise: dict = field(default_factory=dict)


def follower(loop_gain):
    return loop_gain / (1 + loop_gain)


def lead_impedance(frequency):
    return LEAD_RESISTANCE / (1 + 2j * math.pi * np.asarray(frequency) * LEAD_RESISTANCE * LEAD_CAPACITANCE)


def input_divider(admittance, lead, frequency):
    # a pin admittance read at 50 Hz is scaled as a capacitance
    pin = np.asarray(admittance) * np.asarray(frequency) / 50.0
    return 1 / (1 + lead * pin)


def transconductance(p, frequency=50.0):
    """current into X per volt at the inputs, with the buffers' loop gains into R1/2"""
    b1 = follower(p.buffer1(frequency))
    b2 = follower(p.buffer2(frequency))
    return (p.copy2 + p.turn_round * p.copy1) * (b1 + b2) / (2 * p.r1)


def transimpedance(p, frequency=50.0):
    return p.r2 * follower(p.a3(frequency))


def gain(p, frequency=50.0, electrodes=True):
    """OUT per volt between the electrode sources, G = 2k R2/R1 when every ratio is 1"""
    frequency = np.asarray(frequency, dtype=float)
    b1 = follower(p.buffer1(frequency))
    b2 = follower(p.buffer2(frequency))
    if electrodes:
        b1 = b1 * input_divider(p.admittance_inp, lead_impedance(frequency), frequency)
        b2 = b2 * input_divider(p.admittance_inn, BALANCED_LEAD, frequency)
    return transimpedance(p, frequency) * (p.copy2 + p.turn_round * p.copy1) * (b1 + b2) / (2 * p.r1)


def mismatch_rejection(a1, a2):
    """differential over common-mode gain of two followers of open-loop gains a1 and a2"""
    return (a1 + a2 + 2 * a1 * a2) / (2 * (a1 - a2))


def common_mode_errors(p, frequency=50.0):
    """common-mode input to equivalent differential input, term by term

    R1 carries no current in common mode, so that term takes each buffer's loop gain with R1
    unloaded where it was measured, against the differential gain loaded with R1/2. With one
    gain for both it is 1/mismatch_rejection.
    """
    common1 = (p.common1 or p.buffer1)(frequency)
    common2 = (p.common2 or p.buffer2)(frequency)
    differential = (follower(p.buffer1(frequency)) + follower(p.buffer2(frequency))) / 2
    electrode = (input_divider(p.admittance_inp, lead_impedance(frequency), frequency)
                 - input_divider(p.admittance_inn, BALANCED_LEAD, frequency))
    mismatch = (follower(common1) - follower(common2)) / differential
    return {"electrode": complex(electrode), "gain_mismatch": complex(mismatch),
            "buffer": complex(p.buffer_rejection), "copies": complex(p.copy_rejection)}


def cmrr_db(p, frequency=50.0):
    total = common_mode_error(p, frequency)
    return math.inf if total == 0 else -20 * math.log10(abs(total))


def resistor_noise(p):
    """R1 sits in series with the input, R2's current noise is referred back through the core"""
    thermal = 4 * BOLTZMANN * (p.temperature + 273.15)
    core = abs(transconductance(p))
    return {"r1": Noise(thermal * p.r1, 0.0), "r2": Noise(thermal / p.r2 / core ** 2, 0.0)}


def noise_uv(p, band=NOISE_BAND):
    blocks = dict(p.noise)
    blocks.update(resistor_noise(p))
    return 1e6 * math.sqrt(sum(block.power(band) for block in blocks.values()))


def fit_noise(frequency, white, flicker):
    """a block's white and flicker spectra, input-referred in V^2/Hz, as one Noise"""
    frequency = np.asarray(frequency, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if frequency.size < 2 or white.shape != frequency.shape or flicker.shape != frequency.shape:
        raise ValueError("noise spectra need two or more points on one frequency grid")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(white + flicker)):
        raise ValueError("noise spectra must be finite and positive")
    if not np.any(flicker > 0):
        return Noise(float(np.mean(white)), 0.0)
    if not np.all(flicker > 0):
        raise ValueError("a flicker spectrum must be zero everywhere or nowhere")

    # the kit's flicker exponent is not 1, so it is fitted as a straight line in log-log
    slope, intercept = np.polyfit(np.log(frequency), np.log(flicker), 1)
    return Noise(float(np.mean(white)), float(math.exp(intercept)), float(-slope))


def common_mode_error(p, frequency=50.0):
    """common-mode input to equivalent differential input, all terms with their signs"""
    return sum(common_mode_errors(p, frequency).values())


def agreement(model_error, transistor_error, limit_db=76.0):
    """distance between two complex common-mode errors, in units of the error at the CMRR limit"""
    return abs(complex(model_error) - complex(transistor_error)) / 10 ** (-limit_db / 20)


def input_noise(p, frequency, rate, count, seed=1):
    """input noise shaped to the model's density inside the noise band, fixed seed"""
    density = sum(block.density(np.maximum(frequency, frequency[1])) for block in
                  list(p.noise.values()) + list(resistor_noise(p).values()))
    inside = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    generator = np.random.default_rng(seed)
    spectrum = (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size)) / math.sqrt(2)
    spectrum *= np.sqrt(density * rate * count / 2) * inside
    return np.fft.irfft(spectrum, count)


def disturbance(p, ecg, rate, mains_amplitude=0.05, mains_frequency=50.0, seed=1, phase=0.0):
    """mains residue and noise at the input beside an ECG record, and the record's SNR

    phase turns the residue as the gain turns the record, for a trace referred from the output.
    """
    ecg = np.asarray(ecg, dtype=float)
    count = ecg.size
    time = np.arange(count) / rate
    frequency = np.fft.rfftfreq(count, 1 / rate)
    error = common_mode_error(p, mains_frequency)
    residue = abs(error) * mains_amplitude * np.sin(2 * math.pi * mains_frequency * time + np.angle(error) + phase)
    noise = input_noise(p, frequency, rate, count, seed)
    signal = np.sqrt(np.mean((ecg - ecg.mean()) ** 2))
    total = np.sqrt(np.mean((residue + noise) ** 2))
    return {"time": time, "residue": residue, "noise": noise,
            "residue_uv": 1e6 * np.sqrt(np.mean(residue ** 2)), "snr_db": 20 * math.log10(signal / total)}


def record(p, ecg, rate, mains_amplitude=0.05, mains_frequency=50.0, seed=1):
    """an ECG with mains common mode through the model: output over the 50 Hz gain, and the mains part

    The residue is referred to the input through the 50 Hz gain, so it is the common-mode error
    times the mains amplitude.
    """
    ecg = np.asarray(ecg, dtype=float)
    count = ecg.size
    frequency = np.fft.rfftfreq(count, 1 / rate)
    reference = gain(p, mains_frequency)
    response = gain(p, np.maximum(frequency, frequency[1])) / abs(reference)
    amplified = np.fft.irfft(np.fft.rfft(ecg) * response, count)
    result = disturbance(p, ecg, rate, mains_amplitude, mains_frequency, seed, np.angle(reference))
    result.update({"ecg": ecg, "output": amplified + result["residue"] + result["noise"]})
    return result
