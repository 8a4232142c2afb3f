import numpy


def rollett(s):
    """Rollett K and |delta| of S-parameters shaped (frequency, 2, 2)."""
    s11, s12 = s[..., 0, 0], s[..., 0, 1]
    s21, s22 = s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    with numpy.errstate(divide="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)
