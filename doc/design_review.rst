Design review
=============

Every finding against the plan of PISCO, from the reviews of the plan (R1 to
R13, then R14 to R18 after the first cut had been measured), the second review's
two cases, and the review of the changed plan of the noise redesign (V1 to V5:
the reordered reset phases, the OTA's new currents and loads, the test cell's
standing current and the widened integrate switches, reviewed by reading after
they were built, with hand calculations and no simulation), and the cases found
while the OTA, the CMFB and the flip network were drawn (L1 to L6), while the
real-number model and its bench were built (M1 to M4), and the review of the plan for
the power-down mode, the second range and the drawn macro (P1 to P6, P4 being the
range's), with the cases found while the power-down mode was built (S1 to S4),
while the range was built (S5, S6) and while the rest of the leaves were drawn
(L7 to L10). Each row gives
the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Figures stand in the README's table of results, which names
the run that made them; a row of this table names the row or test that holds the
case, not a figure.

Severity: *serious* means a case that breaks a row of the specification or the
chip's use of the channel; *moderate* a case that breaks a bench's meaning or a
budget; *minor* a case that leaves every row met but hides a failure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The tester's 2 pF on ``pd`` during the window: the input common mode falls
       0.13 V, the test path reads 6.6 % low and the trim lands near +7 %.
     - serious
     - Regulated common-gate test cell with break-before-make steering inside
       ``pisco_flip``, matched devices on the dummy side, a 0 pC reading with the
       same window at zero current.
     - Row ``trim_path`` (tt); the trim bench at 2 pF and 30 pF; row ``gain_trim``.
   * - R2
     - The stability and noise benches had no DC operating point in integrate.
     - moderate
     - Bench-only noiseless DC paths at the settled transient's levels (100 Mohm,
       not 1 Tohm: ``notes/stab-dc-path.md``); the bench stops unless its operating
       point matches within 5 mV.
     - ``stab.op_err_mv`` and ``noise.op_err_mv`` in every run.
   * - R3
     - The CMFB's Cs were refreshed in reset and never joined to the outputs.
     - serious
     - Cs refreshed in integrate, in parallel with Cc in reset.
     - Rows ``cm_mc`` and ``pm_cm``.
   * - R4
     - The CMFB starts with empty capacitors; early cycles are not settled.
     - moderate
     - 30 warm-up cycles in every channel bench.
     - Row ``startup``.
   * - R5
     - The MIM perimeter term moves the 40 fF unit more than the plate; a
       one-point trim misses by a code.
     - serious
     - The trim reads codes 15 and 31, solves for the fixed part and the step,
       and closes out at its code and the neighbours.
     - ``tests/test_trim.py``; rows ``function`` and ``gain_trim``; rows
       ``trim_step_min`` and ``trim_step_max``.
   * - R6
     - The PMOS pair leaves the tail no margin at ss, 0 C, 1.62 V.
     - serious
     - A weak-inversion pair does not fit this kit's pfet threshold
       (``notes/ota-input-pair.md``): a short-channel pair with cascodes instead.
     - Row ``ota_in_margin``.
   * - R7
     - Output headroom was counted once and spent three times.
     - serious
     - Low-saturation output stack with a stated 40 mV bias margin.
     - Row ``ota_out_margin``.
   * - R8
     - Slow corners never reach the product's swing.
     - moderate
     - ``cycle`` scales its charge to 1.0 V at the bench's code.
     - ``cycle.swing_v`` in every run.
   * - R9
     - The noise recipe gave the reset sample weight 1.
     - moderate
     - Printed parts: integrate with CDS weighting of the slow part, reset at the
       summing node times (1/beta)^2, 2 kT/Cint.
     - ``noise.vn_int_uv``, ``vn_rst_uv``, ``vn_ktc_uv``; row ``noise``.
   * - R10
     - ``tenb`` had no driver; the dummy pair could join ``pd`` to ``vref``.
     - serious
     - Inverter and break-before-make logic inside ``pisco_flip``; the dummy
       side's input switch held off.
     - ``chan.ten_zero_mv`` (a cycle with ``test_en`` toggled and no current).
   * - R11
     - The gain-after-trim budget did not close at MIM high.
     - serious
     - Measured close-out of the trim; open-loop gain at least 73 dB.
     - Rows ``gain_trim`` and ``ota_gain``.
   * - R12
     - Settling arithmetic: tau 92 ns, branches slewing at 15 uA.
     - moderate
     - Settling held at the worst corner and every mismatch seed.
     - Rows ``settling`` and ``settling_mc``.
   * - R13
     - Removing the non-overlap gap may move no locked row.
     - minor
     - The project's own row on the gap.
     - Row ``phase_gap``; the planted fault ``tests/faults/phase_gap.patch``.
   * - R14
     - The noise budget was itself over the limit, and its target misstated.
     - serious
     - The OTA redesigned against the device split: pair 30 uA a device over
       10 uA output branches, sinks at gm/Id about 15 with 2.2 times the first
       cut's gate area, 2.5 pF of MIM on each output. In this kit a sink's channel
       noise follows its current, not its gm, so the gm/Id lever gave less than
       planned; the total meets the row, the reset part stays above its 160 uV
       share (``notes/ota-noise-split.md``, ``notes/ota-noise-attempt-1.md``,
       ``notes/ota-noise-attempt-2.md``).
     - Row ``noise`` at every corner, its parts printed; the device split in
       ``notes/ota-noise-split.md``.
   * - R15
     - The lever table's flicker effects held only at constant gate area.
     - serious
     - Levers taken with thermal and flicker apart, at stated gate areas.
     - The device split, before and after, in ``notes/ota-noise-split.md``.
   * - R16
     - Ambient light was unbounded: 0.2 uA over 5 us is 1 pC on top of a 4 pC
       signal.
     - serious
     - The ``pd`` contract counts ambient charge over integrate in the 4 pC full
       scale. Ambient current still flows at the reading, through the integrate
       switches: they are widened so that their drop hardly changes with the
       output level (``notes/flip-ambient-switch-drop.md``).
     - ``chan.amb_err_pct``, row ``amb_err`` at every corner.
   * - R17
     - The test cell's loop cannot hold its margin over 0 to 4 uA and 2 to 30 pF.
     - serious
     - A standing current of the cell's own (about 0.5 uA, mirrored from
       ``vbp``) in the common-gate device, cancelled by the same-window 0 pC
       reading, and a retuned zero (``notes/flip-test-loop-margin.md``,
       ``notes/flip-test-path-droop.md``).
     - ``stab.pm_test_deg``, row ``pm_test`` at every corner.
   * - R18
     - The estimate missed the open-loop gap between ``phe`` and ``phr``, frozen
       on Cint at weight 1.
     - minor
     - Phases reordered: plate B leaves ``vref`` on ``phe`` while the unity-gain
       short on ``phr`` still closes the loop, so Cint is sampled in closed loop;
       the gap reaches Cint only through plate B's bottom-plate parasitic, about
       2 % of Cint, and no gap term is printed.
     - Row ``noise``; rows ``offset`` and ``settling`` for the reordered edges.
   * - Second review, case 1
     - The ADC had no track signal of its own: a switch that follows ``clk``
       shares its held charge with Cint in reset.
     - serious
     - Output pin ``trk`` from ``pisco_phase``, inside ``phi`` by at least 3 ns
       each side; every channel bench drives its ADC switches from it.
     - Rows ``trk_after_phi`` and ``trk_before_phi``; ``cycle.vos_mv`` reads a
       0 pC cycle right after full scale.
   * - Second review, case 2
     - Light lasting to the end of integrate reads 1.8 % low at 90 ns of
       closed-loop time constant.
     - moderate
     - The ``pd`` contract: signal light ends at least 1 us before ``clk`` rises;
       the gain benches put their pulse at that latest end.
     - ``chan``, ``cycle`` and ``trim`` stimuli; row ``function``.
   * - V1
     - The new sinks' Vds (0.17 to 0.20 V) with the NMOS cascode's saturation
       voltage and a 20 mV common-mode error could leave the lower output stack
       no margin at ``vref - 0.52 V``, 1.62 V, ss, 0 C, and the gain budget at
       full swing would then not hold.
     - moderate
     - No change: the OTA bench measures the smallest Vds - Vdsat of the whole
       output stack with the outputs held at ``vref -/+ 0.5 V``, and it meets the
       40 mV row at every corner and crossing; the measured common-mode error is
       held by ``cm_mc``. The 20 mV common-mode allowance is not in the margin
       row's definition.
     - Rows ``ota_out_margin`` and ``cm_mc``; ``doc/crossings.rst``.
   * - V2
     - The test cell's standing charge adds about 0.47 pC to each test reading:
       at ff with cap low, 4 pC at code 15 reads about 1.28 V, near the output
       range at 1.8 V, so the trim's first reading could compress.
     - minor
     - No change: at ff_hot the test path's 4 pC reading less its 0 pC reading
       agrees with the photodiode path within the ``trim_path`` bound, so no
       compression shows, and the close-out reads at the derived code, where
       the reading is near 1.0 V.
     - Rows ``gain_trim`` and ``trim_path``; the trim bench at ff_hot.
   * - V3
     - The test loop's zero is a triode PMOS whose resistance follows node
       levels, so the zero could leave the window that holds 45 deg over process
       and temperature.
     - moderate
     - No change: the loop's margin is measured in all four tester cases at
       every corner, the worst case reported.
     - ``stab.pm_test_deg``, row ``pm_test`` at every corner.
   * - V4
     - The stated devices give a standing current of about 0.25 uA by their
       ratio, not the 0.5 uA stated.
     - minor
     - The bench prints the current it measures in the cell and fails outside
       0.2 to 1.5 uA; the stated figure is the measured one.
     - ``stab.ist_ua`` in every run.
   * - V5
     - The plan's folding-node pole (200 to 400 MHz) and input capacitance are
       out of date for the larger devices: about 15 to 20 MHz, and about 1 pF
       more per input, which lowers beta at code 0.
     - minor
     - No row breaks: the phase margins and settling are measured on the
       circuit as built.
     - Rows ``pm_dm``, ``settling`` and ``settling_mc``.
   * - L1
     - The OTA's input pair of 54 fingers a side is 27 two-finger units a side
       (neighbouring fingers share a drain stripe): no one-row or two-row
       arrangement has a common centroid, so the pair would carry a systematic
       offset of its gradient.
     - moderate
     - 60 fingers of 18 um a side, W and L unchanged and the finger width in the
       same model bin, drawn ABBA fifteen times with two dummy fingers at each end
       (``notes/layout-ota-pair-fingers.md``).
     - LVS of ``pisco_ota``; the planted fault ``ota_finger``; rows ``offset`` and
       ``cm_mc`` over 40 seeds.
   * - L2
     - Magic extracts every finger as a device (220 in the drawn OTA against 14):
       the channel's transients ran 2.2 times slower with the OTA alone drawn,
       and the CI run would have passed an hour.
     - moderate
     - The channel's configuration simulates signoff's extraction with each
       device's parallel fingers merged (widths and junction areas added, nf the
       finger count, every capacitor kept); signoff checks the merged netlist
       against the schematic and against Magic's capacitance
       (``notes/pex-finger-merge.md``).
     - ``tests/test_pex_merge.py``; the CI run's time.
   * - L3
     - An extracted netlist renumbers devices and may exchange drain and source,
       so the benches that read a device by name (the OTA's margins, the test
       cell's loop probe) stop on the drawn blocks.
     - moderate
     - Devices are found by model, gate net and drain-source pair in the netlist
       that signoff gives, every parallel piece read (``benches/netlist_devices.py``).
     - ``tests/test_devices.py``, ``tests/test_stab.py``; rows ``ota_in_margin``,
       ``ota_out_margin`` and ``pm_test`` on the extracted blocks.
   * - L4
     - In the flip network's short and pa-out switches the out stripes face the
       in and pa stripes over every finger: 19 fF from out to in and 10 fF from
       out to pa sit across Cint while integrating, and the full scale read
       0.73 % low against the schematic.
     - minor
     - The two switches carry metal1 over half of each stripe, so no two metal1
       stripes of different nets face each other; about half the capacitance
       remains (the kit's finger pitch), a constant gain error that the trim
       takes out (``notes/layout-flip-in-out-stripes.md``).
     - Rows ``function``, ``gain_trim`` and ``trim_path`` with the flips
       extracted.
   * - L5
     - The kit's MIM generator draws at most 30 x 30 um, and the OTA's output
       load was one 35.2 um square on each output.
     - minor
     - Two parallel 24.89 um units on each output, the same area; the longer
       perimeter adds about 2 fF to 2.5 pF.
     - LVS of ``pisco_ota``.
   * - L6
     - Magic's extraction adds each MIM's plate-edge fringe to the model's own
       perimeter term, so a drawn MIM reads a few per cent high (signoff's
       extraction of the drawn CMFB puts about 14 fF from vcmfb to each output
       beside the 0.3 pF Cc).
     - minor
     - Counted twice: lone plates drawn by the kit's generator and extracted
       carry 84 aF/um2 across them (the tech file's metal4-over-metal3
       overlap, since it puts capm on the metal3 plane), although the capm,
       on the top plate's net, stands between the two metals and the model
       holds the whole plate capacitance. ``make pex`` takes that overlap out
       of each MIM's plate-to-plate capacitance (``layout/pex_merge.py``), and
       fails where less is there; the edge terms stay
       (``notes/layout-mim-overlap.md``).
     - ``tests/test_pex_merge.py``; rows ``gain_trim``, ``trim_path``,
       ``range_gain`` and ``model_gain`` with the banks extracted.
   * - M1
     - The model's gain must follow the transistors within 0.5 %, but the trim
       array alone misses the flip network's stray capacitance across Cint
       (L4: about 0.35 % at tt) and the finite loop gain of the OTA (about
       0.07 %).
     - moderate
     - The model's Cf is read from both sides' flip network and trim array
       together (the charge from ``out`` to ``in``), and its loop gain from
       the OTA's own DC transfer with the summing node's capacitance; the
       offset and noise from the same corner's channel transient and noise
       estimate.
     - Row ``model_gain`` at every corner; ``tests/test_model_bench.py``.
   * - M2
     - A model solved with the small-signal gain alone would miss the gain's
       fall near the swing's ends, which is what INL is made of.
     - minor
     - ``A(vout)`` is the secant gain of the OTA's DC transfer, read with the
       outputs held over -/+1.6 V and the inputs falling with the output as the
       summing nodes do; the table ends where the OTA needs more than 50 mV of
       input, and the bench fails if that is inside the channel's swing.
     - Row ``inl_stretch``; ``make inl``.
   * - M3
     - At ss, 1.62 V, 0 C one code's off units read 0.4 % low in the summing
       node's capacitance (their parking switches near their dead zone), and
       the bench's per-bit fit refused the corner.
     - minor
     - No change to the circuit: that capacitance enters the gain only through
       beta in 1/(A beta); the fit is held to 0.02 % for Cf and 2 % for Cin,
       and both misfits are printed (``notes/model-cin-fit-ss-cold.md``).
     - Row ``model_gain`` at ss_cold.
   * - M4
     - A fault that lowers the OTA's gain must show in the model, not only in
       the OTA's row.
     - moderate
     - The model's A is taken from the bias block and the OTA as built, so a
       wrong bias tap moves it; the planted fault swaps the bias block's
       ``vbn_ref`` and ``vbnc`` ports.
     - Fault ``cascode_tap`` (row ``ota_gain``); ``make fault-model`` reads the
       model's A with the fault planted (recorded in ``docs/datasheet.md``).
   * - P1
     - Holding the sinks off erases the CMFB's stored level: ``vcmfb`` pulled to
       ``vss`` wakes 0.6 V off, about nine cycles at 25 % a cycle; a floating sink
       gate as the planned fault would move no figure.
     - serious
     - The OTA is turned off through ``vbp``, ``vbpc`` and ``vbnc`` alone;
       ``vcmfb`` and the sink gates are never driven, and float on Cc, Cs and the
       gates with their charge kept. The fault is the tail's gate left unpulled.
     - Row ``wake`` at every corner; fault ``sleep_tail`` (row ``sleep_idd``).
   * - P2
     - Pulling ``vbn_ref`` to ``vss`` corrupts Cs, at once when ``enable`` falls in
       an integrate, or by leakage over a long sleep.
     - serious
     - The phase generator rests at once with its gaps and leaves rest only at the
       first ``clk`` rise after ``enable`` rises; the bias block opens a small hold
       switch apart from its filter resistor and keeps ``vbn_ref`` on its 0.2 pF at
       its active level.
     - Row ``wake`` (``enable`` falls in an integrate before each sleep);
       ``make sleep-long`` (10 ms at 70 C, recorded in ``docs/datasheet.md``).
   * - P3
     - ``ibias`` dumped to ``vss`` in sleep is ten times the 1 uA limit, and a
       ``vdd``-only figure would not see it.
     - serious
     - The bias block opens its input (a transmission gate, L = 0.5 um); the sleep
       figure counts ``vdd`` and the ``ibias`` pin; the bench's source is a kit
       mirror on its own supply, whose compliance ends there.
     - Row ``sleep_idd`` at every corner.
   * - P4
     - Range-high reset slewing miscounted: after 8 pC side N's output returns about
       6.5 pC net at the 10 uA branch current, 0.65 us of slewing, not 0.4 us, and the
       settling was estimated at about 1.25 us, 1.4 us on the worst seed, against
       1.5 us.
     - moderate
     - The second bank joins through transmission gates the size of the flip's own
       (``pisco_range``), so its path adds only a few ns of Ron x C; the range-high
       settling is held to 1.3 us without mismatch (1.5 us less the 0.14 us by which
       the 40 seeds spread in range low), and the 40 seeds in range high are a record.
       The photodiode's contract for range high is measured: full scale in pulses down
       to 125 ns, 64 uA, reads as over 1 us at code 15 (``make pd-max``).
     - Row ``range_settling`` at ss_cold and ss_hot; ``make cycle-range``
       (``docs/datasheet.md``, records).
   * - P5
     - The sleep bench showed only a best case: ambient light in sleep, ``enable``
       rising near a ``clk`` edge or in an integrate, and runt phases were not
       tried.
     - moderate
     - 0.8 uA of ambient light, the 4 pC full scale over an integrate, flows through
       the whole sleep bench, and ``pisco_hold`` keeps the outputs and, through the
       closed short, the summing nodes on ``vref`` in sleep; ``enable`` rises in a
       reset, 0.5 us before ``clk`` falls and in an integrate; the phase bench moves
       ``enable`` across both ``clk`` edges.
     - Rows ``wake``, ``phase_gap`` and ``pulse_min``.
   * - P6
     - The CI budget did not close: 182 to 265 CPU-minutes, over two hours on two
       cores.
     - moderate
     - The channel benches that do not measure start-up begin from a settled
       channel and show that it settled before they measure; the CPU time of each
       bench stands in a table.
     - ``notes/ci-cpu-time.md``, from the clean-clone CI run that it names.
   * - S1
     - At ff, 70 C the channel drew 1.31 uA asleep: the phase generator's
       minimum-length pfets, off with the supply across them, leak 29 nA/um.
     - serious
     - Every short pfet of the phase generator at L = 0.18 um (1.2 nA/um) and 1.2
       times its width; the trim arrays' inverter pfets at 0.25 um; the bias
       input's transmission gate at 0.5 um (``notes/phase-sleep-leakage.md``).
     - Row ``sleep_idd`` at ff_hot; rows ``phase_gap``, ``pulse_min``,
       ``trk_after_phi`` and ``trk_before_phi`` with the longer pfets.
   * - S2
     - With ``clk`` held and ``enable`` high the rest latch holds either state, and
       operating points found it resting: the settled start at ss_hot began asleep,
       and held-clock decks linearised a sleeping channel.
     - moderate
     - The settled operating point starts the latch awake (a bench-only source gone
       for t > 0); held-clock decks start from the generator's own nets in a
       transient and check that the phases sit where the held clock puts them
       (``notes/phase-dc-rest-state.md``, ``notes/ci-held-phase-rest.md``).
     - The settle check of every settled bench; ``stab`` and ``noise`` refuse a
       sleeping operating point.
   * - S3
     - At ngspice's default reltol a long transient took isolated numerical steps of
       up to 1.25 mV in vout and 0.13 mV in the common mode: the sleep bench read
       them as late wakes, and one cycle-bench sample failed its settle check.
     - moderate
     - The sleep and cycle benches run at reltol 1e-4 (``notes/ci-cm-steps.md``).
     - Rows ``wake``, ``offset``, ``settling_mc`` and ``cm_mc``.
   * - S4
     - After a 10 ms sleep at 70 C the output common mode starts 50 to 69 mV off:
       ``vcmfb`` floats in sleep and leaks about 1.15 mV a millisecond, and the
       outputs move about seven times that.
     - minor
     - Not fixed: the readings are valid in the first integrate and the common mode
       enters its window one or two integrates later; a fix would restore
       ``vcmfb`` in the first reset after a wake or enlarge Cc against the sink
       gates (``notes/sleep-long-cm-droop.md``).
     - ``make sleep-long`` (recorded in ``docs/datasheet.md``).
   * - S5
     - The second bank's own ten bit inverters, and its range switches, made every
       channel bench about 30 % slower, which would have put CI over its 30 minutes.
     - moderate
     - One decoder (``pisco_trimdec``) drives the bit lines of all four banks; the row
       ``sleep_idd`` reads the sleep bench with one sleep, so that its fault's rerun is
       short (``notes/range-sim-cost.md``).
     - The CI run's time and ``notes/ci-cpu-time.md``.
   * - S6
     - The range fault that the plan named, bank 2's plate A switch left closed in
       range low, also ties the summing node to ``vref`` through the parking switch:
       the benches refuse an unsettled channel and give no figure, which is no catch.
     - minor
     - The planted range fault is the range line inverted, which the 4 pC reading
       catches with a measured figure (``notes/range-fault-plate-a.md``).
     - Fault ``range_inverted``, caught by row ``function_tt``.
   * - L7
     - Drawn at L = 1 and 2 um as the schematic, the phase generator's delay pairs
       ran about 40 % slow: each pair's middle node and output carry 4 to 15 fF of
       their own pads, drops and tracks against about 7 fF of gate. The gaps grew
       from 4.9 to 6.9 ns at tt, out of what the schematic showed.
     - minor
     - The pairs are drawn at L = 0.8 and 1.6 um in schematic and layout alike, so
       that the extracted gaps read as designed; the schematic alone now
       under-reads them (2.66 ns at ff_hot), so the channel is judged on the
       extraction only (``notes/layout-phase-delay-wiring.md``).
     - Rows ``phase_gap``, ``pulse_min``, ``trk_after_phi``, ``trk_before_phi`` and
       ``gap`` of ``pisco_phase``.
   * - L8
     - ``netgen`` takes a subcircuit's default parameters, not an instance's: the
       phase generator's inverters and delay pairs, written with ``wn``, ``wp`` and
       ``ll``, could not match their layout.
     - minor
     - One subcircuit a size, the same devices (``notes/layout-phase-subckt-params.md``).
     - LVS of ``pisco_phase``.
   * - L9
     - With the phase generator drawn, the sleep bench's settled start still moved the
       common mode 51 uV over its sixth warm-up cycle at ff_hot (bound 50 uV), and
       rows ``sleep_idd`` and ``wake`` gave no figure there.
     - moderate
     - Eight warm-up cycles in the sleep bench; the bound stays
       (``notes/sleep-warm-up.md``).
     - Rows ``sleep_idd`` and ``wake`` at ff_hot.
   * - L10
     - Once every leaf is extracted, a circuit fault that patches a cell alone makes
       that block's extraction disagree with its schematic, and signoff refuses the
       netlist: the row is not measured, which is no catch.
     - moderate
     - Each circuit fault patches the cell and its layout script alike, and its
       ``build`` rebuilds and extracts that block again (``make -B``).
     - Faults ``trim_bit``, ``cascode_tap``, ``phase_gap``, ``sleep_tail`` and
       ``range_inverted``.
