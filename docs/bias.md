# bias_cgm, the constant-gm bias with its trim

`bias_cgm` sets the tail current of the filter's four OTAs and the gate of their cascodes. A
weak-inversion beta multiplier with its resistor R_B of `res_high_po`, the same resistor as the OTA's
degeneration, gives a reference current that goes as about T/R, so that gm_eff follows 1/R. A ratio
stage multiplies the reference by a 5-bit code, and a master diode copies the result into nine equal
outputs of one common-centroid array: the eight tails and the feed of the cascode replica. The replica, a
diode of the OTA load's width and 2.5 times its length, decoupled to vdd by a 1 pF MIM unit, is the
`vcasc` of the four OTAs. Every switch is a PMOS device.

| port | direction | |
|---|---|---|
| `t0` .. `t4` | in | trim code, `t4` the most significant; 0 V or vdd |
| `ta1`, `tb1` .. `ta4`, `tb4` | out | tail sinks, two an OTA |
| `vcasc` | out | cascode gate of the four OTAs |
| `vdd`, `vss` | supply | `vss` is the one ground net and taps the substrate |

| part | devices (um) | |
|---|---|---|
| core NMOS | M_a 4, M_b 16 (K = 4), M_c 3 fingers of 5/2 | M_b's source on R_B; M_c feeds the ratio stage with 3/4 of the reference |
| R_B | `res_hpo_w1p41l23p2_x8` | 44.97 kOhm at tt |
| core PMOS | `mirror_pfet_w4l4_2to2` | diode on M_b's drain (`p`), output into M_a |
| start-up | four pfets 0.5/20 in series (pull-up), ms2 4 x 4/1, ms 4/1 | ms pulls `p` down while the core is off |
| ratio stage, diode | 12 fixed fingers of pfet 4/2 and segments of 1, 2, 4, 8, 16 | a segment counts while its bit is low |
| ratio stage, outputs | base of 64 fingers of pfet 4/2 and legs of 1, 2, 4, 8, 16 | a leg is steered into the master while its bit is high |
| switches | pfet 4/0.5: segment switch, dump and steering device a bit; base cascode 4 fingers | |
| master and tails | `mirror_nfet_w6l8_2to9x2` | 2 fingers a device, 1 : 1 |
| replica | pfet 3/15 x 2, diode | `vcasc` |
| decoupling | one `cap_mim_m3_1` 22 x 22 um | `vcasc` to vdd, about 1 pF |

The cell is 200.0 x 83.0 um (16,670 um2), DRC- and LVS-clean; its extraction carries 1639 fF of wiring.
It is extracted with capacitance only: the bias carries microamps at DC, and an "rc" extraction gave
11,284 resistors and a 1 ms start-up ramp of 7 minutes a corner.

## Trim law

The tail current at code c is

    I_tail(c) = I_ref x 3/4 x (64 + c) / (43 - c)

The denominator is the diode of the ratio stage, 43 fingers at code 0 and 12 at code 31: each bit's
segment is switched out of the diode as the bit goes high, and the stage's gain grows as the diode
shrinks. The numerator is the output: 64 base fingers and the legs that the bits steer into the master.
The steered legs are dumped to ground while their bit is low, through a PMOS whose gate is the bit; the
steering device's gate is the master's diode node, so no inverted bit is needed. Reversing the bits
changes the law (code 1 becomes code 16), so a decoder wired in reverse moves fc.

The law's current ratio a code grows with the code, from 4.0 % at code 0 to 9.5 % at code 30, as the
OTA's exponent p = d ln gm_eff / d ln I falls from about 0.67 (ff_cold, low current) to 0.26 (ss_hot, high
current). The reference goes as T/R within 1 % at every corner (beta multiplier in weak inversion; a
moderate-inversion core ran 4 % to 14 % high at ff_hot and low at ss_cold). The need relative to the
reference spans 4.1 : 1, from ff_cold to ss_hot.

The law was chosen by `PYTHONPATH=. .venv/bin/python -m study.trim_law` (47 s): gm_eff(I) of the OTA at
each corner (study.gm_span), bias_cgm's own reference current at each corner, and the need of
study/bias_targets.csv. For each family the member and code-0 current with the smallest worst step that
keeps two codes of 3 % at both ends of every corner:

| law | targets | best member | worst step, largest / smallest (%) | least margin, low / high (codes) |
|---|---|---|---|---|
| constant ratio r^c | extracted | 1.055; code 0 at 1.45 uA at tt | 3.83 / 1.45 | 2.10 / 2.64 |
| hyperbolic n / (n - c) | extracted | 38; code 0 at 1.45 uA at tt | 3.91 / 1.83 | 2.10 / 2.93 |
| (a + c) / (n - c) | extracted | 72, 43; code 0 at 1.45 uA at tt | 2.69 / 2.46 | 2.10 / 2.40 |
| constant ratio r^c | extracted and schematic | 1.0575; code 0 at 1.30 uA at tt | 4.14 / 1.59 | 2.00 / 2.30 |
| hyperbolic n / (n - c) | extracted and schematic | 37; code 0 at 1.30 uA at tt | 4.50 / 1.94 | 2.00 / 3.09 |
| (a + c) / (n - c) | extracted and schematic | 64, 42; code 0 at 1.30 uA at tt | 2.96 / 2.69 | 2.00 / 2.31 |

A constant ratio in current or a hyperbolic law alone cannot keep every step under 3 %. The mixed law
keeps every step between 2.3 % and 2.8 % at every corner, nearly a constant ratio in gm_eff. It cannot
also hold two codes at the low end for the schematic capacitor view, which sits 7.5 % light: both views
together need steps of 2.96 % at best, with nothing left for the circuit. The span rows therefore take
the extracted view, which is the filter's sign-off view; on the schematic view ff_cold has -0.4 codes at
the bottom, so code 0 lands fc about 1 % above 455 kHz there (issue 18's `trim_span` row at ff_cold on
the schematic). The counts 64 and 12 were set from a grid of base 56 to 68 and fixed part 12 to 14 on
the schematic, for balanced end margins.

The target table, study/bias_targets.csv, is written by `PYTHONPATH=. .venv/bin/python -m
study.bias_targets` (6 s): the tail current that lands the LF filter of four OTAs at 455 kHz at each
corner on both capacitor views (study/lf4_ota.py), and gm_eff of one OTA at that current.

## Rows

`signoff/filter.toml`, at the seven corners on the extracted cells; figures of the run `signoff run
signoff/filter.toml` (2026-12-24). Tails not under test are held at 0.6 V, about an OTA's source voltage.

| row | figure | limit | measured (worst corner) |
|---|---|---|---|
| `bias_iref` | V(R_B) / R_B, code 15 | 0.6 to 2.4 uA | 0.852 (ss_cold) to 1.741 uA (ff_hot) |
| `bias_tail_design` | mean tail current, code 15, tt | 2.565 to 2.835 uA | 2.728 uA |
| `bias_tail` | mean tail current, code 15 | 1.35 to 5.4 uA | 1.851 (ss_cold) to 4.127 uA (tt_hot) |
| `bias_tail_spread` | largest less smallest tail over the mean | at most 1 % | 0.000 % |
| `bias_vcasc` | vcasc less a copy of the replica fed the mean tail current | -25 to 25 mV | -4.64 mV (ff_hot) |
| `bias_step_max` | largest gm_eff step, 32 codes | at most 3 % | 2.79 % (ss_cold) |
| `bias_step_min` | smallest gm_eff step | at least 0.5 % | 2.34 % (ff_hot) |
| `bias_span_low` | codes of 3 % from code 0 below the need | at least 2 | 2.42 (ff_cold) |
| `bias_span_high` | codes of 3 % from code 31 above the need | at least 2 | 2.68 (ss_hot) |
| `bias_margin` | least V_DS - V_DSsat, 32 codes | at least 0.1 V | 0.200 V (ff_hot, a tail at code 31) |
| `bias_start_fast` | reference 40 us after a 10 us ramp | at least 0.6 uA | 0.852 uA (ss_cold) |
| `bias_start_slow` | reference 0.2 ms after a 1 ms ramp | at least 0.6 uA | 0.852 uA (ss_cold) |
| `bias_start_supply` | supply where the reference reaches half its value, 1 ms ramp | at most 2.5 V | 1.28 V (ss_cold) |
| `bias_start_dc_up`, `bias_start_dc_down` | reference at full supply after DC sweeps | at least 0.6 uA | 0.852 uA (ss_cold) |
| `bias_startup_off` | start-up device current over the reference, full supply | at most 1 % | 0.011 % (ff_hot) |
| `bias_tail_offset_sigma` | (I_tb1 - I_ta1) R/2, 40 samples, tt | at most 0.70 mV | 0.346 mV |

The gm_eff rows run benches/bias_trim.sp, one `ota_deg` on the first tail pair with `vcasc` from the
bias, all 32 codes in one deck; benches/trim_sweep.py reads the log. The margin leaves out the PMOS
4/0.5 switches and steering devices, the start-up devices and devices that carry under 1 nA (segments
switched out); a test holds the skipped sizes to the netlist's switches. The OTA's own devices on that
tail pair keep 0.116 V at code 31, ff_hot (11.2 uA a tail), beyond the 8.6 uA end of `ota_margin`
(schematic run of benches/bias_trim.sp).

## Start-up

The start-up device ms pulls the PMOS gate node `p` down while the sense device ms2, a leg of the core's
NMOS mirror, is off; once the core runs, ms2 holds ms's gate at 7 to 23 mV against the pull-up's
0.3 to 0.6 uA (schematic operating points), and ms carries at most 0.011 % of the reference. With the start-up, the reference is up
at 1.03 to 1.28 V of supply on the 1 ms ramp.

The core's zero state is unstable: in weak inversion its loop gain at vanishing current is K = 4. On the
schematic without ms, the cold corners stayed at zero after both ramps (ss_cold 7.5 pA and 23 pA of
reference, a schematic run). On the extraction the coupling of 18.6 fF between `n1` and `p` and the
junctions seed the loop, and the core without ms still starts, but only near the top of the ramp, at
2.96 V (ss_cold; 1 ms ramp), and on the 10 us ramp its start depended on the simulator's time step. The
planted fault `startup_removed` (tests/faults/startup_removed.patch) is caught by `bias_start_supply`
at the three cold corners; the ramp rows at full supply pass without ms on the extraction, so they do not
catch it.

## Characterisation

`PYTHONPATH=. .venv/bin/python -m study.bias_curve` (44 s on two processes) on the extracted netlists of
bias_cgm and ota_deg: gm_eff of one OTA against the code. The study loads the kit's continuous models
alone (study/lf4_ota.py's header), where signoff adds the corner files; its steps and margins differ
from the rows' by up to 0.1 code and 0.08 %, and the Rows table above is signoff's.

| code | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| 0 | 20.52 | 20.58 | 19.92 | 17.96 | 17.48 | 24.35 | 23.74 |
| 1 | 21.07 | 21.14 | 20.44 | 18.46 | 17.95 | 25.01 | 24.35 |
| 2 | 21.63 | 21.72 | 20.97 | 18.97 | 18.42 | 25.68 | 24.96 |
| 3 | 22.21 | 22.32 | 21.52 | 19.49 | 18.90 | 26.37 | 25.59 |
| 4 | 22.80 | 22.92 | 22.07 | 20.02 | 19.39 | 27.06 | 26.23 |
| 5 | 23.40 | 23.54 | 22.64 | 20.57 | 19.90 | 27.78 | 26.88 |
| 6 | 24.02 | 24.17 | 23.21 | 21.13 | 20.41 | 28.52 | 27.54 |
| 7 | 24.64 | 24.82 | 23.80 | 21.71 | 20.94 | 29.27 | 28.21 |
| 8 | 25.28 | 25.48 | 24.39 | 22.29 | 21.47 | 30.02 | 28.89 |
| 9 | 25.93 | 26.16 | 25.01 | 22.89 | 22.01 | 30.80 | 29.59 |
| 10 | 26.60 | 26.85 | 25.63 | 23.51 | 22.57 | 31.60 | 30.30 |
| 11 | 27.29 | 27.56 | 26.27 | 24.14 | 23.14 | 32.42 | 31.03 |
| 12 | 27.99 | 28.29 | 26.92 | 24.79 | 23.72 | 33.25 | 31.77 |
| 13 | 28.71 | 29.03 | 27.59 | 25.45 | 24.32 | 34.11 | 32.52 |
| 14 | 29.44 | 29.80 | 28.27 | 26.13 | 24.93 | 34.99 | 33.30 |
| 15 | 30.19 | 30.58 | 28.96 | 26.83 | 25.55 | 35.88 | 34.08 |
| 16 | 30.94 | 31.36 | 29.66 | 27.53 | 26.17 | 36.77 | 34.85 |
| 17 | 31.73 | 32.19 | 30.38 | 28.26 | 26.82 | 37.71 | 35.68 |
| 18 | 32.53 | 33.03 | 31.12 | 29.02 | 27.49 | 38.67 | 36.51 |
| 19 | 33.36 | 33.90 | 31.89 | 29.79 | 28.17 | 39.66 | 37.37 |
| 20 | 34.20 | 34.78 | 32.66 | 30.59 | 28.87 | 40.67 | 38.24 |
| 21 | 35.07 | 35.69 | 33.46 | 31.40 | 29.58 | 41.71 | 39.14 |
| 22 | 35.95 | 36.63 | 34.27 | 32.24 | 30.32 | 42.77 | 40.05 |
| 23 | 36.86 | 37.59 | 35.10 | 33.11 | 31.07 | 43.86 | 40.99 |
| 24 | 37.79 | 38.57 | 35.95 | 33.99 | 31.83 | 44.97 | 41.94 |
| 25 | 38.75 | 39.58 | 36.83 | 34.90 | 32.62 | 46.12 | 42.92 |
| 26 | 39.74 | 40.63 | 37.73 | 35.84 | 33.43 | 47.31 | 43.93 |
| 27 | 40.75 | 41.70 | 38.65 | 36.80 | 34.27 | 48.52 | 44.96 |
| 28 | 41.79 | 42.80 | 39.60 | 37.80 | 35.12 | 49.77 | 46.02 |
| 29 | 42.86 | 43.94 | 40.58 | 38.83 | 36.00 | 51.06 | 47.12 |
| 30 | 43.97 | 45.11 | 41.59 | 39.88 | 36.91 | 52.39 | 48.25 |
| 31 | 45.11 | 46.32 | 42.63 | 40.98 | 37.85 | 53.76 | 49.41 |

| corner | largest step (%) | smallest step (%) | codes below the need | codes above | schematic view: below / above |
|---|---|---|---|---|---|
| tt | 2.70 | 2.47 | 12.80 | 13.86 | 9.99 / 16.67 |
| tt_cold | 2.76 | 2.55 | 12.66 | 14.80 | 9.84 / 17.61 |
| tt_hot | 2.63 | 2.39 | 13.97 | 11.77 | 11.14 / 14.60 |
| ss_cold | 2.79 | 2.59 | 22.10 | 5.81 | 19.17 / 8.75 |
| ss_hot | 2.66 | 2.42 | 23.49 | 2.64 | 20.46 / 5.67 |
| ff_cold | 2.71 | 2.47 | 2.32 | 24.48 | -0.42 / 27.22 |
| ff_hot | 2.55 | 2.26 | 3.24 | 21.55 | 0.49 / 24.30 |

Supply current at codes 15 and 31: the bias's own current from vdd with the tails held at 0.6 V, and
the filter's estimate, the bias and its eight tails (each OTA draws its two tails from vdd). The supply
row judges the trimmed code; code 31 is reported here (design review R10).

| corner | code 15: bias (uA) | tail (uA) | bias and 8 tails (uA) | code 31: bias (uA) | tail (uA) | bias and 8 tails (uA) |
|---|---|---|---|---|---|---|
| tt | 9.91 | 2.73 | 31.7 | 18.80 | 7.44 | 78.3 |
| tt_cold | 8.04 | 2.13 | 25.1 | 15.02 | 5.84 | 61.7 |
| tt_hot | 12.40 | 3.51 | 40.5 | 23.73 | 9.49 | 99.7 |
| ss_cold | 7.06 | 1.85 | 21.9 | 13.16 | 5.10 | 54.0 |
| ss_hot | 10.90 | 3.08 | 35.5 | 20.87 | 8.34 | 87.6 |
| ff_cold | 9.46 | 2.52 | 29.6 | 17.60 | 6.86 | 72.5 |
| ff_hot | 14.75 | 4.21 | 48.4 | 27.97 | 11.21 | 117.7 |

## Hand calculation

tests/test_bias_hand.py holds the weak-inversion law against ngspice (schematic, tt, code 15): I_ref =
n U_T ln K / R_B = 1.077 uA with n = 1.35 (ngspice 1.198 uA), I_tail = I_ref x 3/4 x 79/28 = 2.279 uA
(2.728 uA), and gm_eff = gm / (1 + gm R/2) with gm = (ln K / R_B) I_tail / I_ref, 37.6 uS (30.23 uS). The
weak-inversion gm reads high for the pair in moderate inversion; the test's band is 1.35 either way, so
half or twice any figure fails.

## Crossings

Once, outside CI: `PYTHONPATH=. .venv/bin/python -m study.bias_crossings` on the extracted cell, the
reference-current and start-up benches at the crossings that the specification's ranges allow.

| crossing | iref (uA) | tail, code 15 (uA) | vcasc (V) | vcasc error (mV) | after 10 us / 1 ms ramp (uA) | start-up supply (V) | start-up device (%) |
|---|---|---|---|---|---|---|---|
| ss_cold_3v0 | 0.846 | 1.751 | 1.383 | -1.7 | 0.846 / 0.846 | 1.28 | 0.0002 |
| ff_hot_3v0 | 1.731 | 4.015 | 1.239 | -3.8 | 1.731 / 1.731 | 1.03 | 0.0106 |
| ss_low_rc_cold | 1.135 | 2.446 | 1.591 | -2.3 | 1.135 / 1.135 | 1.29 | 0.0002 |
| ss_low_rc_hot | 1.765 | 4.066 | 1.427 | -4.5 | 1.765 / 1.765 | 1.12 | 0.0041 |
| ff_high_rc_cold | 0.843 | 1.917 | 1.751 | -2.2 | 0.843 / 0.843 | 1.19 | 0.0003 |
| ff_high_rc_hot | 1.302 | 3.200 | 1.653 | -4.0 | 1.302 / 1.302 | 1.00 | 0.0150 |

Every crossing meets the rows' limits.

## Known weaknesses

- The step rows run without mismatch. With mismatch (tt, the schematics, seeds 1 to 10 of
  tests/test_bias_mismatch.py) the largest step exceeds 3 % in seven samples, at most 3.75 %, at the
  binary transitions 7 to 8, 15 to 16 and 27 to 28; over seeds 1 to 40 it did in 28, at most 5.39 %. The
  smallest step stays at 0.78 % or more, so the law is monotonic. The binary segments are single 4/2
  fingers in weak inversion, and the nominal steps leave only 0.2 % to 0.7 % of the 3 %. The test is an
  expected failure, listed in docs/misses.md.
- `bias_tail_spread` on a capacitance-only extraction sees no IR drop; it catches a wrong finger count
  or a miswired output, not wiring resistance.
- `bias_startup_off` reads a copy of ms driven at ms's gate and drain voltages, so it reads the current
  that ms would carry, present or not.
