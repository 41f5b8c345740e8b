# OTA offset, attempt 4: a longer load

Loads 3/8 x 2 and 2/10 x 2, which lower the load's gm at the same current, with 60/2 pair and four
segments.

| load | OTA offset sigma, 200 samples | worst deviation, extracted view: 0.81 / 1.2 / 1.6 pF | schematic view |
|---|---|---|---|
| 3/6 x 2 (built) | 1.619 mV | 0.353 / 0.553 / - dB | 0.397 / 0.468 / - dB |
| 3/8 x 2 | 1.384 mV | 0.530 / 0.446 / 0.709 dB | 0.589 / 0.503 / 0.581 dB |
| 2/10 x 2 | 1.274 mV | 0.690 / 0.583 / - dB | 0.764 / 0.659 / - dB |

Runs: `python3.11 -m study.lf4_ota --candidates load_3l8,load_2l10 --leads 0.4,0.81,1.2` and `--offset 200`.
The mirror's lag goes as 1/I, which spans 4.6 : 1 over the corners, while the lead goes as R C: a lead
that mends ff_cold overcompensates ss_hot (0.709 dB at 1.6 pF), and one that suits ss_hot leaves ff_cold
over 0.44 dB. With 2.0 pF the 3/8 load's fc at ss_hot did not land at 455 kHz.
