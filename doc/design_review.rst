Design review: every finding, its fix and the test or run that covers it
=========================================================================

One table for the reviews of muntjac-biquad: the plan's (R1 to R11), the second review's cases
(S1, S2), the review of the first circuit (F1 to F6) and the review of the drawn integrator and
the error model (D1 to D5, M1 to M5). Severity: *high*, a figure of the
specification can be missed with every row passing, or the IP can fail in use; *medium*, a
budget or a margin is wrong; *low*, a bench or document is wrong. "Schematic", "extracted" and
"model" say what a figure was simulated on; a test named here is a pytest test in ``tests/``, a
run is a ``signoff`` bench of ``signoff/muntjac.toml`` (or of a drawn block's own configuration) at
the named corner. Status is as of the sign-off run that the README's results table names; where a run
named here is not part of that run, the line says so.

.. list-table::
   :header-rows: 1
   :widths: 5 24 20 7 22 22

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run that covers it, and status
   * - R1
     - Finite-gain magnitude error moves fo (about 3.8/A for INT1 and 2.7/A for INT2 as planned;
       about 5/A as built, F3); the integrators do not cancel it.
     - A = 40 dB at typical and 2.5 dB lower at a slow corner: fo moves about 1 %.
     - high
     - Ratios predistorted for the OTA's gain at typical (``python3 -m muntjac.ratios``); OTA
       gain about 56 dB; a_db printed at every corner.
     - ``tb_ota_loop`` prints a_db at every corner; ``tests/test_scnet.py``
       (finite gain moves fo but hardly Q; the predistortion restores fo, Q and gain; both read
       arrangements against A); ``tests/test_model.py::test_finite_gain_error_against_its_first_order_form``
       (the error model at A = 75, 100 and 133 within 6 % of the first-order shift with each
       integrator's magnitude error D/A of its read phase, D = (1 + Cp/C3)(1 + C3/C2 + sum C1/C2),
       from ``test_a_lone_integrator_read_in_both_phases``).
   * - R2
     - The model's agreement on midband gain alone is blind to fo and Q.
     - A model 10 % wrong in fo agrees within 0.3 dB at 2 MHz.
     - high
     - The model is also compared on the 2 MHz phase and at 1.25 and 3.33 MHz.
     - Rows ``model_phase_agreement`` and ``model_edge_agreement`` of the command bench ``model``
       at every corner (against its own transistor biquad with three small tones);
       ``tests/test_model.py::test_a_model_without_its_finite_gain_passes_midband_gain_and_fails_the_phase``
       applies ``tests/faults/model_no_finite_gain.patch`` to a copy of the model: against the
       model as it is at A = 660 it agrees on midband gain within 0.007 dB and misses the phase
       by 0.85 deg.
   * - R3
     - The noise budget counted three of the switched capacitors.
     - C1 = 0.5 pF: 210 to 265 uVrms with every source, over 200.
     - high
     - Every capacitor counted, weighted by its transfer; C1 near 0.9 pF.
     - The ``noise`` command prints each capacitor's and each OTA's share;
       ``tests/test_noise.py`` (one 1 pF branch's kT/C in band; doubling C lowers it by
       sqrt 2). Met at typical: 197 uVrms (row ``noise``), see F1.
   * - R4
     - Settling and power used an optimistic beta and input parasitic; TG overdrive ignored body
       effect.
     - slow_hot: tau 3.1 ns, 6.2 tau + 3 ns over 22 ns; at slow_cold a mid-rail TG is PMOS only.
     - high
     - beta and the load from the real node list; TGs sized from a Ron sweep; summing nodes at
       vsum near 0.36 V (NMOS switches there).
     - ``tb_tg_ron`` (row ``switch_ron``, the array switch muntjac_sw at 0.5, 0.6, 0.7 V);
       ``tb_int_settle`` at both slow corners (rows ``settling``, ``int2_settling``);
       ``tb_biquad_tone`` power at typical (row ``power``).
   * - R5
     - The phase in which INT1 drives C12 into INT2 is a coupled two-OTA network.
     - Its slow time constant about twice a single OTA's, and ringing.
     - medium
     - OTA sized for the coupled phase (tail 46 units, for the drawn INT1's output wiring).
     - ``tb_int_settle`` runs the whole biquad and measures both integrators; ``tb_ota_loop``
       breaks each OTA inside the whole loop with the phases held (8 cases, all coupled).
   * - R6
     - bias_startup could pass with the bias dead.
     - A dead bias reads start_us = 0.
     - high
     - start_us printed only where the final current is within 30 % of the constant-gm law;
       nodes at 0 V; 1 us and 1 ms ramps.
     - ``tests/test_startup.py``; planted fault ``tests/faults/bias_startup_cut.patch`` fails
       ``bias_startup``.
   * - R7
     - Settling could pass with a transfer cut short; non-overlap and lead drift with the corner.
     - A transfer frozen at 80 % "settles".
     - high
     - Reference from a 4x slower clock; the last time outside the band; no value if the early
       phase opens first; the phase generator's timing printed at every corner.
     - ``tests/test_posts.py`` (a transfer frozen at 80 % gives no value); planted fault
       ``tests/faults/ota_bias_halved.patch`` fails ``settling``; ``tb_phasegen`` (rows
       ``phase_nonoverlap``, ``phase_gap``, ``phase_lead``, ``phase_read_margin``).
   * - R8
     - Clocking and read phases were not pinned down.
     - Both integrators clocked alike: poles near 1.81 MHz, Q about 2.8.
     - high
     - A written phase table; INT2 on the swapped phases; the output read at the rising clk edge.
     - Phase tables in ``xschem/muntjac_sc1.sch``, ``muntjac_sc2.sch`` and ``spice/``;
       ``tests/test_scnet.py::test_a_swapped_clock_phase_is_seen``; ``tb_biquad_offset`` prints
       the offset at both edges; ``tb_biquad_response`` prints fo_mhz.
   * - R9
     - THD sources add in amplitude, not power.
     - Four sources at -56 dB give -44 dB.
     - medium
     - Three sources at -60 dB; the OTA's gain at +/-120 mV within 10 % of its gain at 0 V.
     - ``tb_ota_swing`` (row ``ota_swing_gain``, the larger change either way);
       ``tb_biquad_tone`` prints thd_db and hd3_db at every corner. The kit's MIM model has no
       voltage coefficient, so that source is not simulated.
   * - R10
     - An anti-slew capacitor tied to a summing node integrates.
     - Cm on a node not driven in both phases scales each integrator by about 0.8.
     - high
     - Cm between nodes driven in both phases.
     - ``tests/test_scnet.py`` (Cm on driven nodes leaves the transfer, misplaced it does not);
       ``tests/test_model.py::test_anti_slew_capacitor_placed_and_misplaced`` (the same through
       the error model, Cm moved onto b1 in a netlist).
   * - R11
     - Q was not defined.
     - A bilinear Qp = 1 prototype gives fo/BW = 1.10.
     - medium
     - fo the peak of abs(H), Q = fo/BW on the real axis.
     - ``tests/test_measure.py`` (Qp = 1 gives 1.10, Qp = 0.905 gives 1.00).
   * - S1
     - INT2's settling was never measured.
     - INT2 a few per cent short lowers fo by about 2 % with every gain row passing.
     - high
     - ``tb_int_settle`` measures INT2 (row ``int2_settling``, slow corners).
     - ``tb_int_settle``; the error model takes each integrator's residual at the end of its
       transfer and read phases from its own step bench at the corner (``model``).
   * - S2
     - The user could not tell when the output is valid.
     - The output is offset-free only at the end of an internal phase.
     - medium
     - Valid at the rising edge of clk at the pin; the benches sample there.
     - ``tb_phasegen`` (row ``phase_read_margin``); the README's pin table.
   * - F1
     - The noise estimate counted the OTA twice and the sampling-phase kT/C twice, and read the
       OTA's density at one frequency.
     - 276 uVrms printed, about 197 corrected.
     - high
     - One differential source an OTA (+vn/2, -vn/2); the frozen summing node's kT over its
       whole capacitance, no branch sources beside it; the OTA's .noise spectrum integrated
       through each phase's closed loop with the cancellation's weight.
     - ``tests/test_noise.py`` (one differential source of density S through a unit transfer
       gives S times its noise bandwidth; a node with two capacitors and two switches gives
       kT(C1 + C2)). The 197 uVrms of this fix still left out the integrating capacitors'
       switches; with them (M1) the row is missed.
   * - F2
     - The input cascodes' gates sat at vss, so their headroom fell where the folding node rose.
     - ff, 1.08 V, 85 C with low R: gain 50.9 dB at 0 V, 28.9 % less at +/-120 mV.
     - medium
     - The cascode gates from a replica of the folding node (MSA, RA, MRC, RG in
       ``muntjac_ota``).
     - ``tb_ota_loop`` (a_db, cin_ff, cin_100mhz_ff) and ``tb_ota_swing`` at that crossing
       (``make crossings``, doc/crossings.md): the input capacitance fell from 1952 to 938 fF,
       but the gain change at +/-120 mV is still about 30 %: the output stack (bottom sources
       at the bias unit's density need about 0.32 V there), not the input cascodes. Listed
       (pending ``crossings``); two attempts recorded in doc/failures.md.
   * - F3
     - The phase table named the wrong phase as the error-free one; fo moves about 4.8/A as
       built.
     - INT1's phase 2 has C2 straight across the OTA; the read edge is offset-free only through
       INT2's integral action.
     - medium
     - Phase tables and README corrected; the read arrangement kept on the charge model's
       evidence (as built -0.79 % fo at 56 dB, cancelled reads -0.63 %, with a larger Q error
       and the output valid at the other edge).
     - ``python3 -m muntjac.ratios sensitivity``;
       ``tests/test_scnet.py::test_read_arrangements_against_the_ota_gain``;
       ``tests/test_model.py::test_a_lone_integrator_read_in_both_phases`` (read at the end of
       phase 2 its gain falls by D/A, at the end of phase 1 by (D - 1)/A; the offset does not
       accumulate and only the phase-2 read carries it) and
       ``test_the_read_edge_is_free_of_ota1s_offset_and_the_other_edge_is_not``; the command
       ``model`` prints fo, Q and gain against A (30 to 70 dB) as built and for a conventional LDI
       biquad with the same ratios, plotted in doc/datasheet.md.
   * - F4
     - CI ran 39 minutes and 230 CPU-minutes.
     - Offset samples 55 % of the CPU; 8 transmission-gate instances a switch.
     - medium
     - One fingered transmission gate a switch (muntjac_sw); KLU and reltol 1e-3 (settling
       benches 1e-4); shorter offset and power-up windows; the drawn INT1 simulated with its
       fingers merged (``layout/merge_fingers.py``).
     - The whole ``.ci/run`` on a clean clone, timed in the README.
   * - F5
     - Two benches did not follow the design.
     - ``tb_ota_loop`` retyped the capacitor networks; ``tb_bias_startup`` loaded vbn and vbp
       with other gate areas than the OTAs put there.
     - low
     - ``tb_ota_loop`` built from the real arrays, OTAs and CMFBs with the phases held;
       ``tb_bias_startup`` loaded by the gates its next stages put on vbn (22 um) and vbp (4 um).
     - Rows ``ota_stability`` and ``bias_startup`` at every corner.
   * - F6
     - The common modes could lock at power-up.
     - slow_cold, 2 us supply ramp with clock and tone: INT1's output common mode at 0.14 V, the
       filter at -14 dB for good.
     - high
     - The CMFB drives 25 of the OTA's 27 bottom units; the fixed part (2 units) is below the top
       sources (4 units), so the CMFB can lift the output from any such state (mechanism in
       doc/failures.md).
     - ``tb_biquad_powerup`` at every corner (project row ``powerup_wake``, within 2 us of the
       ramp's end).

   * - D1
     - INT2 would miss its settling row once drawn.
     - slow_cold: INT2 at 21.24 ns with only INT1 drawn, 3.5 % of margin; its own wiring adds 1.2
       to 2 ns.
     - high
     - The margin taken from the wiring (D2, D3, D5), not from power or noise; the OTA's new output
       stack (D4) kept its gm.
     - ``tb_int_settle`` with both integrators drawn (the CI run of bd4ae13): INT1 17.45 and
       16.11 ns, INT2 19.67 and 17.84 ns at slow_cold and slow_hot, within the 20 ns aim;
       ``tb_int2_settle`` (INT2 alone, ``make int2-alone``) 8.8 and 8.0 ns in the same run.
   * - D2
     - The INT1 floorplan loaded the summing nodes and broke the halves' symmetry.
     - xp 179 against xn 193 fF, outputs 477 against 461 fF; HD2 -83 dB extracted.
     - medium
     - Halves mirrored about the OTA on the axis, C3 of each half a compact block beside the
       summing-node spines, outputs rising straight to the array (INT1 and INT2 alike).
     - ``make pex`` prints every p/n pair's wiring from the extraction and fails over 2 %
       (``layout/netcaps.py``, ``tests/test_netcaps.py``): worst pair 0.97 %, summing nodes 74.1
       and 74.6 fF (INT1), 72.7 and 73.2 fF (INT2), outputs 230 and 175 fF. ``tb_biquad_tone`` at
       typical, both drawn: HD2 -97.3 dB (956ff03), -101.6 dB with C12 and C21 trimmed (the CI run
       of bd4ae13). The trial runs of doc/failures.md showed the old asymmetry as INT2's slow tail
       through vsum.
   * - D3
     - The extraction is capacitance only and the outputs' routes added unseen resistance.
     - 130 to 220 Ohm in series with C2, unequal between the halves.
     - medium
     - Short, wide routes; each route's resistance computed by the layout script from its own
       geometry and printed by ``make layout``; extraction stays capacitance only.
     - The route tables in the scripts' headers (worst paths: outputs 45.1 Ohm in INT1 and 38.1 Ohm
       in INT2, summing nodes 19.9 and 18.9 Ohm); ``tests/test_routes.py``; the settling rows on
       the redrawn integrators (D1).
   * - D4
     - Both output stacks ran out of room at the two crossings.
     - ff and ss, 1.08 V, 85 C, low R: cascodes and bottom sources in triode at +/-120 mV; gain
       change 35.6 and 11.2 %.
     - medium
     - An NMOS unit of W 3 L 1.2 um (lower Vdsat) for vbn, the bottom sources and the CMFB's
       reference; the NMOS cascodes twice as wide; the cascode gates from replicas standing on
       triode devices, whose drop follows the replicas' overdrive rather than I x R.
     - ``tb_ota_swing`` prints Vds - Vdsat of each output-stack device at +/-120 mV;
       ``make crossings`` (doc/crossings.md): 8.4 and 5.9 %, within the 10 % of
       ``ota_swing_gain``; the crossings item left signoff/pending.
   * - D5
     - The schematic wire loads were 10 to 60 times below INT1's extraction.
     - Summing nodes 10 fF against 179 to 193; outputs 35 to 45 against 461 to 477.
     - medium
     - Every estimate of the blocks still on the schematic set from the extraction (the arrays,
       their shared nets, the OTA, CMFB and bias nets, the phase lines, vbn), then from the
       redrawn INT1's and the drawn INT2's.
     - ``tb_int_settle`` on fd7a1f0 and 497d185 (INT2 no longer settled at slow_cold: 0.27 %
       left), ``tb_phasegen``, ``tb_ota_loop`` and ``tb_cmfb_loop`` at the four corners on the
       new estimates (met); doc/failures.md records what moved.
   * - M1
     - The noise estimate left out the integrating capacitors' switch noise.
     - A bound of about 53 uVrms against a margin of 3.3 uVrms.
     - high
     - Every switch's thermal noise solved in each phase's network, frozen as the phase ends and
       carried through the charge equations of the circuit as drawn; the OTAs' noise through the
       same networks; each share and the margin printed.
     - ``tests/test_noise.py``: kT/C, kT(C1 + C2), C2's switch against its closed form, and an
       integrator pair against its exact solution over whole cycles (within 1 %). Row ``noise``
       **missed**: 244.0 uVrms at typical, both integrators extracted, the CI run of bd4ae13
       (signoff/pending, with the
       what-ifs that would reach 200). The summing node's island carries the largest switch share
       (doc/failures.md).
   * - M2
     - Incomplete settling was neither resolved nor tested.
     - Residuals below what reltol 1e-4 resolves; two normalisations; a direction-only test.
     - medium
     - One normalisation (a share of each integrator's transfer step, measured and applied
       alike); the step bench's two runs share their history to the last digit.
     - ``tests/test_model.py``: a single pole gives -exp(-T/tau), INT1's forced transfer against
       its exact form. At typical the residuals move by at most 0.0003 % of the step at reltol
       1e-5, 20 to 45 times below their size; at slow_cold only 5 to 16 times, because the biquad
       still drifts from its power-up at 1 us: the finer bench costs 1.5 to 4.5 CPU-minutes a
       corner more and is not taken (the unresolved part moves fo by at most 0.007 %).
   * - M3
     - Three measurement tests could not catch a factor of 2 or a wrong worst.
     - Mismatch, settling's worse phase, skirts in one order.
     - low
     - Closed-form cases in both orders.
     - ``tests/test_model.py`` (fo spread against its closed form), ``tests/test_posts.py``
       (settling's worse phase in either order; INT2 alone from each run's own level), the skirt
       cases in both orders.
   * - M4
     - The datasheet named an older run and mislabelled two rows.
     - The offset row said schematic and extracted; "block benches" for whole-biquad runs.
     - low
     - Each row names the netlist of its own run's records and is marked where its words ask for
       another; the model's parameters listed with the runs they came from; a record older than
       ``muntjac/`` fails the generator.
     - ``tests/test_datasheet.py``; doc/datasheet.md regenerated from the CI run that the README
       names.
   * - M5
     - Capacitor mismatch was drawn per unit in the model and per instance in the transistor run.
     - An m = 13 array varied as one unit: fo 3 sigma 0.154 % against 0.080 %.
     - medium
     - The arrays' MIM units as repeated instances (one draw a unit, as drawn); the model reads
       either form with the same per-unit law.
     - ``tests/test_model.py`` (N instances and m = N read alike; the closed-form sigma of a
       ratio); ``tests/test_mismatch.py``; ``make mismatch`` reads the units from its own run.
