# Crossings

The five corners pair supply with process and the passives against the transistors one way. We ran the
trimmed bench once, outside CI, at the four crossings that the specification's ranges also allow. Each
die is trimmed at 1.20 V and 27 C with the crossing's process and passives, and then measured at the
crossing's own supply and temperature with its codes kept.

The figures come from `make crossings` (configuration `crossings/wheat.toml`) in a clean clone of commit
a229b83 on 2026-12-22, with the trigger and the trim bank extracted and the LNA and the bias DAC as
schematics. Every binding row is met at every crossing, and no block stopped working.

| Crossing | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| ff_hot_low_supply | ff | 1.08 V | 85 C | high (wcs) | low (bcs) |
| ss_cold_high_supply | ss | 1.32 V | -20 C | low (bcs) | high (wcs) |
| ss_hot_high_passives | ss | 1.08 V | 85 C | high (wcs) | high (wcs) |
| ff_cold_low_passives | ff | 1.32 V | -20 C | low (bcs) | low (bcs) |

| Figure | ff_hot_low_supply | ss_cold_high_supply | ss_hot_high_passives | ff_cold_low_passives | Limit |
|---|---|---|---|---|---|
| Codes kept (bias, match) | 8, 11 | 8, 3 | 8, 3 | 8, 11 | |
| Gain at 2.44 GHz | 18.6 dB | 21.6 dB | 20.2 dB | 19.6 dB | 15 dB or more |
| Noise figure | 3.86 dB | 2.33 dB | 3.70 dB | 2.45 dB | 5.5 dB or less |
| S11, 2.40 to 2.48 GHz | -22.7 dB | -20.5 dB | -21.1 dB | -17.4 dB | -10 dB or less |
| LNA supply current | 2.503 mA | 2.497 mA | 2.474 mA | 2.532 mA | 2.375 to 2.625 mA |
| Transmit isolation | 16.7 dB | 20.3 dB | 16.1 dB | 20.1 dB | 10 dB or more |
| Transmit loss | 0.77 dB | 0.55 dB | 0.73 dB | 0.60 dB | 1.5 dB or less |
| Power in receive | 2.85 mW | 3.48 mW | 2.82 mW | 3.52 mW | 6.5 mW only at tt |
| S11 untrimmed | -23.6 dB | -22.5 dB | -18.1 dB | -16.8 dB | |

The match codes kept stay within 3 to 11, inside the 2 to 13 asked of the corners and samples. The
function, settling and device-voltage rows were not run at the crossings, since the function bench is
not the shortest bench of any block.
