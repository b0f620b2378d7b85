# Output spectrum of a full-scale sine
#
#   code(k)  = round(511.5 + 511.5 sin(2 pi k / 200)),   one period of 50 kHz at 10 MS/s
#   p(t)     = I(code(k)) held for a sample
#   q(t)     = sum over falling steps of tail(t - t_k) * (I(k-1) - I(k)) / I_fs
#   V(f)     = -R_load (P(f) / (1 + j 2 pi f tau) + Q(f))       the tail is read at the output, after the pole
#   SFDR     = |V(f0)| / max |V(n f0)|, n = 2 .. fs / (2 f0)
import numpy as np

SAMPLE_RATE = 10e6
SINE_HZ = 50e3
SAMPLES = round(SAMPLE_RATE / SINE_HZ)
FULL_SCALE_CODE = 1023
OVERSAMPLE = 20


def sine_codes(samples=SAMPLES, full_scale=FULL_SCALE_CODE, cycles=1):
    """Whole periods of a full-scale sine, so the record is coherent and every tone falls on a bin."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    middle = full_scale / 2
    return np.rint(middle + middle * np.sin(phase)).astype(int)


def tail_kernel(times_s, tail_a, full_scale_a, length, step_s):
    """Tail current after a falling step of one full scale, at the middle of every fine step of the record.
    It is zero before the first measured time and falls as 1/t after the last, as a weak-inversion tail does."""
    times_s = np.asarray(times_s, dtype=float)
    tail_a = np.asarray(tail_a, dtype=float)
    if times_s.size == 0:
        return np.zeros(length)
    if times_s.shape != tail_a.shape or np.any(np.diff(times_s) <= 0):
        raise ValueError("tail times must rise and match the tail currents")
    t = (np.arange(length) + 0.5) * step_s
    kernel = np.interp(t, times_s, tail_a, left=0.0, right=0.0)
    late = t > times_s[-1]
    kernel[late] = tail_a[-1] * times_s[-1] / t[late]
    return kernel / full_scale_a


def output_spectrum(sample_currents, tau_s, tail_times_s=(), tail_a=(), full_scale_a=None,
                    oversample=OVERSAMPLE, sample_rate=SAMPLE_RATE):
    """Spectrum of the output voltage for one period of sample currents (last axis), bins 0 .. samples/2."""
    sample_currents = np.asarray(sample_currents, dtype=float)
    samples = sample_currents.shape[-1]
    step_s = 1.0 / (sample_rate * oversample)
    held = np.repeat(sample_currents, oversample, axis=-1)

    # settle through the output pole
    spectrum = np.fft.rfft(held, axis=-1)
    frequency = np.fft.rfftfreq(held.shape[-1], step_s)
    spectrum = spectrum / (1 + 2j * np.pi * frequency * tau_s)

    # add the tail of every falling step
    if len(tail_times_s):
        if full_scale_a is None or not full_scale_a > 0:
            raise ValueError("a tail needs the full-scale current it was measured at")
        falling = np.maximum(0.0, np.roll(sample_currents, 1, axis=-1) - sample_currents)
        impulses = np.zeros_like(held)
        impulses[..., ::oversample] = falling
        kernel = tail_kernel(tail_times_s, tail_a, full_scale_a, held.shape[-1], step_s)
        spectrum = spectrum + np.fft.rfft(impulses, axis=-1) * np.fft.rfft(kernel)
    return np.abs(spectrum[..., : samples // 2 + 1])


def sfdr_db(magnitudes, fundamental_bin=1):
    """Fundamental over the largest other bin up to half the sample rate, DC left out."""
    magnitudes = np.asarray(magnitudes, dtype=float)
    fundamental = magnitudes[..., fundamental_bin]
    others = np.delete(magnitudes[..., 1:], fundamental_bin - 1, axis=-1)
    if others.shape[-1] == 0:
        raise ValueError("the spectrum holds no bin besides the fundamental")
    spur = np.max(others, axis=-1)
    if np.any(fundamental <= 0):
        raise ValueError("the fundamental is empty")
    return 20 * np.log10(fundamental / np.maximum(spur, 1e-300))
