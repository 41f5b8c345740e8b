# OTA offset, attempt 1: the built design

Load 3/6 x 2 with 8/0.5 x 2 cascodes, 60/2 pair, 22.48 kOhm (four segments), lead 0.81 pF.

| figure | value | run |
|---|---|---|
| OTA offset sigma, 40 and 300 samples, extracted | 1.808 mV and 1.622 mV (limit 1.75, judged on 40) | `signoff run signoff/filter.toml`, `signoff sim signoff/filter.toml ota_offset --samples 300` |
| OTA offset sigma, 200 samples, schematic | 1.619 mV | `PYTHONPATH=. .venv/bin/python -m study.lf4_ota --candidates load_3l6 --offset 200` |
| pair alone, 200 samples | 1.098 mV | the same decks with the load's mismatch removed (mult = 1e6 on the load) |
| load mirror alone, 200 samples | 1.297 mV | the same decks with the pair's mismatch removed |
| cascodes alone, 200 samples | 0.013 mV | |
| load mirror's current mismatch, 40 and 300 samples | 1.578 % and 1.390 % (limit 1.39 %) | `signoff run signoff/filter.toml`, `signoff sim signoff/filter.toml mirror_load_w3l6 --samples 300` |
| worst deviation, fc landed 1.5 % off | 0.354 dB extracted view, 0.398 dB schematic view | `PYTHONPATH=. .venv/bin/python -m study.lf4_ota --candidates load_3l6 --leads 0.81` |

The load mirror's share, gm_load sigma(dVt) / gm_eff, is the larger term. The deviation leaves no room to
lengthen the load (attempt 4).
