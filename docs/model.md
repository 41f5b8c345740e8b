# lf4_filter Verilog-A model

`models/lf4_filter.va` is a behavioural model of `lf4_filter` with the block's ports, for the simulation of
a receiver around the filter. OpenVAF compiles it (`make models`, `build/models/lf4_filter.osdi`), and
ngspice loads it with `pre_osdi`. Its parameters are given per corner in `models/lf4_filter_params.csv`,
which `tools/fit_model.py` writes from the sub-blocks' own characterisation on their extractions. A
signoff bench holds the model to the extracted block at every corner on every landing.

## Equations

| port | role |
|---|---|
| `in` | input, at mid-supply |
| `out` | output, node 4 |
| `t0` .. `t4` | trim code, `t0` least significant, each read as 1 above vdd/2 |
| `vdd`, `vss` | supply |

The trim code c sets the tail current of every OTA by the bias's law, I = k (a + c) / (b - c). Each OTA j
drives its node with

    i_j = Gm(s) VL tanh(vd_j / VL),    Gm(s) = gm_eff(I) (1 + s tau_z(I)) / (1 + s tau_p(I))

with vd_j its differential input in the LF connection: OTA1 (in, v2) into v1, OTA2 (v1, v3) into v2, OTA3
(v2, out) into v3 and OTA4 (v3, out) into out. OTA1's input carries the parameter `offset` (0 by default).
Each node holds its total capacitance C_j to `vss`, the OTA's output conductance gm_eff / A0(I) about
mid-supply, and the couplings between the OTA inputs that sit on it (`cpn`, `cnp`). gm_eff, tau_z, tau_p,
A0 and the noise factor n each go as exp(q_0 + q_1 L + q_2 L^2) with L = ln(I / 1 uA). Each OTA adds a
white output current noise of 4 k T n gm_eff into its node. The supply draws idd0 + idd1 I.

tau_p is one value at every current, and tau_z moves the phase of Gm at 455 kHz from a lag at the code-0
current to a lead at the code-31 current (design review R34): at ss_hot -1.84 deg at 1.60 uA and +1.59
deg at 8.63 uA. A lag alone cannot give that lead.

## Parameters

The parameters are fitted corner by corner to the extracted sub-blocks and never to the filter's own
response, so that the comparison with the extracted block tests the model and not its fit.
`tools/fit_model.py` writes them to `models/lf4_filter_params.csv`, one row a corner, and writes every
measured point and residual to `build/models/fit.md`. The corners are the specification's seven and
ff_high_rc_hot. Each row also names the trim code that signoff's `ac` bench finds on the extraction at that
corner, which serves only as a characterisation point. Every run uses the kit's continuous models at the
corner with the kit's ngspice init and one thread.

### Bias

The extracted `bias_cgm` is run at all 32 codes in one deck with its eight tails held at 0.6 V. The mean
tail current is fitted by I(c) = k (a + c) / (b - c), least squares in ln I over the 32 codes, starting
from the built law (62 + c) / (42 - c). The supply current, which is the bias's own current from vdd and
the eight tails, is fitted by idd0 + idd1 I(c) on the law's current. The eight tails of the extraction
agree to six digits at every code.

### OTA

The extracted `ota_deg` (parasitics rc) is run as in `benches/ota_small.sp`: bench sinks on `ta` and `tb`
and the cascode replica are fed with the tail current, the inputs sit at vdd/2 and the output is held by a
source at vdd/2. It is measured at the tail current of each of the 32 codes. The fit uses code 0, the trim
code and code 31, and the other 29 codes check it.

| parameter | measurement | fit |
|---|---|---|
| gm_eff, tau_z, tau_p | Gm(jf), the held output's current for +-0.5 V at the inputs, 10 kHz to 2 MHz, 40 points a decade | gm_eff (1 + j w tau_z) / (1 + j w tau_p), least squares in the complex logarithm, tau_p held at 30 ns |
| A0 | output conductance at 1 kHz | gm_eff / g_out |
| n | output current noise at 100 kHz (`ota_deck` of `study/filter_noise.py`) | S_i / (4 k T gm_eff) |
| cin, cout | non-inverting input and output at 455 kHz, as `ota_small` | at the trim current |
| vl | chord at 100 mV (`benches/ota_linear.sp`) at the trim current | VL tanh(0.1 / VL) / 0.1 = 1 + chord |

The logarithm of each of gm_eff, tau_z, tau_p, A0 and n is a quadratic in L = ln(I / 1 uA) through the
three codes, in the columns `_0`, `_1` and `_2`.

tau_p is held because a free zero-pole fit is ill-conditioned where the phase at 455 kHz crosses zero:
there any common time constant fits about equally well, and the free fit returns negative taus or taus
beyond 100 ns (at tt at the trim code, tau_z = -9.5 ns and tau_p = -5.6 ns). With tau_p at 30 ns,
`tp_1` and `tp_2` are zero and tau_z carries the phase from the lag at code 0 (tau_z 17 to 19 ns) to the
lead at code 31 (34 to 41 ns). Over all corners, holding 20 ns raises the quadratics' largest phase error
at 455 kHz from 0.16 deg to 0.37 deg, and holding 40 ns raises the fit's largest residual at 2 MHz from
0.27 dB and 0.59 deg to 0.37 dB and 1.06 deg.

### Node capacitances

C1 to C4 are each node's total without the output load. The MIM units are taken at the corner's capacitor
model, and the array's and the block's wiring as `study.filter_nodes` reads them from the extractions,
the same at every corner. The OTA pins are measured at the corner's trim current, each at its own
capacitance. An inverting input reads 22 to 33 fF less than a non-inverting one. Their wiring is alike
(18 fF each in the extraction), but the non-inverting input's device drains into the mirror's diode node,
which moves with the signal, while the inverting input's drains into the held output. OTA4's inverting input is its own output, so its gate-drain capacitance
is shorted: its two pins are driven together with `inp` held, and the imaginary part of the OTA's Gm at
455 kHz, which the model carries, is subtracted. A run of OTA3 and OTA4 meeting at node 4 reads the same
capacitance to 0.1 fF. At tt, C1 agrees with `study.filter_nodes`, while C2 and C3 read 0.17 % and 0.25 %
less and C4 2.2 % (82 fF) less, since `study.filter_nodes` counts every input at the non-inverting
input's capacitance and OTA4's gate-drain capacitance twice.

The two inputs of one OTA are coupled: at tt, a volt on the inverting input draws 76.4 fF worth of current
out of the non-inverting input (`cpn`), and a volt on the non-inverting input 47.5 fF out of the
inverting one (`cnp`), each measured at 455 kHz with the other input and the output held. The model
carries them between the nodes that each OTA's inputs sit on, beside the inputs' own capacitance in C_j.
Without them the model read fc 0.72 to 1.05 % high at every corner (the first run of its check, ss_cold
over the 1 % row); with them, 0.41 to 0.93 %.

### Values

| corner | code | I at 0 / code / 31 (uA) | gm_eff at code (uS) | phase at 455 kHz at 0 / code / 31 (deg) | A0 at code | n at code | C1 (pF) | C2 (pF) | C3 (pF) | C4 (pF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 1.41 / 2.69 / 7.71 | 29.99 | -1.91 / -0.62 / +1.00 | 1106 | 3.13 | 16.244 | 16.480 | 11.420 | 3.692 |
| tt_cold | 14 | 1.10 / 1.99 / 6.04 | 29.57 | -1.95 / -0.72 / +1.01 | 1288 | 3.08 | 16.247 | 16.487 | 11.427 | 3.700 |
| tt_hot | 17 | 1.80 / 3.79 / 9.78 | 30.11 | -1.88 / -0.42 / +1.04 | 862 | 3.20 | 16.239 | 16.469 | 11.409 | 3.680 |
| ss_cold | 25 | 0.95 / 3.23 / 5.26 | 34.97 | -2.02 / +0.68 / +1.49 | 1355 | 3.37 | 18.209 | 18.436 | 12.744 | 4.071 |
| ss_hot | 28 | 1.60 / 6.65 / 8.63 | 35.26 | -1.84 / +1.17 / +1.59 | 875 | 3.50 | 18.202 | 18.419 | 12.728 | 4.053 |
| ff_cold | 3 | 1.29 / 1.46 / 7.11 | 25.79 | -1.85 / -1.63 / +0.58 | 1233 | 2.87 | 14.410 | 14.660 | 10.190 | 3.348 |
| ff_hot | 5 | 2.12 / 2.59 / 11.44 | 25.91 | -1.84 / -1.49 / +0.56 | 825 | 2.98 | 14.401 | 14.641 | 10.172 | 3.329 |
| ff_high_rc_hot | 28 | 1.61 / 6.70 / 8.71 | 35.17 | -1.70 / +1.30 / +1.72 | 838 | 3.52 | 18.199 | 18.417 | 12.725 | 4.049 |

The phase is the measured one. The bias law fits with a = 64.6 to 65.7 and b = 42.4 to 42.7, and the
supply with idd0 = 3.6 to 6.6 uA and idd1 = 9.88 to 9.90. VL runs from 127 mV at ff_cold to 656 mV at
ff_high_rc_hot.

### Residuals

| fit | largest residual |
|---|---|
| bias law, 32 codes | 0.156 % (ss_hot) |
| supply, 32 codes | 0.139 % (ss_hot) |
| Gm(jf) at codes 0, trim and 31, up to 455 kHz | 0.032 dB, 0.041 deg |
| Gm(jf) at codes 0, trim and 31, up to 2 MHz | 0.27 dB, 0.59 deg (code 0 at 2 MHz) |
| quadratics against all 32 codes, phase of Gm at 455 kHz | 0.16 deg (ff_cold, code 24) |
| quadratics against all 32 codes, magnitude of Gm at 455 kHz | 0.032 dB |
| quadratics against all 32 codes, gm_eff, A0, n | 0.38 %, 2.6 %, 0.36 % |
| tanh against `ota_linear` at 50 mV, tt | 0.09 points of chord |

Holding tau_p costs most at code 0, where the fitted gm_eff lies 0.3 % above the 1 kHz value. The tanh's
limit gm_eff VL is 29 % above the pair's true limit of 2 I at tt, and further above where the chord is
small, so the model does not represent overload. At tt at the trim current, the OTA's figures agree with
`benches/ota_small.sp` run at that current (the fit's phase at 455 kHz within 0.010 deg), and the tail
current at code 15 with `benches/bias_op.sp`. The four OTAs' white noise at the output,
sqrt(sum of n K_j k T / C_j), reads 77.1 uVrms against 74.1 uVrms from the filter's extracted noise run
less the bias's share (`study.filter_noise`).

`PYTHONPATH=. .venv/bin/python tools/fit_model.py --jobs 6` makes 532 ngspice runs in 54 s of wall time
and 159 s of core time (2026-12-25 00:13 UTC, the run that wrote the committed table).

## The check

The bench `model` of `signoff/filter.toml` (`benches/model_check.py filter`, a command bench on
`lf4_filter`) runs one deck on signoff's extraction of the block and one on the model with the corner's
parameters, both with 0.5 pF on `out`. Each sweeps the ac bench's grid (455 Hz to 4.55 MHz, 50 points a
decade) and takes the operating point at the corner's trim code, at codes 0 and 31, and at tt at the
one-hot codes 1, 2, 4, 8 and 16 as well (design review R35: an exchange of two bits leaves codes 0 and
31 as they are), and the output noise at the trim code. The bench `model_phase` (`benches/model_check.py
ota`, on `ota_deg`) runs `ota_small`'s Gm at 455 kHz and 2.7 uA a tail on the extracted OTA, a current that
is not one of the fit's points at most corners.

| row | figure | limit |
|---|---|---|
| `model_h_error` | largest \|dB\| from 1 kHz to the lower of 455 kHz and the block's own fc at each code (R39) | 0.2 dB at most |
| `model_fc_error` | the model's fc against the block's, the largest either way over the codes | -1 to 1 % |
| `model_idd_error` | the supply current, the largest either way | -5 to 5 % |
| `model_noise_error` | output noise from 1 kHz to 10 MHz at the trim code | -1 to 1 dB |
| `model_phase_error` | the model's Gm phase at 455 kHz against the OTA's | -0.3 to 0.3 deg |

`signoff run signoff/filter.toml` (2026-12-25, finished 00:21 UTC):

| corner | code | H (dB) | fc (%) | idd (%) | noise (dB) | phase (deg) |
|---|---|---|---|---|---|---|
| tt | 15 | 0.117 | +0.67 | -0.14 | -0.25 | -0.009 |
| tt_cold | 14 | 0.117 | +0.73 | -0.06 | -0.23 | +0.057 |
| tt_hot | 17 | 0.104 | +0.58 | -0.42 | -0.29 | -0.058 |
| ss_cold | 25 | 0.160 | +0.93 | +0.14 | -0.73 | -0.024 |
| ss_hot | 28 | 0.119 | +0.79 | -0.38 | -0.81 | -0.133 |
| ff_cold | 3 | 0.104 | +0.55 | -0.06 | +0.06 | +0.099 |
| ff_hot | 5 | 0.074 | +0.41 | -0.51 | +0.02 | -0.020 |
| ff_high_rc_hot | 28 | 0.117 | +0.78 | -0.45 | -0.86 | -0.129 |

Every row holds at every corner. The thinnest margins are the fc at ss_cold (0.07 %), the response at
ss_cold (0.04 dB) and the noise at ff_high_rc_hot (0.14 dB). The model's fc sits 0.4 to 0.9 % above the
block's at every corner: what the sum of the parts leaves out of the block, which the table of node
totals and the OTA's couplings do not carry, reads as a little less capacitance or a little more Gm. The
noise reads low where the bias's tails add most, since the model has the OTAs' noise alone.

`benches/model_check.py` is tested in CI (`tests/test_model_check.py`): a response 0.19 and 0.21 dB off, a
difference above the block's own fc (not counted) and below it (counted), a window that ends at 455 kHz,
the signed largest error in either order, a garbled, empty or missing response, a missing parameter, corner
or .osdi, and unset variables. The model compiled in the test with gm = 30.14 uS on the design's C_j reads
fc 455 kHz within 0.2 %, the value of gm / C by hand for this network. The same test compiles a copy with
`t0` and `t4` exchanged (`tests/faults/model_bits_swapped.patch`, a deliberate test bug) and finds codes 0
and 31 unchanged and codes 1 and 16 moved by more than 0.2 dB. The `[[fault]]` entry `model_bits_swapped`
plants that patch in a copy of the project and must fail `model_h_error`.

## Limits

The model has no flicker noise and none of the bias's own noise; its noise is white at the value taken at
100 kHz. Its large-signal limit is a tanh fitted to the chord at 100 mV, whose limit lies 29 % or more
above the pair's 2 I, so it does not model overload or slewing. Distortion is odd only: the `thd` bench
on the model at tt reads -58.89 dB against the block's -52.95 dB, where the block's second harmonic leads
(docs/filter.md, linearity). The supply enters only through vdd/2 for the trim bits, the output
conductance's reference and the supply current, so the model has no supply rejection to speak of. There
is no mismatch: `offset` places one input offset at OTA1. Temperature, process and the passives enter
through the corner's parameter row; between corners nothing is interpolated. Gm is fitted from 10 kHz to
2 MHz; above that the response is the fit's and not the OTA's.

## Use

    .control
    pre_osdi build/models/lf4_filter.osdi
    .endc
    n1 in out t0 t1 t2 t3 t4 vdd 0 lf4m
    .model lf4m lf4_filter k=... a=... (one row of models/lf4_filter_params.csv, every column but corner,
                                        code, cin and cout)

`benches/model_check.py` writes the model card from the table (`model_card`). The trim code that lands fc
at 455 kHz on the block is 15 at tt, 14 at tt_cold, 17 at tt_hot, 25 at ss_cold, 28 at ss_hot, 3 at
ff_cold, 5 at ff_hot and 28 at ff_high_rc_hot (the `ac` bench on the extraction); the model's fc error is
under a third of a 3 % code, so it lands on the same code or the next.

