Design review
=============

The plan was reviewed before any circuit existed, and a second review of the
plan added four cases. A review of the first circuit added ten more, a review of the drawn core thirteen, and a review of the model landing and of the revised plan after it fourteen, and a later
run at the crossings one. Each finding below is listed with its failing
case, its severity, the fix taken and the test or run that covers it. A run
named here is one of the benches in ``benches/``, judged by ``signoff run``
unless it is marked as a block bench. Entries marked *later* are covered by a
step that has not been built yet, and their rows stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An off bank_lb switch biased at vdd reaches 1.76 V gate to drain at
       ff_cold, and more at hb 0 where the outer ports swing 1/n of p3.
     - high
     - Off switch nodes held near vdd/2 from vmid (a pmos in each bit, so the
       reference carries no current), on switch nodes at vss. A disabled core
       keeps its gate bias and loses only its tail. Each core's tail line has
       legs in bias switched by its bank bits: core_lb 4.4 to 5.5 mA over
       lb 0 to 15, core_hb 5.3 to 8.5 mA over hb 0 to 7.
     - ``ends`` prints the largest gate, drain or source voltage of every core,
       tail, switch and varactor device over all four ends, held to 1.5 V at
       ff_cold by the project row ``device_voltage``.
   * - R2
     - n cannot exceed 0.66, and the n² referral is optimistic, so the
       high-band top falls short.
     - high
     - ind5 states k = 0.5 (n = 0.595 measured). The model is to use the
       two-node network.
     - ``hb_top`` in ``ends`` at every corner. The model test: later.
   * - R3
     - The cores fill the fixed capacitance allowance and the top falls below
       6.4 GHz at ss_hot.
     - high
     - Cores sized for gain first, bank ratio of 10, ladder closed with
       measured values.
     - Block bench ``benches/blocks/cmin.sp`` prints C_min by contributor;
       ``hb_top`` at every corner.
   * - R4
     - Loop gain set at ss_cold is too low at ss_hot, where gm is lowest.
     - high
     - Loop gain of at least 1.6 at ss_hot at each mode's lowest code.
     - Block bench ``benches/blocks/loopgain.sp`` at every corner, held to
       1.6 at ss_hot by the project rows ``loop_gain_lb`` and
       ``loop_gain_hb`` (case F1 below).
   * - R5
     - core_hb at 5.5 mA gives too little swing at p3 at hb 7.
     - high
     - core_hb's line steps from 3.4 mA at hb 0 to 7.6 mA at hb 7 at tt,
       with more at the slow corners through the vbp trim (case F1).
     - ``swing_hb_low`` at every corner, ``power`` at tt.
   * - R6
     - No oscillating bench starts repeatably, and a failed measure keeps a
       stale value.
     - medium
     - Every oscillating bench starts from one seeded PWL noise current
       scaled from ``.noise``. The post-processor prints a failing value
       unless the envelope holds within 1% over two windows of ten cycles.
     - ``make repeat`` runs start-up twice and compares; ``make dead`` runs
       ``ends`` with the tails disabled. Results in doc/runs.md.
   * - R7
     - The plan claimed both modes reach 4.4 GHz at every corner.
     - medium
     - The model is to report the worse of the modes that reach 4.4 GHz.
     - ``phase_noise`` in the model: later.
   * - R8
     - The varactor window moves with the supply.
     - medium
     - Varactor gates AC-coupled and biased from vvar, an iref copy into
       rppd.
     - ``code_overlap_lb`` and ``code_overlap_hb`` in the model: later.
       ``hb_top`` at ff_cold.
   * - R9
     - Fault reruns were left out of the CI budget, and the layout fault had
       nothing to fail.
     - medium
     - Faults aimed at rows that run at tt. Each drawn block gets its own
       analog configuration.
     - The core_hb coupling fault on ``function_hb_tt``. The layout fault
       (a missing via between core_hb's tail and the pair) fails ``lvs`` in
       ``signoff/tankcore.toml``.
   * - R10
     - Turning a bank bit on while oscillating can stop the oscillation.
     - low
     - A code-step bench and a mode-step bench. A pull-down from each bank
       bit's switch nodes to vss was tried, so that a unit turning on need
       not wait for the hold resistors (doc/notes/bank-code-step.md).
     - ``codestep`` at ss_hot. With the pull-downs (schematic) the tank
       survived every step but dipped to 0.22 V (lb) and 0.05 V (hb). They
       are not drawn, so the extracted core runs without them and stops at
       the up steps. The rows stand in ``signoff/pending``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Code overlap is judged on the model only, whose varactor range comes
       from a small-signal bench, while the tank swing shrinks the real range.
       A gap between codes can ship with every row met.
     - high
     - The model is to report the smaller of its own overlap and the overlap
       of transistor transients of adjacent codes at vtune 0.2 V and 0.9 V,
       at every corner, including every binary carry and both ladder ends.
     - Not built yet; listed under ``model`` in ``signoff/pending``.
   * - 2
     - In the high band the outer ports carry 1/n of the p3 swing, so the
       disabled core_lb sees more gate-drain voltage than the active core.
     - high
     - core_hb's tail steps down with its code, so hb 0 swings less, and
       vg_lb sits about 70 mV lower in mode 1 (case F4). ``ends`` judges
       every core device in both modes.
     - ``device_voltage`` at ff_cold.
   * - 3
     - The divider bench had no drive level, and no run divides at the top
       of the band.
     - high
     - ``divider`` drives the buffer with 0.25 V a side through 150 ohm,
       which leaves at most 0.5 V differential peak at the buffer input
       (drive_v prints what arrives). ``ends`` also measures the divider ratio
       at hb 0, lb 0, vtune 0.9 V.
     - ``divider_ratio`` and ``divider_swing`` at ss_hot; the project row
       ``top_divides`` at every corner.
   * - 4
     - Power is measured at a mid code, not at the code that draws most.
     - medium
     - ``function`` also runs lb 15, hb 7 in mode 0 and hb 7, lb 0 in mode 1,
       and reports the largest power of its four runs.
     - ``power`` at tt.

Review of the first circuit
---------------------------

The landed first circuit was read from its netlists and sign-off waveforms,
and five short runs were made at ss_hot. Figures in the last column come from
the schematic unless they say extracted, and name the bench that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - hb 7 at ss_hot settles at 0.40 V. The pair never cuts off and runs in
       class A with a loop gain of 1.19. The written cause, tail headroom,
       was wrong.
     - high
     - Loss split by ``benches/blocks/loss.sp``: the bank_hb switches
       (3.0 mS) and bank_lb's hold resistors (0.42 mS) were the parts to
       cut besides the inductor. core_hb coupling raised to 0.9, hold
       resistors to 40 kohm, bank_hb switches to 64 um, core_lb narrowed to
       80 um with more current in mode 0, a vbp trim that gives the slow
       corners more tail current, and the tail legs split into fingers, which
       had kept the hb 7 line far below its size. The off core_lb costs
       0.07 mS at p3 in the small-signal loss bench. Both tails are never on
       together.
     - ``loopgain`` at ss_hot: 1.580 (core_lb) and 1.584 (core_hb) on the
       schematic, 1.528 and 1.564 extracted, listed as missed. Extracted:
       ``swing_hb_low`` met at every corner (0.598 V at ss_cold, 0.614 V at
       ss_hot), ``startup_hb`` 14.4 to 17.1 ns over 12 samples at ss_cold. Block bench ``conduction`` at tt:
       0.47 to 0.56 of the period, not class C, listed as missed
       (doc/notes/core-conduction.md).
   * - F2
     - The divider free-runs in the whole IP at ss_hot (ratio 1.22 at lb 8,
       1.05 at lb 15), though its bench divided the same drive from a .ic
       start.
     - high
     - The buffer drives the clock pairs through coupling capacitors with
       their own bias, its load rose to about 350 ohm, and the holding pair
       now outweighs the tracking pair, so the clock takes the latch loop
       over down to 2.9 GHz. The buffer's input capacitance at p3 fell.
     - ``divider`` with no .ic and a 20 ns ramp; ``make divider-sweep``
       (2.9 to 6.7 GHz at ss_hot and ff_cold, every point divides); ratio
       rows at all four ends; ``function_lb`` 2 at ss_hot
       (doc/notes/divider-free-running.md).
   * - F3
     - The 6 ns start-up kick ended before the tail lines settled, so
       start-up measured bias timing.
     - high
     - The seeded kick runs for 160 ns, longer than every transient.
     - ``startup`` at ss_cold, 12 samples, extracted: 10.1 to 11.5 ns (lb)
       and 14.4 to 17.1 ns (hb). A test holds every kicked transient within
       the kick.
   * - F4
     - Stress left out the body: the off core_lb reached 2.04 V drain to
       body and had no legal gate bias at 1.41 V on p1.
     - high
     - Every judged device has its body, and gate to drain, source and body
       and drain to source are held at 1.5 V. The vbp trim lowers the fast
       corner's current, hb 0's line was lowered, and vg_lb drops about
       70 mV in mode 1 to the centre of the off core's window
       (doc/notes/off-core-window.md).
     - ``device_voltage`` 1.404 V at ff_cold and ``junction_voltage`` (own
       row, 12 V) 1.86 V, extracted. Tail nodes printed by ``ends``: 0.45 V
       and up at ff_cold, 0.33 V and up at ss_hot.
   * - F5
     - The ratio measure returned 2 for a 1 uV divider output.
     - medium
     - A ratio is taken only from a settled divider output of at least
       0.1 V differential peak, else 0.
     - A pytest case with a 0.8 V tank and a 1 uV output.
   * - F6
     - tools/spicerun copied the corner table and ran sign-off decks, and
       ``make repeat`` ignored a failed run.
     - medium
     - The make targets use ``signoff sim``; tools/spicerun is gone, and a
       run that leaves no figures fails its target.
     - ``make repeat``, ``make dead``, ``make sim``.
   * - F7
     - The high-band top had about 29 fF of margin at ss_hot before layout,
       and the plate and wiring estimates were low.
     - medium
     - Coupling and varactor capacitors turned with their bottom plates to
       the gate side. The ladder was closed at both ends with bank_lb units
       of 9.1 um. The schematic with estimates reached 6.62 GHz at ss_hot
       before drawing (3.5% over 6.4 GHz).
     - ``core_top`` and ``hb_top`` on the extracted core: 6.327 GHz at
       ss_hot and 6.369 GHz at tt, missed; the redrawn core adds 154 fF
       referred to p1 against about 30 fF of estimates
       (doc/notes/layout-parasitics.md).
   * - F8
     - hb 4 at ss_hot had not settled at 40 ns, and swing_hb_low was judged
       on a falling envelope.
     - medium
     - Every judged figure comes from a settled envelope, and the runs are
       70 to 80 ns long.
     - ``function`` settles and divides in both modes at every corner,
       extracted.
   * - F9
     - Mismatch reached only start-up, while the divider's offset sets its
       sensitivity.
     - medium
     - A divider row over 12 mismatch samples.
     - ``divider_mismatch`` at ss_hot.
   * - F10
     - The load latch shared the IP's vb_div, notes carried stale figures,
       and the start-up test passed a swap of the modes.
     - low
     - The next stage has its own bias line, the notes were corrected, and
       the tests give each mode its own waveform and put the worst device in
       every position.
     - pytest, the notes.


Review of the drawn core
------------------------

The drawn core was read from its netlists, layout scripts, merged extractions
and sign-off waveforms, and from the varactor on the kit's quasi-static and
non-quasi-static models. Figures in the last column are from the extracted
tank core unless they say schematic or model, and name the run that made
them (doc/runs.md).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Every RF path of the banks ran through single-cut via stacks of 7 to
       36 ohm a side. With resistance extracted for the two banks the loop
       gain at ss_hot fell from 1.53 and 1.56 to 0.886 and 0.848.
     - high
     - Via walls over every RF path of the banks and cores on every level,
       each layout script printing the cut count and resistance of its
       paths.
     - rc/tidetank-rc.toml at ss_hot: 1.412 and 1.422 with the banks
       extracted with resistance. With all five cells so extracted the
       loop gain is 0.963 and 0.694, lost mostly in the cores' vss and body
       path and in the varactor (doc/notes/layout-rf-paths.md). That part is
       still open, and neither core would be sure to start on silicon at
       ss_hot.
   * - G2
     - The high-band top missed, and the off core_lb inverted on every peak
       in mode 1.
     - high
     - A steeper supply trim on core_hb's code legs holds hb 0 at 0.57 to
       0.63 V at p3. Two attempts on the top are recorded in
       doc/notes/high-band-top.md.
     - ``hb_top`` and ``core_top``: 5.968 GHz at ss_hot after the merge
       with the 0.4 um varactor and the via walls (ends, extracted), about
       250 fF referred to p1 short. Unmet, in signoff/pending. The window of
       0.5 to 0.65 V is missed at hb 7 at tt (0.713 V) and ss_hot (0.658 V)
       (doc/notes/hb-swing-window.md).
   * - G3
     - A step across a carry stopped the tank for over 40 ns at ss_hot.
     - high
     - Pull-downs on every switch node and a two-inverter driver for each
       bit, drawn in both banks.
     - ``codestep`` at ss_hot: 0.364 V and 0.342 V at their lowest, every
       ratio 2; ``make codestep-phases`` covers three more phases (0.338 to
       0.373 V). The swing rows (0.4 V) stay in signoff/pending.
   * - G4
     - The cores run in triode at every current peak, not in class C.
     - high
     - Not built. The gate bias that settles lower once the swing stands
       was not designed in this step.
     - ``class_c`` in signoff/pending, 0.47 to 0.56 of the period
       (conduction block bench at tt, schematic).
   * - G5
     - The tail capacitors lay outside the drawn core, p and n were routed
       differently, and the banks had no dummy units.
     - medium
     - Dummy units at both edges of each bank array and the LSB inside.
       The tail capacitors in the cores and mirrored p and n halves were
       not drawn.
     - The bank part by codestep and the code overlap. The core part is
       open.
   * - G6
     - The passives-against-transistors crossing had not been run.
     - medium
     - crossings/tidetank.toml adds ss_hot_bcs and ff_cold_wcs, and
       ``make crossings`` runs each block's shortest bench there.
     - build/run/crossings: every block works at both. core_lb's tail sits
       5 mV short of saturation at ss_hot_bcs in mode 0.
   * - G7
     - ``device_voltage`` was judged at ff_cold only.
     - medium
     - It is judged at every corner.
     - ``device_voltage``: 1.452 V at ff_cold after the high-band retrim
       (the merge had raised it to 1.526 V), 1.421 V at tt.
   * - G8
     - Statements that no longer held.
     - medium
     - The loop-gain about text, the mismatch note, the run records, the
       run folder names and the Makefile's PYTHON_EXE were restated or
       fixed. ``make repeat`` was not rerun on this revision, and
       doc/runs.md says so.
     - doc/runs.md, doc/notes/merged-extraction.md.
   * - G9
     - CI cost 188 CPU-minutes before the model.
     - medium
     - Transients stop once settled, start-up stops after its crossing,
       the power codes run at tt only, the code-step phases moved to a make
       target, the agreement transients start at the predicted swing, and
       the varactor's bias chain is merged for simulation.
     - A clean-clone ``.ci/run``: 315 CPU-minutes without the doubled-MSB
       fault's model rerun, which took 124.8 more, against 150. Unmet, and
       ``ci_cost`` stands in signoff/pending (doc/runs.md, CI cost).
   * - G10
     - The gate_bias replicas were minimum size on 0.6 pF, and the budget
       used the n² top.
     - low
     - vg_hb's replica source is held by 10 pF, the model counts the
       replica noise in the vg lines, and doc/budget.md uses the two-node
       network.
     - The model's FM terms: vg_hb -130.4 and vg_lb -131.7 dBc/Hz at
       ss_hot, against a white term of -117.5 dBc/Hz.
   * - G11
     - The 1.5 um varactor's channel resistance, which the quasi-static
       model leaves out, took the high band's loop gain at ss_hot from 1.56
       to 1.22.
     - high
     - An sg13_lv varactor of 0.4 um channels (w=160u, ng=50 a side), 10 pF
       coupling, chosen for a conductance at most 10% of the tank's at hb 7
       at ss_hot with the channel's distributed resistance counted.
     - varactor_cv block bench: 1.53 mS a side at worst, 9.6% of the tank's
       (doc/notes/varactor-sizing.md); the model adds the varactor's loss.
   * - G12
     - The varactor's bias line and gate resistors set the phase noise
       near -85 dBc/Hz.
     - high
     - vbp filtered at 40 kHz inside gate_bias, vvar and vmid filtered at
       their dividers, longer vg legs, and the varactor gates biased through
       1.6 Mohm on 10 pF.
     - ``phase_noise`` (model): -114.2 dBc/Hz at tt and -113.9 at ss_hot,
       against -85.7 and -98.4 before.
   * - G13
     - The bias lines had not settled in any transient, and the settled
       test read the swing only.
     - medium
     - en held high from the operating point in every bench but start-up,
       vvar made independent of en, frequency and swing settled over two
       windows, and each oscillating bench prints its bias-line slopes.
     - The slopes printed by ends, function and core stay under 0.08 mV/ns;
       ``model_agreement`` 0.625% at tt.


Review of the model landing
---------------------------

The model landing was read from its netlists, layout scripts, model code and
notes, with a clean-clone CI run, the loop-gain bench on the resistance
extraction at ss_hot and two tail-pushing transients. A review of the revised
plan followed (P1 to P5). Figures are from the extracted tank core unless
they say schematic or model, and name the run that made them (doc/runs.md,
doc/notes/).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The tail current moves the frequency through the swing (-8.4 MHz/mA
       at tt, hb 6), which the model's small-signal tail term left out, so
       the summed tail line at 32.4 nV/√Hz set the phase noise near
       -98 dBc/Hz against the -113.4 printed.
     - high
     - The model takes the tail's df/dI from its large-signal solve with
       the tail current stepped 5% each way and counts the tail device's
       drain noise as a term. The circuit gets quiet tail lines: fixed
       vb_lb, vb_hb and vbq_hb lines, biased whatever en, mode and the
       bits are and filtered at the tail gates, with the mode and code
       steps made by switched tail segments (doc/notes/quiet-tail.md,
       doc/notes/tail-segments.md).
     - The model's pn_fm_tail_* and pn_tail_dfdi_mhz_per_ma figures,
       ``phase_noise`` at every corner, and the project row
       ``tail_pushing`` (the pushing pair at tt against the model's
       df/dI). The bias_noise block bench gives 0.49 to 0.69 nV/√Hz at the
       tail gates at 1 MHz (schematic).
   * - M2
     - Each core's vss bus reached its rails through one via cut at each
       end and only one rail was a pin. With resistance extracted the loop
       gain at ss_hot was 1.112 (lb) and 0.967 (hb).
     - high
     - Via walls along each vss bus, rail and tap strip, both rails pinned,
       the bottom tail row joined through wide columns, long via areas
       painted in pieces, and the segmented tails drawn row over switch row
       (doc/notes/core-vss-path.md).
     - signoff/loopgain-rc.toml with the project rows
       ``loop_gain_lb_rc`` and ``loop_gain_hb_rc``: 1.399 and 1.333 on the
       drawing with the banks' via areas in pieces, unmet and in
       signoff/pending. The tail path to vss reads 0.45 and 0.46 ohm in the
       resistance network.
   * - M3
     - The top's pending reason held only for a uniform inductor trim, and
       its femtofarad figures were wrong.
     - high
     - The ladder priced on the model is the next step's work. The pending
       reason was restated from a run of this revision.
     - ``hb_top`` and ``core_top``, pending.
   * - M4
     - A conduction of 0.40 of the period cannot hold beside start-up at
       1.08 V, and neither can a pair saturated at its current peak.
     - medium
     - Class C kept as the topology. The largest gate-over-drain voltage of
       the active pair at every end and corner (ends) and the conduction
       fraction at tt (conduction block bench, schematic) are printed and
       stated in the datasheet, not judged (doc/notes/core-conduction.md).
     - ``ends`` prints lb_low_gate_over_drain_v and the other three ends at
       every corner; ``make conduction``.
   * - M5
     - CI's recorded cost did not add up, and the doubled-MSB fault reran
       the model at four corners with tt's 24 transients.
     - medium
     - The fault is aimed at the project row ``code_overlap_lb_ss_hot``,
       the coupling fault at ``hb_starts_tt`` (an ac bench); ends,
       function, core and the divider stop once settled, the tanks of the
       settled benches start near their swing, the code and mode steps run
       shorter, and the large-signal deck lost its unread varactor copies.
       CI prints its children's CPU time.
     - The per-bench table in doc/runs.md (CI cost) and the CPU time that
       ``.ci/run`` prints.
   * - M6
     - Pending reasons that were not what a run showed.
     - medium
     - Each restated from a run of this revision.
     - signoff/pending, README, doc/runs.md.
   * - M7
     - The white term's assembly and the half-circuit admittance were
       untested.
     - medium
     - white_term is a function of its own, tested on the tt figures of
       the review, and a parallel RLC of known f, G and Q passes through
       the two-node solver.
     - pytest (tests/test_model.py).
   * - M8
     - The phase-noise plot repeated colours and hid curves, and the
       datasheet gave no figures to check FoM_T.
     - low
     - One colour and style per term, the legend outside, 150 dpi, and a
       table of core power, white term, F, Q and swing.
     - The datasheet.
   * - M9
     - With resistance, the varactor seemed to add 3.7 mS at p3.
     - medium
     - The 3.7 mS came from two runs of an earlier drawing. On this drawing
       the varactor adds about 0.11 mS, from its gate via rows, which
       Magic's resistance extraction joins at one point. They are painted
       in pieces (doc/notes/varactor-rc-loss.md).
     - The loss block bench on both extractions, and the loop-gain rows on
       the resistance extraction.
   * - P1
     - One fixed tail line would lose the high band's steeper trim.
     - high
     - One filtered line for each trim: vb_lb and vb_hb from vbp, vbq_hb
       from vbq for core_hb's code segments.
     - bias_op block bench (schematic), tail currents within -4% to +6%
       of the summed lines at every code and corner; ``ends`` at every
       corner.
   * - P2
     - A segment turning on takes its channel charge from the filter, and a
       small filter capacitor would starve the tail for tens of
       microseconds.
     - high
     - Filter capacitors of 92 to 115 pF (thin-oxide nmos) for at most 5 mV
       of droop; the lines' power-up time is stated in the datasheet.
     - ``startup`` prints the droop of each line at the en edge (3.1 to
       4.7 mV, schematic), ``modestep`` at the mode edges; the powerup
       block bench gives 72 to 96 us to within 1 mV (schematic).
   * - P3
     - The restated class-C duty fails at ss_hot and ff_cold, and meeting
       it takes the tail out of saturation.
     - high
     - As M4: printed, not judged.
     - As M4.
   * - P4
     - The top's levers were priced on gm that is not spare, and bank_hb's
       on-capacitance was left out.
     - high
     - The next step's ladder counts both.
     - Open, with ``hb_top`` in signoff/pending.
   * - P5
     - The CI aims were below the benches' cost, the resistance-extraction
       configuration included the locked limits, and the pushing pair was
       smaller than the settle test.
     - medium
     - Costs from one metric (the user CPU time that ``.ci/run`` prints),
       signoff/loopgain-rc.toml standalone with its own rows, and the
       pushing pair settled to 0.005% with the same 2 ps step in both runs.
     - doc/runs.md (CI cost); the model's pushing_dfdi_mhz_per_ma.
   * - M10
     - hb 0 at vtune 0.2 V swung 0.453 V at ff, 1.32 V, 125 C.
     - medium
     - A trim copy gives vb_hb back part of its trim, and vbq's trim is
       shallower.
     - signoff/swing.toml, eight rows at six corners.
