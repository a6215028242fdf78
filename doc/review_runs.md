# Review runs: ESD pair, reference range, package and steady tone

These runs check four conditions that the sign-off benches do not cover: a standard ESD diode pair on
the pin in transmit, a reference current away from 10 uA after trim, a package between the tester and
the pad, and a steady strong tone in low gain. None of them is part of CI. Each has one make target,
which runs its corners and writes a .csv and a .txt in `build/review/`, the first line of the .txt
giving the command and the commit.

| Target | Bench (benches/review/runs.toml) | Output |
|---|---|---|
| `make review-esd` | esd (deck `benches/review/esd.sp`) | `build/review/esd.csv`, `esd.txt` |
| `make review-iref` | iref (`benches/review/iref.py`) | `build/review/iref.csv`, `iref.txt` |
| `make review-package` | package_search, then package (`benches/review/package.py`) | `build/review/package_ends.txt`, `package.csv`, `package.txt` |
| `make review-steady` | steady (`benches/review/steady.py`) | `build/review/steady.csv`, `steady.txt` |

The trim in the iref and package benches is the trimmed bench's own, at 1.20 V and 27 C, and the codes
are then kept at the corner's own supply and temperature. Mismatch samples were not run. The figures
below come from the three targets on the macro before the LNA core was drawn, each section naming its
commit.

## ESD pair in transmit

In transmit the trigger grounds g, and the pin rests at 0 V through the gate coil. The PA's swing
therefore takes the pin below ground by its full amplitude. The bench's clamp part is linear and never
conducts, so we placed the kit's pair for a 2 kV pad beside it: diodevdd_2kv from the pin to vdd and
diodevss_2kv from vss to the pin. The deck is the transmit part of the function bench, a PA burst
with the antenna's 50 Ohm as the load, read over the 12 cycles after 8 ns.

We define turn-on as the PA power at which the conduction current of either diode reaches 1 % of the
PA's peak current. The diode model's current holds its junction's displacement current, and the bench
subtracts the time derivative of the junction charge from it. The power is interpolated between the
runs (0, +4, +6, +7, +8, +9 and +10 dBm), linearly in dBm against the logarithm of the share. The loss
is the antenna's power at 2.44 GHz against the PA's available power, from the fundamental of the
antenna voltage in the transient.

| Corner | Turn-on | Pin minimum at turn-on | Pin minimum at +4 dBm | Loss at +4 dBm, bare | Loss at +4 dBm, with pair |
|---|---|---|---|---|---|
| tt | +8.54 dBm | -0.790 V | -0.471 V | 0.553 dB | 0.586 dB |
| ss_cold | +9.39 dBm | -0.865 V | -0.469 V | 0.576 dB | 0.609 dB |
| ss_hot | +7.55 dBm | -0.695 V | -0.465 V | 0.650 dB | 0.683 dB |
| ff_cold | +9.28 dBm | -0.864 V | -0.474 V | 0.505 dB | 0.537 dB |
| ff_hot | +7.44 dBm | -0.695 V | -0.470 V | 0.580 dB | 0.612 dB |

The table is from `make review-esd` at commit 6e44b81, whose circuits and benches are those of the CI
run on 00855d7. An earlier run at commit 7bb8bbc, before the low-gain mode and the recentred bank, gave
turn-on 0.1 to 0.2 dB higher and a loss 0.1 dB higher.

- At the rated +4 dBm the vss diode's current stays under 0.5 uA, the floor of the subtraction and
  under 5e-5 of the PA's 10.7 mA peak. The pair stays off with at least 3.4 dB of margin at every
  corner, and the hot corners set the margin.
- The pair costs 0.033 dB of transmit loss at +4 dBm at every corner, all of it from the junction
  capacitance. The worst loss with the pair is 0.683 dB at ss_hot, within the specification's 1.5 dB.
- At +10 dBm the vss diode carries up to 4.4 mA at ff_hot, holds the pin minimum at -0.84 V at the hot
  corners, and raises the loss to 0.92 dB at ss_hot.
- The vdd diode carries at most 1.2 uA at every power, since the positive swing stays below vdd plus its
  forward drop.

The pair's junction capacitance also sits on the pin in receive. Its share of the match is covered by the
pin capacitance range in the package section below, and the pair was not run in receive.

## Reference range

The trim was run once at 10 uA, and the kept codes were then held while iref was set to 8, 9, 10, 11 and
12 uA and to 0 (the pin open). The range is interpolated linearly between the runs. The table is from
`make review-iref` at commit 6e44b81, whose circuits and benches are those of the CI run on 00855d7.

| Corner | Codes kept | 8 uA | 9 uA | 10 uA | 11 uA | 12 uA | In 2.375 to 2.625 mA |
|---|---|---|---|---|---|---|---|
| tt | 8, 7 | 2.026 mA | 2.268 mA | 2.508 mA | 2.748 mA | 2.988 mA | 9.45 to 10.49 uA |
| ss_cold | 8, 3 | 1.988 mA | 2.227 mA | 2.465 mA | 2.702 mA | 2.936 mA | 9.62 to 10.67 uA |
| ss_hot | 8, 6 | 2.012 mA | 2.249 mA | 2.485 mA | 2.719 mA | 2.953 mA | 9.54 to 10.60 uA |
| ff_cold | 8, 7 | 2.041 mA | 2.289 mA | 2.538 mA | 2.788 mA | 3.038 mA | 9.35 to 10.35 uA |
| ff_hot | 8, 11 | 2.051 mA | 2.295 mA | 2.538 mA | 2.782 mA | 3.025 mA | 9.33 to 10.36 uA |

The LNA current stays within 2.375 to 2.625 mA at every corner for iref from 9.62 to 10.35 uA, that
is -3.8 % to +3.5 % of 10 uA. The low end is set by ss_cold and the high end by the fast corners. The
current follows iref in proportion (0.24 to 0.25 mA per uA), so the reference must be held to about
+-3.5 % over supply and temperature once the die is trimmed. The trim at 1.20 V and 27 C takes up the
reference's offset at that point, but not its drift.

With iref open the DAC has no input and the LNA is off.

| Corner | I(vdd_lna), iref open | Gain, pad to mixer gate |
|---|---|---|
| tt | 1.15 uA | -47.9 dB |
| ss_cold | 0.15 nA | -52.6 dB |
| ss_hot | 1.81 uA | -48.0 dB |
| ff_cold | 3.01 uA | -37.2 dB |
| ff_hot | 19.4 uA | -27.3 dB |

The trim refuses such a die at every corner, because the current nearest 2.5 mA over the 16 bias codes
is still far outside the window. The refusal comes from the current check, before any match reading.
An earlier run of this target, at commit 7bb8bbc before the low-gain mode and the recentred bank, gave
the same range.

## Package

The tester's port reaches the pad through the package: the port, its 10 pF block, the package pin with
its capacitance to vss, a series inductance, then rf. The bench's own tester port
(`benches/review/package_tester.sp`) adds the two parts to the plain one, and the detuning fixtures work
through it unchanged. A package is acceptable here when the trim keeps both codes within 1 to 14 at
every corner, which leaves one code spare each way.

The ends were found by halving, with the other part at 0, at ss_cold and ff_hot, the corners with the
lowest and the highest kept match code without a package (3 and 11). The search steps were 6.25 fF
from 0 to 100 fF and 0.0625 nH from 0 to 1 nH. Both ends of each range, and the two ends together,
were then trimmed at every corner. The table is from `make review-package` at commit 68c83b1, whose
circuits and benches are those of the CI run on 00855d7.

| Corner | No package | 62.5 fF | 0.125 nH | 62.5 fF and 0.125 nH |
|---|---|---|---|---|
| tt | 8, 7 / -23.40 dB | 8, 4 / -23.29 dB | 8, 9 / -22.90 dB | 8, 6 / -22.59 dB |
| ss_cold | 8, 3 / -20.56 dB | 8, 1 / -20.99 dB | 8, 5 / -20.43 dB | 8, 3 / -20.53 dB |
| ss_hot | 8, 6 / -20.97 dB | 8, 2 / -21.34 dB | 8, 9 / -21.04 dB | 8, 5 / -21.32 dB |
| ff_cold | 8, 7 / -17.68 dB | 8, 4 / -17.54 dB | 8, 9 / -17.45 dB | 8, 6 / -17.23 dB |
| ff_hot | 8, 11 / -22.29 dB | 8, 8 / -21.84 dB | 8, 14 / -22.30 dB | 8, 10 / -22.40 dB |

Each cell gives the kept bias and match codes and the worst S11 from 2.40 to 2.48 GHz after trim, at
the corner's own supply and temperature.

- On that macro, pin capacitance from 0 to 62.5 fF kept a spare code, set by ss_cold at code 1. The
  search's next step was beyond the bank there. On the drawn macro the ss_cold die keeps match code 0,
  the end of the bank, with 50 fF and with 62.5 fF of added pin capacitance, so no code is spare there;
  S11 still meets its limit (`signoff sim benches/review/runs.toml package --corner ss_cold --samples 0
  --at c_pin=0,50e-15,62.5e-15 --at l_package=0` on commit bdb0a01, which keeps code 3 without them).
- Series inductance from 0 to 0.125 nH keeps a spare code, set by ff_hot at code 14. The range does not
  reach a bond wire of about 0.5 nH.
- The kept match code falls by one code per 16 to 31 fF of pin capacitance and rises by one code per
  0.04 to 0.06 nH of inductance. S11 after trim stays within 0.5 dB of its value without a package at
  every point run.
- The bias code does not move, as the package carries no DC.

An earlier run at commit 7bb8bbc, before the low-gain mode and the recentred bank, gave 56 fF and
0.125 nH. A bonded package would need the bank's centre lower for the inductance and a wider bank for
both ends, which was not run.

The ESD pair of the section above puts about 50 fF on the pin in receive (a hand estimate from the kit's
junction parameters at 0.56 V, not a run), which uses up most of the capacitance range.

## Steady tone in low gain

The modes bench reads compression from a tone that grows 0.25 dB a cycle. Once g swings below ground,
the trigger's drain junction on g conducts and pumps g down with a time constant near 0.25 us, which such
a ramp cannot show. The steady run trims the die as the modes bench does, runs the same low-gain ramp,
and then holds a tone at full level for 1.5 us. It compares the gain from the EMF over the last 100 ns
with the ramp's gain at the same level, and reads the device voltages and g over that span. The last
100 ns must lie within 0.05 dB of the 100 ns before. The tones are the ramp's low-gain P1dB and the
largest low-gain input that the README states, -7 dBm.

The run has not finished, so no figure is given here. At ff_cold the tone at the ramp's P1dB (-2.66 dBm,
the ramp's last level) was stopped after 2 h 12 min of simulation short of 1.5 us, and the run at tt was
stopped to free its slot for other benches. The -7 dBm tone at ff_cold was still running when these notes
were written. `STEADY_P1DB=0` leaves out the P1dB tone, and `--at hold_us=...` shortens the tone for a
first look.
