import math

GAINS = ("gain_240_db", "gain_244_db", "gain_248_db",
         "inductive_240_db", "inductive_248_db", "capacitive_240_db", "capacitive_248_db")
FREQUENCIES = {"240": 2.40e9, "244": 2.44e9, "248": 2.48e9}
FIXTURES = {"gain": lambda w: 0.0, "inductive": lambda w: w * 6.52e-9, "capacitive": lambda w: -1 / (w * 0.652e-12)}
BLOCK_F = 10e-12


class Die:
    """A made-up die that answers the tester's readings without noise.

    The LNA current is (24 + code) / 32 of 2.5 mA times the process factor scale. The pad is a 20 mS
    conductance whose susceptance grows by 1 mS a match code, set so that the tester's port sees
    exactly 50 Ohm at 2.44 GHz at match code peak. Past the pad the LNA's gain is 19.6, 20.42 and
    19.2 dB at 2.40, 2.44 and 2.48 GHz (20.42 dB being emf_gain_db plus 6.02 dB), whatever the code.
    Every gain is from the EMF of the 50 Ohm port through 10 pF, plain or through a detuning fixture.
    """

    def __init__(self, scale=1.003, peak=9.2, emf_gain_db=14.4):
        self.scale = scale
        self.peak = peak
        self.lna_db = {"240": 19.6, "244": emf_gain_db + 20 * math.log10(2), "248": 19.2}
        self.match_biases = set()

        # susceptance that cancels the port's block at 2.44 GHz: Im(1 / (G + jB)) = 1 / (w C)
        block = 1 / (2 * math.pi * 2.44e9 * BLOCK_F)
        self.susceptance = (-1 + math.sqrt(1 - 4 * block ** 2 * 0.02 ** 2)) / (2 * block)

    def current(self, code):
        return 2.5 * self.scale * (24 + code) / 32

    def port(self, code, f):
        pad = 1 / complex(0.02, self.susceptance + 1e-3 * (code - self.peak))
        return pad, pad + 1 / (1j * 2 * math.pi * f * BLOCK_F)

    def reflection(self, code):
        _, port = self.port(code, 2.44e9)
        return (port - 50) / (port + 50)

    def match(self, bias, code):
        self.match_biases.add(bias)
        reading = {"reflection_244": self.reflection(code)}
        for fixture, reactance in FIXTURES.items():
            for label, f in FREQUENCIES.items():
                if fixture != "gain" and label == "244":
                    continue
                pad, port = self.port(code, f)
                divider = pad / (port + 50 + 1j * reactance(2 * math.pi * f))
                reading[f"{fixture}_{label}_db"] = self.lna_db[label] + 20 * math.log10(abs(divider))
        return reading

    def record(self, bias_code):
        readings = [self.match(bias_code, code) for code in range(16)]
        match = {"bias_code": bias_code}
        for key in GAINS:
            match[key] = [round(reading[key], 5) for reading in readings]
        match["reflection_244_re"] = [round(reading["reflection_244"].real, 5) for reading in readings]
        match["reflection_244_im"] = [round(reading["reflection_244"].imag, 5) for reading in readings]
        return {"i_lna_ma": [round(self.current(code), 5) for code in range(16)], "match": match}
