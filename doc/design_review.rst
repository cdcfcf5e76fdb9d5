Design review
=============

The plan was reviewed before any circuit existed, and a second review of the
plan added four cases later. Each finding below is listed with its failing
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
     - Block bench ``benches/blocks/loopgain.sp``: 1.29 (core_lb) and 1.19
       (core_hb) at ss_hot, still short of 1.6; the low-code swing rows at
       ss_hot stand in ``signoff/pending``.
   * - R5
     - core_hb at 5.5 mA gives too little swing at p3 at hb 7.
     - high
     - core_hb at 7 mA, sized for 0.6 V at p3 at ss_hot.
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
     - The core_hb coupling fault on ``function_hb_tt``. Layout fault: later.
   * - R10
     - Turning a bank bit on while oscillating can stop the oscillation.
     - low
     - A code-step bench.
     - Later.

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
     - gate_bias raises vg_lb in mode 1 (hb_on), and core_hb's tail steps
       down with its code, so hb 0 swings less. ``ends`` judges every core
       device in both modes.
     - ``device_voltage`` at ff_cold: 1.41 V in the sign-off run.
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
