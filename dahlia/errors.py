import numpy

STEP_DEG = 11.25


def wrap_deg(angle):
    """Angle in degrees folded into (-180, 180]."""
    angle = numpy.asarray(angle, dtype=float)
    return angle - 360 * numpy.ceil((angle - 180) / 360)


def gain_db(s21):
    return 20 * numpy.log10(numpy.abs(s21))


def phase_lags(s21):
    """Phase lag of every code against code 0, in [0, 360)."""
    s21 = numpy.asarray(s21)
    lag = -numpy.degrees(numpy.angle(s21) - numpy.angle(s21[0]))
    return numpy.mod(lag, 360)


def phase_errors(s21):
    codes = numpy.arange(len(s21))
    return wrap_deg(phase_lags(s21) - STEP_DEG * codes)


# RMS ERRORS
# after "60-GHz 5-bit Phase Shifter With Integrated VGA Phase-Error Compensation"
# (IEEE Trans. MTT, 2013), Section IV, eqs. (8) and (9)


def rms_phase_error(s21):
    # eq. (8): code 0 is the reference and carries no error, so it is left out of the mean
    error = phase_errors(s21)[1:]
    return float(numpy.sqrt(numpy.sum(error**2) / len(error)))


def rms_gain_error(s21):
    # eq. (9): spread of every code's gain in dB about the mean gain in dB
    gain = gain_db(s21)
    return float(numpy.sqrt(numpy.sum((gain - gain.mean()) ** 2) / len(gain)))


def worst_phase_error(s21):
    error = phase_errors(s21)
    code = int(numpy.argmax(numpy.abs(error)))
    return float(error[code]), code


def lowest_gain(s21):
    gain = gain_db(s21)
    code = int(numpy.argmin(gain))
    return float(gain[code]), code


# BIT STEPS AND BAND


def step_error(reference, shifted, nominal_deg):
    """Lag of a bit's shifted state against its reference state, less its nominal step."""
    lag = -numpy.degrees(numpy.angle(numpy.asarray(shifted) / numpy.asarray(reference)))
    return wrap_deg(lag - nominal_deg)


def worst_band_rms_phase_error(s21):
    """Worst rms phase error of s21 shaped (code, frequency), each frequency referenced to its own code 0."""
    s21 = numpy.asarray(s21)
    values = [rms_phase_error(s21[:, index]) for index in range(s21.shape[1])]
    index = int(numpy.argmax(values))
    return float(values[index]), index
