Design review
=============

Each finding of the design review stands here as one row: the case that fails, its severity, the fix
or the reason for none, and the test or run that covers it. R1 to R40 are the findings of the document
"Design review of the BAOCEL plan" (its first table and its section "Later findings"). S1 and S2 are the
cases of the issue "Cases from a second review of the plan". D rows are findings on the design that the
project's own runs made, and G rows findings on the geometric check. A finding is closed only by the test
or run named in its row. While the part that a row bears on is unbuilt, the row is open and names the
issue that builds it and the row of ``signoff/pending`` that holds it.

Severity:

high
   As found, a binding row of the specification fails, or a check or bench passes what it must fail.
medium
   A margin, a budget or CI's time is spent; the row can still pass.
low
   A figure or a report reads wrong, and no row moves.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by; state
   * - R1
     - A linear 5-bit binary trim cannot meet the step or the range: ff_cold trims near code 0, where one
       code moves fc 4 % to 7 %, and ss_hot lands 4.6 % to 11 % low.
     - high
     - The span is sized from the measured gm_eff(I); the code law is near a constant ratio in gm_eff,
       monotonic (BAOCEL architecture, section 7.2).
     - ``bias_cgm``'s law (62 + c) / (42 - c): the 32-code sweep with one ``ota_deg`` at seven corners on
       the extracted cells, steps of 2.45 % to 2.89 % in gm_eff, 3.27 codes or more below the need at
       code 0 and 2.97 above it at code 31 (rows ``bias_step_max``, ``bias_step_min``, ``bias_span_low``,
       ``bias_span_high``; ``signoff run signoff/filter.toml``, 2026-12-24, after the bias repair of issue
       23; docs/bias.md). Answered; held by the CI run.
   * - R2
     - The successive approximation keeps the largest code below 455 kHz, so fc lands up to a whole step
       low; 2.5 % low reads 0.46 dB at 455 kHz, and the gain loss takes it past 0.5 dB.
     - high
     - One run at code + 1 after the five decisions, and the nearer code is kept (architecture, section
       7.3).
     - Issue 24: the search of ``benches/filter_decks.py``, in every filter bench. On the ideal network
       (tests/test_filter_benches.py) it keeps code 13 with 455 kHz 0.2 % below the midpoint between
       codes 13 and 14 and code 14 with it 0.2 % above. At seven corners of the schematic it picks the
       code that a 32-code sweep finds nearest (``study.filter_sweep``, 2026-12-24 10:45 UTC), and fc
       lands from -1.13 % to +0.86 % (``signoff run signoff/filter.toml``, 2026-12-24 10:39 UTC). Answered; held by CI.
   * - R3
     - At 50 points a decade from 1 kHz the grid steps from 436.5 to 457.1 kHz, so a true 0.55 dB reads
       0.46 dB and passes.
     - high
     - The sweep starts at 455 Hz, so 455 kHz is a grid point; every measure is tested on the ideal
       network with every tau scaled by 1/0.97.
     - Issue 24: the ac bench sweeps from 455 Hz; on the ideal network with every tau scaled by 1/0.97 it
       reads 0.561 dB and -3.00 % (tests/test_filter_benches.py). Answered; held by CI.
   * - R4
     - The ABBA pair had one common source. A resistor between two ends of one net leaves gm_eff at
       45.6 uS and fc near 690 kHz untrimmed, or LVS fails against a merged layout.
     - high
     - The pair has ports ``sa`` and ``sb``; diffusion is shared only within one device; the dummies stand
       on their own diffusion.
     - ``pair_abba_w60l2_split`` (the OTA input pair), ``_w20l2_split`` and ``_w120l2_split``: signoff's
       LVS matches ``sa`` and ``sb`` (``signoff run signoff/primitives.toml``); ``mos_row.islands`` keeps
       diffusion within one device (tests/test_primitives.py); the AB/AB fault is planted on the split
       pairs and caught by the geometric check (fault ``pair_ab_ab``). Closed by the CI run of
       ``signoff run signoff/primitives.toml``.
   * - R5
     - The offset budget had no room for the mean: the sigma terms give 9.6 mV at 3 sigma, and the
       mirror's V_DS difference adds 1 to 1.45 mV an OTA, doubled by OTA1 and OTA3: 12.5 to 14 mV.
     - high
     - A budget for each term and for the mean an OTA (architecture, section 7.2), each term held by a
       row of its own.
     - The pair's row ``pair_offset_sigma`` (40 samples at tt, at most 1.5 mV) and its hand calculation
       (tests/test_pair_offset_hand.py). The 20/2 pair read 1.866 mV over 40 samples on its extracted
       layout (``signoff run signoff/primitives.toml --only spec``, 2026-12-23 21:03 UTC), 1.834 mV by hand
       (11.6 mV um / sqrt(40 um2)); the finding's "1.3 mV (pair)" is one device's sigma, and the pair's
       difference is sqrt(2) larger. A 40/2 pair, 1.297 mV by hand, read 1.648 mV over 40 samples and
       1.374 mV over 300 (``signoff sim signoff/primitives.toml pair_offset --samples 300``, same day): a
       40-sample sigma reads 11 % high at one standard error, and the pair is sized with that margin.
       The OTA pair is 60/2 a device (six fingers of 10/2): 1.059 mV by hand, 1.227 mV over 40 samples
       (``signoff run signoff/primitives.toml``, 2026-12-23 21:18 UTC). ``mirror_load_mismatch`` (the
       20/8 PMOS load, at most 1.5 %: the 1.25 mV left beside the pair's 1.227 mV, over I/gm_eff = 83 mV)
       read 1.43 % over 40 samples on the extracted layout (``signoff run signoff/primitives.toml --only
       drc,lvs,pex,spec``, 2026-12-23 23:31 UTC) and 1.17 % over 300 (``signoff sim
       signoff/primitives.toml mirror_load --samples 300``, same hour); ``mirror_tail_pair_ratio`` (two
       outputs of the tail array, at most 2.0 %: R15's 0.70 mV over I_t R/2 = 34.9 mV) read 1.11 % over
       40 and 1.20 % over 300 (same runs). The OTA's offset table (docs/ota.md, offset budget), by hand
       and over 40 and 300 samples of the extracted ``ota_deg`` (``signoff run signoff/filter.toml`` and
       ``signoff sim signoff/filter.toml ota_offset --samples 300``, 2026-12-24): 1.58 mV by hand, 1.808 mV
       over 40 samples and 1.622 mV over 300, mean -0.208 and +0.220 mV; the built load 3/6 x 2 reads
       1.578 % over 40 (``mirror_load_w3l6_mismatch``, at most 1.39 %) and 1.390 % over 300; with the
       measured terms the filter's figure is 8.2 mV against 12. Pair and tail mirrors: met. The OTA's
       sigma row and the load's: unmet and out of reach, open by name (``filter:spec:ota_offset_sigma``,
       ``filter:spec:mirror_load_w3l6_mismatch``; D3).
   * - R6
     - Start-up was tested only where it cannot fail: a 1 ms ramp, or a DC operating point at ss_cold,
       can sit in the zero-current state and still pass the 150 uA maximum.
     - high
     - Ramps of 10 us and 1 ms, a DC sweep up and down, bias_ua with a minimum at every corner, a fault
       that removes the start-up device, no ``.nodeset`` on the core.
     - benches/bias_startup.sp: ramps of 10 us and 1 ms and DC sweeps up and down, the reference at least
       0.852 uA against 0.6 uA at every corner; the supply at which it starts, 1.28 V at worst against
       2.5 V (``bias_start_supply``); no ``.nodeset`` or ``.ic``. The fault ``startup_removed`` is caught
       by ``bias_start_supply`` (2.96 V at ss_cold): on the extraction the core without its start-up
       device still starts near the top of the ramp, so the ramp rows alone would not catch it
       (docs/bias.md). Answered; held by the CI run.
   * - R7
     - The halved-C2 response crosses -3 dB at 0.757, 1.27 and 1.41 of fc; trimmed to the first
       crossing it reads 1.8 dB of deviation and 3.8 dB at 910 kHz, not the predicted 3.2 dB.
     - medium
     - Two fault entries, deviation and atten_910k; fc is the first crossing everywhere.
     - Issue 24: the entries ``c2_half_units`` (``atten_910k/schematic``, 4.12 to 8.48 dB faulty) and
       ``c2_half_units_deviation`` (``deviation/schematic``, 1.73 to 2.26 dB faulty), both caught
       (``signoff run signoff/filter.toml``, 2026-12-24 10:39 UTC); on the ideal network the search takes the first of the three crossings
       (tests/test_filter_benches.py). Issue 25, on the layout's extraction with both views patched:
       ``atten_910k`` 4.96 to 11.12 dB and ``deviation`` 1.72 to 2.43 dB faulty, both caught
       (``signoff run signoff/filter.toml``, 2026-12-24 14:50 UTC). Answered.
   * - R8
     - Three spec faults that each rebuild, re-extract and rerun a row take 31.6 min; CI runs about
       75 min on 8 cores and 90 min or more on 2.
     - medium
     - A budget in core-minutes on two cores; fault builds remake only ``lf4_filter``; step times in
       every log.
     - Every step of ``make test`` prints its wall time (``tools/step``); ``python -m baocel layout``
       prints each cell's build time and ``python -m baocel geometry`` each cell's check time. signoff
       times its checks, not its cells: its DRC runs on one placement of all eleven primitives, its LVS,
       extraction and rows on all of them together. For the eleven cells, clean-clone ``.ci/run`` pinned
       to two cores with ``taskset -c 0,1``, 2026-12-23 23:44 UTC: DRC 21 s, LVS 10 s, extraction 10 s,
       rows 30 s, faults 43 s; signoff 73.5 s and ``make test`` 203.3 s in all, against 25.6 s and
       156.0 s for the six cells before (same pinning and day). Answered for Release 2's cells; the
       2-core release run is open.
   * - R9
     - A locked wildcard hides a row that was met and is missed again: gain_10k broken at ss_hot while
       offset still fails, and ``filter:spec:*`` keeps CI green.
     - high
     - ``signoff/pending`` names each open item, never a ``*``.
     - ``signoff lock`` passes; tests/test_pending.py. Closed.
   * - R10
     - At ff_hot the constant-gm current is 1.5 to 1.7 times typical; code 31 there draws 86 to 148 uA.
     - medium
     - The row is judged at the corner's trim code; code 31 is characterised in the datasheet.
     - Issue 24: the supply bench prints the current at the corner's code (the row) and at code 31.
       On the schematic, 17.6 to 57.8 uA at the corner's code and 55.7 to 121.6 uA at code 31, the
       most at ff_hot (``signoff run signoff/filter.toml``, 2026-12-24 10:39 UTC; docs/filter.md). Answered on the schematic; the row on the extraction
       is the layout issue's (``filter:spec:supply_current``).
   * - R11
     - A load mirror of 160 um2 at 2.5 uA puts its pole near 35 fc; that pole-zero pair costs 0.46 dB of
       deviation untrimmed and 0.18 dB after retrim, beside up to 0.25 dB of trim quantisation.
     - high
     - A budget for the OTA's excess phase and gain (architecture, section 7.1); the OTA's rows hold A0
       and the transconductance phase at 455 kHz.
     - ``ota_a0`` (at least 54 dB) and ``ota_phase`` (-1.5 to +1.25 deg at 455 kHz), limits from
       docs/calc/ota_excess_phase.py; the LF network with the OTA's measured Gm(jf) agrees with the
       transistor-level filter within 0.05 dB at every corner (docs/ota.md; tests/test_ota_study.py holds
       0.1 dB at tt). Measured on the extracted cell: A0 58.3 dB at worst, phase -1.496 deg at ff_hot
       (``signoff run signoff/filter.toml``, 2026-12-24). Answered; held by the CI run.
   * - R12
     - A 40/4 load in weak inversion leaves 1.65 mV of systematic offset an OTA (3.3 mV at the output);
       the other remedy, an 8/20 load, puts the mirror's pole at 4.1 fc and costs 1.99 dB of deviation.
     - high
     - A cascoded load, so that both drains see one V_DS; the V_SG remedy is struck.
     - ``ota_deg`` has a cascoded load (8/0.5 x 2 cascodes on ``vcasc``). Systematic offset 0.21 mV on
       the schematic without mismatch (study/lf4_ota.py), against R12's 1.65 mV; the row
       ``ota_offset_mean`` reads -0.208 mV over 40 samples and +0.220 mV over 300 (at most 1.0 mV).
       Answered; held by the CI run.
   * - R13
     - 27 steps of 2.5 % give at most 1.948 : 1 against a 1.90 : 1 span, so every step at every corner
       would have to lie between 2.41 % and 2.50 %.
     - high
     - The step bound follows from the +-1.5 % landing: at most 3 % a code, at least 0.5 %, monotonic;
       the law is near a constant ratio in gm_eff.
     - ``bias_step_max`` (at most 3 %) and ``bias_step_min`` (at least 0.5 %) over the 32-code sweep at
       seven corners: 2.89 % and 2.45 % at worst with the repaired bias (``signoff run
       signoff/filter.toml``, 2026-12-24). The steps are judged without mismatch (D6; docs/bias.md, known
       weaknesses). Answered; held by the CI run.
   * - R14
     - At 28 s a trimmed run, the filter's benches, offset samples and faults need 129 core-minutes, 65
       min wall at best on two cores, before the OTA's and the bias's own rows.
     - medium
     - Each issue states the core-minutes its rows add; the trim's bit decisions use a coarse AC sweep.
     - Every issue that adds rows; the release run pinned to two cores. Open until the release run.
   * - R15
     - The OTA row's 2.0 mV is measured with ideal tails; with the tails' 0.65 mV and 1.0 mV of mean an
       OTA the filter reads 10.9 mV, and a 40-sample run reads over 12 mV with a probability of 13 %.
     - medium
     - The OTA with ideal tails at most 1.75 mV, the tail array's share at most 0.70 mV, the mean at most
       1.0 mV an OTA: 10.0 mV at the filter.
     - The OTA's rows ``ota_offset_sigma`` (at most 1.75 mV) and ``ota_offset_mean`` (at most 1.0 mV):
       the mean is met (-0.208 mV), the sigma is not (1.808 mV over 40 samples, 1.622 mV over 300; D3),
       and stands open by name. The tail array's share is ``bias_tail_offset_sigma``: 0.314 mV over 40
       samples against 0.70 mV on the extracted bias (``signoff run signoff/filter.toml``, 2026-12-24,
       after the bias repair; 0.346 mV before).
   * - R16
     - A PMOS switch with its gate at 0 V is open (4.2 GOhm) at an NMOS diode's 0.9 V, and a fully-on
       NMOS switch has negative noise in the kit, so switched NMOS stages never switch and fc stays off by
       -27 % to +39 %.
     - high
     - Every trim switch in the PMOS domain; the unswitched NMOS mirrors below count in the supply row.
     - ``bias_cgm`` has no NMOS switch: the bits switch PMOS diode segments of the ratio stage and steer
       PMOS legs into the master NMOS diode. Every bit moves gm_eff by at least 2.45 % at every corner
       (``bias_step_min``). Answered; held by the CI run.
   * - R17
     - ``ac dec 50 455 4.55meg`` puts its point at 455000.0000000049 Hz, so a window that ends at 455 kHz
       ends at 434.5 kHz: the 1/0.97 network reads 0.465 dB there against 0.562 dB, and passes.
     - high
     - The window ends between 455 kHz and the next point; the bench voids the run unless the last
       point it used is 455 kHz within 1 Hz; the 1/0.97 case is a pytest case.
     - Issue 24: the window ends at 455.5 kHz, and the run prints "Error: the deviation window ends ..."
       and no deviation unless its last point is 455 kHz within 1 Hz, which signoff counts as a void run
       (tried on a sweep moved by 2 Hz); the pytest cases move the sweep by 0.5 Hz, which passes, and
       by 2 Hz, which voids (tests/test_filter_benches.py). Answered; held by CI.
   * - R18
     - A fault planted on a row with no margin cannot be told from a miss: if a corner misses deviation,
       ``c2_half_units`` on deviation can never count as caught.
     - medium
     - ``c2_half_units`` is caught on atten_910k (24.1 dB clean, 3.76 dB faulty); its deviation entry
       stands by name while deviation is open; each fault names a row passed with margin.
     - Issue 24: ``deviation/schematic`` passes at 0.258 dB at worst, so both entries count, and both
       are caught (``signoff run signoff/filter.toml``, 2026-12-24 10:39 UTC). On the layout's
       extraction ``deviation`` passes at 0.350 dB and ``atten_910k`` at 23.08 dB, and all four entries
       are caught (2026-12-24 14:50 UTC). Answered.
   * - R19
     - The offset row and its fault are 80 of 129 trimmed runs, 60 of the 120 core-minutes that two
       cores give in an hour.
     - medium
     - The offset bench trims on the coarse grid alone; the ac bench runs at one end of the output load
       range and ``deviation_loaded`` at the other.
     - Issue 24: the offset bench makes the five coarse decisions only; the ac bench runs at 0.5 pF and
       ``deviation_loaded`` at none. A trimmed run of the schematic takes about 2 s; the closing note of
       issue 24 gives the core-minutes. Answered; held by CI.
   * - R20
     - Unit counts that leave out the array's wiring leave every extracted node 7.5 % heavy: at ss_hot the
       search reaches code 31, fc lands 0.3 % to 2.3 % low and the filter reads 0.55 dB; the code + 1
       run asks for code 32.
     - high
     - The counts take each unit with its share of the wiring and each node's OTA capacitance; the trim's
       end margins hold on both views, or the view that runs out is named; no code + 1 run at code 31.
     - Issue 24: the counts (50, 50, 34, 10 of 12.06 um) take each unit's share of the extracted
       array's wiring and each node's extracted OTA capacitance: the totals are 0.993 to 1.007 C_j
       (docs/sizing.md). The search skips code + 1 at code 31 (tests/test_filter_benches.py). Issue 25:
       the laid-out block's extraction holds every node at 0.993 to 1.007 C_j with its own wiring
       (``study.filter_nodes``), and the trim keeps 2.68 codes at ff_cold and 2.20 at ss_hot
       (``signoff run signoff/filter.toml``, 2026-12-24 14:50 UTC). The schematic, 8 % light, is no longer judged. Answered.
   * - R21
     - The weak-inversion 20/8 x 4 load lags the mirrored half of the current 7.4 deg at 455 kHz; the
       trimmed filter reads 0.72 (tt), 0.58 (ss_hot) and 0.87 dB (ff_cold) of deviation.
     - high
     - The load is sized by its pole and its mismatch together, in moderate to strong inversion with a
       short channel, and a MIM lead capacitor across the degeneration trims what is left.
     - study/lf4_ota.py, five loads and three leads at seven corners on both views (docs/ota.md):
       20/8 x 4 reads 0.760 dB at 0.81 pF, 2/6 x 2 0.341 dB and the built 3/6 x 2 0.354 dB (extracted
       view) and 0.398 dB (schematic view), fc landed 1.5 % either side. Answered; the offset side is D3.
   * - R22
     - Held at 0.3 V of V_SD, the 2/6 x 2 load is below V_DSsat at six corners, and the filter reads 0.63
       to 0.65 dB at tt_hot, ss_hot and ff_hot landed exactly.
     - high
     - Every device of the OTA at V_SD >= V_DSsat + 0.1 V at every corner and over the trim's current
       range; the operating-point bench prints ``vdsat``.
     - ``ota_margin`` at 1.2 and 8.6 uA a tail, every device's ``vdsat`` read by benches/margin.py: 0.163 V
       at worst over the seven corners (``signoff run signoff/filter.toml``, 2026-12-24), and 0.163 V at
       the crossings with a 3.0 V supply (study/crossings.py). A 2/6 load held at most 0.086 V with any
       replica and cascode tried; 3/6 x 2 with 8/0.5 cascodes holds it. Answered; held by the CI run.
   * - R23
     - A self-biased cascode does not follow the trim: I R_b runs from 0.13 V (ff_cold) to 0.82 V
       (ss_hot), the input NMOS leaves saturation at ss_hot and the search ends at code 31; R_b C adds
       lag.
     - high
     - A replica bias: one diode-connected PMOS of the load's width and 2.5 times its length, fed by one
       more tail-array output, shared by the four OTAs.
     - The OTA's benches bias ``vcasc`` with the replica, 3/15 x 2 (2.5 times the load's length) fed
       with the tail current; at 3 times, the output cascode kept 0.034 V at ff, 125 C, 3.0 V and 8.6 uA
       (study/crossings.py). In ``bias_cgm`` the replica (3/15 x 2) takes the ninth output of the tail
       array; ``bias_vcasc`` holds its gate within 25 mV of the benches' replica (-4.6 mV at worst) and
       ``bias_margin`` every bias device at 0.200 V or more over the 32 codes. Answered; held by the CI run.
   * - R24
     - The lead window was measured at exact landing and without junctions; with +-1.5 % landing and
       junctions, 0.41 pF reads 0.46 dB and 1.22 pF 0.58 dB: a window near 0.8 pF with 0.02 dB to spare.
     - medium
     - The lead is sized at +-1.5 % landing on both views, with the generator's junction areas and the
       mirror gate's wiring; a pytest case holds the +-1.5 % figure.
     - The lead is two 14.09 um MIM units, 0.81 pF; 0.40 and 1.2 pF read 0.439 and 0.553 dB with the
       built load (study/lf4_ota.py, docs/ota.md); tests/test_ota_study.py holds 0.40 dB at tt with fc
       landed 1.5 % high and low. Answered; held by the CI run.
   * - R25
     - With the lead, ss_hot needs 35.5 uS where a row following C(corner)/C(tt) asks 34.1 uS (1.4
       codes), and two codes of margin need a top of 8.6 uA.
     - high
     - The tail current spans at least 1.2 to 8.6 uA; the bias's span rows take their targets corner by
       corner from the OTA study, or judge fc of the filter at codes 0 and 31.
     - The span rows take their targets corner by corner from study/bias_targets.csv (the OTA study's
       landing, extracted capacitor view): 3.27 codes below at ff_cold and 2.97 above at ss_hot at worst
       with the repaired bias (2.42 and 2.68 before). The schematic view holds 0.39 codes at ff_cold's
       bottom (D5). fc of the filter at codes 0 and 31 without mismatch: 3.03 codes below at ff_cold and
       2.30 above at ss_hot (study/bias_reach.py, extracted bias, docs/bias.md). The filter's own rows
       ``trim_span_low`` and ``trim_span_high`` judge fc at codes 0 and 31: on the schematic 4.50 codes
       at ss_hot and -0.001 at ff_cold on the schematic; on the layout's extraction 2.68 codes at ff_cold
       and 2.20 at ss_hot (``signoff run signoff/filter.toml``, 2026-12-24 14:50 UTC; docs/filter.md). Answered.
   * - R26
     - A constant current ratio a code keeps every step at most 3 % only for r <= 1.043, which spans
       3.69 : 1 against the 4.75 : 1 needed; ss_hot then reaches 435 kHz at code 31.
     - high
     - The current ratio a code grows with the code, about 4.5 % at the bottom to 11.5 % at the top; or
       a reference that tracks the degenerated pair's gm_eff.
     - study/trim_law.py: the best constant ratio reads 3.81 % at worst, a hyperbolic law 3.89 %, and
       (a + c) / (n - c) 2.69 % (docs/bias.md, on the repaired reference). The built law (62 + c) / (42 -
       c), whose current ratio grows from 4.1 % to 10.3 % a code: 2.45 % to 2.89 % at seven corners.
       Answered; held by the CI run.
   * - R27
     - The mean of the eight tails moves with mismatch by sigma 7.1 % (tt) and 8.8 % (ff_cold), from the
       reference and its weak-inversion copy; four OTAs on the bias, each sample trimmed at ff_cold, miss
       fc in 2 of 40 samples (+7.2 %, +4.1 %) because code 0 cannot bring fc down.
     - high
     - A row of the bias, the common tail current's sigma over 40 samples at most 2.0 %; the copy devices
       larger or out of weak inversion. The filter's reach with mismatch is a row of the filter.
     - Repaired in issue 23: M_c copies M_b through R_C at M_b's current density instead of copying M_a's
       gate in weak inversion, K = 8, the core mirror 24/8 x 2, the ratio stage's fingers 16/2 (docs/bias.md,
       common tail mismatch). ``bias_tail_mc_sigma`` reads 1.72 % on the extracted cell against 2.0 %
       (``signoff run signoff/filter.toml``, 2026-12-24); over 40 schematic samples 7.40 % before and
       1.77 % after at tt, 9.09 % and 2.15 % at ff_cold, 5.80 % and 1.38 % at ss_hot
       (``study.bias_mismatch``); each device's share by hand and by a gate shift agree within 10 %
       (tests/test_bias_mismatch.py). Trimmed to the nearest code, 38 of 40 samples landed within 1.5 %
       at ff_cold before and 40 of 40 after, and 40 of 40 at ss_hot both times (``study.bias_reach``).
       The filter's rows ``trim_reach_low`` (code 0 at ff_cold) and ``trim_reach_high`` (code 31 at
       ss_hot), 40 samples: on the schematic 38 of 40 under one code at ff_cold (open by name, the light
       schematic) and every sample over 4.17 codes at ss_hot; on the layout's extraction every sample
       holds, 1.50 and 1.96 codes at worst (``signoff run signoff/filter.toml``, 2026-12-24 14:50 UTC; docs/filter.md).
       The filter itself retrimmed by its own search over the study's seeds 1 to 40 on the extraction
       (``study.filter_mc``, 2026-12-24 22:57 UTC): at tt, ff_cold and ss_hot every sample lands fc
       within 1.5 % and meets the deviation row with 0.5 pF on ``out``; without the load 16 of 40 miss
       0.5 dB at ff_cold (D8). Answered, D8 open.
   * - R28
     - The filter's own need leaves 1.8 codes at each end where the span rows read 2.4 and 2.7 codes:
       the study's need and the filter's differ by about half a code.
     - high
     - The law keeps at least 2.5 codes at both ends against the study's need with every step at most
       3 %, or a run of the filter's own need shows two.
     - Both: the law (62 + c) / (42 - c) keeps 3.27 codes at ff_cold and 2.97 at ss_hot against the
       study's need with steps of 2.89 % at most (``bias_span_low``, ``bias_span_high``,
       ``bias_step_max``), and four ``ota_deg`` on the extracted bias leave 3.03 and 2.30 codes of the
       filter's own need (``study.bias_reach --nominal``; the first drawing's schematic read 2.26 and 2.14).
       The top sits 0.67 codes under the study's figure, as the finding said. The filter's own need now
       stands as the rows ``trim_span_low`` and ``trim_span_high`` (see R25). At the crossings of low R/C
       with slow transistors the schematic misses ``trim_span_low`` too (0.69 and 1.79 codes;
       ``study.filter_crossings``). On the layout's extraction they keep 3.22 and 4.35 codes, and every
       row holds at all six crossings, ``trim_span_high`` 2.02 codes at ff_high_rc_hot the thinnest
       (``study.filter_crossings --extracted``, 2026-12-24 14:46 UTC, docs/filter.md). Answered.
   * - R29
     - An "rc" extraction of the whole block takes a trimmed run from about 5 s to 130 s.
     - medium
     - ``lf4_filter`` is extracted with "c"; the OTA's own rows on its "rc" extraction stay the check on
       wiring resistance.
     - Issue 25: ``lf4_filter`` is extracted with "c" (``parasitics = "c"`` in signoff/filter.toml);
       ``ota_deg``'s own rows stay on its "rc" extraction. On two cores the filter's sign-off, its rows,
       offset samples and fault entries took 636.6 s on two cores (clean clone, 2026-12-24 15:07 UTC), and a trimmed run of the extraction about 6.5 s (docs/filter.md, cost; the closing note of issue 25 gives each part).
       Answered; held by CI.
   * - R30
     - The capacitor counts leave the common scale to the trim: a scale 1.3 % off fails ``trim_span`` at
       ff_cold, and half of 46 units cannot be placed beside C3's odd count.
     - high
     - Each node's total equals C_j within 0.3 %; the least ratio error among those counts; counts whose
       half-C2 the array cannot place are refused.
     - Issue 24: within 200 sites no counts bring every node within 0.3 % (the least worst node is
       0.72 %, since no ratio error there is under 0.5 %), so ``baocel.sizing.design`` holds each node
       within 0.75 % and the common scale within 0.3 %, and takes the least ratio error among those
       counts (tests/test_sizing.py holds both); the 0.3 % a node is a listed miss (docs/misses.md).
       The counts 50, 50, 34, 10 of 12.06 um give a common scale of 1.0000 and a ratio error of 0.72 %
       on the extraction (docs/sizing.md); half of C2 is 25, beside three even counts, and the array
       places it. Issue 25: with the laid-out block's own wiring (12.6 to 20.2 fF a node, from its
       extraction, ``study.filter_nodes``) the sizing recounts the same units, and the extracted totals are
       0.9928 to 1.0066 C_j, common scale 0.9997, ratio error 0.69 % (docs/filter.md). Answered, the 0.3 %
       a node excepted.
   * - R31
     - The Schoeffler prediction leaves out the shared tail current and the landing error, which read 2
       to 14 times the independent-tau terms.
     - medium
     - Each curve carries its common term: (sum_j Re S_tau_j)^2 (p sigma_I)^2 at a fixed code and
       (sum_j Re S_tau_j)^2 s^2/12 retrimmed.
     - ``study.filter_mc`` (docs/filter.md, spread of ``|H|`` with mismatch; docs/schoeffler_mc.png): 40 of
       the study's samples on the extraction at tt, sigma_I 1.716 % from ``bias_tail_mc_sigma``, p 0.534,
       s 2.42 %. Monte Carlo over prediction at 0.1, 0.5, 1 and 2 fc: 0.85, 1.01, 0.87 and 0.98 at code
       15, 0.86, 1.04, 0.75 and 0.92 retrimmed; with the retrim's own cancelling of the independent fc
       shift and the measured landing the retrimmed curve agrees within 2 % and 4 % at fc and 2 fc. The
       sensitivities sum to d ln H / d ln w within 1e-6 (tests/test_filter_mc.py). Answered.
   * - R32
     - Pending rows of the schematic view are left behind when the layout appears (minor).
     - low
     - The commit that names the GDS drops every ``/schematic`` row and renames the fault rows.
     - Issue 25: the commit that names the GDS (``lf4_filter``'s [[cell]] takes ``build/gds/lf4_filter.gds``)
       drops both ``/schematic`` rows and ``unbuilt:cell:lf4_filter``; the four fault entries name
       ``spec:atten_910k``, ``spec:deviation``, ``spec:offset`` and ``spec:fc_error``, and each is caught
       (``signoff run signoff/filter.toml``, 2026-12-24 14:50 UTC). Answered.
   * - R33
     - The studies and tests ran ngspice without the kit's init (``set ngbehavior=hsa``), which signoff
       writes into every run folder, so the ss and ff models read otherwise: the extracted filter at
       ff_hot read fc at code 0 1.75 % high (409.50 against 402.45 kHz), and the crossing ff_high_rc_hot
       read 2.02 codes at code 31 where the init gives 1.93, under the two that ``trim_span_high``
       holds. The OTA study's mismatch draws differ with it too (one seed's offset 0.898 against
       3.015 mV at tt); the bias's mismatch study reads the same either way.
     - high
     - ``baocel.spice.run`` is the one way to run ngspice outside signoff: the kit's init from
       ``$PDK_ROOT`` as the run folder's ``.spiceinit``, one thread, and a run fails when ngspice does
       not name the compatibility mode. The studies' published figures are rerun with it
       (docs/ota.md, docs/bias.md, docs/filter.md). The crossing is a corner of
       ``signoff/filter.toml`` now, where every row without its own corners holds; its top end stands
       as the row ``trim_span_high_crossing``, unmet at 1.93 codes and out of reach with the law's
       family (three attempts, docs/attempts/span_high_*.md).
     - ``tests/test_spice.py``: the study's ``trim_span`` deck on signoff's extraction at ff_hot within
       0.1 % of ``signoff sim`` in fc (without the init it reads 1.75 % high), a missing kit init, an
       init that ngspice does not read and a failing deck all fail. The crossing:
       ``signoff run signoff/filter.toml`` (SIGNOFF OPEN on ``mirror_load_w3l6_mismatch`` and
       ``trim_span_high_crossing``). Answered, with one row open.
   * - R34
     - One excess-phase pole per OTA cannot follow the extracted OTA, whose Gm phase at 455 kHz runs
       from -1.9 deg at the code-0 current to +1.6 deg at the code-31 current.
     - high
     - The Verilog-A model's Gm is gm_eff(I) (1 + s tau_z(I)) / (1 + s tau_p(I)), fitted at three
       currents a corner.
     - Issue 33: ``models/lf4_filter.va`` with that Gm, tau_z a quadratic in ln I and tau_p held at
       30 ns (a free fit is ill-conditioned where the phase crosses zero), fitted by
       ``tools/fit_model.py`` on the extracted OTA at the code-0, trim-code and code-31 currents; the
       quadratics hold the phase at all 32 codes within 0.16 deg. The row ``model_phase_error``
       (``ota_small``'s phase at 2.7 uA on the extracted OTA) reads -0.133 to +0.099 deg against 0.3,
       and ``model_fc_error`` +0.41 to +0.93 % against 1 % (``signoff run signoff/filter.toml``,
       2026-12-25 00:21 UTC; docs/model.md). Answered.
   * - R35
     - An exchange of ``t0`` and ``t4`` leaves codes 0 and 31 unchanged, so a comparison at those
       codes cannot catch it.
     - medium
     - The model is compared at the one-hot codes 1, 2, 4, 8 and 16 at tt as well.
     - Issue 33: the bench ``model`` compares them at tt; the ``[[fault]]`` entry
       ``model_bits_swapped`` (t0 and t4 exchanged in a copy of the model) must fail
       ``model_h_error``, and ``tests/test_model_check.py`` finds codes 0 and 31 unchanged and codes 1
       and 16 moved by over 0.2 dB on the exchanged model. Answered.
   * - R36
     - Magic's LEF leaves metal5 open over the integrator nodes, and signoff's ``lef`` check does
       not judge pin access.
     - high
     - An obstruction on metal5 over the block; the project's own test of the committed LEF (every
       PIN on the SIZE box, metal5 obstructed).
     - Issue 32: every port is a pin-purpose square at the block's edge (the trim bits carried up on
       metal4 to the top edge, ``vdd``'s strap up to it); ``tools/lef.tcl`` reads the built GDS, checks
       the ports against the schematic's order, sets direction and use, paints ``obsm5`` over the block
       in its own session (the GDS is not written back) and writes ``lef write -hide``.
       ``baocel/checks/lef.py`` and ``tests/test_lef.py``: the committed LEF passes; a pin 5 nm inside
       the edge, a LEF without the metal5 OBS or with one 5 nm short, a missing pin, pins out of the
       schematic's order, a cut or garbled LEF and a missing file all fail. signoff's ``lef`` check and
       ``[[rebuilt]]`` judge the committed LEF (``signoff run signoff/filter.toml``). Answered.
   * - R37
     - The xschem check would compare a fixed-code bench with a trimmed one (+7.62 % in fc at tt).
     - medium
     - The test bench's code block carries the same search and measure, written by the same
       generator.
     - Issue 32: ``benches/filter_decks.py`` writes ``xschem/lf4_filter_tb.sch`` with the ac bench's
       control block, sources and load; xschem netlists it in batch with the kit's rc (``make
       xschem-netlist``, every landing). ``tests/test_xschem.py``: the netlisted circuit and control
       block equal ``benches/lf4/ac.sp``'s, and ``signoff sim --schematic --corner tt`` of the
       netlisted bench prints the ac bench's code 12 and +0.0488 % to the digit. Answered.
   * - R38
     - The datasheet's trim codes and code-31 currents are not in what signoff writes.
     - medium
     - Rows that carry ``ac.trim_code`` and ``supply.idd_code31_ua`` into values.csv; the datasheet
       names its run by the inputs' hashes.
     - Issue 34: the rows ``trim_code`` (0 to 31) and ``supply_code31`` (150 uA at most) carry both
       figures at every corner; ``tools/datasheet.py`` names its run by the commit whose files match
       every input hash of ``report.json`` and the report's time, and refuses a run whose inputs
       changed (``tests/test_datasheet.py``: a report without its spec section, a garbled values.csv
       and a changed input all fail; the worst corner is picked in either order). Answered.
   * - R39
     - The model's two limits disagree at code 0 on the slow corners, where a window to 455 kHz
       reaches 1.92 fc (minor).
     - low
     - The window ends at the lower of 455 kHz and that code's own fc.
     - Issue 33: ``benches/model_check.py`` ends the window at the lower of 455 kHz and the block's own
       fc at each code; ``tests/test_model_check.py`` holds a difference above a 236.5 kHz fc out of it
       and one below it in. ``model_h_error`` reads 0.074 to 0.160 dB (ss_cold) against 0.2. Answered.
   * - R40
     - A release trigger on signoff/pending would count unmet stretch rows, which gate nothing
       (minor).
     - low
     - ``make release`` runs ``signoff run --release`` for both configurations; an unmet stretch row
       stands at the release only with three recorded attempts.
     - Issue 34: ``tools/release.py`` refuses every pending row but ``NAME:spec:ROW`` of a row whose
       ``out_of_reach`` names three records that exist, then runs ``signoff run --release`` for both
       configurations and records the verdicts in docs/releases.md (``tests/test_datasheet.py``: rows
       with two records, a missing record, no records, an ``unbuilt:`` row and an unknown row are
       refused). No stretch row is unmet. Answered.

Findings of the project
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by; state
   * - S1
     - The centroid check cannot see a badly placed mirror or capacitor array: a mirror's reference and
       output share one gate net, so grouping by gate net finds one group and passes; a MIM array has no
       gates.
     - high
     - Each gate is grouped by all its terminal nets (gate and both diffusions), dummies (all terminals
       on one net) are left out, and a matched set of fewer than two groups fails. A MIM array's units
       are grouped by top-plate net (``baocel/checks/mim.py``): each capacitor's area-weighted centroid
       against the array's centre within 5 nm, and dummies on every edge.
     - tests/test_geometry.py: an AABB mirror case (fails) beside ABBA (passes), and the MIM cases. Two
       planted faults: ``mirror_aabb`` (every mirror's fingers grouped AABB) and ``mim_off_centre`` (a
       unit of the first capacitor and one of the last trade sites), each caught by ``make geometry`` in
       signoff's fault run. Closed by the CI run of ``signoff run signoff/primitives.toml``.
   * - S2
     - ``out`` is an unbuffered 4 pF integrator node and no load is defined: 2 pF more at ``out`` raises
       tau4 from 0.383 to 0.572 and puts the gain at 364 kHz 0.66 dB below the Butterworth, while the
       -3 dB point does not move, so the trim cannot see it.
     - high
     - A published load range for ``out``, its middle counted in C4's total, the ac bench at both ends,
       and a buffer if the range needs one.
     - ``.venv/bin/python docs/calc/output_load.py`` (run 2026-12-23, on the design of
       ``baocel.sizing.design``) gives a largest deviation from 1 kHz to 455 kHz of 0.330 dB at 1 pF and
       0.657 dB at 2 pF, and -3.010 dB at fc in both (the first run, on C1..C4 rounded to the paper's
       printed digits, read 0.331 dB and -3.011 dB); tests/test_sizing.py holds the 1 pF figure. Issue
       24: the published range is 0 to 0.5 pF, C4's total counts 0.25 pF, the ac bench runs at 0.5 pF
       and ``deviation_loaded`` at none: 0.258 and 0.428 dB at worst on the schematic (``signoff run signoff/filter.toml``, 2026-12-24 10:39 UTC).
       Issue 25, on the layout's extraction: 0.504 dB at ff_cold without load with the OTA's lead of
       0.81 pF; with 0.88 pF (two units of 14.7 um) 0.350 dB at 0.5 pF (ss_hot) and 0.479 dB without
       load (ff_cold), so the 0 to 0.5 pF range holds without a buffer (``signoff run signoff/filter.toml``, 2026-12-24 14:50 UTC; docs/filter.md,
       the lead). Answered, with 0.021 dB of margin at ff_cold.
   * - D1
     - The MIM unit counts that minimise the worst ratio error are not the ones that cost the least
       deviation: the ratio error weighs C1..C4 alike, the response does not. Counts 40, 41, 28, 10
       (0.505 %) cost 0.083 dB on the ideal network with the sizing's common scale, 48, 49, 34, 12 cost
       0.042 dB.
     - low
     - None needed: trimmed so that \|H\| is -3.01 dB at 455 kHz, both sets cost 0.042 and 0.043 dB, so
       the array is laid out with 40, 41, 28, 10. The first drawing ran the four capacitors' tracks side
       by side, with couplings of 84 to 180 fF (0.036 dB trimmed); a vss track now stands between any two
       capacitors' tracks (``baocel/primitives/mim_array.py``), for 8 % more area (56,341 to 61,054 um2).
     - ``python -m baocel size`` (the sizing report, section 4) and ``.venv/bin/python
       docs/calc/mim_parasitics.py`` on the array's extraction (``signoff run signoff/primitives.toml
       --only drc,lvs,pex,spec``, 2026-12-23 23:32 UTC, and the calculation in the same hour): 26 to 35 fF
       a unit of wiring to ground, couplings between the capacitors' nets of 7 to 45 fF, and 0.026 dB of
       trimmed deviation with all of it (0.176 dB with the sizing's scale), within the 0.10 dB left for
       capacitor ratios, wiring and load. The first drawing's extraction (2026-12-23 23:31 UTC) read
       0.036 dB (0.192 dB with the sizing's scale). Array: answered. The OTA's node capacitances are
       measured (``ota_c_in`` 193 to 204 fF, ``ota_c_out`` 78 to 84 fF on the extracted cell); issue 24
       subtracts them and the array's wiring from the counts, now 50, 50, 34, 10 of 12.06 um (R30).
   * - D2
     - The 40/4 PMOS load that R5 and R11 assume (160 um2) reads 2.0 % of current mismatch in the kit,
       over the 1.5 % that the offset budget leaves the load; at 160 um2 a longer device meets it but
       lowers the mirror's pole, which R11 wants far above fc.
     - medium
     - The signed-off primitive is 20/8 (its row ``mirror_load_mismatch``); only 27/6 meets both 1.5 %
       and 20 fc, narrowly on both. The OTA issue chooses its load, now in moderate to strong inversion
       (R21).
     - ``.venv/bin/python docs/calc/load_mirror.py`` (2026-12-23 23:35 UTC; 100 Monte Carlo copies a size
       at tt, seed 11, beside a hand figure from the kit's 12 mV um): 40/4 2.01 % and 28.3 fc; 27/6
       (three 9/6) 1.31 % and 20.6 fc; 20/8 1.22 % and 15.1 fc; 10/16 0.47 % and 6.5 fc. The mirror is
       not one pole: its phase at fc is 21 to 26 % more than one pole at its -3 dB frequency gives. The
       OTA's load is 3/6 x 2 (docs/ota.md); answered.
   * - D3
     - The OTA's offset row and its deviation pull its load apart: the load mirror's share of the offset
       (1.30 mV of 1.62 mV over 200 samples) falls only with a longer load, whose pole then costs the
       deviation row at ff_cold or ss_hot with any lead; the built 3/6 x 2 reads 1.808 mV over the row's
       40 samples against 1.75 mV, and its mirror 1.578 % against 1.39 %.
     - high
     - None found: five attempts (docs/attempts/offset_1 to offset_5: the built design, 16.9 kOhm with
       1.6 pF, the 120/2 pair, loads 3/8 and 2/10, and a capacitor on the mirror's diode node) meet one
       row and not the other. Over 300 samples the
       OTA reads 1.622 mV, under its share; with the measured tail and mean terms the filter's figure is
       8.2 mV against 12 mV. Both rows stay open as out of reach, with their attempts.
     - ``signoff run signoff/filter.toml`` (the rows ``ota_offset_sigma`` and
       ``mirror_load_w3l6_mismatch`` and their ``out_of_reach``), study/lf4_ota.py. Open:
       ``filter:spec:ota_offset_sigma``, ``filter:spec:mirror_load_w3l6_mismatch``.
   * - D4
     - The start-up rows at full supply cannot see a missing start-up device on the extraction: the
       weak-inversion core's zero state is unstable (loop gain K = 4), and the 18.6 fF between ``n1``
       and ``p`` with the junctions' leakage start it on every ramp from 10 us to 1 s, though only near
       2.96 V at ss_cold. On the schematic the cold corners stayed at zero without it.
     - medium
     - A row on the supply at which the reference comes up on the 1 ms ramp (``bias_start_supply``, at
       most 2.5 V, 0.5 V under the lowest supply of the specification's ranges); the design is unchanged.
     - The fault ``startup_removed`` is caught by ``bias_start_supply``: at the three cold corners in the
       first drawing, and at tt alone (3.68 V) in the repaired cell, where the larger core starts on its
       coupling at the other six (``signoff run signoff/filter.toml``, 2026-12-24); the clean bias reads
       1.25 V at worst. Closed by the CI run.
   * - D5
     - The bias's trim cannot hold two codes at both ends for both capacitor views: the schematic sits
       7.5 % light, and with it the best law needs steps of 2.96 % (study/trim_law.py).
     - medium
     - The span rows take the extracted view, the filter's sign-off view. With the law of the bias repair
       the schematic view keeps 0.39 codes at ff_cold's bottom (it had -0.42), under the two codes that
       the rows ask of the extracted view.
     - ``bias_span_low`` and ``bias_span_high`` (study.bias_curve's schematic column); issue 24 names the
       view and the corner that run out (its ``trim_span`` rows). Open until issue 24.
   * - D6
     - With mismatch the trim's steps pass 3 %: at tt over seeds 1 to 10 the largest step reached 3.75 %
       (seven samples over 3 %) at the binary transitions of the ratio stage in the first drawing, and
       reaches 3.42 % (five samples) with the repaired bias's 16/2 fingers; over seeds 1 to 40, 5.39 % (28
       samples) before and 3.96 % (26) after. The rows, judged without mismatch, read 2.89 % at worst.
     - medium
     - None yet: the ratio stage's fingers were quadrupled in the bias repair, which halved the
       transitions' sigma, but the law that keeps 2.5 codes at both ends takes 2.4 % to 2.9 % of the 3 %.
       The upper bits thermometer-coded, or the transitions' sigma cut again by half, remain. The law
       stays monotonic (smallest step 0.93 %).
     - tests/test_bias_mismatch.py, its 3 % case an expected failure listed in docs/misses.md. Open.
   * - D7
     - ``ota_linear`` judges the chord at 2.7 uA a tail, but the trimmed filter runs its tails at 1.52 uA
       at ff_cold, where the chord reads -16.0 % against -8.6 %; there the filter's third harmonic
       reads 2.0 to 5.5 dB above the first-order prediction from the 2.7 uA chord (50 to 400 mVpp).
     - low
     - None: the row still holds at the lower current, and the filter's own ``thd`` row judges the block
       at its trimmed current, -46.76 dB at ff_cold against -40 dB. The linearity study takes the chord
       at each corner's trimmed current.
     - ``study.filter_linearity`` (docs/filter.md, linearity), ``tests/test_filter_linearity.py``;
       ``signoff run signoff/filter.toml``, row ``thd``. Answered.
   * - D8
     - ``deviation_loaded`` (no load on ``out``) keeps 0.021 dB at ff_cold without mismatch; over the
       study's seeds 1 to 40 on the extraction, each sample retrimmed, 16 of 40 read over 0.5 dB, at
       worst 0.677 dB (seed 36, fc 1.46 % high at code 4). The loaded ``deviation`` row holds in all 40
       at tt, ff_cold and ss_hot.
     - medium
     - None yet: the row is judged without mismatch, as the specification's binding rows are, and holds.
       The light end needs more lead at ff_cold, which the lead trades against ss_hot and the trim's top
       end, or a finer landing there.
     - ``tests/test_filter_mismatch.py``, an expected failure listed in docs/misses.md (seed 36 on
       signoff's own extraction); ``study.filter_mc`` (docs/filter.md, trim yield with mismatch). Open.
   * - D9
     - The datasheet claimed -40 to 125 C, judged at the ends, one trim for all temperatures, and no
       input level for response rows.
     - low
     - Stated in the datasheet and README.
     - The generator's text, held to docs/datasheet.md by ``make datasheet-now``. Answered.
   * - G1
     - The geometric check's three weaknesses named when it was first built: (1) two unconnected pieces
       of metal that carry one label were grouped as one net, so a device group or a capacitor could be
       formed across an open; (2) a diffusion net that no label names was not reported (only an
       unlabelled gate net was); (3) the ring's contact gaps were measured along a line half the
       narrowest side's width from the hole, so on a ring with one wider side a missing contact beside
       that side's corner read as a 340 nm gap, not 680 nm.
     - high
     - (1) ``baocel.checks.cell.opens`` fails any label that names two or more unconnected nets, in the
       centroid and MIM checks; the cases are wired in metal (a metal2 bus a net, metal1 stubs), as a
       built cell is. (2) The centroid check fails a gate whose diffusion net carries no label. (3) The
       centre line is the rectangle through the middle of each side; a ring that is not a rectangular
       frame has no such line and its contacts are not checked, which fails. Every built ring is a
       rectangular frame.
     - Cases in tests/cases/make_cases.py, tests in tests/test_geometry.py; all but
       ``test_ring_of_one_wide_side_reads_the_pitch``, which passed before too, failed before the mend:
       (1) ``test_open_under_one_label_fails`` (``open_same_label``) and
       ``test_mim_open_under_one_label_fails`` (``mim_open_top``); (2) ``test_unlabelled_diffusion_fails``
       (``unlabelled_diffusion``); (3) ``test_ring_of_one_wide_side_missing_contact_fails``
       (``ring_wide_side_missing``, 680 nm) beside ``test_ring_of_one_wide_side_reads_the_pitch``
       (``ring_wide_side``, 340 nm), and ``test_ring_that_is_not_a_rectangular_frame_is_not_checked``
       (``ring_tab``). All eleven built cells still pass (``make geometry``). Closed by the CI run of
       ``make test``.
   * - G2
     - Three weaknesses, found by mutating the built ``mim_u14p09_40_41_28_10`` and reading what the
       check said: (1) a unit's capm removed, so that its via3 lands on the metal3 bottom
       plate and joins ``c1`` to ``vss``: the check named the net ``c1,vss``, took every unit of ``c1``
       for a dummy and passed with ``c1`` gone from its list (the same for ``c2``, ``c3``, ``c4``); (2)
       the MIM check accepted whatever capacitors it found; (3) one of the two inner dummies removed: the
       check passed with 49 dummies.
     - high
     - (1) ``baocel.checks.cell.shorts``: a net on which two or more label names stand is a short, and
       fails the centroid check and the MIM check, naming the labels; the ring finding fails when the
       ring's tap is on such a net. (2) A MIM array's new ``capacitors`` finding holds its capacitors'
       nets and unit counts to ``baocel.library.MIM_ARRAYS``, the counts both views are built from. (3)
       The dummies finding reads the units on a regular grid (one pitch an axis) and fails every empty
       site, inner sites and whole empty rows or columns included, saying where.
     - Cases in tests/cases/make_cases.py, tests in tests/test_geometry.py: (1)
       ``test_mim_short_of_a_top_plate_to_vss_fails`` (``mim_short_top``), ``test_gate_strap_is_a_short``
       (``gate_strap``), ``test_ring_joined_to_a_drain_is_a_short`` (``pair_ring_on_drain``) and
       ``test_bare_ring_of_two_names_fails`` (``ring_short``), beside ``test_ring_on_vss_alone_passes``
       (``pair_ring_on_vss``); (2) ``test_mim_units_held_to_the_declaration`` (``mim_pass`` against
       declarations a unit off either way, on either capacitor, with one capacitor missing or one too
       many); (3) ``test_mim_empty_site_fails`` (``mim_inner_hole``, ``mim_row_empty``,
       ``mim_column_empty``) and ``test_mim_rows_off_pitch_fail`` (``mim_row_off_pitch``, a row half a
       pitch off; ``mim_row_off_1005`` fails and ``mim_row_off_995`` passes, either side of the quarter
       pitch that the grid allows), beside
       ``test_mim_inner_dummy_passes`` (``mim_inner_dummy``). The mutations that found them are tests on
       the built array too: ``test_built_filter_array_without_one_capm_fails`` for each of ``c1`` to
       ``c4``, and ``test_built_filter_array_with_an_inner_hole_fails``. Before the mend, the parent
       commit's check passed every finding of ``mim_short_top``, ``mim_inner_hole``, ``mim_row_empty``,
       ``mim_column_empty``, ``gate_strap``, ``pair_ring_on_drain`` and ``ring_short``, and the dummies
       finding of ``mim_row_off_pitch`` (its centroid failed, as the shifted row moves the array's box);
       it passed the built array with the capm of a ``c1`` unit removed, with that of a ``c2`` unit
       removed, and with an inner dummy removed (each run once on 2026-12-24). All eleven built cells
       pass (``make geometry``). Closed by the CI run of ``make test``.
