# OTA offset, attempt 2: less degeneration

Degeneration 16.86 kOhm (three segments), so that gm_eff = 30.14 uS comes at 2.23 uA a tail instead of
2.68 uA and the load's current error is referred through a smaller I/gm_eff; the lead raised to 1.6 pF to
hold the deviation, since the lead goes as R C.

| figure | value | run |
|---|---|---|
| OTA offset sigma, 200 samples at 2.23 uA | 1.686 mV | study/lf4_ota.py offset decks, candidate load_3l6_r3 |
| worst deviation, lead 0.81 / 1.0 / 1.2 / 1.6 / 2.0 pF, extracted view | 0.450 / 0.427 / 0.403 / 0.356 / 0.451 dB | `PYTHONPATH=. .venv/bin/python -m study.lf4_ota --candidates load_3l6_r3 --leads ...` |
| the same, schematic view | 0.488 / 0.466 / 0.443 / 0.398 / 0.381 dB | |

The offset does not fall: at the lower current the load sits deeper in weak inversion, and its gm falls
less than the current. The low landing at ff_cold needs 1.17 uA, below the 1.2 uA end of the range.
