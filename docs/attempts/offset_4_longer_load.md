# OTA offset, attempt 4: a longer load

Loads 3/8 x 2 and 2/10 x 2, which lower the load's gm at the same current, with 60/2 pair and four
segments.

| load | OTA offset sigma, 200 samples | worst deviation, extracted view: 0.81 / 1.2 / 1.6 pF | schematic view |
|---|---|---|---|
| 3/6 x 2 (built) | 1.619 mV | 0.353 / 0.553 / - dB | 0.397 / 0.468 / - dB |
| 3/8 x 2 | 1.384 mV | 0.530 / 0.446 / 0.709 dB | 0.589 / 0.503 / 0.581 dB |
| 2/10 x 2 | 1.274 mV | 0.690 / 0.583 / - dB | 0.764 / 0.659 / - dB |

Between them, with the lead at 0.81 / 1.0 pF (replica and cascodes chosen for 0.15 V of margin or more at
the seven corners):

| load | OTA offset sigma, 200 samples | worst deviation, extracted view | schematic view |
|---|---|---|---|
| 2.5/6.5 x 2, replica 2.3 times, cascodes 16/0.5 x 2 | 1.536 mV | 0.400 / 0.400 dB | 0.448 / 0.409 dB |
| 3/7 x 2, replica 2.5 times | 1.478 mV | 0.435 / 0.393 dB | 0.486 / 0.446 dB |
| 2.5/7 x 2, replica 2 times, cascodes 16/0.5 x 2 | 1.473 mV | 0.442 / 0.400 dB | 0.494 / 0.454 dB |

Narrower loads of 7 and 8 um length (2/7, 2/8) leave the output cascode below its V_DSsat at 8.6 uA for
every replica from 2.2 to 2.8 times.

Runs: `PYTHONPATH=. .venv/bin/python -m study.lf4_ota --candidates load_3l8,load_2l10 --leads 0.4,0.81,1.2`, `--candidates
load_3l7,load_2p5l7,load_2p5l6p5 --leads 0.81,1.0`, and `--offset 200`.
The mirror's lag goes as 1/I, which spans 4.6 : 1 over the corners, while the lead goes as R C: a lead
that mends ff_cold overcompensates ss_hot (0.709 dB at 1.6 pF), and one that suits ss_hot leaves ff_cold
over 0.44 dB. The loads between 6 and 7 um that bring the offset under 1.55 mV over 200 samples meet
0.40 dB on neither view's worst corner. The deviation row has 0.10 dB left beside the OTA's 0.40 dB; the
filter's offset, 8.2 mV with the measured terms against 12 mV, has room: the built 3/6 x 2 keeps the
deviation. With 2.0 pF the 3/8 load's fc at ss_hot did not land at 455 kHz.
