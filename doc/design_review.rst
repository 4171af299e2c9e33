Design review
=============

The architecture was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner. Each case that held is listed here with
its fix and the test or run that covers it in this project. Where the cover is
not built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A floating SC capacitor that is discharged is not the paper's branch. With
       10 fF on each CRf plate it leaves f0 at 976 kHz.
     - serious
     - Toggle branches (grounded capacitor, top plate switched between two
       nodes), H(z) derived for them with the plate capacitances as nodes.
     - ``tests/test_hz.py`` (SC network converges to its RC equivalent, ideal
       design equals the analog band-pass), ``tests/test_model.py``, and the
       ``agreement`` bench (rows ``model_bandwidth`` and
       ``model_map_bandwidth``).
   * - Compensating C3 with the operating-point sum of the amplifier input
       capacitances over-compensates by 13 to 25 fF.
     - serious
     - The input is a two-port in H(z): follower Cgs from Y to the output and
       pair Cgs from Y to the pair source, compensated as (1 - G) and
       (1 - source gain) times themselves.
     - ``model/design.py`` and ``tests/test_hz.py``. The model takes the
       two-port from an AC run at the core's ports at every corner
       (``benches/amp_ports.sp`` in the ``model`` and ``agreement`` benches).
   * - At ss, 1.08 V, -20 C a transmission gate at mid-rail runs at about
       34 kOhm and CR1 is 6.6 % short of charge.
     - serious
     - Every switched node within reach of a conducting device: input 0.25 V,
       X near 0.75 V and the output near 0.8 V (PMOS), Y and VCMI at 0.27 V
       to 0.42 V over the corners (NMOS, sized for the top of that range).
     - ``switch_ron`` bench (row ``crf_switch_ron``), and the
       ``centre_frequency`` and ``peak_gain`` rows at slow.
   * - Stability and rejection judged at the default code fail at G +4.1 % and
       G -6.2 %, inside the untrimmed spread.
     - serious
     - Both are judged on the trimmed response, like bandwidth and peak gain.
     - ``trim`` bench, rows ``stability`` and ``pilot_rejection``.
   * - A binary trim linear in conductance gives 1.5 % steps at code 0 and
       cannot reach a sample at G -6 %.
     - serious
     - Trim devices sized on G(code), largest step 0.7 % of G, span of at
       least +-5 %.
     - ``linearity`` bench (``g_code0`` to ``g_code15`` and
       ``g_step_max_pct`` at every corner), rows ``bandwidth`` and
       ``bandwidth_mismatch``.
   * - Degeneration gates at VDD move the triode conductance almost threefold
       over corners.
     - serious
     - The fixed degeneration device takes its gate from a replica (VBD), only
       the trim devices sit on the pins.
     - G at code 8 from the ``linearity`` bench at every corner, and the
       ``bandwidth_untrimmed`` rows.
   * - The switch time constant adds to the amplifier's: 0.16 % settling error
       at 4.5 ns with 1 mS and 1 kOhm.
     - serious
     - Output conductance of 1.5 mS or more and a CRf switch under 700 Ohm at
       slow.
     - ``settle`` bench (row ``settling``) and row ``crf_switch_ron``.
   * - The pair drain runs 70 mV into triode at +100 mV input at slow.
     - serious
     - Headroom table from the gm/ID tables before sizing, 0.1 V on every
       saturated device at full swing.
     - Headroom table in ``doc/amplifier.md``, row ``gain_linearity`` at slow.
   * - An NMOS follower with body effect swings its current 50 % and the
       incremental gain moves 3.7 to 6.8 %.
     - serious
     - PMOS followers with wells on their sources, follower and fold currents
       three times the signal current.
     - Row ``gain_linearity`` at codes 0, 8 and 15, and row ``power``.
   * - An impulse near t = 0 meets unsettled common modes and offset ringing
       and shifts the peak by 3 dB.
     - serious
     - A 2.5 us lead-in from an initial condition near the common modes of X
       and Y, and the post script fails a baseline that is not flat.
     - ``tests/test_response_post.py`` (drifting baseline and slow ramp fail).
   * - A 5 mV output offset against a 31 mV response peak moves the
       bandwidth to 384 kHz.
     - serious
     - The mean of the samples before the impulse is subtracted.
     - ``tests/test_response_post.py`` (+5 mV and -5 mV offsets give equal
       figures).
   * - Three tones at three corners and serial trim pairs need about 44 runs
       of 5 us.
     - serious
     - Rejection from the trimmed impulse response, one pilot at typical only,
       faults aimed at short rows, run time recorded.
     - Run time and CI time in ``doc/design-notes.md``.
   * - The noise estimate left out the gain of about 3 from CRf to the output.
     - minor
     - Estimate raised to 300 uVrms, integration band stated by the model.
     - Row ``output_noise`` (``model`` bench at every corner, an estimate from
       kT/C and .noise).
   * - With every capacitor between the halves, X and Y have no common-mode
       path and drift over microseconds.
     - serious
     - One toggle capacitor on each side with its bottom plate on VSS. C1 is
       also a grounded capacitor on each side, because with C1 between the
       halves X floats in phase 1 and a 170 mV common-mode ripple took Y out
       of the amplifier's input window every phase 2. Only C3 sits between
       the halves.
     - ``tone`` bench prints ``x_cm_v`` and ``y_cm_v`` after its lead-in.
   * - The trim bench chose codes with the G of every code at the same corner
       and sample, which no user has. Two chips reading the same untrimmed
       bandwidth with different step sizes need different codes.
     - serious
     - One fixed map whose only input is the bandwidth measured at code 8,
       built from the typical G(code) and the model's bandwidth against G,
       used at every corner and sample.
     - ``model/trim_map.py`` with the table that ``scripts/trim_map.py``
       builds from the model, ``tests/test_trim_map.py``, the ``trim`` bench
       (rows ``bandwidth`` and ``bandwidth_mismatch``).
   * - No configuration checked the drawn core's DRC and LVS, so a broken
       layout could land with the schematic still simulated.
     - serious
     - A configuration of kind analog for the core, and filter benches that use
       the core extracted in the same run.
     - ``signoff/core.toml`` (DRC, LVS, extraction, ``gain_linearity`` on the
       extracted core) and the core as a drawn cell in ``signoff/biquad.toml``.
   * - The crossings ff at 85 C and 1.08 V, ss with best-case capacitors and ff
       with worst-case capacitors were never run. 1 fF on CR2 moves f0 by
       1.4 %.
     - serious
     - These crossings join the runs outside CI (``make crossings``), with
       ss at 85 C and ff at -20 C and 1.08 V.
     - ``crossings/crossings.toml``, results in ``doc/design-notes.md``. f0 held
       within 1 % at every crossing. The misses found there (G too low when
       hot at low supply, settling at ff with worst-case passives, linearity
       at ss) are listed in ``signoff/pending``.
   * - G at code 8 fell 5.4 % at ss, 1.08 V, 85 C, past the trim's reach.
     - serious
     - The replica sink left saturation on VBD (0.10 V); the loop node now sits
       a gate-source voltage higher. The fold ratio followed the output common
       mode; fold cascodes hold it. The default code is 4.
     - G at code 4 from the ``linearity`` bench at every corner and crossing
       (``make crossings``) in ``doc/amplifier.md``. Still -2.9 % at that
       crossing, +-1.6 % about the centre of the span; listed in
       ``signoff/pending``.
   * - Four binary devices could not reach +5 % in steps of 0.7 %, and the
       mismatch of G was about 1 % per sigma.
     - serious
     - Mismatch cut at its causes (replica sinks from the source unit, larger
       replica pair, fold diode of three fingers), default code 4, budget
       written with its arithmetic.
     - Budget in ``doc/amplifier.md``; ``make mismatch`` table in
       ``doc/design-notes.md``. The follower sources' own reference, which
       closed the settling row, raised the sigma of G to about 1.2 %, and the
       reach covers about 1.8 sigma downward at fast and at the crossings;
       listed.
   * - Gain deviation 2.73 % at slow, code 15.
     - serious
     - Follower sources at 0.67 uA/um, fold bias balanced against the follower.
     - Row ``gain_linearity``: 1.45 % at slow on the extracted core. 2.002 % at
       ss, 1.08 V, 85 C is listed; a lower VCMI that cured it cost settling
       (``doc/design-notes.md``, fourth cut).
   * - Settling 0.095 % at fast and 0.168 % at ff with worst-case passives.
     - serious
     - The slow parts were the degeneration wells through 200 kOhm and the
       follower's output-to-input capacitance into the bench source; wells on
       T, smaller follower. On the extracted core: source and drain stubs
       from the strip ends only, follower sources at twice the current
       density on their own reference with VCMI lowered for their headroom,
       and a larger dominant-pole capacitor in the VBD loop.
     - Row ``settling`` on the extracted core at tt, slow and fast (three
       attempts in ``doc/design-notes.md``): 0.039, 0.054 and 0.020 %. Three
       crossings at 1.08 V still miss (0.118 to 0.151 %); listed.
   * - The trimmed bandwidth was judged over mismatch at tt only.
     - serious
     - ``make mismatch`` at slow and fast with the published map.
     - Table in ``doc/design-notes.md``: every sample trims into the window.
       Two samples at slow peak above 1 dB after trim; listed.
   * - The stability and start-up of the VBD replica loop were never shown.
     - serious
     - ``bias_loop`` bench: supply ramp and a 10 % current step.
     - Rows ``bias_startup`` and ``bias_loop_stability`` at every corner and
       crossing.
   * - The crossing configuration repeated the filter's benches and rows.
     - minor
     - It includes ``signoff/biquad.toml`` and adds only the crossing corners.
     - ``crossings/crossings.toml``, ``scripts/crossings.py``.
   * - A trim run cost about 9 minutes of one core.
     - serious
     - Short lead-in at typical from settled start values, trimmed run from the
       untrimmed run's end state; merged extracted fingers.
     - Run times in ``doc/design-notes.md``.
   * - The trim bench's start values, typed in once at tt, had fallen 13 mV
       behind the load copy's X, and the short run at tt read the bandwidth
       0.1 % wide; at slow_hot the deck's 4.5 us lead-in left the bandwidth
       0.08 % off. Found while cutting the run time.
     - minor
     - Every untrimmed run without mismatch starts from the end state of an
       earlier run at its own corner, which ``make start-state`` writes. A
       run whose start fails the baseline check runs again with the deck's
       lead-in.
     - ``tests/test_trim_bench.py``, ``tests/test_start_state.py``; the trim
       bench at the five corners each way (design notes, run time).
   * - The margin bench read G at code 15 0.17 % high when one run stepped
       from code 4 to code 15, because G drifts for tens of periods after
       the trim pins move. Found while cutting the run time.
     - minor
     - Each of the three codes that the bench reads runs on its own, from
       an operating point at that code.
     - ``tests/test_margin.py``; rows ``trim_margin_down`` and
       ``trim_margin_up``.
   * - ``make response`` ran the eight mismatch samples as well.
     - minor
     - ``--samples 0`` in ``make response`` and ``make sim``.
     - The Makefile.
   * - Device probes name nothing in an extracted netlist (finding 17).
     - serious
     - Currents through bench sources, the input two-port from an AC run at the
       core's ports, command benches list the core and include only the levels
       above it.
     - ``linearity`` bench on the extracted core in both configurations.
   * - A trim-device fault in the schematic never reaches the drawn core
       (finding 18).
     - serious
     - The layout script reads every size from the schematic files.
     - ``layout/core.py``. Fault ``trim_device`` copies XD1's length onto XD2;
       its build draws and extracts the core again, and the model bench's
       smallest trim step (row ``trim_step_min``, at least 0.25 %, clean
       design 0.38 % or more at the three corners) falls to -0.67 % at tt.
   * - Exchanging a whole branch's phases barely moves the pilot gain
       (finding 19).
     - serious
     - The planted slip is one switch (XS6P) clocked in the wrong phase. The
       model's own check compares the complex response.
     - Fault ``swapped_phase`` on row ``pilot_gain_tt``, and the swapped-phase
       tests in ``tests/test_model.py`` (every switch and every branch).
   * - A broken common centroid would pass signoff, which checks no matching.
     - serious
     - The project's layout test computes each matched group's centroid from
       the GDS.
     - ``tests/test_layout.py`` and fault ``layout_centroid`` in
       ``signoff/core.toml``.
   * - A model taken from block simulations would miss its agreement row and
       mistrim: G from the static DC sweep is 0.68 % high, about 5.8 % of
       bandwidth (finding 16).
     - serious
     - G where phase 1 ends, from a transient of the core with the filter's
       load and clock at every code, and the channel charge of every switch
       from the plate and node steps as it opens. The model is never fitted
       to the filter. The map's error is held to 1.5 % by a project row, and
       the trim budget is written down.
     - ``agreement`` bench at tt: 0.21 % (rows ``model_bandwidth`` and
       ``model_map_bandwidth``); budget in ``doc/amplifier.md``; the steps
       that led there in ``doc/design-notes.md``.
   * - A single trim-reach figure could not be computed honestly, and counted
       mismatch as scaling G equally at every code (finding 20).
     - serious
     - Each sample's own downward and upward margin, G*/G(0) - 1 and
       1 - G*/G(15), from a short model bench, with G* solved in the model
       for 500 kHz. The reference mirrors were doubled (sigma of the margin
       0.93 % to 0.82 %, 16 samples at tt, schematic) and the trim devices
       widened by 12 %.
     - ``margin`` bench, rows ``trim_margin_down`` and ``trim_margin_up``
       (16 samples, 3 sigma, at tt, fast and slow_hot) and the nominal rows at
       every corner. The downward 3-sigma row misses by a fraction of a
       percent at tt and is listed; the upward row holds.
   * - Settling was judged at code 4 only (finding 21).
     - serious
     - The settle bench runs the default code from the published map and
       codes 1, 3, 7 and 15, and prints the worst. Every deck takes the
       default code from ``benches/default_code.spice``, which the map's
       generator writes.
     - Row ``settling`` at the five corners; ``make crossings``.
   * - A moved operating point is checked against fixed node windows
       (finding 22).
     - serious
     - The switch bench and the settle bench take the output common mode and
       VCMI from the core's operating point and X from the charge shared by
       CR1 and CRf, at every corner. Every switch has a row on its branch time
       constant (at most 500 ps). The CR1 switch onto X has a 6 um PMOS and
       the benches' next stage 5 um and 3 um.
     - Rows ``cr1_input_switch_tau`` to ``load_far_switch_tau`` and
       ``crf_switch_ron``; the trim bench at slow and slow_hot.
   * - The settle bench held X at 0.8 V, 0.15 V above the filter's X at
       fast_low, and CRf brought a common-mode step to the output that the
       filter never sees. This was the settling miss at 1.08 V, found while
       closing finding 22.
     - serious
     - X from the core's operating point. The end of the phase is read on the
       run whose clock is held high, so the switches' channel charge, which
       the model carries, is not counted as settling. The normal run's
       figure is printed as well at the default code; at the worst code it
       reached 0.119 % at slow.
     - Row ``settling`` (0.1 %) at five corners and five codes.
   * - The impulse of the response bench drives INP to 0.40 V, beyond the
       specified swing, where the CR1 input switch nearly turns off at slow,
       and the peak gain reads 0.7 dB high there. Found while splitting the
       peak-gain error at slow.
     - minor
     - Not fixed. Recorded with its analysis; a 4 um input NMOS or an impulse
       within the specified swing removes it.
     - Design notes, fifth cut; ``signoff/pending``.
   * - A trim map built from tt alone assumed the typical trim steps at every
       corner. At slow_hot the steps are about 15 % smaller, and three of
       eight samples trimmed to 533.6 to 546.2 kHz. Found by ``make
       mismatch`` at the five corners.
     - serious
     - The map is built from the model at the five corners, and each
       measured bandwidth takes the code whose worst model error is least
       over the corners that can give it with G within three sigma of their
       own.
     - ``tests/test_trim_map.py`` (residual at every corner within three
       sigma of G, which fails on the map from tt); ``make mismatch`` at
       slow, fast, slow_hot and fast_low; the trim bench in the sign-off.
   * - The clock generator as written could not pass LVS, with gates nested
       inside it and fingers sized by ceil() and max(), and its drawn phase
       lines would have been judged nowhere (finding 23).
     - serious
     - Flat switch cells and a flat clock generator with literal sizes and
       drawn junctions. The clock rows are judged on the phase nets of the
       extracted filter, and the clock generator was resized for its drawn
       lines (tapered NMOS line, larger NAND pair, feedback from the P lines).
       The model's channel charges come from the extracted filter's switches,
       clocked by the clock generator with the filter's phase-line wiring.
     - LVS of every drawn cell in ``signoff/filter.toml``; rows
       ``clock_gap_min``, ``clock_gap_max`` and ``clock_edge`` on the
       ``clock`` bench of the filter at every corner, and
       ``phase_line_gap_min`` to ``phase_line_edge`` in the filter's own
       configuration.
   * - The filter as one extracted cell would have been simulated from
       Magic's flat netlist, one device a finger, at about three times the
       cost, and the benches that included the filter's schematic would have
       kept simulating it (finding 24).
     - serious
     - The filter's own netlist merges parallel fingers and parallel
       capacitor units (``scripts/merge_fingers.py``). The trim, model, margin
       and agreement benches list the filter in ``cell`` and include none of
       its schematic files. The merge is not exact in the kit's PSP model: a
       merged multi-finger device shows less drain capacitance than its
       fingers, so the merged netlist is a few per cent optimistic in delay
       where such devices load a node (open).
     - The run times in the design notes (whole filter drawn, run time) and
       the CI time in the README; design notes, merged fingers;
       ``signoff/pending`` (merged_finger_capacitance).
   * - A code set at 27 C, 1.2 V and held misses the window; gain
       deviation fails cold at 1.32 V; input swing unstated.
     - serious
     - Set the code at the supply and temperature of use.
     - Trim sections, ports table, ``signoff/pending``.
   * - 152 top-plate cuts of the arrays hang off Metal5; the kit's TV1.c
       check does not report a cut that is partly off its metal.
     - serious
     - Metal5 under every cut and 0.1 um round it.
     - ``tests/test_layout.py`` (top vias), fault ``fault_top_via_pad``.
