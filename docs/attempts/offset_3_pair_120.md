# OTA offset, attempt 3: the 120/2 input pair

The signed-off pair_abba_w120l2_split in place of the 60/2 pair (0.749 mV by hand against 1.059 mV),
load 3/6 x 2, four segments.

| figure | value | run |
|---|---|---|
| OTA offset sigma, 200 samples | 1.442 mV | `PYTHONPATH=. .venv/bin/python -m study.lf4_ota --candidates pair120_3l6 --offset 200` |
| worst deviation, lead 0.81 pF, extracted / schematic | 0.627 / 0.702 dB (ff_cold) | `PYTHONPATH=. .venv/bin/python -m study.lf4_ota --candidates pair120_3l6 --leads 0.81,1.2` |
| worst deviation, lead 1.2 pF | 0.531 / 0.610 dB (ff_cold) | |

The doubled input capacitance (about 340 fF an input) and the lower current for the same gm_eff move the
fast corners past the deviation row.
