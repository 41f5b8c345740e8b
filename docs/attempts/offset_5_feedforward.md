# OTA offset, attempt 5: a capacitor on the mirror's diode node

A longer load lowers the offset (attempt 4) but lags too much at ff_cold. A MIM capacitor from the
mirror's diode node `da` to one source was tried to cancel the lag where it arises, since a current fed
forward from that node goes as 1/gm of the load, as the lag does. Lead across the degeneration 0, 0.4 or
0.81 pF; extracted view; worst deviation over the seven corners with fc landed 1.5 % either side.

| load | capacitor | 0.1 pF | 0.2 pF | 0.3 pF |
|---|---|---|---|---|
| 3/8 x 2, lead 0.81 pF | da to ta | 0.680 dB | 0.847 dB | 1.030 dB |
| 3/8 x 2, lead 0.4 pF | da to ta | 0.784 dB | 0.956 dB | 1.144 dB |
| 3/8 x 2, lead 0.4 pF | da to tb | 0.889 dB | 1.185 dB | 1.515 dB |
| 2/10 x 2, lead 0.81 pF | da to ta | 0.933 dB | 1.207 dB | 1.516 dB |
| 2/10 x 2, lead 0.4 pF | da to tb | 1.262 dB | 1.789 dB | 2.390 dB |

Runs: `PYTHONPATH=. .venv/bin/python -m study.lf4_ota --candidates load_3l8,load_2l10 --leads 0,0.4,0.81 --feedforward
0.1,0.2,0.3 --views extracted` (the capacitor's far end is `tb` in study/lf4_ota.py now; the `ta` rows were
the same runs with it on `ta`). Either way the capacitor loads the diode node more than it leads, and
every size reads worse than without it (3/8 x 2: 0.530 dB at 0.81 pF).
