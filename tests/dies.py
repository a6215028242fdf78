import math


class Die:
    """A made-up die that answers the tester's readings without noise.

    The LNA current is (24 + code) / 32 of 2.5 mA times the process factor scale. The sum of
    the EMF gains at 2.40 and 2.48 GHz is a parabola that peaks at match code peak and lies
    0.25 dB lower 9 codes away.
    """

    def __init__(self, scale=1.003, peak=9.2, emf_gain_db=14.4):
        self.scale = scale
        self.peak = peak
        self.emf_gain_db = emf_gain_db
        self.match_biases = set()

    def current(self, code):
        return 2.5 * self.scale * (24 + code) / 32

    def drop(self, code):
        return 0.25 * ((code - self.peak) / 9) ** 2

    def reflection(self, code):
        return complex(0.05, 0.06 * (code - self.peak))

    def match(self, bias, code):
        self.match_biases.add(bias)
        tilt = 0.04 * (code - 8)
        return {
            "gain_240_db": 14.0 + tilt - self.drop(code) / 2,
            "gain_244_db": self.emf_gain_db - self.drop(code),
            "gain_248_db": 13.6 - tilt - self.drop(code) / 2,
            "reflection_244": self.reflection(code),
        }

    def pad_gain_db(self, code):
        return self.emf_gain_db - self.drop(code) - 20 * math.log10(abs(1 + self.reflection(code)) / 2)

    def record(self, bias_code):
        readings = [self.match(bias_code, code) for code in range(16)]
        match = {"bias_code": bias_code}
        for key in ("gain_240_db", "gain_244_db", "gain_248_db"):
            match[key] = [reading[key] for reading in readings]
        match["reflection_244_re"] = [reading["reflection_244"].real for reading in readings]
        match["reflection_244_im"] = [reading["reflection_244"].imag for reading in readings]
        return {"i_lna_ma": [self.current(code) for code in range(16)], "match": match}
