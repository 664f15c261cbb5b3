Design review
=============

The plan of watl was reviewed three times before any cell was drawn, and a person later read the plan and
the specification again and filed more cases. This table keeps every finding with the test or run that
covers it. Where the part is not built yet, the last column names the step of the plan that adds it, and
the item stays on ``signoff/pending``.

Findings R1 to R9 came from the three reviews, L1 to L5 from fixing the plan against the requirements, and
S1 from the second reading.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix or reason
     - test or run
   * - R1
     - high
     - Every row at seven corners and three temperatures, with a 16-step P1dB sweep and a fault that re-ran
       the RF rows, needed about 148 minutes on 2 cores against 60 for CI.
     - Typical plus four combined extremes in CI, the single-axis matrix in ``make pvt``, P1dB in at most
       six steps of one run, S11 by ``.ac`` at a static LO, one row per fault.
     - The report *CI time*, timed under ``taskset -c 0,1`` and renewed by every issue that adds
       simulation. The benches themselves come with steps 3 to 5.
   * - R2
     - high
     - The extracted driver is flat, so a deck cannot cut its loop, and a probe left in the schematic is an
       ideal element. The feedback factor on a bench (0.20) differs from the tile's (0.31 to 0.37).
     - ``ifdrv`` brings each loop's break point out as a pair of ports, joined with metal in ``mixif``. The
       loop benches put the probe between the ports of the extracted cells.
     - Not built. Step 4 adds the ports, step 5 the loopgain bench (``mixif:spec:if_loop_pm`` and
       ``mixif:spec:if_cm_pm`` stay pending).
   * - R3
     - high
     - ``quad_nx1`` could not be drawn, because ``pair`` took one ``nx`` for both devices. Drawn, it moves
       conversion gain by well under 0.1 dB.
     - ``pair`` takes one ``nx`` per device on the larger unit's pitch and writes each device as LVS merges
       it (``Nx=.. m=..``). The fault names one row and may stay a listed miss.
     - ``tests/test_pair.py`` (``nx=(2, 1)`` on the larger pitch), ``tests/test_gilbert.py`` (a quad device
       at Nx=1 in the schematic is drawn at Nx=1), LVS of ``pair_nx21`` in ``signoff run
       signoff/prims.toml``. The run of the fault on the schematic comes with the study (step 3).
   * - R4
     - medium
     - The datasheet and the Verilog-A figures come from the sign-off run's report, which does not exist yet
       when ``rebuilt`` runs on a clean clone.
     - Only the symbol and the LEF are under ``rebuilt``. The other views are written after the run from
       ``report.json`` and our own test holds them to it.
     - Not built (step 7, ``watl:views:*`` pending).
   * - R5
     - medium
     - ABAB puts the two centroids one pitch apart, so a 5 nm centroid test fails every correct ABAB layout.
     - Equal centroids only for ABBA and 2-D common centroid. AB and ABAB need equal counts, equal pitch
       and an offset of exactly one pitch.
     - ``watl.check.centroid`` with its tests in ``tests/test_check_centroid.py``, run on every built cell
       by ``make check-layout``.
   * - R6
     - medium
     - Scored at typ on the schematic, the optimiser's best point sits on the bandwidth and phase-margin
       limits and fails at 125 C and after extraction.
     - Each trial is scored at three conditions, with margins and a wiring allowance from the first
       extracted driver.
     - Not built (step 4, ``watl:size:*`` pending).
   * - R7
     - medium
     - The kit's ``.spiceinit`` loads its OSDI models through ``$PDK``, which names another kit here. The
       PCell library writes and deletes modules in the shared temporary folder, so two processes break each
       other.
     - Our runner writes a ``.spiceinit`` with absolute paths under ``$PDK_ROOT/ihp-sg13g2``. Every process
       that loads the PCells gets its own ``TMPDIR`` (``watl.pdk``).
     - ``tests/test_pdk.py`` loads the PCells in two processes started together with one shared
       ``TMPDIR``. The runner's test with an empty HOME comes with step 3.
   * - R8
     - medium
     - A tile transient that saves every node needs 2.9 GB for P1dB and 10.5 GB for noise, so two runs side
       by side exhaust the machine.
     - Tile decks save only the vectors their scripts read and write only the final window of each step.
     - Not built (step 5). Peak memory goes into the report *CI time*.
   * - R9
     - low
     - The budget left out up to 0.7 mA through the feedback resistors when the mixer's output common mode
       differs from the driver's.
     - The budget carries both items.
     - Supply current at every corner through signoff, pending as ``mixif:spec:supply_current``.
   * - L1
     - medium
     - Faults were locked before the parts they test existed.
     - Each fault is a pending row until its part exists, then a ``[[fault]]`` of ``signoff/mixif.toml``.
     - ``no_guard_ring`` is planted with the gilbert layout and its ring check. ``quad_nx1``,
       ``bias_mirror_x2`` and ``out_half`` stay pending.
   * - L2
     - high
     - signoff does not judge voltages across devices, and npn13G2 breaks down above 1.6 V collector to
       emitter.
     - Our own SOA check reads every bench's operating point.
     - Not built (``watl:check:soa`` pending). It comes with the first bench of the mixer (step 3).
   * - L3
     - medium
     - signoff does not run the kit's antenna rules.
     - Our own run of the kit's antenna deck on every layout.
     - Not built (``watl:check:antenna`` pending).
   * - L4
     - medium
     - Density is checked only on a finished tile, which needs fill.
     - The tile carries fill and ``density = true``.
     - Not built (step 5).
   * - L5
     - high
     - ``quad_nx1`` moves conversion gain by 0.02 dB and leaves P1dB alone, so it cannot fail those rows
       without a weaker design. A Fourier grid of 200 points per 10 ns window folds the LO's 7th harmonic
       onto the IF bin.
     - The locked ``if_out_offset`` row, and ``quad_nx1_offset`` naming it. The measurement code refuses a
       grid that cannot resolve the LO and is tested with the LO alone at the output.
     - Not built (step 3, ``watl:fault:quad_nx1`` and the measurement tests).
   * - S1
     - high
     - The on-chip reference has no reference pin and no start-up circuit is named. A self-biased reference
       has a second stable state at zero current, and every bench starts from the operating point, so every
       row can pass while the tile stays dead when vdd ramps up, most likely cold.
     - The reference must have a start-up circuit or only one stable state. A bench ramps vdd from 0 V
       with every node discharged, fast and slow, at every corner, and compares supply current and output
       common mode with the operating point.
     - Not built. Rows ``bias_startup_idd`` and ``bias_startup_vcm`` of ``signoff/mixif.toml`` are pending
       until the reference and its ``startup`` bench exist.
