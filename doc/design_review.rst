.. ==============================================================================
.. design_review.rst    GOMIN plan review findings and their cover
.. ==============================================================================

GOMIN design review
===================

1. Plan review
--------------

The plan was read against the specification, the locked limits and the kit
notes before design work. Cases were worked from the kit's model files, and
findings 1 and 4 were confirmed with short ngspice runs of a bare device and a
bare resistor. The table below lists each failing case, its severity, the
fix in the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The rfmode=1 model adds a fixed 40 ohm of gate resistance to every
       instance. One wide device reads 43 to 50 ohm at the gate whatever its
       fingers, which puts NF near 4.2 dB at tt.
     - serious
     - M1 and the replica are separate one-finger instances, and the noise
       tool takes R_G as 40/K plus the distributed term.
     - Block bench ``lna_block`` (Re(Z11) of the M1 array against the tool's
       R_G) and the ``nf`` row at every corner.
   * - 2
     - An extracted core could lose the RF gate network where one instance
       holds many fingers.
     - serious
     - One-finger instances, so schematic and extraction hold the same
       devices.
     - Not built yet. The core is drawn in the next phase, and the comparison
       of extracted and schematic Re(Z11) and Im(Y11)/omega is listed in
       ``signoff/pending``.
   * - 3
     - A port on rfout used for K also loads the gain run with 50 ohm, so a
       true 15 dB reads 9.8 dB.
     - serious
     - ``gain_db`` is read with rfout loaded by 200 fF alone. K comes from an
       open-circuit Z matrix taken with current drives that are silent in the
       gain run, with the bench's terminations taken out.
     - ``tests/test_twoport.py`` (RC network of known K) and the ``sp`` bench
       against the ``wake`` bench's ``tran_gain_db`` at tt.
   * - 4
     - ngspice ignores a resistor's instance temp for its noise, so NF reads
       0.4 dB high at ss_hot and low at ss_cold.
     - serious
     - The source resistor is noiseless and its 290 K noise is added from the
       bench's own transfer.
     - ``tests/test_noisefigure.py`` (attenuator at -40 and 85 C against
       F = 1 + (L - 1) T / 290).
   * - 5
     - Lg of 5 nH does not resonate the input loop when Cb is small, so S11
       sits near -6 dB.
     - serious
     - Cb of 3 pF and Cex raise the loop capacitance, and Lg comes from the
       whole loop.
     - The ``s11`` and ``nf`` rows at every corner, and ``runs/ic_sweep.md``.
   * - 6
     - NMOS fast-charge switches stall near 0.4 V at ss_cold, and the residue
       then decays with Rf (Cf + Cb + Ct).
     - serious
     - Transmission gates with R_on C under 3 ns at ss_cold, and Rf near
       20 kohm. R_on C is not measured by a bench yet and is listed in
       ``signoff/pending``.
     - Block bench ``wake_block`` (V(vfilt) - V(iref) at the fall of fc,
       at most 1.84 mV against 5 mV) and the ``wake`` row at every corner.
   * - 7
     - A short sleep discharges the bias while the one-shot's timing node is
       still above its trip point, so the re-enable gets no pulse.
     - serious
     - The timing node is reset by a strong device, and the bias pulls are
       weak.
     - The ``wake`` bench (sleeps of 3, 20 and 200 ns) and block bench
       ``wake_block`` (sleeps of 1 and 10 ns and a 1 ns glitch).
   * - 8
     - The pulse is timed open-loop, so an iref 50 ns late or a vdd ramp under
       a high en spends it before the bias can use it.
     - minor
     - vdd and iref must be valid no later than en rises.
     - ``make crossings`` (``runs/crossings.md``): the wake bench with iref
       20 ns late holds the wake row at every crossing, and with vdd ramping
       under a high en it does not. That case lies outside the interface
       conditions of the datasheet, section 4.
   * - 9
     - A loaded Q of 6 does not hold a 10% capacitance shift within 1 dB of
       gain, and the gain was referred to the EMF.
     - minor
     - Loaded Q near 5 from an rppd across the load, and gain referred to the
       incident wave.
     - The ``gain`` row at every corner, with wcs and bcs capacitors.
   * - 10
     - Rb of 5 kohm adds 0.057 to F, and later stages were under-budgeted.
     - minor
     - Rb of 15 kohm or more, and later stages at 0.10 in linear F.
     - The ``nf`` row and the noise contributions in ``runs/ic_sweep.md``.
   * - 11
     - The wake transient dominates CI time.
     - minor
     - The run ends by 2.5 us and saves only rfout and en.
     - ``.ci/run`` prints its run time.

2. Second review of the plan
----------------------------

A second reading of the plan and the specification, with no simulation, gave
the case below. It held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The wake row compares the envelope with a "settled" value that the plan
       does not define. Taken at the end of a 300 ns interval, a gain still
       2.5 dB low at 250 ns and 1.8 dB low at 300 ns reads as a 0.7 dB error
       and passes. The block bench compares vfilt with iref while the closed
       switches hold them together, so both can be short of final together.
     - serious
     - The last enabled interval of the ``wake`` bench lasts over 1 us. The
       settled envelope is the mean over the final 100 ns of that interval,
       and every interval is compared with it from 250 ns on. The block bench
       compares vfilt and gate at the end of the first interval (350 ns) with
       their own final values.
     - ``tests/test_envelope.py`` (a slow interval first and last), and the
       project's rows ``gate_settle`` and ``vfilt_settle`` (within 2 mV, read
       by block bench ``wake_block`` at every corner).

3. Review of the first build
----------------------------

The first build was read as at a design review, with decks of the review's
own for cases that the benches do not hold, and the plan for the drawn core
was read against the specification and the sign-off command's help. The
table below lists each finding, numbered as in that review, with the fix in
the design and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The ``sp`` bench sampled K at 20 points a decade, so the least K was
       the grid point nearest the input resonance. A run at 40 points a decade
       read 86.8 at ss_hot against the bench's 102.2.
     - minor
     - K is sampled at 160 points a decade. At 320 points a decade the least
       K moves by 0.34% at most over the five corners.
     - Failure note 12 in ``doc/failures.rst``, with the runs at 160 and 320
       points a decade started at 09:18 to 09:19 UTC.
   * - 13
     - The cascode's share of F - 1 (0.081 at tt) grows with the stack node's
       capacitance, which the layout sets.
     - minor
     - Each stack diffusion is shared by two M1 fingers, the cascode sits over
       the M1 row, and both reach one short metal1 bus.
     - Block bench ``lna_block`` prints ``stack_cap_ff``: 257 fF on the
       schematic and 168 fF on the extraction at tt (``signoff sim`` runs with and without ``--schematic`` made on 2026-12-24 before the sign-off run started at 10:53 UTC).
   * - 14
     - A fault patch to the schematic of a drawn block changes nothing that
       is simulated once every bench runs the extraction.
     - serious
     - The second circuit fault lands in gomin_buf, which stays schematic.
       tests/faults/buf_wiring_cap_10p.patch enters the buffer's output
       wiring capacitor as 10 pF instead of 10 fF, a prefix slip.
     - Fault entry ``buf_wiring_cap_gain`` in ``signoff/gomin.toml``, caught
       by the gain row at all five corners (-2.53 to 2.94 dB against 12 dB,
       ``signoff run --only faults`` started 2026-12-24 at 15:28 UTC). Once
       the buffer was drawn, the entries ``buf_cvbn_on_in_gain`` and
       ``buf_cvbn_on_in_model`` took its place (row 24).
   * - 15
     - A fault entry that expects ``model_gain`` to fail can never be caught,
       because a refitted model tracks the transistors.
     - serious
     - The model bench prints the model's own gain, which the row
       ``model_own_gain`` of ``signoff/gomin.toml`` holds at 12 dB or more at
       every corner, and the second entry of the same patch fails that row.
     - Fault entry ``buf_wiring_cap_model``, caught by ``model_own_gain`` at
       all five corners (the refitted model read -1.54 to 2.52 dB, same run
       as finding 14).
   * - 16
     - Block benches that instantiate gomin_lna or gomin_bias by name would
       simulate the bare schematic children once gomin_core is listed.
     - serious
     - The lna, bias and buffer block benches instantiate gomin_core.
     - ``lna_block`` with and without ``--schematic`` prints different gate
       and stack figures (README section 2).
   * - 17
     - The specification asks for a rule script of the project's own for
       LU.b and the wide-line spacing, which signoff's drc already runs.
     - minor
     - No such script is written. ``signoff/pending`` says so under
       ``layout_rules``.
     - signoff's drc on gomin_core, in the kit's main deck.
   * - 18
     - With the RF units' own guard rings, a tie ring moved away leaves every
       N+ region within reach of a tie, so such a fault is never caught.
     - serious
     - The units are drawn without guard rings, and the layout fault is a
       port label slip (vfilt placed on the gate bus), which lvs refuses.
     - The fault entry in ``signoff/gomin_core.toml``, caught by lvs.
   * - 19
     - A 0 dBm tone stops ngspice's transient with 'timestep too small' under
       the trapezoidal method, while the circuit recovers.
     - minor
     - A strong-signal bench takes gear integration. The strong-signal
       mode is later work.
     - The ``im3`` bench's -20 dBm tone at every corner, and the transistors'
       one-tone runs of ``make model-records`` up to 0 dBm at tt, which
       complete under gear (``runs/model_linearity.md``).
   * - 20
     - The routes between the core and the coils and other blocks stay
       outside the layout and lose their estimated loads.
     - minor
     - ``spice/gomin.spice`` carries estimated loads on rfin, gin, src, drn
       and iref.
     - The ``sp`` and ``noise`` rows with the core extracted.

4. Review of the built specification
------------------------------------

Once the specification was built, the extracted core's netlist, the layout,
the benches at every corner and a clean clone's CI run were read, and decks
of the review's own ran a two-tone and a one-tone case on the transistors and
the gate network with and without the extraction. The plan beyond the
specification (large signals, the bypass gain step, the rest of the macro
drawn) was then read by hand against the netlists, the noise record and the
sign-off command's help. Findings 21 to 23 concern the bypass gain step,
whose rows now cover them in the runs of ``make bypass`` started 2026-12-25 at
01:21 UTC (``runs/bypass.md``). Finding 24 concerns the drawing of the wake,
buffer and bypass blocks, whose re-planted faults now cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Pulling casc down in bypass would also turn off the buffer's footer
       and the replica cascode, so the sink loses its path and the reference
       climbs to its compliance.
     - serious
     - Only the stage's own devices turn off in bypass. The footer and the
       replica cascode follow en alone.
     - Rows ``byp_power`` at tt, and ``byp_switch`` and ``byp_gain`` at
       every corner, in the runs of ``make bypass`` started 2026-12-25 at
       01:21 UTC. ``byp_switch`` reads the envelope after byp falls back to
       the amplifier as well as after it rises.
   * - 22
     - The buffer's noise stays at drn while the gain ahead of it falls, so
       a bypass NF of 12 dB could not be met even with a noiseless path.
     - serious
     - Bypass gain window of -6 to -2 dB and a bypass NF row of 18 dB.
     - Row ``byp_nf`` at every corner, in the same runs.
   * - 23
     - A bypass switch biased away from the rails has too little gate drive
       at ss_cold and 1.08 V.
     - serious
     - An NMOS switch with its channel at gin's 0 V and its gate at vdd, and
       at most about 0.3 pF added at gin.
     - Rows ``byp_comp`` (one tone at -5 dBm against one at -40 dBm) and
       ``byp_s11`` at every corner, in the same runs.
   * - 24
     - Drawing a block disarms the circuit faults that patch only its
       schematic or a wire load that it loses.
     - serious
     - Each such fault is planted again in the schematic and the layout
       script together, with a build that redraws the GDS.
     - The fault entries ``wake_rfout_hold_to_vss`` (rfout hold drawn as an
       NMOS to vss, fails ``pd_current``), ``buf_cvbn_on_in_gain`` and
       ``buf_cvbn_on_in_model`` (Cvbn wired to the follower's gate, fails
       ``gain`` and ``model_own_gain``) and ``byp_switch_gate_phase`` (series
       switch fed from bon_n, fails ``byp_gain``), each a patch of the
       block's schematic and layout script built by ``make netlist gds``,
       caught in the sign-off run started 2026-12-25 at 12:19 UTC.
   * - 25
     - Gear integration damps a 2.44 GHz tone, so a linearity bench with no
       step cap reads a smaller swing and too high an IIP3.
     - serious
     - The ``im3`` bench caps the step at 5 ps and prints the gain of its
       -40 dBm tone, ``small_gain_db``, beside which the ``sp`` bench's
       ``gain_db`` is set.
     - ``make linearity``, which sets ``small_gain_db`` beside the ``sp``
       bench's ``gain_db`` at every corner (``runs/linearity.md``), and
       failure note 29.
   * - 26
     - The model read IIP3 +5.3 dBm from M1's gm3 alone, while the
       transistors read -12.9 dBm, so the stretch row passed on physics that
       the model leaves out.
     - serious
     - The ``im3`` bench measures IIP3 and compression on the transistors,
       under the rows ``iip3_tran`` and ``comp_20``. The model takes the
       follower's large-signal transfer and its sink from the buffer block
       bench and the drain's swing against the cascode from the stage bench,
       and the model bench compares its IIP3 with the transistors' at tt.
     - Rows ``iip3_tran``, ``comp_20`` and ``model_iip3`` of
       ``signoff/gomin.toml``, in the run of ``signoff run`` started
       2026-12-24 at 22:22 UTC.
   * - 27
     - The extraction took M1's gate from 1076 to 808 fF, so S11's null moved
       to about 2.8 GHz and the band's worst read -12.4 dB at ff_hot.
     - minor
     - Lg raised from 4.5 to 5.4 nH, centring the null on the extraction at
       tt. The real part is left as it was.
     - The ``s11`` row at every corner on the extraction in the same run,
       and the gate record of the README, which gives S11's null on the
       schematic and the extraction.

5. Review of the bypass build and of the plan for the exact bias
-----------------------------------------------------------------

The bypass build was read with decks of the review's own, and the plan for
the wide-swing replica, the whole macro and its views was read by hand
against the netlists, the crossing record, the failure notes and the kit's
technology LEF. The table below gives each finding with the state of its fix.
Findings 32 and 35 concern the whole macro drawn and its views, which are not
built yet. The wide-swing replica of findings 28, 31 and 33 was built three
times and not merged (failure notes 53 to 55), so the stage keeps the
diode-connected replica with casc at vdd, and mirror_error stays pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A fixed casc, or one that tracks VGS1, cannot serve every corner. The
       window that keeps M2r saturated is only about 0.69 to 0.76 V at
       ff_hot, and the mirror rows cannot see it.
     - serious
     - casc from a stacked copy of the cascode, M2r at M2's density, and a
       lift of M2r's drain where the window closes, with the loop's phase
       margin shown.
     - Not merged. Three attempts met the mirror and both headroom figures
       on the extracted core but put the iref pin above the supply, or
       failed the ss_cold operating point, the fast-charge rows and
       mismatch (failure notes 53 to 55).
   * - 29
     - The buffer's footer on a lowered casc would lose 20 to 35% of the
       sink at ss_cold, where comp_20 read 0.88 dB, and the sink sets the
       compression there.
     - serious
     - The footer keeps a full-rail gate. The lever at the sink is its
       current at 1.08 V, which the short p mirror lost, so the mirror pair
       runs at L 0.5 um (failure note 51).
     - casc stays at vdd, driven from en, so the footer's gate is full-rail.
       comp_20 at every corner, 0.50 dB at ss_cold in the ``tone`` run
       started 2026-12-25 at 14:24 UTC, and the CI run started at 14:32 UTC.
   * - 30
     - Ten replica units would leave the 20-sample mirror row about a coin
       toss, and 24 units break the 7.5 mW budget.
     - serious
     - The replica grows only as far as the power budget allows, and
       mirror_mismatch stays pending with the analysis.
     - mirror_mismatch with 20 samples, pending, and failure note 56.
   * - 31
     - The replica copies neither the coil's 1.48 ohm nor the drawn src
       route under M1.
     - serious
     - A resistor under the replica copies R_Ls and the route, times the
       unit ratio, with the route computed from the layout.
     - Built in the attempts of failure notes 53 and 55 (47.2 ohm for
       30 x (1.482 + 0.097) ohm), not merged.
   * - 32
     - The whole-macro gain and the leaves with estimated routes exist only
       in separate configurations, so no run judges the routes.
     - serious
     - The main configuration lists the drawn macro alone.
     - Not built yet. It belongs to the drawing of the whole macro.
   * - 33
     - casc must be final before fc falls, or the gate follows a late iref
       net for 110 to 150 ns.
     - minor
     - The fast-charge path finishes casc before fc falls.
     - With casc at vdd from the wake block's driver, the ``wake_block``
       bench reads casc at 90% of vdd 2.1 to 4.7 ns after en, against a
       pulse of 81 ns or more (sign-off run started 2026-12-25 at 12:19
       UTC). The bench now also prints casc at the fall of fc against its
       final value, which reads 1.32 V with no residue at ff_hot (run
       started 15:12 UTC). The generated casc of the attempts was 15 to
       32 mV late (failure notes 53 and 55).
   * - 34
     - The kit's cap_cmim generator stops at 30 um a side, so the buffer's
       Cvbn and the bypass block's Cc cannot be drawn as one device.
     - minor
     - Each is split into units of 30 um or less.
     - lvs of the drawn buffer and bypass blocks, in the runs of ``signoff
       run`` started 2026-12-25 at 12:50 UTC.
   * - 35
     - An OpenROAD routing check inside an analog configuration is judged
       only as a command bench's figures.
     - minor
     - A command bench with no_corners whose rows read the tool's own
       counts.
     - Not built yet. It belongs to the views of the whole macro.
   * - 36
     - The datasheet's linearity table, from runs before the drawn blocks,
       did not say so.
     - minor
     - Its introduction names that build and gives the drawn blocks'
       sign-off figures.
     - Datasheet section 6, from the CI run started 2026-12-25 at 14:32 UTC.

6. Changes to the plan
----------------------

Two changes to the buffer were made during the first build and a third with
the linearity work. Each was worked through the same cases as the plan
(power-down at ff_hot, wake at ss_cold, gain at tt) with the runs named below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With rfout held at vdd in power-down, the 30 one-finger sink units of
       gomin_buf leak 0.82 uA at ff_hot, and the macro reads 1.05 uA.
     - serious
     - A 128 um footer switch under the sink, its gate on casc, which adds the
       casc port to gomin_buf.
     - The ``pd`` row at ff_hot and the planted fault
       ``tests/faults/wake_rfout_hold_to_vss.patch``.
   * - P2
     - The output reaches the sink gates through their Cgd, and the iref net
       holds them only through the replica's 1/gm, so the follower gain falls
       from 0.70 to 0.50.
     - serious
     - 2 pF on vbn inside gomin_buf, fed through a widened vbn switch whose p
       body is on the iref net, so the node still settles at ss_cold.
     - Block benches ``buf_block`` (gain) and ``wake_block`` (vbn residue at
       the end of the first interval), and the ``wake`` row at ss_cold.
   * - P3
     - At -20 dBm the follower cuts off on each falling half of the output,
       because the sink's 30 units at the replica's density put 227 fF of
       their own on rfout beside the 200 fF load (failure note 24).
     - serious
     - The sink gates move to a node of their own, vbs, set by a 2 um diode
       fed with 50 uA through a p mirror from one replica unit on vbn. 50
       sink units of 2 um carry 2.5 mA at four times the replica's density,
       and the follower is widened to 96 um.
     - Block benches ``buf_block`` and ``wake_block`` and the rows
       ``comp_20``, ``vfilt_inject`` and ``wake`` at every corner, in the run
       of ``signoff run`` started 2026-12-24 at 22:22 UTC.
