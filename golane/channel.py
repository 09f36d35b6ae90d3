import os
import sys
from pathlib import Path

import numpy as np

from golane.spice import WrdataError, read_wrdata

NYQUIST_HZ = 6e9
LAUNCH_SWING = 0.35


class ChannelError(ValueError):
    pass


def read_columns(path, names):
    """The named columns of a wrdata file, each checked to be present and not empty."""
    try:
        data = read_wrdata(path)
    except (FileNotFoundError, WrdataError) as error:
        raise ChannelError(str(error)) from None
    missing = [name for name in names if name not in data]
    if missing:
        raise ChannelError(f"{path}: no column {', '.join(missing)} (found {', '.join(data)})")
    columns = [np.asarray(data[name]) for name in names]
    if len(columns[0]) < 2:
        raise ChannelError(f"{path}: empty waveform, {len(columns[0])} row")
    return columns


def s21(far, source):
    """S21 between 50 ohm ports from the far-end voltage and the open-circuit source voltage."""
    far = np.asarray(far, dtype=complex)
    source = np.asarray(source, dtype=complex)
    if np.any(source == 0):
        raise ChannelError("source voltage is zero at some frequency")
    return 2 * far / source


def loss_db(frequency, transfer, at=NYQUIST_HZ):
    """Insertion loss in dB (positive for a loss) at one frequency, linear in dB between points."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ChannelError("frequency grid must rise and hold two points at least")
    if not frequency[0] <= at <= frequency[-1]:
        raise ChannelError(f"frequency grid {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                           f"does not reach {at:.4g} Hz")
    magnitude = np.abs(np.asarray(transfer))
    if np.any(magnitude == 0):
        raise ChannelError("S21 is zero at some frequency")
    return float(np.interp(at, frequency, -20 * np.log10(magnitude)))


def far_end_pulse(frequency, transfer, time, source):
    """Far-end voltage predicted from S21 for an open-circuit source voltage behind 50 ohm.

    S21 is taken as zero above the sweep's last frequency. The source is padded with zeros to
    four times its length, so the channel's tail has room before it wraps round.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    if len(time) < 2 or len(source) != len(time):
        raise ChannelError("source waveform is empty or does not match its time grid")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ChannelError("frequency grid must rise and hold two points at least")

    # uniform time grid
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise ChannelError("time grid is not uniform, run the transient with .option interp")
    dt = step.mean()

    # spectrum and product
    size = 4 * len(time)
    bins = np.fft.rfftfreq(size, dt)
    response = (np.interp(bins, frequency, transfer.real, right=0)
                + 1j * np.interp(bins, frequency, transfer.imag, right=0))
    spectrum = np.fft.rfft(source, size)
    return np.fft.irfft(response / 2 * spectrum, size)[:len(time)]


def pulse_error_pct(measured, predicted):
    """Largest difference between two waveforms in percent of the measured peak."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if len(measured) == 0 or len(measured) != len(predicted):
        raise ChannelError("pulse waveforms are empty or of different lengths")
    peak = np.max(np.abs(measured))
    if peak == 0:
        raise ChannelError("measured pulse is zero everywhere")
    return float(100 * np.max(np.abs(measured - predicted)) / peak)


def extreme(waveform):
    """The sample of largest magnitude, with its sign."""
    waveform = np.asarray(waveform, dtype=float)
    if len(waveform) == 0:
        raise ChannelError("empty waveform")
    return float(waveform[np.argmax(np.abs(waveform))])


def crosstalk_peak(victim, aggressor_source, swing=LAUNCH_SWING):
    """Signed crosstalk peak on the victim, scaled to an aggressor step of swing volts on the line.

    The aggressor's source is open-circuit behind 50 ohm, so half its step is launched.
    """
    aggressor_source = np.asarray(aggressor_source, dtype=float)
    if len(aggressor_source) == 0:
        raise ChannelError("empty aggressor waveform")
    launched = (aggressor_source[-1] - aggressor_source[0]) / 2
    if launched == 0:
        raise ChannelError("aggressor source does not step")
    return float(extreme(victim) * swing / launched)


def measure(ac_path, pulse_path, crosstalk_path):
    # loss at the nyquist frequency
    frequency, far, source = read_columns(ac_path, ["frequency", "v(vfar)", "v(vsource)"])
    transfer = s21(far, source)
    figures = {"loss_db": loss_db(frequency, transfer)}

    # pulse against the inverse FFT of S21
    time, pulse_source, pulse_far = read_columns(pulse_path, ["time", "v(vsource)", "v(vfar)"])
    predicted = far_end_pulse(frequency, transfer, time, pulse_source)
    figures["pulse_error_pct"] = pulse_error_pct(pulse_far, predicted)
    figures["pulse_peak_mv"] = 1e3 * extreme(pulse_far)

    # crosstalk from one aggressor step
    _, aggressor, near, far_victim = read_columns(crosstalk_path,
                                                  ["time", "v(asource)", "v(vnear)", "v(vfar)"])
    figures["next_mv"] = 1e3 * crosstalk_peak(near, aggressor)
    figures["fext_mv"] = 1e3 * crosstalk_peak(far_victim, aggressor)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder / "channel_ac.txt", folder / "channel_pulse.txt",
                          folder / "channel_crosstalk.txt")
    except ChannelError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
