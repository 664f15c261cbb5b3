Design review
=============

The plan of watl had one round of review before any cell was drawn, by three reviewers side by side.
Each read the requirements and the plan and hunted one kind of fault: ordinary operation, limits, errors
and mode changes, and the budgets. A second reading of the plan and the specification added S1. After
the gilbert core was drawn, one reviewer read the change to the plan and worked the cases C1 to C5, and
a probe of our own added M1. The study of npn13G2 found M2 and M3. A review of what landed with the
first layouts (pair, ring and gilbert core) asked for five repairs: the wording of this opening, and G1
to G4. D1 was found while the mirror was drawn. U1 to U4 were found by using the library from the README
and the Python API alone, as a new user would, on main at 4accc08, and U5 by two random draws of
primitive calls on the same commit. P1 to P4 are the findings of the same names in *Design review of the
watl plan* (Review of the fourth change to the plan), on the composition of primitives. W1 to W5 came
from two random draws of 300 cells composed through the public API on main at d1ecb2d, signed off for
DRC and LVS, W6 from reading their repair, and W7 from a DRC report on main at 3a877fc that the sign-off
did not show. I1 is the finding of that name in *Design review of the watl plan* (Review of the fifth
change to the plan), which binds the mixer's benches. B1 to B5 are the findings of the same names in the
same review (sixth change), on the bias cell and its start-up bench.

This table keeps every finding with the test or run that covers it. Where the part is not built yet,
the last column names the step of the plan that adds it, and the item stays on ``signoff/pending``.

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
     - Not built. The driver's schematic (step 6) adds the ports and the tile the loopgain bench
       (``mixif:spec:if_loop_pm`` and ``mixif:spec:if_cm_pm`` stay pending).
   * - R3
     - high
     - ``quad_nx1`` could not be drawn, because ``pair`` took one ``nx`` for both devices. Drawn, it moves
       conversion gain by well under 0.1 dB.
     - ``pair`` takes one ``nx`` per device on the larger unit's pitch and writes each device as LVS merges
       it (``Nx=.. m=..``). The fault names one row and may stay a listed miss.
     - ``tests/test_pair.py`` (``nx=(2, 1)`` on the larger pitch), ``tests/test_gilbert.py`` (a quad device
       at Nx=1 in the schematic is drawn at Nx=1), LVS of ``pair_nx21`` in ``signoff run
       signoff/prims.toml``. The report *The fault quad_nx1 on the mixer's schematic* runs the fault at
       every locked corner: conversion gain falls by 0.16 to 0.32 dB, so ``quad_nx1`` stays a listed
       miss (``mixif:fault:quad_nx1``), while ``quad_nx1_offset`` and ``quad_nx1_centroid`` catch it.
   * - R4
     - medium
     - The datasheet and the Verilog-A figures come from the sign-off run's report, which does not exist yet
       when ``rebuilt`` runs on a clean clone.
     - Only the symbol and the LEF are under ``rebuilt``. The other views are written after the run from
       ``report.json`` and our own test holds them to it.
     - Not built (step 10, ``watl:views:*`` pending).
   * - R5
     - medium
     - ABAB puts the two centroids one pitch apart, so a 5 nm centroid test fails every correct ABAB layout.
     - Equal centroids only for ABBA and 2-D common centroid. AB and ABAB need equal counts, equal pitch
       and an offset of exactly one pitch.
     - ``watl.check.centroid`` with its tests in ``tests/test_check_centroid.py``, run on every built cell
       by ``make check-layout``. The mirror, the resistor array and the capacitor array place their units
       through ``watl.prims.placement`` (``tests/test_placement.py``), and their own tests move one unit
       just past 5 nm and expect a failure (``tests/test_mirror.py``, ``tests/test_pair_mos.py`` for ABBA
       and ABAB, ``tests/test_resarray.py``, ``tests/test_caparray.py``).
   * - R6
     - medium
     - Scored at typ on the schematic, the optimiser's best point sits on the bandwidth and phase-margin
       limits and fails at 125 C and after extraction.
     - Each trial is scored at three conditions, with margins and a wiring allowance from the first
       extracted driver.
     - Not built (step 7, ``watl:size:*`` pending).
   * - R7
     - medium
     - The kit's ``.spiceinit`` loads its OSDI models through ``$PDK``, which names another kit here. The
       PCell library writes and deletes modules in the shared temporary folder, so two processes break each
       other.
     - Our runner writes a ``.spiceinit`` with absolute paths under ``$PDK_ROOT/ihp-sg13g2``. The PCell
       loader runs in a private temporary folder of its own, as U1 describes.
     - ``tests/test_pdk.py`` loads the PCells in Python and in ``klayout -zz -rx`` past a directory put at
       the shared ``$TMPDIR/ptap1_code_pre.py``. ``tests/test_sim.py`` runs a deck with an HV nmos and an
       rppd through ``watl.sim`` with an empty HOME and ``PDK=nokit``, and checks that the written
       ``.spiceinit`` names every OSDI model of the kit by absolute path.
   * - R8
     - medium
     - A tile transient that saves every node needs 2.9 GB for P1dB and 10.5 GB for noise, so two runs side
       by side exhaust the machine.
     - Tile decks save only the vectors their scripts read and write only the final window of each step.
     - Not built (the tile, after step 6). Peak memory goes into the report *CI time*.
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
     - ``no_guard_ring`` and ``no_guard_ring_unstated`` are planted with the gilbert layout and its ring
       check. ``quad_nx1``, ``bias_mirror_x2``, ``out_half`` and ``no_startup`` stay pending.
   * - L2
     - high
     - signoff does not judge voltages across devices, and npn13G2 breaks down above 1.6 V collector to
       emitter.
     - Our own SOA check reads every bench's operating point.
     - ``watl.measure.soa`` with ``tests/test_measure_soa.py`` (a device on a missing net fails, both orders
       of unequal values, a deck with a known V_CE read within 1 mV). The mixer's rows ``mixer_vce``,
       ``mixer_vbe``, ``mixer_veb`` and their ``mixer_p1db_*`` twins in ``signoff run
       signoff/mixif.toml``. The check found the mixer's base-current helper at 2.16 V from collector to
       emitter in a ``signoff sim`` of the first, uncommitted draft of the mixer. The driver's, the bias cell's and the tile's benches are
       not built (``watl:check:soa`` narrowed to them).
   * - L3
     - medium
     - signoff does not run the kit's antenna rules.
     - Our own run of the kit's antenna deck on every layout.
     - Not built (``watl:check:antenna`` pending).
   * - L4
     - medium
     - Density is checked only on a finished tile, which needs fill.
     - The tile carries fill and ``density = true``.
     - Not built (step 8).
   * - L5
     - high
     - ``quad_nx1`` moves conversion gain by 0.02 dB and leaves P1dB alone, so it cannot fail those rows
       without a weaker design. A Fourier grid of 200 points per 10 ns window folds the LO's 7th harmonic
       onto the IF bin.
     - The locked ``if_out_offset`` row, and ``quad_nx1_offset`` naming it. The measurement code refuses a
       grid that cannot resolve the LO and is tested with the LO alone at the output.
     - The measurement code: ``tests/test_measure_fourier.py`` refuses 200 points per window for the
       7th harmonic of 5.7 GHz and every grid up to 798 points, accepts 799, and shows the 7th harmonic
       landing on 100 MHz when fmax is understated. ``tests/test_measure_sim.py`` runs an LO alone through
       ngspice and reads the IF bin below 1 uV. On the mixer's schematic the fault moves conversion gain
       by 0.16 to 0.32 dB and puts 135 to 179 mV of DC at the mixer's output, against the 21 mV of the
       plan's probe, because one Nx=1 device now carries a whole side (report *The fault quad_nx1 on the
       mixer's schematic*). ``quad_nx1`` is a listed miss and ``quad_nx1_offset`` is caught by
       ``mixer_out_dc``.
   * - S1
     - high
     - The on-chip reference has no reference pin and no start-up circuit is named. A self-biased reference
       has a second stable state at zero current, and every bench starts from the operating point, so every
       row can pass while the tile stays dead when vdd ramps up, most likely cold.
     - The reference must have a start-up circuit or only one stable state. A bench ramps vdd from 0 V
       with every node discharged, fast and slow, at every corner, and compares supply current and output
       common mode with the operating point.
     - ``cells/bias.spice`` has a start-up circuit (XMS1 to XMS4, XMCS). The ``startup`` bench runs the bias
       cell with the mixer from the dead state and on vdd ramps of 10 ns and 100 us at every locked corner,
       and ``bias_dead_iref``, ``bias_dead_tail``, ``bias_ramp_iref`` and ``bias_ramp_tail`` hold the
       settled currents within 1 % of the clean design's operating point (met on the schematic, ``signoff
       run signoff/mixif.toml`` at 37bb1ed, note *Bias*). The post script is tested on recorded runs in
       ``tests/test_measure_startup.py``. The tile's rows ``bias_startup_idd`` and ``bias_startup_vcm`` stay
       pending until the tile exists.
   * - C1
     - high
     - A ramp of vdd from discharged nodes starts a reference that has no start-up circuit, because its
       PMOS gates start at 0 V. Held at 3.3 V from the dead state, the same reference stays off.
     - The startup bench also starts from the dead state, and the fault ``no_startup`` removes the start-up
       circuit and must fail the dead-state row.
     - The fault ``no_startup`` (``tests/faults/no_startup.patch``) removes the start-up circuit and is
       caught by ``bias_dead_iref`` (``signoff run signoff/mixif.toml`` at 37bb1ed): the copy stays at zero
       current for the whole run at every corner.
   * - C2
     - medium
     - Two emitters at 2.2 mA sit just below the band where fT is at least 90 % of the peak at slow_hot and
       fast_hot, and a check at the balanced operating point sees half the on-state current.
     - One Nx=2 unit a quad device, with the current chosen inside the band at every locked corner.
       ``quad_bias`` steers the LO fully to one side before it reads the density.
     - The band per corner, V_CE and Nx is in the report *Peak fT of npn13G2* (``make peak-ft`` at 10b3d99). Its low
       edge for an Nx=2 unit lies between 0.99 and 1.32 mA per emitter over the locked corners, the
       largest at fast_hot and 1.5 V, so the 2.6 mA a side of the plan's budget sits just under it there.
       The sweep now reaches V_CE 0.6 V. ``make quad-bias`` steers the quad by a DC offset on its base
       feeds at every locked corner and holds each on device to the band at its own V_CE, with
       ``tests/test_quad_bias.py`` (each edge just inside and outside, a V_CE outside the sweep, a missing
       or garbled band record). With the bias cell in place of ideal sources, the report *Bias of the
       switching quad* finds the worst margin 22.4 % above the low edge at slow_cold.
   * - C3
     - medium
     - With two Nx=1 units a quad device, ``quad_nx1`` leaves three units in a row, which ``pair``
       refuses, so the patched build crashes and counts as no catch.
     - One Nx=2 unit a device on a 2-D common centroid, so the fault is Nx=2 to Nx=1 on the same pitch.
     - The gilbert's quad on two rows (XQ3 XQ4 under XQ6 XQ5), with the group of XQ3 and XQ5 against XQ4
       and XQ6 in its JSON, held by ``watl.check.centroid`` (``tests/test_check_centroid.py``, a unit
       moved just past 5 nm). The patched gilbert builds and passes DRC and LVS, and ``signoff run
       signoff/mixif.toml`` runs the three ``quad_nx1`` faults on it.
   * - C4
     - medium
     - Capacitance-only extraction covers every cell with an HBT, so no wire resistance reaches a tile
       figure, and about 11 Ohm of shared rail uses up the stack's headroom at slow_cold unseen.
     - An upper bound of every net's series resistance from the drawn tracks and vias stands in, and the
       ``tool:`` row ``watl:pex:hbt_wire_r`` names the cells it covers.
     - ``watl.check.wire_r`` with ``tests/test_check_wire_r.py``, and the gilbert's nets in the note
       *Wiring resistance*. The stack's rails, the driver's nets and the wiring bench come with their
       layouts (step 8).
   * - C5
     - medium
     - A ``soa`` bench over the conv transient alone misses the start-up dead state, the swing search and
       the P1dB steps, and V_GD had no row.
     - Every large-signal bench prints the largest device voltages over its run, V_GD included.
     - ``mixconv`` prints them over its window and ``mixp1db`` over its largest step (+3 dBm), read by net
       name, with rows at every corner. No row is written for ``vbc_max`` (5.1 V, above the supply).
       ``biasdc`` holds the bias cell's devices at the operating point, and ``startup`` prints every
       device's voltages over the start-up under the transient rules, with the time above each settled
       limit (rows ``bias_start_*`` and ``bias_settled_*``). Three start-up rows are not met and are listed
       (note *Bias*, Device voltages). The latch and swing benches come with the driver
       (``watl:check:soa``).
   * - M1
     - medium
     - fT read where \|h21\| crosses 1 lies about 18 % above f times \|h21\| at 20 GHz on this model,
       which moves the band's lower edge and overstates the hand model's current gain.
     - fT is f times \|h21\| at 20 GHz with the slope checked there, and the crossing is reported beside it.
     - ``watl.hand.peak_ft`` reads f times \|h21\| at 20 GHz and stops on a point whose slope there is
       off 20 dB per decade by more than 1.5 dB. ``tests/test_peak_ft.py`` covers the slope just inside and
       outside, and compares one point with gm / (2 pi (C_pi + C_mu)) of its own operating point. The
       report *Peak fT of npn13G2* (``make peak-ft`` at 10b3d99) gives the crossing beside fT, 1.14 to 1.25
       times higher at the peak.
   * - M2
     - medium
     - The model heats itself (rth about 6 kK/W at Nx=2, 50 K at the peak-fT density), and its thermal pole
       lies near 32 MHz. A finite difference of the collector current at DC follows the temperature, so it
       puts gm 31 to 44 % above the transconductance that a 5.8 GHz signal sees.
     - The hand model takes gm isothermally, by the finite difference with ``selft=0`` and ``dtemp`` set to
       the rise of the operating point, and lists the self-heated value beside it.
     - ``tests/test_hbt_model.py`` (``test_isothermal_gm_is_the_transconductance_at_frequency``) holds the
       isothermal gm to Re y21 at 5.8 GHz. The report *Lumped HBT model against ngspice* (``make
       hbt-model`` at 10b3d99) gives both values at both biases.
   * - M3
     - medium
     - Above about 100 C the first Newton solve of the card's operating point fails at every bias, and
       gmin stepping then passes through singular matrices, which our runner counts as a failed run. Any
       deck with an HBT at 125 C can meet it.
     - The sweep sets ``.nodeset`` on the emitter, the collector and the thermal node ``x1.t`` and a gmin
       factor of 1.2. The runner keeps failing on such lines rather than passing a run that warned.
     - ``make peak-ft`` at 10b3d99 runs all 54 sweeps, 18 of them at 125 C, with no flagged line. The mixer's benches
       at slow_hot and fast_hot meet the same card.
   * - G1
     - high
     - The ring check passed a cell whose JSON named no ring, so a gilbert that lost both its ring and
       its ``require_guard`` line passed ``make check-layout``.
     - Every npn13G2 of a top cell, found from its TRANS marker and emitter windows in the GDS, must lie
       in a closed ptap ring tied to vss. A part reports ``no ring required``, never a pass.
     - ``tests/test_check_rings.py`` and the fault ``no_guard_ring_unstated`` in ``signoff run
       signoff/mixif.toml``.
   * - G2
     - medium
     - Magic's resistance extraction finds no terminals of npn13G2 and reports 0 resistors, so the
       gilbert is extracted with capacitance only although the configuration asks for ``rc``.
     - As C4.
     - As C4.
   * - G3
     - medium
     - PCell variants kept KLayout's names, so ``npn13G2`` of Nx=2 in one file and of Nx=1 in another
       merge into one cell when a tile reads both.
     - Every cell that ``write()`` puts into a GDS is named from its parameters (``npn13G2_nx2``).
     - ``tests/test_names.py`` reads two pairs of different variants into one layout and counts each
       unit's emitter windows.
   * - G4
     - low
     - Six via and contact rules were typed into the drawing code, where a kit update would leave them
       stale.
     - They are read from the kit's rule table, each via level by its own rules.
     - ``tests/test_pdk.py`` compares the values the drawing code uses with the kit's table.
   * - D1
     - medium
     - The kit's PCells add layers to a layout in the order that the process first meets them, and GDS is
       written layer by layer. An npn13G2 pair drawn after a mirror and a capacitor array in one process came out
       with other bytes than the same pair drawn alone.
     - ``watl.pdk.new_layout`` makes every layer of the kit's layer table first, in one fixed order.
     - ``tests/test_determinism.py`` draws five primitives each in its own process and all in one, in
       reverse order, and compares the bytes.
   * - U1
     - high
     - A primitive call pointed ``tempfile.tempdir`` and ``TMPDIR`` of the whole process at a private folder
       and removed that folder at exit, so a caller's ``tempfile.mkdtemp()`` made after the first PCell,
       with the files written into it, was deleted when the process ended. Child processes that honour
       ``TMPDIR`` (ngspice, Magic) were caught the same way. This is also P5 of *Design review of the watl
       plan* (Review of the fourth change to the plan).
     - ``tempfile.tempdir`` points at a private folder under a lock only while the kit's loader runs and is
       restored afterwards. The loader reads the folder through ``tempfile`` and starts no process, so
       ``TMPDIR`` is left alone. Straight after the load only the kit's ``*_pre.py`` modules and their
       cached bytecode are removed, then the folder if it is empty. The kit's python folders are appended
       to ``sys.path``, as the kit's own autorun does, and stay because its PCells import from them while
       they draw. The ``klayout -zz`` of the tests runs with ``-rx``, because the kit's autorun macro loads
       the library in the shared folder (it prints an error past the trap below).
     - ``tests/test_pdk.py``: a file written into ``tempfile.mkdtemp()`` after a primitive call still
       exists after the child process ends; ``tempfile.gettempdir()``, ``tempfile.tempdir`` and ``TMPDIR``
       are unchanged by a call, with ``TMPDIR`` set beforehand and not; the tidy step removes only the
       kit's modules. These four failed at 4accc08. A directory at the shared
       ``$TMPDIR/ptap1_code_pre.py`` does not break a load in Python or in ``klayout -zz -rx`` with the kit
       on ``KLAYOUT_PATH``, and nothing of ours is left beside it. Those two passed at 4accc08 as well,
       because the old private folder also kept the load away from the trap. They replace a two-process
       race that could fail only by chance.
   * - U2
     - high
     - A ring built from a pair shares the pair's layout, and ``write()`` pruned every top cell but its own.
       The pair is no longer a top cell once the ring places it, so ``pair.write()`` pruned the ring and the
       pair with it and reported a 66-byte GDS with no cell as written.
     - ``write()`` keeps exactly its own cell and the cells below it, whatever else the layout holds, and
       refuses with ``NotWritten`` (exit status 2 on the command line) a top cell that is empty or no
       longer in its layout. Nothing is written then.
     - ``tests/test_write.py``: a pair and a mirror each write the same bytes after a ring was built from
       them as before; an empty and a deleted top cell are refused in Python and on the command line. Each
       failed at 4accc08.
   * - U3
     - medium
     - ``--out`` below a file, ``--out /dev/null`` and a read-only folder ended in a traceback. ``--name ""``
       wrote hidden files that KLayout cannot read back, ``--name a/b`` gave a traceback and ``name="my
       pair"`` wrote ``.subckt my pair``. Two commands of the README's table both wrote ``pair.gds``.
     - A name must start with a letter and hold only letters, digits and ``_``. A bad name, a name that a
       cell inside already has, and an output folder that can't be made or written are refused with one
       line naming the argument, exit status 2 and ``BadArgument`` with the same text in Python. A folder
       that the call made is removed again. Without a name, a primitive is named from its kind and every
       parameter that shapes it (``pair_npn13G2_nx2_ABBA_d1``).
     - ``tests/test_write.py``: nine bad names on the command line and in each of the four primitives,
       three for the ring; the three bad folders, the read-only one made immutable when the tests run as
       root; a folder standing where ``NAME.gds`` goes; the README's five primitive commands and a ring in
       one folder leave six files;
       default names for each kind and twelve different pair calls with twelve names. Each failed at
       4accc08. Every GDS, SPICE and JSON file of ``make layout`` came out byte-identical before and
       after.
   * - U4
     - medium
     - The wiring bound looked at a net's JSON pins only when the net had no label, so a mirror with a
       Metal3 island listed as a ``vss`` pin and joined to nothing was bounded as one net.
     - Every label and every pin of a net must lie on one connected piece of metal, or the net fails with
       a line that gives each piece and the labels and pins on it. Shapes that meet only at a corner are
       separate pieces.
     - ``tests/test_check_wire_r.py``: the mirror's island, a pin that touches the track only at a corner,
       lies 1 nm beside it or 1 nm above it, a pin on no metal and a garbled pin of a labelled net failed
       at 4accc08 and fail the net now. A net with two labels on two pieces already failed at 4accc08,
       and its test now also requires the pieces to be named. A pin sharing 1 nm of edge with the track
       and the eleven gilbert nets, each held to its figures in the report *Wire resistance of the
       gilbert*, pass before and after.
   * - U5
     - high
     - Random draws of primitive calls gave cells that were not clean on their own. Every npn13G2 pair
       without a ring failed LVS (its substrate was untied, and with no dummies its ``vss`` port had no
       metal). An ntap ring around an HV pmos mirror or pair was not tied to the body tracks, which stop
       inside the n-well, and failed NW.b, NW.b1, NBL.d and V1.a, and LVS lost the pmos body. A ring
       around a capacitor array crashed on its TopMetal1 pin. This is also part of P4 of *Design review
       of the watl plan* (Review of the fourth change to the plan).
     - The npn13G2 pair is complete, inside its ptap ring, and a bare row is asked for with ``part=True``
       and says so in its JSON, which the ring check reads. The gilbert asks for its rows as parts and
       states nothing of its own. The ring ties every pin of its net whose end has only wells and
       implants before the edge, shares one via stack among overlapping pins, lands TopMetal1 pins
       through TopVia1, merges an n-well of its own net, keeps its n-well from other n-wells and from
       diffusion outside them, and refuses a net that is a port inside but cannot be reached.
     - Seven instances of ``signoff/prims.toml`` (``pair_abba``, ``pair_nx8_ab``, ``pair_nx1_abab``,
       ``pair_nx3_ab``, ``mirror_p142_ntap``, ``pair_hvp_ntap``, ``caparray_c11_ptap``) with schematics
       written apart. Each failed DRC or LVS, or was not drawn, at ca18c2b, and passes now (the report
       *Cases from the random draw of primitive calls*). ``tests/test_ring.py`` (17 of 18 failed at
       ca18c2b), ``tests/test_pair.py``, ``tests/test_check_rings.py`` with both ring faults rebuilt
       under the new default, and ``tests/test_cli.py``.
   * - P1
     - high
     - A driver input pair written as one ``m=4`` line draws once in the schematic and four times in the
       extracted netlist, and a count keyed on names finds nothing and passes. The mirror hard-coded
       ``XMREF``, ``XMOUT`` and ``XMDUM``.
     - Every primitive takes its device names from its caller (``devices`` and ``dummy_name`` of the pair,
       mirror, resistor and capacitor arrays), a composed netlist prefixes each child's names with its
       instance (``Xtail_XMREF``), and the JSON keeps each device with its schematic instance path
       (``Xtail/XMREF``) and terminal nets. The check that counts X lines per matched device in the
       schematic and the extracted netlist is not built.
     - ``tests/test_mirror.py``, ``tests/test_resarray.py`` and ``tests/test_caparray.py`` (names from
       the caller, bad names refused), ``tests/test_compose.py`` (prefixed names and paths), the instance
       ``mirrors_two`` of ``signoff run signoff/prims.toml`` (two mirrors in one cell, LVS clean). The
       count check comes with the driver's input pair (step 6).
   * - P2
     - high
     - An AB or ABAB pair placed rotated by 90 degrees puts its units in a column, where a check that sorts
       by x fails a correct layout.
     - Each matched group records its row axis, which turns with the child. The centroid check measures
       the offset along the axis and the difference across it, and holds every unit to its pitch lattice
       and its row within 1 nm, so one unit moved 5 nm fails even where its device's centroid moves less.
     - ``tests/test_check_centroid.py``: AB, ABAB, ABBA and a 2-D mirror in all eight orientations pass,
       and each fails with one unit moved 5 nm along or across the axis; a missing or garbled axis can't
       be checked. ``tests/test_compose.py`` turns the axis with the placement.
   * - P3
     - medium
     - Ringed children placed box to box break Act.b, NW.f or merge n-wells of different nets, which only
       signoff finds, late.
     - Each primitive publishes a keep-out per side from the kit's spacing rules (``watl.prims.keepout``),
       ``place`` refuses a child that enters another's keep-out with one line naming both, and ``beside``
       gives the place at the keep-out. Two rings of one kind and net may share a side with ``abut=True``,
       and each ring corner holds its own contact array so that the shared contacts coincide.
     - ``tests/test_compose.py`` (refused 5 nm inside each keep-out and placed at it, in both orders). The
       instances ``keepout_nn``, ``keepout_np``, ``keepout_pp`` (n-wells on vdd and vnw) and
       ``mirrors_abut`` of ``signoff run signoff/prims.toml``, placed at their keep-outs or abutted, DRC
       and LVS clean.
   * - P4
     - medium
     - The mirror put its sources and its ptap ring on one port, so a cascode would tie the substrate to an
       inner node, and a complete gilbert row would bring its own ring and hide the ring faults.
     - The mirror takes ``sources`` apart from its body. Every primitive lists its substrate and well
       nets, and ``place`` ties a ptap body only to the parent's ``vss`` and an n-well to any net but
       ``vss``. The gilbert asks for its rows as parts, and a parent never takes over a child's part
       statement.
     - The instance ``cascode_nn`` of ``signoff run signoff/prims.toml`` (the upper mirror's sources on
       the lower mirror's drains, LVS clean), ``tests/test_mirror.py`` (separate sources),
       ``tests/test_compose.py`` (bodies refused off ``vss``), ``tests/test_check_rings.py`` and the
       faults ``no_guard_ring`` and ``no_guard_ring_unstated`` of ``signoff run signoff/mixif.toml``,
       both caught with the gilbert built through the composition API.
   * - W1
     - high
     - A bus branch and a wire took the length of the port's face as their width. A rotated pair's vss
       port has a face of 18 to 20 um, so the branch became a Metal3 slab that merged with the child's
       track into wide metal and broke M3.f (k045, k089).
     - A branch or a wire takes the width of the call, or the least that its layer and via stacks allow.
       Its landing stays inside the port's metal, and a face narrower than the route is met by a neck of
       the face's width for the layer's spacing.
     - ``tests/test_routing.py`` (a branch on a 20 um face is 0.8 um wide, a neck at a 0.3 um face, a
       width 5 nm under the via landing refused). The instances ``k045`` and ``k089`` of ``signoff run
       signoff/prims.toml``, DRC and LVS clean, failed at d1ecb2d (report *Composed cells of a random
       draw*).
   * - W2
     - high
     - The ring tied a vertical track by a bridge as long as the track's face, a Metal3 slab of 27.26 by
       24.02 um 0.41 um from the next row's track, which broke M3.f (k081).
     - A tie is as wide as the pin's narrow side, or the ring's width where the face is longer, at the
       middle of the face.
     - ``tests/test_routing.py`` (a vertical track tied with 0.8 um, a 0.3 um track with 0.3 um). The
       instance ``k081`` of ``signoff run signoff/prims.toml``.
   * - W3
     - high
     - Two branches whose landings on the trunk lay 30 nm apart drew two Via3 arrays that merged into
       0.22 um cuts (V3.a), and a trunk end and a landing put cuts 0.22 um apart (V3.b) (k053, k042, k089).
     - Landings of one bus that overlap or lie closer than the metal spacing share one via stack. The
       parent's cuts are drawn when the cell is built, on one lattice wherever landings meet, a cut a
       child already holds is not drawn again, and a landing that the shared lattice misses gets cuts of
       its own.
     - ``tests/test_routing.py`` (two landings 30 nm apart in both orders, two calls at one spot, a
       landing that the shared lattice misses, a landing over a child's cut, a trunk at its least
       length). The instances ``k053``, ``k042`` and ``k089``.
   * - W4
     - high
     - A branch of the first of two npn13G2 parts ran across the second on Metal3, and LVS found vss
       shorted to the second part's collector. The API drew it without a word.
     - Every shape of a wire, a bus or a via stack is checked before anything is drawn against the
       children's metal and cuts, traced to nets from their pins, and against the parent's own routes. A
       shape that overlaps another net or comes within the layer's spacing is refused with one line
       naming the child, the layer and both nets.
     - ``tests/test_routing.py``: the crossing refused and nothing drawn, the same branch across a track
       of its own net drawn, a route 5 nm inside and exactly at the spacing, metal that no pin reaches,
       a pin on no metal refused. The crossing cell at d1ecb2d is recorded in the report *Composed cells of
       a random draw*.
   * - W5
     - low
     - A refusal printed a finger width of 1.666666666666666666666666667 um (``--w 5.0 --ng 3``).
     - Sizes in refusals are rounded to the kit's grid (0.005 um), and ``snap`` reads that grid from the
       kit.
     - ``tests/test_pair_mos.py`` (``--w 5.0 --ng 3`` and ``--w 0.5 --ng 3``).
   * - W6
     - medium
     - Found by reading the repair of W1 and W4. Two branches of one bus, or the pieces of one wire, that
       lie closer than the layer's spacing without touching leave a notch that DRC fails. A route that
       runs beside a shape of its own net, closer than the spacing and not touching it, is neither
       refused nor joined, because the check of W4 allows every shape of the same net.
     - A route fills every gap between its own shapes that is narrower than the layer's spacing. The
       second case is open: DRC still finds it, late.
     - ``tests/test_routing.py``: branches 5 nm inside the spacing are joined and at it stay apart. The
       open case is the listed miss ``test_route_beside_its_own_net_closer_than_the_spacing``, which is
       expected to fail until it is repaired.
   * - W7
     - high
     - A ring's Metal5 landing for a TopMetal1 pin stops the least spacing Mn_b (0.21 um) short of the
       cell, beside the capacitor array's wide bottom plate over 1.64 um, which breaks M5.e (0.24 um)
       at (49.745, -0.82) in ``caparray_c11_ptap``. The kit's deck, and so the sign-off's DRC, reports
       no wide-metal pair of which both lines are wide (the README, Known issues).
     - The landing keeps the keep-out spacing of Metal5 from the cell's Metal5 (Mn_e, or Mn_f beside a
       shape wider than 10 um), and the ring's left and right sides move out where one cut has no room.
       A tie's way out keeps the keep-out spacing of its layer from other metal. ``watl.check.wide`` in
       ``make check-layout`` holds M1.e, M1.f, Mn.e, Mn.f and TM2.bR between two wide lines on every
       built cell.
     - ``tests/test_ring.py`` (the landing exactly Mn_e from the bottom plate at both ring sizes, the ring
       moved out at a clearance 5 nm short of room for a cut and left at it, a blocker 5 nm inside and
       exactly at Mn_e), ``tests/test_compose.py`` (the keep-out spacing just past 10 um),
       ``tests/test_check_wide.py`` (each rule just past its spacing, width and run, both orders, a notch,
       unreadable files). The fault ``ring_landing_mn_b`` of ``signoff run signoff/prims.toml`` must be
       reported by ``make check-layout`` as M5.e 0.210 um at (49.745, -0.820).
   * - I1
     - high
     - From *Design review of the watl plan* (fifth change). The feedback network's DC also flows through
       R_L, so a mixer bench that ties Rg to an AC ground at a fixed level reads the quad's V_CE 0.2 V high
       and the mixer's current 0.9 mA low.
     - Each mixer bench ends each output in Rg, then Rf to the driver's 1.65 V, with the node between them
       AC-grounded by a bench capacitor.
     - ``benches/mixconv.sp``, ``benches/mixp1db.sp`` and ``benches/rfport.sp``, and ``make quad-bias``,
       which reads their values. The mixer's outputs sit at 1.90 to 2.12 V with 0.2 to 0.4 mA a side in
       Rg and Rf (the note *Mixer*, Bias and headroom).
   * - B1
     - high
     - From *Design review of the watl plan* (sixth change). With ``uic``, ngspice starts the inner nodes of
       the kit's MOS models at 0 V, which wakes a reference without start-up at once, so ``no_startup``
       could never be caught.
     - The dead state is set by ``.ic`` held through the operating point, never ``uic``, and the rows read
       the settled currents 10 us after release.
     - ``benches/startup.sp`` (``.ic`` on pg, ps, nd, na, nb, ne, nc, n4 and ng, no ``uic``). The copy
       without start-up stays dead for 12 us at every corner, and ``no_startup`` is caught (run at
       37bb1ed).
   * - B2
     - medium
     - A reference rests in the dead state with its PMOS gate line at vdd above nodes at 0 V, so some devices
       hold the whole supply until the start-up acts.
     - Settled states keep the cards' limits, transients are judged against the process specification's
       ratings, and the report prints the time each device spends above its settled limit.
     - ``watl.measure.startup`` with ``tests/test_measure_startup.py``; each run's ``post.log`` lists every
       device over its settled limit with its time and rule.
   * - B3
     - high
     - After extraction an ``.ic`` on a missing node only warns, so a run starts live, and a ``no_startup``
       copy whose own operating point is live passes against itself.
     - The run fails unless ibias at the first sample is under 1 % of the clean design's figure, the
       missing-node warning fails it, and settled currents are compared with the clean design's figures.
     - ``benches/data/startup-clean.csv`` (``make startup-clean``) holds the clean figures. The recorded
       cases ``awake`` and ``missing_node`` in ``tests/cases/startup/`` must fail, and do.
   * - B4
     - high
     - A plain delta-V_BE/R reference spreads 2.07x over the five corners, which no scaling fits into the
       mixer's tail window.
     - A temperature-compensated current with a spread of 1.5x or less over the five corners.
     - PTAT plus V_BE/R in ``cells/bias.spice``: ibias spreads 1.35x (78.3 to 105.4 uA, rows ``bias_ibias``,
       ``bias_idp`` and ``bias_idn`` at 1.22x about typ), and every mixer row is met with it at every corner
       (run at 37bb1ed, notes *Bias* and *Mixer*).
   * - B5
     - high
     - With the bias dead, the quad holds about 3.3 V from collector to emitter during the dead state and
       the ramps, over the card's 1.6 V, in a correct design.
     - A non-conducting npn13G2 is held to BV_CBO (3.8 V) in transients, a conducting one to 1.6 V V_CE.
     - ``bias_start_vcb_off`` is met (3.40 V or less). ``bias_start_vce_on`` is not: the mixer's helper XQH
       and quad conduct at low current with their collectors near vdd, up to 2.97 V (run at 37bb1ed). It
       stays pending as an open item of the mixer (note *Bias*, Device voltages).
