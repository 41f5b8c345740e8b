# bias_cgm, the constant-gm bias with its trim

`bias_cgm` sets the tail current of the filter's four OTAs and the gate of their cascodes. A
weak-inversion beta multiplier with its resistor R_B of `res_high_po`, the same resistor as the OTA's
degeneration, gives a reference current that goes as about T/R, so that gm_eff follows 1/R. A copy of the
reference feeds a ratio stage, which multiplies it by a 5-bit code, and a master diode copies the result
into nine equal outputs of one common-centroid array: the eight tails and the feed of the cascode replica.
The replica, a diode of the OTA load's width and 2.5 times its length, decoupled to vdd by a 1 pF MIM
unit, is the `vcasc` of the four OTAs. Every switch is a PMOS device.

| port | direction | |
|---|---|---|
| `t0` .. `t4` | in | trim code, `t4` the most significant; 0 V or vdd |
| `ta1`, `tb1` .. `ta4`, `tb4` | out | tail sinks, two an OTA |
| `vcasc` | out | cascode gate of the four OTAs |
| `vdd`, `vss` | supply | `vss` is the one ground net and taps the substrate |

| part | devices (um) | |
|---|---|---|
| core NMOS | M_a 2, M_b 16 (K = 8), M_c 12 fingers of 20/4 | M_b's source on R_B, M_c's on R_C |
| R_B | `res_hpo_w1p41l23p2_x12` | 67.45 kOhm at tt |
| copy | M_c with R_C, `res_hpo_w1p41l23p2_x16` (89.94 kOhm) | M_c runs at M_b's current density and gives 3/4 of the reference to the ratio stage |
| core PMOS | `mirror_pfet_w24l8_2to2` | diode on M_b's drain (`p`), output into M_a |
| start-up | four pfets 0.5/20 in series (pull-up), ms2 4 x 4/1, ms 4/1 | ms pulls `p` down while the core is off |
| ratio stage, diode | 11 fixed fingers of pfet 16/2 and segments of 1, 2, 4, 8, 16 | a segment counts while its bit is low |
| ratio stage, outputs | base of 62 fingers of pfet 16/2 and legs of 1, 2, 4, 8, 16 | a leg is steered into the master while its bit is high |
| switches | pfet 4/0.5: segment switch, dump and steering device a bit; base cascode 4 fingers | |
| master and tails | `mirror_nfet_w6l8_2to9x2` | 2 fingers a device, 1 : 1 |
| replica | pfet 3/15 x 2, diode | `vcasc` |
| decoupling | one `cap_mim_m3_1` 22 x 22 um | `vcasc` to vdd, about 1 pF |

The cell is 200.0 x 161.4 um (32,391 um2 in signoff's figure), DRC- and LVS-clean; its extraction carries
3061 fF of wiring. The first drawing, before the mismatch repair, was 200.0 x 83.0 um (16,670 um2): the
repair doubled the cell, most of it in the ratio stage's 16/2 fingers and the core's 20/4 fingers. The
cell is extracted with capacitance only: the bias carries microamps at DC, and an "rc" extraction of the
first drawing gave 11,284 resistors and a 1 ms start-up ramp of 7 minutes a corner.

## Trim law

The tail current at code c is

    I_tail(c) = I_ref x 3/4 x (62 + c) / (42 - c)

The denominator is the diode of the ratio stage, 42 fingers at code 0 and 11 at code 31: each bit's
segment is switched out of the diode as the bit goes high, and the stage's gain grows as the diode
shrinks. The numerator is the output: 62 base fingers and the legs that the bits steer into the master.
The steered legs are dumped to ground while their bit is low, through a PMOS whose gate is the bit; the
steering device's gate is the master's diode node, so no inverted bit is needed. Reversing the bits
changes the law (code 1 becomes code 16), so a decoder wired in reverse moves fc.

The law's current ratio a code grows with the code, from 4.1 % at code 0 to 10.3 % at code 30, as the
OTA's exponent p = d ln gm_eff / d ln I falls from about 0.67 (ff_cold, low current) to 0.26 (ss_hot, high
current). The reference goes as T/R: I_ref R_B / T stays within 1.6 % of its value at tt over the seven
corners (-1.61 % at ss_hot, from the reference currents of the trim-law run below, R_B from the kit's model
at each corner's resistor corner and temperature). The tail current that the filter needs, over the
reference, spans 3.74 : 1, from 1.31 at ff_cold to 4.91 at ss_hot. The earlier text gave 2.2 % and 4.1 : 1,
which no kept run printed; the trim-law study now prints both.

The counts 62 and 11 were chosen on the schematic from a grid of base 56 to 68 and fixed part 10 to 12,
with the 32-code sweep of `signoff sim signoff/filter.toml bias_trim --schematic` at the seven corners, as
the pair that keeps at least 2.5 codes of 3 % against the OTA study's need at both ends with every step
under 3 %. With the present target table the same sweep of 62 and 11 reads 3.09 codes at the bottom
(ff_cold), 3.01 at the top (ss_hot) and 2.90 % at most a step (run at 19:42 UTC on 2026-12-24, 3.00 at the
top before). The counts of the first drawing, 64 and 12, read 2.89 and 2.41 codes with this reference; they
were not rerun, and the new table moves such figures by 0.002 codes. The law holds 2.5
codes or more for the design review's R28, which found the filter's own need half a code from the study's;
the filter's own need is measured below (trim reach).

The law families were compared by `PYTHONPATH=. .venv/bin/python -m study.trim_law` (25 s, one process,
2026-12-24 19:41 UTC, and again at 20:54 UTC with the same figures): gm_eff(I) of the OTA at each corner
(study.gm_span's deck), bias_cgm's own reference current at each corner, and the need of
study/bias_targets.csv. For each family the member and code-0 current with the smallest worst step that
keeps two codes of 3 % at both ends of every corner:

| law | targets | best member | worst step, largest / smallest (%) | least margin, low / high (codes) |
|---|---|---|---|---|
| constant ratio r^c | extracted | 1.055; code 0 at 1.45 uA at tt | 3.81 / 1.48 | 2.05 / 2.57 |
| hyperbolic n / (n - c) | extracted | 38; code 0 at 1.45 uA at tt | 3.89 / 1.85 | 2.05 / 2.86 |
| (a + c) / (n - c) | extracted | 72, 43; code 0 at 1.45 uA at tt | 2.69 / 2.47 | 2.05 / 2.32 |
| constant ratio r^c | extracted and schematic | 1.0575; code 0 at 1.29 uA at tt | 4.14 / 1.59 | 2.13 / 2.15 |
| hyperbolic n / (n - c) | extracted and schematic | 37; code 0 at 1.29 uA at tt | 4.50 / 1.98 | 2.13 / 2.95 |
| (a + c) / (n - c) | extracted and schematic | 64, 42; code 0 at 1.29 uA at tt | 2.96 / 2.73 | 2.13 / 2.17 |

A constant ratio in current or a hyperbolic law alone cannot keep every step under 3 %. The mixed law
keeps the steps between 2.4 % and 2.9 % at every corner, nearly a constant ratio in gm_eff. The same run
reads 2.93 % and 2.46 % for the built (62 + c) / (42 - c) from bias_cgm's code-0 tails, with 3.11 and 3.35
codes at the ends; the rows, on the extraction, read 2.89 % and 3.27 and 2.97 codes. Both capacitor views
together need steps of 2.96 % at best. The span rows therefore take the extracted view, the filter's
sign-off view. On the schematic capacitor view ff_cold keeps 0.54 codes at the bottom (0.39 in the
characterisation run without the kit's init; the first reference's -0.42 was not rerun), so code 0 still
lands fc below 455 kHz there.

The target table, study/bias_targets.csv, is written by `PYTHONPATH=. .venv/bin/python -m
study.bias_targets --jobs 3` (5 s, 2026-12-24 19:07 UTC, and again at 20:41 UTC with the same table): the
tail current that lands the LF filter of four OTAs at 455 kHz at each corner on both capacitor views
(study/lf4_ota.py, the first unit counts and the 0.81 pF lead), and gm_eff of one OTA at that current.
With the kit's init its figures moved by at most 0.025 % (the tail current at ss_hot), and gm_eff by at
most 0.006 %, 0.002 codes of 3 %.

## Common tail mismatch

The eight tails come from one reference, one copy, one ratio stage and one master, so their common
current moves with the mismatch of each. At ff_cold gm_eff goes as about I^0.67: a sigma of 2.0 % in the
common current is 3 x 0.67 x 2.0 = 4.0 % of gm_eff at 3 sigma, inside the two end codes of 3 % (5.9 %).
The row `bias_tail_mc_sigma` holds that at tt.

In the first drawing the common current moved by 7.4 % (tt) and 9.1 % (ff_cold). Three terms set it: M_c
copied M_a's gate in weak inversion, where a copy pays sigma(V_T) / (n U_T), and M_a's offset counted twice,
in the loop and in the copy; the core's 4/4 PMOS mirror was in weak inversion at 32 um2 a device; and the
ratio stage's 4/2 fingers in weak inversion. The repair takes each in turn:

- M_c copies M_b instead of M_a: its gate is on `n1` and its source on R_C, scaled so that M_c runs at
  M_b's current density (12 fingers on 16 segments against 16 fingers on 12). Its offset is divided by
  1 + (gm + gmbs) R_C, and M_a's offset no longer reaches the copy.
- K = 8 on twelve segments of R_B in place of K = 4 on eight keeps the reference current (n U_T ln K / R_B
  is unchanged) and divides the core's offsets by ln 8 / ln 4 = 1.5 more. M_a and M_b take fingers of 20/4
  (W/L 5, so that M_a's W/L of 10 and the start-up sense device ms2's ratio to it are kept).
- The core mirror is 24/8 x 2 a device (384 um2), the ratio stage's fingers 16/2 (four times the area).

The master and the eight tails were not changed: the OTA's margin rows were built on them.

`PYTHONPATH=. .venv/bin/python -m study.bias_mismatch --corners tt,ff_cold,ss_hot --jobs 3` (40 samples,
seeds 1 to 40, each corner and code; 43 s) on the schematics, before (`--bias` with the netlist of the
parent of commit b538add, 19:33 UTC) and after (19:26 UTC, both 2026-12-24). With the kit's init every
figure reads as it did without it, at ff_cold and ss_hot as well as at tt:

| corner | code | before: mean tail (uA) | before: sigma over mean (%) | after: mean tail (uA) | after: sigma over mean (%) |
|---|---|---|---|---|---|
| tt | 0 | 1.431 | 7.12 | 1.405 | 1.83 |
| tt | 15 | 2.678 | 7.40 | 2.681 | 1.77 |
| tt | 31 | 7.307 | 7.52 | 7.708 | 1.88 |
| ff_cold | 0 | 1.317 | 8.79 | 1.298 | 2.25 |
| ff_cold | 15 | 2.463 | 9.09 | 2.473 | 2.15 |
| ff_cold | 31 | 6.714 | 9.24 | 7.099 | 2.26 |
| ss_hot | 0 | 1.624 | 5.58 | 1.582 | 1.42 |
| ss_hot | 15 | 3.033 | 5.80 | 3.013 | 1.38 |
| ss_hot | 31 | 8.223 | 5.88 | 8.609 | 1.48 |

The extracted cell reads 1.72 % at tt, code 15 (`bias_tail_mc_sigma`, `signoff run
signoff/filter.toml`). Over seeds 1 to 200 (`--samples 200 --corners tt,ff_cold --jobs 3`, 118 s, 19:33
UTC) the schematic reads 1.52 % at tt and 1.87 % at ff_cold (code 15), so seeds 1 to 40 read about
15 % high, within two standard errors. The sigma is nearly the same at codes 0, 15 and 31, since the
ratio stage's share moves little with the code; it is largest at ff_cold, 2.15 % to 2.26 % on the
schematic.

Each device's share at tt and code 15: its Pelgrom sigma of V_T from the kit's matching constants (8.2
mV um for the nfet, 12 mV um for the pfet, over sqrt(W L m)), times the sensitivity of the mean tail to
its V_T. The sensitivity is computed twice: by hand from the operating point, and by a 1 mV shift of the
device's gate in ngspice. By hand, with I R_B the loop's drop:

| part | d ln I_tail / d V_T |
|---|---|
| M_a, M_b (core) | +- (gm_b / I) / (1 - gm_b / gm_a + (gm_b + gmbs_b) R_B) |
| core mirror, error eps | the core's term times I / gm_a, per gm_p / I of the PMOS |
| M_c (copy) | -(gm_c / I) / (1 + (gm_c + gmbs_c) R_C); M_b gains the same with the other sign |
| ratio stage | +- gm / I of each part, times its share of the diode's or the master's current |
| master, tails | +gm / I of the master, -gm / I / 8 of each tail |

After (shares over 0.02 %):

| device | size (um) | sigma V_T (mV) | gm/I (1/V) | by hand (%/mV) | 1 mV shift (%/mV) | share (%) |
|---|---|---|---|---|---|---|
| tails.mr | n 6/8 x2 | 0.837 | 9.5 | +0.946 | +0.936 | +0.783 |
| ds4 | p 16/2 x16 | 0.530 | 21.2 | +1.254 | +1.220 | +0.647 |
| df | p 16/2 x11 | 0.640 | 21.2 | +0.862 | +0.836 | +0.535 |
| ma | n 20/4 x2 | 0.648 | 18.1 | +0.830 | +0.814 | +0.528 |
| ob | p 16/2 x62 | 0.269 | 21.1 | -1.698 | -1.649 | -0.444 |
| mirror.m1 | p 24/8 x2 | 0.612 | 14.1 | -0.612 | -0.636 | -0.390 |
| mirror.mr | p 24/8 x2 | 0.612 | 14.4 | +0.625 | +0.632 | +0.387 |
| ol3 | p 16/2 x8 | 0.750 | 21.1 | -0.220 | -0.214 | -0.160 |
| mc | n 20/4 x12 | 0.265 | 18.1 | -0.578 | -0.562 | -0.149 |
| ol2 | p 16/2 x4 | 1.061 | 21.1 | -0.110 | -0.107 | -0.114 |
| tails.m1 | n 6/8 x2 | 0.837 | 9.5 | -0.118 | -0.118 | -0.099 |
| tails.m2 | n 6/8 x2 | 0.837 | 9.5 | -0.118 | -0.118 | -0.099 |
| tails.m3 | n 6/8 x2 | 0.837 | 9.5 | -0.118 | -0.118 | -0.099 |
| tails.m4 | n 6/8 x2 | 0.837 | 9.5 | -0.118 | -0.118 | -0.099 |
| tails.m5 | n 6/8 x2 | 0.837 | 9.5 | -0.118 | -0.118 | -0.099 |
| tails.m6 | n 6/8 x2 | 0.837 | 9.5 | -0.118 | -0.118 | -0.099 |
| tails.m7 | n 6/8 x2 | 0.837 | 9.5 | -0.118 | -0.118 | -0.099 |
| tails.m8 | n 6/8 x2 | 0.837 | 9.5 | -0.118 | -0.118 | -0.099 |
| ol1 | p 16/2 x2 | 1.500 | 21.1 | -0.055 | -0.054 | -0.081 |
| mb | n 20/4 x16 | 0.229 | 18.1 | -0.251 | -0.255 | -0.058 |
| ol0 | p 16/2 x1 | 2.121 | 21.1 | -0.028 | -0.027 | -0.057 |
| cb | p 4/0.5 x4 | 4.243 | 18.5 |  | -0.009 | -0.037 |

Root sum of squares 1.50 % (shifts) and 1.52 % (by hand), against 1.77 % over the 40 samples; a
40-sample sigma reads 11 % high at one standard error. The hand figure of mirror.m1 was printed as -0.648
before, a figure that the study does not give. Before:

| device | size (um) | sigma V_T (mV) | gm/I (1/V) | by hand (%/mV) | 1 mV shift (%/mV) | share (%) |
|---|---|---|---|---|---|---|
| ma | n 5/2 x4 | 1.297 | 18.3 | +3.113 | +3.048 | +3.951 |
| mirror.mr | p 4/4 x2 | 2.121 | 10.4 | +1.745 | +1.695 | +3.596 |
| mirror.m1 | p 4/4 x2 | 2.121 | 10.3 | -1.734 | -1.691 | -3.588 |
| mc | n 5/2 x3 | 1.497 | 18.2 | -1.823 | -1.757 | -2.631 |
| ds4 | p 4/2 x16 | 1.061 | 19.8 | +1.129 | +1.098 | +1.165 |
| df | p 4/2 x12 | 1.225 | 19.8 | +0.847 | +0.822 | +1.007 |
| ob | p 4/2 x64 | 0.530 | 19.7 | -1.592 | -1.550 | -0.822 |
| mb | n 5/2 x16 | 0.648 | 18.5 | -1.286 | -1.246 | -0.808 |
| tails.mr | n 6/8 x2 | 0.837 | 9.4 | +0.940 | +0.931 | +0.779 |
| ol3 | p 4/2 x8 | 1.500 | 19.7 | -0.200 | -0.195 | -0.292 |
| ol2 | p 4/2 x4 | 2.121 | 19.7 | -0.100 | -0.098 | -0.207 |
| ol1 | p 4/2 x2 | 3.000 | 19.7 | -0.050 | -0.049 | -0.147 |
| ol0 | p 4/2 x1 | 4.243 | 19.6 | -0.025 | -0.025 | -0.104 |
| tails.m1 | n 6/8 x2 | 0.837 | 9.4 | -0.117 | -0.117 | -0.098 |
| tails.m2 | n 6/8 x2 | 0.837 | 9.4 | -0.117 | -0.117 | -0.098 |
| tails.m3 | n 6/8 x2 | 0.837 | 9.4 | -0.117 | -0.117 | -0.098 |
| tails.m4 | n 6/8 x2 | 0.837 | 9.4 | -0.117 | -0.117 | -0.098 |
| tails.m5 | n 6/8 x2 | 0.837 | 9.4 | -0.117 | -0.117 | -0.098 |
| tails.m6 | n 6/8 x2 | 0.837 | 9.4 | -0.117 | -0.117 | -0.098 |
| tails.m7 | n 6/8 x2 | 0.837 | 9.4 | -0.117 | -0.117 | -0.098 |
| tails.m8 | n 6/8 x2 | 0.837 | 9.4 | -0.117 | -0.117 | -0.098 |
| cb | p 4/0.5 x4 | 4.243 | 18.4 |  | -0.008 | -0.034 |

Root sum of squares 7.27 % (shifts) and 7.47 % (by hand), against 7.40 % over the 40 samples.
tests/test_bias_mismatch.py holds the hand figures of M_a, M_b, M_c, the core mirror, the ratio stage
and the master to the shifts within 10 %.

## Trim reach with mismatch

`PYTHONPATH=. .venv/bin/python -m study.bias_reach --jobs 3` puts four `ota_deg` (schematic) in the LF
connection on the bias, each node on a kit MIM capacitor sized for the extracted capacitor view of the
first unit counts (C_j less the OTA's node capacitance, study/lf4_ota.py), runs all 32 codes in each sample
and trims the sample to the code whose fc lies nearest 455 kHz. 40 samples at ff_cold and at ss_hot. The
runs of 2026-12-24: the repaired schematic at 20:46 UTC (66 s), the extracted bias (`--bias
build/extracted/bias_cgm.spice`) at 20:43 UTC (195 s) and the first drawing (`--bias` with the netlist of
the parent of b538add) at 20:47 UTC (67 s):

| bias | corner | fc within 1.5 % | deviation at most 0.5 dB | at code 0 or 31 | codes used | worst fc error (%) | worst deviation (dB) |
|---|---|---|---|---|---|---|---|
| first drawing, schematic | ff_cold | 38 of 40 | 39 of 40 | 3 | 0 to 9 | +5.75 | 0.956 |
| first drawing, schematic | ss_hot | 40 of 40 | 40 of 40 | 0 | 27 to 30 | +1.00 | 0.333 |
| repaired, schematic | ff_cold | 40 of 40 | 40 of 40 | 0 | 2 to 5 | -1.28 | 0.391 |
| repaired, schematic | ss_hot | 40 of 40 | 40 of 40 | 0 | 27 to 29 | +0.95 | 0.336 |
| repaired, extracted | ff_cold | 40 of 40 | 40 of 40 | 0 | 2 to 5 | -1.35 | 0.383 |
| repaired, extracted | ss_hot | 40 of 40 | 40 of 40 | 0 | 28 | -0.75 | 0.351 |

In the first drawing seeds 15 and 40 at ff_cold stay above 455 kHz at code 0 (+5.75 % and +2.62 %). The
OTA's netlist now carries the 0.88 pF lead of the laid-out filter, where the earlier runs had 0.81 pF, so
the worst errors and deviations moved by a few tenths (the repaired schematic read +1.34 % and 0.418 dB
at ff_cold before, the extracted bias -1.18 % and 0.298 dB at ss_hot).

Without mismatch (`--nominal`, the same three views, 20:46 to 20:49 UTC), the filter's own need leaves
these codes of 3 % between 455 kHz and fc at code 0 and at code 31:

| bias | ff_cold, below | ss_hot, above | before, with the 0.81 pF lead |
|---|---|---|---|
| first drawing, schematic | 2.31 | 1.87 | 2.26 / 2.14 |
| repaired, schematic | 3.08 | 2.08 | 3.03 / 2.37 |
| repaired, extracted | 3.23 | 2.05 | 3.03 / 2.30 |

The OTA netlist of commit 0b0a7b0, with the 0.81 pF lead, reads 3.03 and 2.37 on the repaired schematic
with the kit's init (`--ota` with that netlist, 20:49 UTC), the figures of the run without it: the lead
alone took 0.29 codes off the top. The repaired bias thus leaves two codes or more at both ends, and the
first drawing now falls under two at the top. At the top the filter's own need sits 0.9 codes short of
the study's (2.97 codes in `bias_span_high`), as the design review's R28 found. The filter's `trim_span`
rows judge it again on the filter itself.

## Rows

`signoff/filter.toml`, at the seven corners on the extracted cells; figures of the run `signoff run
signoff/filter.toml` (2026-12-24, this repair). The span rows were read again with the present target
table by `signoff sim signoff/filter.toml bias_trim -j 3` (2026-12-24 19:07 UTC), which gives the same
figures. Tails not under test are held at 0.6 V, about an OTA's source voltage.

| row | figure | limit | measured (worst corner) |
|---|---|---|---|
| `bias_iref` | V(R_B) / R_B, code 15 | 0.6 to 2.4 uA | 0.864 (ss_cold) to 1.734 uA (ff_hot) |
| `bias_tail_design` | mean tail current, code 15, tt | 2.565 to 2.835 uA | 2.687 uA |
| `bias_tail` | mean tail current, code 15 | 1.35 to 5.4 uA | 1.825 (ss_cold) to 4.033 uA |
| `bias_tail_spread` | largest less smallest tail over the mean | at most 1 % | 0.000 % |
| `bias_vcasc` | vcasc less a copy of the replica fed the mean tail current | -25 to 25 mV | -4.58 mV (ff_hot) |
| `bias_step_max` | largest gm_eff step, 32 codes | at most 3 % | 2.89 % (ss_cold) |
| `bias_step_min` | smallest gm_eff step | at least 0.5 % | 2.45 % (ff_hot) |
| `bias_span_low` | codes of 3 % from code 0 below the need | at least 2 | 3.27 (ff_cold) |
| `bias_span_high` | codes of 3 % from code 31 above the need | at least 2 | 2.97 (ss_hot) |
| `bias_margin` | least V_DS - V_DSsat, 32 codes | at least 0.1 V | 0.195 V (ff_hot, a tail at code 31) |
| `bias_start_fast` | reference 40 us after a 10 us ramp | at least 0.6 uA | 0.864 uA (ss_cold) |
| `bias_start_slow` | reference 0.2 ms after a 1 ms ramp | at least 0.6 uA | 0.864 uA (ss_cold) |
| `bias_start_supply` | supply where the reference reaches half its value, 1 ms ramp | at most 2.5 V | 1.25 V (ss_cold) |
| `bias_start_dc_up`, `bias_start_dc_down` | reference at full supply after DC sweeps | at least 0.6 uA | 0.864 uA (ss_cold) |
| `bias_startup_off` | start-up device current over the reference, full supply | at most 1 % | 0.011 % (ff_hot) |
| `bias_tail_offset_sigma` | (I_tb1 - I_ta1) R/2, 40 samples, tt | at most 0.70 mV | 0.314 mV |
| `bias_tail_mc_sigma` | sigma over mean of the eight tails' mean, code 15, 40 samples, tt | at most 2.0 % | 1.72 % |

The reference rows read R_B's voltage over a copy of R_B in the bench, segment for segment
(tests/test_bias_hand.py holds the copy's count to R_B's). The gm_eff rows run benches/bias_trim.sp, one
`ota_deg` on the first tail pair with `vcasc` from the bias, all 32 codes in one deck;
benches/trim_sweep.py reads the log. The margin leaves out the PMOS 4/0.5 switches and steering devices,
the start-up devices and devices that carry under 1 nA (segments switched out); a test holds the skipped
sizes to the netlist's switches. The OTA's own devices on that tail pair carry 11.6 uA a tail at code 31,
ff_hot, beyond the 8.6 uA end of `ota_margin`.

## Start-up

The start-up device ms pulls the PMOS gate node `p` down while the sense device ms2, a leg of the core's
NMOS mirror, is off; once the core runs, ms2 holds ms's gate low against the pull-up's 0.3 to 0.6 uA, and
ms carries at most 0.011 % of the reference. With the start-up, the reference is up at 1.02 to 1.25 V of
supply on the 1 ms ramp.

The core's zero state is unstable: in weak inversion its loop gain at vanishing current is K. On the
extraction the coupling between `n1` and `p` and the junctions seed the loop, and the core without ms
still starts. In the repaired cell it starts near the start of the ramp at six corners, and at tt only
after the ramp has ended (3.68 V of the ramp's line, 1 ms ramp), so the planted fault `startup_removed`
(tests/faults/startup_removed.patch) is caught by `bias_start_supply` at tt alone; the first drawing was
caught at the three cold corners. The ramp rows at full supply pass without ms on the extraction, so they
do not catch it.

## Characterisation

`PYTHONPATH=. .venv/bin/python -m study.bias_curve --jobs 3` (27 s, 2026-12-24 19:11 UTC) on the extracted
netlists of bias_cgm and ota_deg (`signoff extract signoff/filter.toml bias_cgm ota_deg`, 19:06 UTC):
gm_eff of one OTA (uS) against the code. With the kit's init the study reads every gm_eff of signoff's
bias_trim run to the last digit, so its steps, spans and margins are the rows'. Without the init its
ss_hot, ff_cold and ff_hot columns read up to 1.8 % off (23.10 uS at ff_hot, code 0), and ff_hot kept
4.17 codes below the need in place of 4.77.

| code | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| 0 | 20.03 | 20.08 | 19.36 | 17.53 | 17.15 | 23.67 | 22.69 |
| 1 | 20.60 | 20.65 | 19.89 | 18.04 | 17.62 | 24.34 | 23.31 |
| 2 | 21.17 | 21.24 | 20.43 | 18.55 | 18.10 | 25.02 | 23.94 |
| 3 | 21.76 | 21.85 | 20.99 | 19.09 | 18.60 | 25.73 | 24.58 |
| 4 | 22.36 | 22.46 | 21.55 | 19.63 | 19.10 | 26.44 | 25.23 |
| 5 | 22.97 | 23.09 | 22.13 | 20.18 | 19.61 | 27.17 | 25.89 |
| 6 | 23.60 | 23.74 | 22.72 | 20.76 | 20.13 | 27.92 | 26.57 |
| 7 | 24.24 | 24.40 | 23.32 | 21.34 | 20.67 | 28.69 | 27.27 |
| 8 | 24.89 | 25.07 | 23.93 | 21.93 | 21.21 | 29.46 | 27.96 |
| 9 | 25.56 | 25.76 | 24.56 | 22.55 | 21.77 | 30.26 | 28.69 |
| 10 | 26.25 | 26.47 | 25.20 | 23.18 | 22.34 | 31.09 | 29.43 |
| 11 | 26.96 | 27.20 | 25.86 | 23.82 | 22.93 | 31.93 | 30.18 |
| 12 | 27.67 | 27.95 | 26.53 | 24.48 | 23.52 | 32.79 | 30.95 |
| 13 | 28.41 | 28.72 | 27.22 | 25.17 | 24.14 | 33.67 | 31.74 |
| 14 | 29.17 | 29.50 | 27.92 | 25.87 | 24.76 | 34.58 | 32.54 |
| 15 | 29.95 | 30.31 | 28.64 | 26.59 | 25.40 | 35.51 | 33.36 |
| 16 | 30.72 | 31.11 | 29.35 | 27.30 | 26.04 | 36.43 | 34.18 |
| 17 | 31.53 | 31.97 | 30.11 | 28.06 | 26.71 | 37.41 | 35.04 |
| 18 | 32.37 | 32.84 | 30.88 | 28.84 | 27.40 | 38.41 | 35.92 |
| 19 | 33.22 | 33.74 | 31.67 | 29.64 | 28.10 | 39.44 | 36.82 |
| 20 | 34.10 | 34.66 | 32.48 | 30.46 | 28.82 | 40.49 | 37.74 |
| 21 | 35.00 | 35.60 | 33.31 | 31.31 | 29.57 | 41.58 | 38.69 |
| 22 | 35.93 | 36.58 | 34.16 | 32.18 | 30.33 | 42.69 | 39.66 |
| 23 | 36.88 | 37.58 | 35.03 | 33.08 | 31.11 | 43.83 | 40.65 |
| 24 | 37.85 | 38.60 | 35.92 | 33.99 | 31.90 | 45.00 | 41.66 |
| 25 | 38.86 | 39.67 | 36.84 | 34.95 | 32.72 | 46.21 | 42.71 |
| 26 | 39.89 | 40.76 | 37.79 | 35.93 | 33.57 | 47.45 | 43.78 |
| 27 | 40.96 | 41.89 | 38.76 | 36.95 | 34.44 | 48.74 | 44.89 |
| 28 | 42.05 | 43.05 | 39.76 | 37.99 | 35.34 | 50.06 | 46.03 |
| 29 | 43.18 | 44.25 | 40.80 | 39.07 | 36.27 | 51.42 | 47.20 |
| 30 | 44.35 | 45.49 | 41.87 | 40.19 | 37.22 | 52.83 | 48.42 |
| 31 | 45.56 | 46.77 | 42.98 | 41.34 | 38.22 | 54.29 | 49.68 |

| corner | largest step (%) | smallest step (%) | codes below the need | codes above | schematic view: below / above | least margin (V) |
|---|---|---|---|---|---|---|
| tt | 2.81 | 2.57 | 13.61 | 14.19 | 10.80 / 17.00 | 0.333 |
| tt_cold | 2.87 | 2.65 | 13.48 | 15.12 | 10.67 / 17.94 | 0.365 |
| tt_hot | 2.75 | 2.49 | 14.93 | 12.05 | 12.10 / 14.88 | 0.222 |
| ss_cold | 2.89 | 2.68 | 22.91 | 6.12 | 19.98 / 9.05 | 0.360 |
| ss_hot | 2.76 | 2.48 | 24.14 | 2.97 | 21.11 / 6.00 | 0.241 |
| ff_cold | 2.83 | 2.60 | 3.27 | 24.81 | 0.54 / 27.55 | 0.365 |
| ff_hot | 2.71 | 2.45 | 4.77 | 21.73 | 2.02 / 24.48 | 0.195 |

Supply current at codes 15 and 31: the bias's own current from vdd with the tails held at 0.6 V, and
the filter's estimate, the bias and its eight tails (each OTA draws its two tails from vdd). The supply
row judges the trimmed code; code 31 is reported here (design review R10).

| corner | code 15: bias (uA) | tail (uA) | bias and 8 tails (uA) | code 31: bias (uA) | tail (uA) | bias and 8 tails (uA) |
|---|---|---|---|---|---|---|
| tt | 9.87 | 2.69 | 31.4 | 19.36 | 7.71 | 81.1 |
| tt_cold | 8.02 | 2.09 | 24.8 | 15.45 | 6.04 | 63.8 |
| tt_hot | 12.23 | 3.43 | 39.7 | 24.29 | 9.78 | 102.5 |
| ss_cold | 7.06 | 1.82 | 21.7 | 13.51 | 5.26 | 55.6 |
| ss_hot | 10.86 | 3.04 | 35.2 | 21.45 | 8.63 | 90.5 |
| ff_cold | 9.37 | 2.47 | 29.1 | 18.12 | 7.11 | 75.0 |
| ff_hot | 14.30 | 4.03 | 46.6 | 28.38 | 11.44 | 119.9 |

## Hand calculation

tests/test_bias_hand.py holds the weak-inversion law against ngspice (schematic, tt, code 15): I_ref =
n U_T ln K / R_B = 1.076 uA with n = 1.35, I_tail = I_ref x 3/4 x 77/27 = 2.302 uA, and gm_eff = gm / (1 +
gm R/2) with gm = (ln K / R_B) I_tail / I_ref, 37.9 uS. The weak-inversion gm reads high for the pair in
moderate inversion; the test's band is 1.35 either way, so half or twice any figure fails.

## Crossings

Once, outside CI: `PYTHONPATH=. .venv/bin/python -m study.bias_crossings --jobs 3` (30 s, 2026-12-24
19:14 UTC) on the extracted cell, the reference-current and start-up benches at the crossings that the
specification's ranges allow.

| crossing | iref_ua | tail_ua | tail_spread_pct | vcasc_v | vcasc_error_mv | ref_fast_ua | ref_slow_ua | start_vdd_v | ref_up_ua | ref_down_ua | startup_pct | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_3v0 | 0.8559 | 1.726 | 8.039e-10 | 1.386 | -1.679 | 0.8559 | 0.8557 | 1.247 | 0.8559 | 0.8559 | 0.0002077 | none |
| ff_hot_3v0 | 1.724 | 3.905 | 7.109e-10 | 1.255 | -3.796 | 1.724 | 1.724 | 1.021 | 1.724 | 1.724 | 0.01073 | none |
| ss_low_rc_cold | 1.146 | 2.403 | 0 | 1.596 | -2.274 | 1.146 | 1.146 | 1.26 | 1.146 | 1.146 | 0.0001798 | none |
| ss_low_rc_hot | 1.756 | 4.012 | 3.459e-10 | 1.434 | -4.443 | 1.756 | 1.756 | 1.047 | 1.756 | 1.756 | 0.004241 | none |
| ff_high_rc_cold | 0.8544 | 1.876 | 1.479e-09 | 1.756 | -2.172 | 0.8544 | 0.8543 | 1.167 | 0.8544 | 0.8544 | 0.0002532 | none |
| ff_high_rc_hot | 1.301 | 3.057 | 2.27e-10 | 1.675 | -3.936 | 1.301 | 1.301 | 1.056 | 1.301 | 1.301 | 0.01514 | none |

Every crossing meets the rows' limits. With the kit's init the tail current moved by up to 2.3 %
(ff_high_rc_hot, 3.13 uA without it) and vcasc by up to 12 mV; the reference and start-up figures
did not move beyond their last digit.

## Known weaknesses

- The step rows run without mismatch. With mismatch (tt, the schematics, seeds 1 to 10 of
  tests/test_bias_mismatch.py) the largest step exceeds 3 % in five samples, at most 3.42 %, at the
  binary transitions of the ratio stage; over seeds 1 to 40 it does in 26, at most 3.96 %. The smallest
  step stays at 0.93 % or more, so the law is monotonic. The first drawing read seven of ten, at most
  3.75 %, and 28 of 40, at most 5.39 %: the 16/2 fingers halved the transitions' sigma, but the nominal
  steps now take 2.4 % to 2.9 % of the 3 %. The test is an expected failure, listed in docs/misses.md.
- The common current's sigma is 2.15 % at ff_cold on the schematic over seeds 1 to 40, and 1.87 % at
  code 15 (2.02 % at code 0) over seeds 1 to 200 (`study.bias_mismatch --samples 200 --corners
  tt,ff_cold`, where tt reads 1.52 %), about the 2.0 % that the row holds at tt. The bottom end keeps
  3.27 codes of 3 % at ff_cold, so 3 sigma of gm_eff there (3 x 0.67 x 2.15 % = 4.3 %) takes under half of
  it, and the trim reach at ff_cold lands every sample within 1.5 %.
- `bias_tail_spread` on a capacitance-only extraction sees no IR drop; it catches a wrong finger count
  or a miswired output, not wiring resistance.
- `bias_startup_off` reads a copy of ms driven at ms's gate and drain voltages, so it reads the current
  that ms would carry, present or not.
