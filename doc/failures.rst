.. ==============================================================================
.. failures.rst    Design failures met on the way, with causes and fixes
.. ==============================================================================

GOMIN design failures
=====================

Each note gives what was seen, its cause, the fix and the run that shows the
fix. Notes are kept in the order they were met.

1. Input match from the closed-form loop sizing
-----------------------------------------------

The closed-form sizing of the IC sweep gave Lg 5.31 nH and Ls 0.84 nH, and the
matched stage read Zin = 36.9 - j16.8 ohm (S11 of -12.4 dB) in the check run of
``make ic-sweep``. About half of the 649 fF Cgg of M1 returns through the drain
and the bulk rather than through Ls, so gm Ls / Ct overstates Re(Zin). Ls was
raised to 1.45 nH and Lg lowered to 4.5 nH, found by sweeping both in the whole
stage with the cascode and buffer in place. The ``sp`` bench at tt shows the
match.

2. Low gain and tank noise with a 3 nH load coil
------------------------------------------------

With Ld of 3 nH and the loaded Q of 5 set by a 345 ohm rppd, the first cut gave
16.8 dB of gain and 2.8 dB of NF at tt, and .noise listed the rppd and the Ld
loss as 0.22 of linear F. At a fixed loaded Q the tank resistance grows with
Ld, so the signal rises faster than the tank noise. Ld is now 5 nH with a
574 ohm rppd and a 0.68 pF trim, which gave 21.2 dB and 2.3 dB in the same
stage run. The ``sp`` and ``noise`` benches at tt show the result.

3. Buffer sink leakage in power-down
------------------------------------

The power-down current at ff_hot read 1.05 uA in a ``pd`` run, almost all of
it through the 30 one-finger sink units of gomin_buf, whose drains sit at vdd
while rfout is held there. A footer switch (128 um, gate on casc) now stacks
the sink in power-down, and the same run reads 0.34 uA. This adds the casc
port to gomin_buf. The ``pd`` bench at ff_hot shows the fix.

4. Sink gate modulated through the iref net
-------------------------------------------

The buffer block bench read a follower gain of 0.50 into 200 fF with the sink
gate on the iref net, against 0.70 with an ideal bias. The output reached the
sink gates through their Cgd, because the iref net is only held by the
replica's 1/gm. A 5 kohm rppd and a 2 pF cap_cmim now hold the sink gates at AC
ground with a 10 ns time constant, and the ``buf_block`` bench at tt reads
0.66.

5. Gear integration damps the wake envelope
-------------------------------------------

Short wake runs of 450 ns at tt with ``method=gear`` read a settled envelope
1.0 dB under the AC gain at a 20 ps step and 4.5 dB under it at 40 ps. The
trapezoidal method read 0.1 dB under it at 20 ps and 0.3 dB under at 30 ps.
The configuration therefore keeps ngspice's default trapezoidal method, and
the ``wake`` bench takes a 20 ps maximum step.

6. Sink gate slow at ss_cold
----------------------------

The first whole sign-off run read a wake error of 3.79 dB at ss_cold, with the
output DC still falling 1 us after enable. The sink gates of the buffer sat
behind a 5 kohm rppd and 2 pF, fed through a 2 um transmission gate whose two
devices are both weak near 0.57 V at 1.08 V and -40 C, so the sink current
crept up with a time constant of hundreds of ns. The rppd was removed, the
switch widened to 8 um p and 4 um n with the p body on the iref net, and the 2
pF now sits on vbn directly. The ``wake_block`` bench at ss_cold then read a
sink gate residue of 0.01 mV at the end of the first interval, against 54 mV
before, and the whole sign-off run started on 2026-12-24 at 06:06 UTC read a
wake error of 0.056 dB at ss_cold.

7. Replica drain voltage does not follow M1 over corners
--------------------------------------------------------

The ``bias_block`` bench read a mirror error of +0.4% at tt, -11.9% at ss_cold
and +23.6% at ff_hot (``signoff sim`` run started on 2026-12-24 at 07:26 UTC).
The replica's drain reaches the iref net only through its cascode, so it can
never rise above its own gate voltage, while M1's drain follows vdd less one
VGS. At ff_hot the replica sees 0.39 V against 0.71 V on M1, which costs about
24% at L 0.13 um. Every measured row of the sign-off run started on 2026-12-24
at 06:06 UTC holds at every corner with this error, so the topology is kept for
now. A casc level derived from the replica, so that both drains move together,
is the candidate fix, and the error is listed in ``signoff/pending``.

8. Switch charge injection and R_on over 1 mV and 3 ns
------------------------------------------------------

The ``wake_block`` bench in the sign-off run started on 2026-12-24 at
07:13 UTC read a charge injection at the fall of fc of up to 1.72 mV on vfilt
(ss_cold) and 1.52 mV on gate (ff_hot), against the 1 mV budget. R_on times
the 6 pF load is not measured by a bench, and the first build's estimate of
about 6 ns at ss_cold is twice the 3 ns budget. The p bodies were tied to the
switched nodes to close a dead zone at ss_cold, which moved the balance of the
half-size dummies. The wake row holds with these figures, and both budgets are
listed in ``signoff/pending`` until the dummies and widths are tuned with the
corners.

9. MIM capacitors over the generator's 30 um side
-------------------------------------------------

The first core layout needed Cb (44.67 um a side), Ccasc (36.5 um) and Cf
(31.6 um) as single cap_cmim devices, but the kit's Magic generator for
cap_cmim stops at 30 um a side. Each is now four equal units in its schematic
and in the layout (22.335 um, 18.25 um and 15.8 um), which keeps the area and
adds about 1% of perimeter capacitance. ``signoff extract`` of gomin_core,
run on 2026-12-24 at 09:33 UTC, matched the layout with the split schematics.

10. Stale generated cells in the layout folder
----------------------------------------------

A second run of the layout script in the same folder drew empty devices,
because Magic loaded the generated cells that the first run had left on disk
under the same names, in place of generating them. The ``make gds`` rule now
runs Magic in a freshly emptied ``build/layout`` folder, and its GDS from the
run at 09:36 UTC carries every device.

11. No EXTBlock over the rppd resistors
---------------------------------------

``signoff extract`` of the first core layout found no rppd devices and named
the resistors that had no EXTBlock (111/0): Magic's GDS output leaves that
layer out. A mask-hint property on the top cell gave boxes of the wrong size.
``layout/extblock.py`` now adds EXTBlock over each resistor's body and poly
heads, grown by 0.18 um, and the ``signoff extract`` run at 09:33 UTC matched
all three resistors.

12. Rollett K read high between sample points
---------------------------------------------

The ``sp`` bench sampled the Z matrix at 20 points a decade and read a least
K of 102.2 at ss_hot and 103.4 at ss_cold, while a sweep of 20 to 1280 points
a decade (started on 2026-12-24 at 09:17 UTC) read 86.6 and 87.8. K dips
sharply near the input resonance (2.37 to 2.62 GHz over the corners), and the
nearest grid point sat up to 0.1 decade from the bottom of the dip. The bench
now samples 160 points a decade, and the ``sp`` runs at 160 and 320 points a
decade at every corner (started 09:18 to 09:19 UTC) differ by 0.34% at most.

13. Replica mirror from casc with two units
-------------------------------------------

The mirror error at ss_cold splits into about -6.7 points from the 1.48 ohm DC
resistance of Ls under M1's source and -5.2 points from the drain voltage,
which a hand deck showed by removing each. A two-unit replica stacked under a
1/30 cascode drew its current from casc through a PMOS mirror, an NMOS mirror
sank the reference at iref, and 45 ohm under the replica copied the Ls drop.
The ``bias_block`` bench read -2.8% to +2.5% over the corners (started 09:29
UTC), but 20 mismatch samples at tt read -7.5% to +6.7%, because two 8 um
units alone spread by about 3.4%.

14. Six-unit replica loop with K under 1
----------------------------------------

With six replica units at a ratio of 10 and a 3:1 PMOS mirror, the error held
within -2.7% to +2.4% (``bias_block``, started 09:36 UTC) and the mismatch
spread fell to 2.3% sigma. The ``sp`` bench at ss_cold then read a Rollett K
of 0.78 at 114 MHz (started 09:39 UTC), because the mirror loop rang with the
2 pF on vbn, and the 400 uA taken from casc pulled casc to 0.81 V at ss_hot
through the casc driver. A 2 pF capacitor on iref was added next.

15. Iref compensation slows the first interval
----------------------------------------------

With 2 pF on iref and 64 um by 8 um NMOS mirrors, K read 77 to 86 and the
error held within -2.8% to +2.1% (``bias_block``, started 10:21 UTC), with
-3.6% to +4.6% under mismatch. The ``wake_block`` bench at tt (started 10:21
UTC) then read a gate residue of -5.0 mV and a vfilt residue of -3.0 mV
against the 2 mV rows, because the loop and the extra charge on iref outlast
the first interval. The diode-connected replica was restored, and the mirror
rows stay listed in ``signoff/pending`` after these three attempts.

16. Injection figure set by the solver tolerance
------------------------------------------------

The ``wake_block`` bench read 1.68 mV of charge injection on vfilt at tt with
ngspice's default reltol of 1e-3, against 0.52 mV at 1e-4 and 0.49 mV at 1e-5
on the same netlist, because a step of under 1 mV on a 0.5 V node is below
what the default tolerance resolves. The bench now sets reltol=1e-5, and its
run at tt started on 2026-12-24 at 10:31 UTC reads 0.38 mV. Most of the
1.72 mV of failure note 8 was this error.

17. Wider p switches against dummies on vdd
-------------------------------------------

The p switches were widened from 32 to 96 um for an R_on of 336 ohm at
ss_cold, with their dummies scaled to match and left with their bodies on
vdd. Scratch runs of the wake block deck near 09:28 UTC read 4.6 to 5.7 mV of
injection on vfilt at every corner, because the dummies' higher threshold
took back less charge than the switches released. Every p body was then put
on iref.

18. Early fc_n through the n halves at ff
-----------------------------------------

With every p body on iref, the scratch runs near 09:33 UTC read -0.05 mV on
vfilt at ss_cold but -4.4 mV at ff_hot. fc_n rises about 0.2 ns before fc
falls, so the 8 um n halves still conducted and drained part of the p
switches' charge into the low-impedance iref net. The n halves were cut to
2 um, the fc_n and fc drivers strengthened, and the p dummies set to 95 um on
vfilt and 45 um on gate. The ``wake_block`` runs started at 10:31 to 10:36 UTC
read at most 0.72 mV of injection (vfilt, ff_cold) and 2.31 ns of R_on C
(ss_cold), which the rows vfilt_inject, gate_inject, rf_switch_rc and
rb_switch_rc now hold.

19. Model gain right for the wrong reason
-----------------------------------------

The first model put every gate admittance of the stage into one R_G in series
with Ct, with gm and a cascode lag taken from the stage bench with the source
and drain held. Its gain was within 0.25 to 0.43 dB of the transistors at the
five corners (``signoff sim signoff/gomin.toml model``, started 2026-12-24 at
15:16 UTC), but its S11 had its notch near 2.4 GHz where the transistors'
sits near 2.8 GHz, and at tt its gate swing was 1.1 dB low while its gate to
drain gain was 0.8 dB high. About a third of the gate admittance goes to
ground (the wake switches and Cgd with the stack swing), so all of it in Ct
understates gm Ls / Ct's share of the match. The fit was replaced, see note 22.

20. Gate shunt split without the drain's return path
----------------------------------------------------

Splitting the gate admittance into R_G and Ct to the source, taken from a run
with the source driven, and a rest to ground gave the right S11 shape but
1.5 dB too much gain at tt. An explicit Cgd to a stack node fitted to the
gate, source and stack runs still gave 0.9 to 1.3 dB too much, with the
stage fit itself within 2%. Both scratch runs (build/model_try, 2026-12-24
between 15:00 and 15:20 UTC) held the drain at AC ground and casc on an ideal
source, so they missed how the 11-fold drain swing returns to the gate
through the cascode and the casc node. The fix is in note 22.

21. OpenVAF dropped a summed gate branch
----------------------------------------

With the gate's shunt written as ``I(gate, vss) <+ V(gate, vss) * (gp + 1 /
rdc) + cg * ddt(V(gate, vss))``, the compiled model read an input impedance
that changed with neither gm, R_G nor Ct, and an S11 of -0.6 dB, as if the
gate branch were open. The same terms as three separate contributions gave
the impedance that a hand calculation of the network gives (48.6 - j17.2 ohm
against about 51 - j18 ohm). Every term of the model is now its own
contribution.

22. Stage fitted with the drain driven too
------------------------------------------

The stage bench (benches/blocks/stage.sp) now lets gomin_wake drive casc as
in operation and adds a run with the drain driven. A five-node circuit (outer
and inner gate, source, stack, drain) with Cex fixed from a copy of its MIM
is fitted to the gate, source, stack and drain runs together, within 2.4% at
every corner. The model then tracks S11 and gain from 2.0 to 3.0 GHz, and its
gain is 0.23 to 0.27 dB above the transistors' at the five corners
(``signoff sim signoff/gomin.toml model``, started 2026-12-24 at 15:21 UTC).

23. Model noise figure below the transistors'
---------------------------------------------

The model's NF reads 0.21 to 0.36 dB below the transistors' at the five
corners in the same run as note 22 (1.58 against 1.87 dB at tt). The channel
term gamma lumps every drain noise source, cascode included. The per-source
listing of ``make noise-contributions`` (runs started 2026-12-24 at
16:01 UTC) gives the wake block and the bias network 5.4% of F - 1 at tt,
about 0.08 dB, and the model has no source for them. Where the rest goes was
not found. A scratch run of the stage at tt (build/model_try, near
15:20 UTC) read a gate short-circuit noise of 3.4 pA/sqrt(Hz), already below
what the model's R_G and channel send there, so a lumped gate source cannot
make up the difference. The NF from the model is therefore quoted beside the
transistors' and is not a row. Not fixed.

24. Follower cut-off at -20 dBm
-------------------------------

A one-tone run of the whole macro at tt (extracted core, 4 ps step, gear)
read 1.83 dB of compression at -20 dBm, and the two-tone im3 case read IIP3
-12.9 dBm. The run probed drn, the stack node, the follower's gate, source
and sink. The follower's drain current fell to zero on each falling half of
the output, and rfout's mean rose by 70 mV. drn reached 0.65 V against a
stack node near 0.55 V, so the cascode also reached the edge of saturation.
The buffer alone, driven with 0.53 V at its gate, lost 1.8 dB. The class-A
sink of 1.5 mA has to discharge the 200 fF load and 258 fF of the buffer's
own output capacitance, 227 fF of which are the sink units' Cgd and drains.
The limiting node is rfout, and the mechanism is slew cut-off of the
follower. Scratch runs of 2026-12-24 near 20:30 UTC.

25. More sink units and a lower cascode gate
--------------------------------------------

The sink was raised to 50 units (2.5 mA) with a 48 um follower, and
compression at -20 dBm fell only from 1.83 to 1.41 dB at tt. Each added unit
brings its Cgd and drain to rfout, about 150 fF for each mA, so the current
that the output needs grows with the current the sink gives. Holding the
cascode gate at 1.0 V from a scratch source gave 1.27 dB, so the cascode's
headroom is not the main limit. Neither change was kept. Scratch runs of
2026-12-24 near 20:45 UTC.

26. Gain spent in the tank resistor
-----------------------------------

With the 50-unit sink, cutting Rp from 574 to 330 ohm reduced the
compression at -20 dBm to 0.54 dB, but cost 2.6 dB of gain, and the NF at tt
on the extraction read 2.05 dB with the input match recentred, over the
2.0 dB budget. At 400 ohm the NF read 1.97 dB and the compression 0.77 dB,
an IIP3 near -9.3 dBm. The tank's resistor and the buffer behind a smaller
gain both add noise, so this trade was not kept. Scratch runs of 2026-12-24
near 21:00 UTC.

27. Sink gates on a node of their own
-------------------------------------

The sink's capacitance for each mA was cut instead. Its gates moved from vbn
to vbs, which a 2 um diode (Mbd) sets with 50 uA from a p mirror fed by one
replica unit on vbn. 50 sink units of 2 um carry 2.5 mA at four times the
replica's current density, and the follower was widened to 96 um so that
rfout sits higher above the sink's knee. The buffer block's gain into 200 fF
rose from 0.656 to 0.781 at tt, the macro's gain from 21.05 to 22.39 dB, and
the -20 dBm tone lost 0.40 dB at tt (IIP3 -6.2 dBm) with the tank and the
core unchanged. ``signoff sim signoff/gomin.toml buf_block`` and ``im3`` at
every corner, started 2026-12-24 between 21:08 and 21:40 UTC.

28. Injection on vfilt after the sink moved
-------------------------------------------

With the sink gates off vbn, the wake block bench read 1.11 mV of injection
on vfilt at the fall of fc at ff_cold, against 1 mV. The iref net sees vbn
through the closed vbn switch, and the 240 um of sink gates that had held it
were gone. Cvbn was raised from 2 to 2.8 pF, and the row reads 0.70 mV.
``signoff sim signoff/gomin.toml wake_block`` at every corner, started
2026-12-24 at 21:47 UTC.

29. Gear step of 5 ps at ss_hot
-------------------------------

A 5 ps cap held the im3 bench's -40 dBm tone within 0.06 dB of the ``sp``
bench's gain at tt, but it read 0.10 dB low at ss_hot. Scratch runs of the
weak tone at ss_hot read 0.101, 0.065 and 0.038 dB low at 5, 4 and 3 ps.
The bench now caps the step at 4 ps. Scratch runs of 2026-12-24 near
21:45 UTC.

30. Input match on the extraction
---------------------------------

On the extracted core S11's null sat at 2.81 GHz at tt, and the band's worst
read -16.4 dB at tt (a scratch run near 21:10 UTC) and -12.4 dB at ff_hot (the
sign-off run of 16:12 UTC). The extraction holds 808 fF at M1's gate against the
schematic's 1076 fF, because pre_layout=0 drops the kit's layout estimate,
so the input loop resonates high while its real part stays near 50 ohm. Lg
was raised from 4.5 to 5.4 nH, which puts the null at 2.44 GHz at tt, and the
band's worst reads -24.7 dB at tt and -19.7 dB at ff_hot. NF at tt rose from
1.77 to 1.82 dB. ``signoff sim signoff/gomin.toml sp noise`` at every corner,
started 2026-12-24 at 21:12 UTC.

31. A second two-tone level that signoff refused
------------------------------------------------

The first ``make linearity`` stopped at its second two-tone level with
``SIGNOFF ERROR: the deck of bench im3 never uses {pair_dbm}``, because the
deck used pair_dbm only inside a longer expression, and ``--at`` wants the
parameter written as it is. The deck now passes each level to its control
block as it is and computes the EMF there. The second level ran on
2026-12-24 at 23:15 UTC, and the products rise 3.04 dB per dB between -40
and -35 dBm a tone at tt (``runs/linearity.md``).

32. Tank detuned by the bypass block
------------------------------------

With gomin_byp in place and Ld at 5 nH, the amplifier's gain at tt fell from
22.39 to 21.74 dB, and the gain peaked at 2.31 GHz. In amplifier mode the
open drn shunt and the DC block's far side add about 40 fF to drn. Ld was
lowered to 4.7 nH, which puts the peak at 2.39 GHz and the gain at 22.25 dB.
Scratch runs of a prototype deck of the path near 00:25 UTC on 2026-12-25,
then ``signoff sim signoff/gomin.toml sp`` at every corner, started at
00:57 UTC, which reads 20.88 to 22.28 dB.

33. Off stage conducting on bypass peaks
----------------------------------------

In bypass, one tone at -5 dBm lost 0.48 dB against one at -40 dBm at tt,
and the supply current reached 5.2 mA on the peaks. The gate pull (10 kohm)
held M1's gate at 0.11 V against the 11 uA that the mirror sends through Rf
and Rb, and the 0.27 V of input swing that Cb couples to the gate turned M1
on. Rpg is now 2.1 kohm, so the gate sits near 45 mV, and the prototype lost
0.01 dB (scratch runs of a prototype deck of the path near 00:30 UTC).
``signoff sim signoff/gomin.toml tone`` at every corner, started 2026-12-25
at 00:57 UTC, reads -0.18 to +0.51 dB for byp_comp.

34. Open bypass switches turned on by the amplifier's swing
-----------------------------------------------------------

The im3 bench at tt (00:35 UTC) read comp_20 0.54 dB against 0.40 dB before
the bypass block. At -20 dBm, drn swings 0.5 V about vdd, and the 2.4 pF DC
block carries that swing to the series switch's far side, which went to
-0.43 V while the switch's gate was held at 0 V. drn's peaks also reached
1.69 V against the open shunt PMOS's gate at vdd. Both gates are now fed
through 20 kohm, so they follow the channel at 2.44 GHz. A probe deck of
both tones read 0.38 dB with the feeds, 0.49 dB with the series switch's far
side held at vdd instead, and 0.54 dB without either (scratch runs of
2026-12-25 near 00:55 UTC).
``signoff sim signoff/gomin.toml tone --at bypass=0 --at strong_dbm=-20`` at
every corner, started 01:09 UTC, reads 0.26 to 0.88 dB (ss_cold).

35. Model bench at 1.2 V at every corner
----------------------------------------

The model bench's transistor decks put the corner's header where the
macro's include was, so the deck's own ``.param vdd=1.2`` came after it and
won, and the stage, buffer and macro runs of ss_hot read a drain at
1.200 V. The bench now puts the header's parameters after each deck's own,
and the model's decks take their supply from vdd. At ss_hot model_gain reads
0.25 dB and model_byp_gain 0.18 dB.
``signoff sim signoff/gomin.toml model --corner ss_hot``, started
2026-12-25 at 00:53 UTC.

36. Bypass pi out of fit after the gate feeds
---------------------------------------------

After the 20 kohm gate feeds, the model bench stopped at every corner: the
open bypass block's pi, taken at 2.44 GHz, missed its Y parameters by 6.2%
at 1 GHz against a 5% bound. Each open switch's gate now floats above a pole
near 0.5 GHz, so the block's admittance is no single pi down to 1 GHz. The
pi is now held to the block from 2.0 to 3.0 GHz, the band of the model's own
runs, where it misses by 2.2%. ``signoff sim signoff/gomin.toml model`` at
every corner, started 2026-12-25 at 01:15 UTC, reads model_byp_gain at most
0.05 dB and model_gain at most 0.25 dB.

37. make linearity after comp_20 moved to the tone bench
--------------------------------------------------------

Once comp_20 read the tone bench, ``make linearity`` stopped with ``no run
of im3 at ss_hot``, because ``signoff sim`` runs a bench only at the corners
of the rows that read it, and im3 was left with rows at tt alone. With the
corners named on its command line it stopped again at the second two-tone
level, which found two runs at tt, the amplifier's and byp_iip3's. The target
now names its five corners, and gomin.linearity leaves a run whose name
carries bypass out of the second level. ``make linearity``, runs started
2026-12-25 at 02:41 UTC (``runs/linearity.md``).

38. Right dummy of the core never drawn
---------------------------------------

Magic's log of the core layout read ``Can't place a cell on an exact copy of
itself``, and the core had a dummy at its west end only. The drawing
procedure generated every device at the origin before moving it, and the
west dummy, identical to the east one, already sat there. Devices are now
generated at their own place, so both dummies are drawn. lvs drops shorted
dummies, which is why no check had seen it. ``signoff run
signoff/gomin_core.toml`` started 2026-12-25 at 09:37 UTC passes, with
nf_core 1.18 to 1.85 dB and 281 fF of wiring as before.

39. Sparse solver stalled by the extracted leaves
-------------------------------------------------

With every leaf extracted, the first whole sign-off run (started 2026-12-25
at 09:56 UTC, stopped at 10:37) took 960 to 1060 s for each corner of the
``wake`` bench against about 560 s on the schematics, 150 to 180 s for the
``sp`` bench at the cold corners against a few seconds, and over 20 minutes
for ``byp_switch`` and the bypass ``tone`` runs. Magic extracts each finger
and each stripe of a long resistor as a device of its own (the wake block's
pull resistors are 62 stripes in series), and at every operating point
ngspice reported a singular matrix at a node between two stripes and fell
back to gmin stepping. The sparse solver then spent 32 s on the operating
point of ``sp`` at ff_cold, where KLU took 0.26 s, and 233 s on the first
12 ns of the bypass ``tone`` deck at ss_cold, where KLU took 27 s for the
same 2001 time points. Every deck without .noise, which KLU breaks, now
selects KLU. The figures did not move: ``sp`` at ff_cold read the same gain,
S11 and null to seven digits, and the ``wake`` bench at tt read the same
wake_err_db (0.0207 dB) and tran_gain_db (21.06 dB) with v(rfout) within
13 uV, in 751 s against 1413 s (``signoff sim signoff/gomin.toml wake
--corner tt`` with and without KLU, both started 2026-12-25 at 09:35 UTC).

40. EXTBlock spacing between the wake block's pull resistors
------------------------------------------------------------

drc failed EXTB.b between the pull resistors drawn at the generator's
0.98 um pitch, because the EXTBlock step grows each body by 0.18 um and left
0.12 um between stripes. The stripes are now at a 1.2 um pitch.
``signoff run signoff/gomin_wake.toml --only drc,lvs`` near 07:15 UTC was
clean.

41. M1's gate loaded by the fast-charge switches' wiring
--------------------------------------------------------

The first wake layout put 60 fF of wiring on M1's gate, 43 fF of it to
vfilt inside the alternating strips of the Rb switch, which moved S11's null
to 2.475 GHz and took 0.19 dB of gain at tt (sp run near 08:45 UTC). The
wide switches' odd strips now stay on Metal1 and meet on a bar under the
row, and the gate bus keeps 1 um from its neighbours, which leaves 35 fF.
With every leaf extracted, ``signoff sim signoff/gomin.toml sp --corner tt``
started 2026-12-25 at 09:52 UTC puts the null at 2.445 GHz.

42. Buffer sink current cut by a split bias unit
------------------------------------------------

The first buffer layout drew Mbn, the 8 um unit on vbn, as two 4 um fingers,
and the sink current fell from 2.60 to 2.25 mA at tt, with the block gain at
ss_hot at -2.38 dB against its -2.5 dB limit (buf_block run started 07:05
UTC). The narrower fingers shift Mbn's threshold away from the replica's
8 um units. Mbn is drawn as one 8 um finger again, and the footer with 8 um
fingers, which gives 2.6007 mA (run started 07:08 UTC).

43. First DRC of the bypass block
---------------------------------

The bypass block's first drc (07:00 UTC) failed M2.d on the Metal2 pads at
the heads of the turned resistors, and TM1.b and MIM.e on the TopMetal1 strip
that joined the DC block's top plates too close to the plates. The pads were
grown and the strip moved 1.8 um above the plates, reached through the
generator's tabs. drc was clean at 07:01 UTC.

44. Buffer faults that stopped the model's fit
----------------------------------------------

The first slips tried for the buffer's gain fault (the footer's gate on vss,
the footer as a diode, out labelled on tail) took the gain well under
12 dB, but the model bench stopped with ``sink sweep does not fit``, and
signoff counts a row that ends in an error as no catch. Slips that kept the
fit (one sink unit, a sink or follower width a decade off, Cvbn on out)
took the buffer's own gain only to between -2 and -10 dB, which left the
macro's gain above 12 dB. Cvbn wired to the follower's gate detunes the tank in
both the transistors and the refitted model, and reads gain -2.55 to
1.25 dB and model_own_gain -2.34 to 1.46 dB (scratch configuration with the
gain and model rows, ``signoff run --only faults`` started 09:25 UTC).

45. Wake block's resistors drawn as separate stripes
----------------------------------------------------

With the wake block's pull and timing resistors drawn as rows of separate
stripes joined on metal, ngspice reported a singular matrix at nodes between
stripes, and the operating point fell back to the transient method at
ss_cold and ss_hot. The ``noise`` bench at ss_cold took 52 s, against 11.7 s
with each resistor's stripes merged into one device in a scratch netlist. Each stripe is a
device of its own in the extraction, and the short metal between two
stripes holds a node with almost no capacitance. Each resistor is now drawn
as one snake from the generator, with 12 um fingers for the switches, which
grew the block from 5,255 to 6,050 um2. In the sign-off run started
2026-12-25 at 12:19 UTC the ``noise`` bench took 7 s at ss_cold, and
``signoff run signoff/gomin_wake.toml`` started 12:50 UTC passed.

46. Transistors' two tones rerun by every model fault
-----------------------------------------------------

The model bench ran the transistors' two-tone deck at tt each time that it
ran, so the fault entry that expects ``model_own_gain`` to fail reran it
too, for several minutes, although that row does not read it. The two-tone
case now runs in a bench of its own, ``model_im3``, which ``model_iip3``
reads, and the model bench runs it only when asked. In the sign-off run
started 2026-12-25 at 12:19 UTC the four fault entries took 106 s in all.

47. Gain and noise moved by the drawn wake, buffer and bypass blocks
--------------------------------------------------------------------

With every block extracted, the NF at tt rose from 1.83 to 1.93 dB and the
gain at ss_hot fell from 20.88 to 19.60 dB against the run with the wake,
buffer and bypass blocks as schematics (sign-off runs started 2026-12-25 at
01:50 and 12:19 UTC). In the later run the sp bench at ss_hot reads the
follower at -2.35 dB and S11's null at 2.405 GHz. The extracted wiring of
the three blocks (411, 131 and 80 fF, some of it on gate, drn and rfout)
replaces the estimated wire loads, and the run did not split the change
between the blocks. Every row is still met, the NF at tt with 1.07 dB of
margin to the stretch limit and the gain at ss_hot with 7.6 dB, so no
change was made.

48. Wake transient op at ss_cold on the drawn blocks
----------------------------------------------------

In the sign-off run started 2026-12-25 at 12:19 UTC, the ``wake_block``
bench's first operating point at ss_cold (en and iref at their dc values,
the stage on) failed gmin and source stepping, and ngspice's transient
method found it, which signoff reports as a note. The later runs of the same
deck at that corner met the same failure and fallback. The bench's rows at
ss_cold read as at the other corners (gate_settle 0.012 mV, vfilt_settle
0.007 mV), and the pulse of the first enable (123.2 ns) equals that of the
later ones to 1 ps, because the deck starts in power-down and the first enable
comes at 50 ns. The cause was not found in this work. In the CI run started
14:32 UTC, after the buffer's changes of failure notes 50 and 51, the same
operating point converged by gmin stepping at every corner, and signoff gave
no note.

49. Wake bench over ten minutes a corner
----------------------------------------

In the sign-off run started 2026-12-25 at 12:19 UTC the ``wake`` bench took
862 to 913 s at each corner, beside seven other runs, and the whole run
28 min 20 s. The deck runs 2.4 us of the whole macro under a 2.44 GHz tone at
the 20 ps step limit, 120,064 time points with 279 extracted transistors, about
6 ms a point. A 40 ps limit took 318 s at tt, but tran_gain_db fell from
21.08 to 20.18 dB at tt and from 19.23 to 18.04 dB at ss_hot, because
trapezoidal integration at 10 points a cycle warps the tuned networks'
resonance, so the limit stays at 20 ps (scratch runs of the sign-off decks
started 12:53 UTC). The run starts at the power-down operating point, so the
first rise of en now comes at 30 ns instead of 200 ns, and the run ends
1.01 us after the last rise, 2.165 us in all. ``signoff sim
signoff/gomin.toml wake --corner tt`` started 13:04 UTC took 543 s with
wake_err_db 0.0152 dB and tran_gain_db 21.08 dB, as before. The linearity
rows now come ahead of the bypass rows, so the two-tone runs start early,
and the drawn cells' configurations run beside the macro's. A clean clone's
``.ci/run`` took 1877 s while other simulations shared the machine (started
13:15 UTC) and 1234 s alone (started 14:32 UTC), against the 1800 s allowed.

50. Power-down current through the buffer sink
----------------------------------------------

The ``pd`` bench at ff_hot read 0.668 uA with byp low and 0.673 uA with byp
high (``signoff sim`` started 2026-12-25 at 12:21 UTC). Ammeters on every
terminal of the extracted devices, in a copy of that deck, put 370 nA of it
through rfout, the sink and the footer, and 185 nA through Ld into the
stage. Mbq's 6.5 nA of leakage held vbs 0.20 V above tail, so the sink units
were partly on and the footer alone stood off the supply. A longer footer,
widened to keep its drop, raised the current to 1.52 uA at L 0.18 um and
3.05 uA at 0.25 um, because an lv NMOS of the kit leaks more at ff_hot as
its channel grows. A 1 um PMOS, Mvbs, from vbs to vss with its gate on casc
now pulls vbs to about 0.23 V in power-down, and the sink and the footer
form a stack of off devices. The sink path falls to 145 nA, and ``pd`` at
ff_hot reads 0.443 uA and 0.448 uA with byp high (``signoff sim`` started
14:25 UTC).

51. Buffer sink current low at 1.08 V
-------------------------------------

With every block extracted, comp_20 read 0.635 dB at ss_cold (sign-off run
started 2026-12-25 at 12:19 UTC), and the buffer drew 1.70 mA at ss_cold
against 2.60 mA at tt. At 1.08 V the buffer's p mirror copied its 50 uA with
Mbp's VSD at 0.62 V and Mbq's at 0.40 V, and at L 0.13 um that difference
lowered the copy. At the negative peak of a -20 dBm tone rfout reached
0.093 V, and the sink's current fell from 1.6 to 1.0 mA. Sink units and Mbd
of 3 um, for a lower VDSsat, read 0.684 dB, because each added um of width
brings Cgd and drain capacitance to rfout (failure note 25). Mbp and Mbq are
now 26 um in two fingers at L 0.5 um. ``buf_block`` reads 2.60 mA at tt and
1.99 mA at ss_cold, and ``tone`` at ss_cold reads comp_20 0.499 dB, a
margin of 0.50 dB (``signoff sim`` runs started 2026-12-25 at 14:24 and 14:25
UTC).

52. Tone bench in bypass slowed by M1's NQS states
--------------------------------------------------

The bypass case of the ``tone`` bench at ss_cold took 445 s in the sign-off
run started 2026-12-25 at 12:19 UTC, against 106 to 162 s for every other
tone case. Run alone it took 299 s, 268 s of it for the -5 dBm tone with
43,367 time points. In a scratch run of the first 8 ns of that tone, 64% of
the steps were under 0.15 ps, and all of them fell within about 60 ps of a
negative peak of M1's gate, which Cb swings from -0.23 to +0.34 V in bypass.
With rfmode=0 on M1's 60 fingers the run took 2,068 points in 10 s against
14,561 points in 95 s, and itl4 or abstol changed nothing, so the truncation
error of the NQS charge states (the kit's rfmode=1 turns on PSP's NQS model)
sets the steps while M1 is driven into accumulation. A smaller gate swing
cures it, but a 1 pF switched onto the gate by bon lost 4.2 dB of bypass
gain (-7.93 dB at ss_cold), and a larger gate pull resistor raises the gate
toward the turn-on of failure note 33. Trapezoidal integration took 171 s
and would need the agreement of the tone and im3 benches shown again. None
was kept, because the case stays under ten minutes and every row holds
(scratch runs of 2026-12-25 between 12:27 and 13:35 UTC).

53. Wide-swing replica with a follower: iref above the supply
-------------------------------------------------------------

The first attempt at mirror_error on the wide-swing replica generated casc
in the core from a copy of the cascode (M2c at M2's 23.4 uA/um over a
triode foot M1c, fed 25 uA by a p mirror), put M2r at M2's density, copied
the 1.482 ohm of Ls and the 0.097 ohm of the drawn src path in a 47.2 ohm
Rrep under the replica, and lifted M2r's drain with a 20 um NMOS follower
from iref to the replica's gates. On the extracted core the mirror read
+1.09 to +3.24%, M1's headroom 0.088 V or more and M2r's 0.226 V or more,
and the loop's phase margin 56 to 78 degrees (``bias_block`` and a loop
bench, scratch configuration, runs started 2026-12-25 at 13:10 UTC). The
iref pin, however, sat one VGS above the bias: 1.026 V at tt and 1.246 V at
ss_cold with vdd at 1.08 V, which no reference source from vdd can drive.
With the real generator, casc also reached the fall of fc 18 to 32 mV short
of its final value, and the injection rows read 1.6 to 3.8 mV against
1 mV at tt and ff_hot (``wake_block`` started 13:52 UTC). Not merged.

54. Level shifts for the replica's cascode
------------------------------------------

An NMOS follower down and a PMOS follower up, meant to lift M2r's drain by
the difference of two VGS, left the node between them at 0.03 to 0.09 V,
because the PMOS VGS at 100 uA (about 0.47 V) equals the bias. A resistor
lift through a second replica stack gave a flat 0.22 to 0.27 V against a
window of 0.224 V at ff_hot and 0.288 V at ss_cold, which leaves no margin
for the rppd spread (scratch device runs of 2026-12-25 between 13:30 and
14:00 UTC).
Neither was kept.

55. Wide-swing replica with a PMOS common-gate lift
---------------------------------------------------

In the third attempt iref splits between two replica units, each under its
own cascode. M2r over M1r carries the pin's half, and the other half passes
a 32 um PMOS, Mlift (source on iref, gate on M2r's drain), into M2b over
M1b, whose drain is the bias. M2r's VDS is then Mlift's VSG. On the
extracted core the iref pin sits 0.234 V or more under vdd, the mirror reads
-2.05 to +2.77%, M1's headroom is 0.087 V or more and M2r's 0.215 V or more,
and the phase margin is 132 degrees or more with fc open and closed
(``bias_block`` and loop runs, scratch configuration, started 2026-12-25 at
14:22 UTC). It still fails in three ways. ``wake_block`` at ss_cold finds no
operating point (NaN on every node) on the schematic and on the extraction.
casc is still 15 mV above its final value when fc falls at tt. Each unit
under its own cascode makes the mismatch worse, a sigma of 4.0 to 4.7% and
-7.8 to +8.2% over 20 samples at tt. The attempt was not merged, and the
diode-connected replica stays.

56. Replica size against the mismatch row
-----------------------------------------

Twenty samples at tt of the first wide-swing attempt read -5.0 to +9.5% with
a sigma of 3.8%, so one unit spreads about 5.3% and the mirror's sigma is
5.3% x sqrt(1/N + 1/60) for N units. The largest of 20 samples falls near
2.2 sigma, so a 90% chance that all 20 hold 5% needs a sigma near 1.8%,
about ten units at 500 uA behind a 1:5 multiplier from iref, whose own
mismatch adds. Four units, at about 0.24 mW more at tt, would pass all 20
samples with a chance near 0.3 only. The power bench read 7.50 mW at tt on
that attempt against the 7.5 mW budget (scratch run started 2026-12-25 at
13:11 UTC), so the replica stays at two units and mirror_mismatch stays
pending.

57. First DRC of the buffer with Mvbs
-------------------------------------

The buffer's first drc after Mvbs and the longer p mirror were drawn failed
M2.d and M3.d, the least metal area, on the small via stacks that carry
Mvbs's gate down to the footer's gate line (``signoff run
signoff/gomin_buf.toml`` started 2026-12-25 at 13:53 UTC, in a working copy).
The via pads were grown, and the run of 14:11 UTC was clean. In the CI run
started 15:55 UTC gomin_buf passed drc and lvs with 5,446 um2.
