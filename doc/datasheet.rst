.. ==============================================================================
.. datasheet.rst    GOMIN hard macro datasheet
.. ==============================================================================

GOMIN 2.44 GHz duty-cycled LNA
==============================

1. Description
--------------

GOMIN is a low-noise amplifier hard macro for the 2.44 GHz receive path of an
IoT radio on IHP SG13G2. An inductively degenerated cascode stage is matched
to a 50 ohm source and drives a tuned load, and a source follower carries the
signal to a mixer input of 200 fF. A replica mirror biases the stage from a
100 uA reference current. The macro is meant to be switched on only for the
packets that the radio receives, so it wakes to full gain within 250 ns of
its enable and draws under 1 uA when disabled.

The input stage is sized for the least noise factor rather than for gain.
Its 60 single-finger input devices set the gate resistance, and their bias
sits at the minimum of the noise factor against the inversion coefficient.
At each rising enable a transistor-level one-shot closes fast-charge
switches across the bias filter for about 100 ns, so the bias settles long
before the filter's own time constant would allow.

For strong packets the byp pin selects a second gain step. In bypass the
stage is off and a switched path carries the input to the buffer at about
-4 dB, with the input still matched (section 7).

2. Block diagram
----------------

The macro holds five analog blocks and three lumped coils (Lg, Ls and Ld, a Q
of 15 at 2.44 GHz), as the diagram below shows. Every block is drawn. The
stage and the bias mirror form the drawn core, gomin_core, and the wake
block, the buffer and the bypass block are drawn cells of their own. The
coils and the routes between the cells sit outside them.

.. code-block:: text

     vdd ─────────────────────────┬──────────────────────────────┐
                                  Ld 4.7 nH                       │
     rfin ── Lg 5.4 nH ── gin ────┤                               │
            ╔═ gomin_core (drawn) ═══════════╗                    │
            ║     ┌───────────────┴──────┐   ║ drn  ╔═══════════╗ │
            ║     │ gomin_lna            ├───╫─────►║ gomin_buf ╟─┼──► rfout (200 fF)
            ║     │ M1 60 x 8 um, M2     │   ║      ║ (drawn)   ║ │
            ║     └──┬─────────▲─────▲───┘   ║      ╚══▲═════▲══╝ │
            ║    src │     gate│     │casc   ║         │vbn  │casc│
            ║ iref ──► gomin_bias: replica, Rf, Cf, Rb║  │     │    │
            ╚════════╪═════════╪═════╪═══════╝         │     │    │
                 Ls 1.45 nH    │     │                 │     │    │
                            ╔══╧═════╧═════════════════╧═════╧══╗
     en ───────────────────►║ gomin_wake (drawn): one-shot,     ║
     byp ──────────────────►║ fast-charge switches, casc driver,║
                            ║ vbn switch, stage enable, pulls   ║
                            ╚══════════════╤════════════════════╝
                                           │ bon, bon_n
                            ╔══════════════╧════════════════════╗
                  gin ─────►║ gomin_byp (drawn): series switch, ║────► drn
                            ║ Rs, DC block, drn shunt           ║
                            ╚═══════════════════════════════════╝

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Block
     - Function
     - View in sign-off
   * - gomin_lna
     - Cascode stage M1 and M2, Cb, Cex, tank trim and rppd load
     - Drawn and extracted (in gomin_core)
   * - gomin_bias
     - Replica of two M1 units, filter Rf and Cf, gate feed Rb
     - Drawn and extracted (in gomin_core)
   * - gomin_wake
     - One-shot, fast-charge switches, casc driver, vbn switch, pulls, and
       the stage enable and bypass gates from en and byp
     - Drawn and extracted
   * - gomin_buf
     - Source follower into the mixer load, with a 50-unit sink on a bias of its own (vbs)
     - Drawn and extracted
   * - gomin_byp
     - Series NMOS switch, Rs and a 2.4 pF DC block from gin to drn, and a
       PMOS-switched shunt Rsh on drn
     - Drawn and extracted

3. Pins
-------

The macro's pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - RF input, matched to 50 ohm at 2.44 GHz. DC is held at vss through
       Lg and the source.
   * - rfout
     - output
     - RF output into the mixer's 200 fF. Held at vdd in power-down.
   * - en
     - input
     - Enable, active high, CMOS levels from vdd. A rising edge fires the
       fast-charge pulse.
   * - byp
     - input
     - Gain step, CMOS levels from vdd. Low for the amplifier, high for
       bypass. Read only while en is high, and draws no current in
       power-down at either level.
   * - iref
     - input
     - Reference current of 100 uA into the pin, which the replica mirror
       sinks.
   * - vdd
     - supply
     - 1.2 V supply.
   * - vss
     - supply
     - Ground.

4. Operating conditions
-----------------------

The macro is specified over the conditions in the table below. The five
sign-off corners combine the process corners with the supply and
temperature ends: tt at 1.2 V and 27 C, ss_hot and ss_cold at 1.08 V and
85 C or -40 C with worst-case resistors and capacitors, ff_hot and ff_cold
at 1.32 V and 85 C or -40 C with best-case resistors and capacitors.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Least
     - Typical
     - Greatest
     - Unit
   * - Supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference current into iref, enabled
     -
     - 100
     -
     - uA
   * - Source impedance at rfin
     -
     - 50
     -
     - ohm
   * - Load at rfout
     -
     - 200
     -
     - fF

The interface must meet three conditions:

* vdd must be valid before en rises. With en already high while vdd ramps
  from 0 V over 1 us, the fast-charge pulse is spent before the supply is in
  range, and the envelope misses the 1 dB wake limit by 50.3 to 72.3 dB at
  the crossings of ``make crossings`` (``runs/crossings.md``, runs started
  on 2026-12-25 at 15:24 UTC). That case is outside these conditions. With
  vdd valid first, the wake row holds at every corner (section 5).
* iref must be valid no later than the rising edge of en, because the
  fast-charge pulse charges the bias filter from the replica.
* iref must be off in power-down. The power-down current is specified with
  the reference current off.

5. Electrical characteristics
-----------------------------

The table below gives every row of the specification at each corner, with
its least and greatest value and its limit, followed by the project's own
rows (bias settling, fast-charge switches and pulse, replica mirror, the
model's own gain, the linearity on the transistors and the model, and the
bypass gain step). Rows with samples are the 20 fixed-seed mismatch samples
at tt. A row run at set conditions (bypass=1 for the bypass rows) is placed in
the column of its corner. Transistor figures come from the extracted blocks,
every block drawn and extracted (capacitance only), with the coils and the
routes between the blocks lumped. Model figures come from the Verilog-A
model fitted at the same corner (section 12). The table is generated by
``make datasheet-table`` from the run of ``signoff run signoff/gomin.toml``
in the CI run of ``.ci/run`` on a clean clone, started on 2026-12-25 at
14:32 UTC, which ended in ``SIGNOFF OPEN`` with every failed row on the
pending list.

.. include:: electrical.rst

Every row of the specification is met. The two replica mirror rows of the
project's own miss their 5% limits (-11.9% to +23.6% over the corners and
-5.8% to +6.5% under mismatch) and are listed in ``signoff/pending`` with
their recorded attempts, three on the diode-connected replica and three on a
wide-swing replica that was not merged (failure notes 53 to 56). The mirror
error moves the stage current, and every gain, noise and wake row above is
met with it.

6. Linearity
------------

The table below gives the linearity of the macro on the transistors at each
corner from runs made before the wake, buffer and bypass blocks were drawn,
with the core extracted and the other blocks schematics. It comes from the
``im3`` bench (two tones of -35 dBm at 2.44 and 2.45 GHz, one tone at -40 and
at -20 dBm, gear with a 4 ps step), beside the ``sp`` bench's gain and the
model's IIP3 at tt on the same two-tone case. IIP3 takes the worse of the
products at 2.43 and 2.46 GHz. On the drawn blocks, every block extracted,
the sign-off rows of section 5 give an IIP3 of -5.50 dBm at tt and a
compression at -20 dBm of 0.28 to 0.50 dB over the corners (CI run of
``.ci/run`` started 2026-12-25 at 14:32 UTC). The table is generated by
``make linearity``, whose runs are named in its header and recorded in
``runs/linearity.md``. The row ``iip3_tran`` (at least -10 dBm at tt) holds
the IIP3 in sign-off. The row ``comp_20`` (at most 1 dB at every corner) takes
the compression from the ``tone`` bench, which runs im3's two one-tone cases
alone and reads within 0.003 dB of im3's at tt (``signoff sim`` runs of both
benches started 2026-12-25 between 00:36 and 01:02 UTC), so the two-tone case
runs at tt alone in sign-off.

.. include:: linearity.rst

The compression at -20 dBm is set by the output. The follower's sink must
discharge the 200 fF load and its own capacitance on each falling half of the
output, and it is weakest at ss_cold, where the follower's higher threshold
leaves the least room above the sink's knee (failure notes 24 to 27).

7. Bypass gain step
-------------------

A strong packet is received in bypass, where the stage is off and a switched
path carries the input to the buffer at a loss, with the input still matched.
The Bluetooth LE receiver must take -10 dBm at its input, which the amplifier
cannot pass without compression (section 6).

The wake block enables the stage only while en is high and byp is low. In
bypass it pulls M1's gate to about 50 mV through 2.1 kohm, so that M1 stays
off under a -5 dBm tone. gomin_byp then closes a 10 um NMOS switch whose
channel sits at gin's 0 V and whose gate is at vdd, and which feeds drn
through Rs (85 ohm) and a 2.4 pF DC block, and a PMOS switch places the
95 ohm Rsh across the tank. gin then presents about 200 ohm to Lg, and drn
sees about 105 ohm. Both switches take their gates through 20 kohm, so that the
swing on drn cannot turn an open switch on. Only the stage's own devices
follow byp, so the buffer with its footer and sink and the replica cascode
stay biased while en is high.
The fast-charge pulse fires at each rise of the stage enable, so a return
from bypass settles as a wake does. With byp low, the open block adds under
10 fF at gin and about 26 fF at drn (bypass block bench, model bench of the
sign-off run of 01:50 UTC). Ld is 4.7 nH to keep the tank tuned with that
load.

The modes are set by en and byp as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 8 12 14 20 22 24

   * - en
     - byp
     - Mode
     - Stage
     - Bypass path
     - Buffer and replica
   * - low
     - low or high
     - Power-down
     - Off
     - Open
     - Off, rfout held at vdd
   * - high
     - low
     - Amplifier
     - On
     - Open
     - Biased
   * - high
     - high
     - Bypass
     - Off, gate near 50 mV
     - Closed, Rsh across the tank
     - Biased

The table below gives each bypass row at its corners, with its limit and the
bench and parameters of its run, from ``make bypass`` (runs started
2026-12-25 at 01:21 UTC, recorded in ``runs/bypass.md``). Every row runs its bench with
byp high except ``byp_switch``, whose bench switches byp both ways under a
-40 dBm tone. That table predates the drawing of the wake, buffer and bypass
blocks: the core is its extraction, and the other blocks are schematics.
``make bypass`` was not run again on the drawn blocks. The model's bypass
row ``model_byp_gain`` comes from the model bench in sign-off and is not run
by this target.

.. include:: bypass.rst

The bypass gain lies between -4.43 dB (ff_hot) and -3.50 dB (ss_cold). The
input match is weakest at ss_hot (-14.1 dB), where S11's null falls to
2.365 GHz. The NF in bypass (12.1 to 14.7 dB) follows the buffer's noise,
which stays at drn while the gain ahead of it falls. A -5 dBm tone changes
the gain by -0.18 to +0.51 dB against a -40 dBm tone, a small gain at tt,
ss_hot and ff_cold and a loss of 0.51 dB at ff_hot. The path's IIP3 is
+14.2 dBm at tt. In bypass the macro draws 2.90 mW at tt, and in power-down
with byp high it drew 0.675 uA at ff_hot (0.448 uA once the buffer's vbs is
pulled down, section 8). From 250 ns after byp changes,
either way, the envelope of a -40 dBm tone stays within 0.02 dB of its
settled value at every corner.

On the extracted blocks, in the sign-off run of the CI run started
2026-12-25 at 14:32 UTC, every bypass row is met at every corner, as the
table below shows.

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - Row
     - Limit
     - Least
     - Greatest
   * - ``byp_gain``
     - -6 to -2 dB
     - -4.56 dB (ff_hot)
     - -3.69 dB (ss_cold)
   * - ``byp_s11``
     - at most -8 dB
     - -19.57 dB (ff_cold)
     - -12.22 dB (ss_hot)
   * - ``byp_k``
     - at least 1
     - 65.3 (ss_cold)
     - 76.9 (ff_hot)
   * - ``byp_nf``
     - at most 18 dB
     - 12.23 dB (ff_cold)
     - 14.80 dB (ss_hot)
   * - ``byp_comp``
     - -1 to 1 dB
     - -0.14 dB (ss_hot)
     - 0.40 dB (ff_hot)
   * - ``byp_iip3``
     - at least 5 dBm
     - 12.37 dBm (tt)
     - 12.37 dBm (tt)
   * - ``byp_power``
     - at most 4 mW
     - 2.88 mW (tt)
     - 2.88 mW (tt)
   * - ``pd_byp``
     - at most 1 uA
     - 0.448 uA (ff_hot)
     - 0.448 uA (ff_hot)
   * - ``byp_switch``
     - at most 1 dB
     - 0.013 dB (ff_hot)
     - 0.017 dB (tt)
   * - ``model_byp_gain``
     - at most 0.5 dB
     - 0.022 dB (ff_hot)
     - 0.080 dB (ss_hot)

S11 and gain at tt from 2.0 to 3.0 GHz in both modes, from the wide sweep of
the ``sp`` bench in the same make run, are shown below. The gain step at 2.44 GHz is 25.89 dB. In bypass
S11's null sits at 2.395 GHz, and the highest S11 in band is -18.85 dB
against -21.06 dB with byp low.

.. image:: figures/bypass_sweep.png

8. Power-down current
---------------------

With en low the stage, the replica cascode, the buffer's footer and the
one-shot are off, and the wake block holds rfout at vdd through Mpu, so that
the follower's gate (drn, at vdd through Ld) and its source sit at the same
voltage. The reference current must be off (section 4). What remains is the
leakage of the off devices, which is greatest at ff_hot. In the buffer, Mvbs
pulls the sink's gate node vbs to about 0.23 V, so that the sink units stand
off above the footer instead of leaving the footer alone against the supply.

The table below gives the supply current at ff_hot through each off device,
or the stack of them, that ends a path from vdd. Each figure is the mean of
ammeters on every terminal of the extracted devices over the last 0.5 us of
copies of the ``pd`` bench's decks, with byp low and high, from the
``signoff sim`` run of ``pd`` started 2026-12-25 at 14:25 UTC. The totals
equal that run's figures of 0.443 and 0.448 uA, as does the CI run started
at 14:32 UTC.

.. list-table::
   :header-rows: 1
   :widths: 30 34 12 12 12

   * - Path from vdd
     - Off device
     - byp low (nA)
     - byp high (nA)
     - Share (%)
   * - drn through Ld and Rp, stage
     - M2 over M1
     - 186.2
     - 186.2
     - 42.1
   * - rfout through Mpu, buffer sink
     - Mfoot under Ms[49:0]
     - 144.5
     - 144.5
     - 32.7
   * - fc_n through Mdnp
     - Mdnn, and the gates on fc_n
     - 37.0
     - 37.0
     - 8.4
   * - bon
     - Mbip
     - 13.8
     - 13.8
     - 3.1
   * - sen_n through Msip
     - Msin, and the gates on sen_n
     - 13.8
     - 13.8
     - 3.1
   * - casc
     - Mcp
     - 8.0
     - 8.0
     - 1.8
   * - fc
     - Mdfp
     - 7.5
     - 7.5
     - 1.7
   * - en_n through Mi1p
     - Mi1n, and the gates on en_n
     - 6.9
     - 6.9
     - 1.6
   * - fcx
     - Mo1p over Mo2p
     - 6.4
     - 6.4
     - 1.4
   * - vbs, buffer p mirror
     - Mbq, into Mvbs
     - 6.3
     - 6.3
     - 1.4
   * - sen
     - Msp1 over Msp2
     - 4.4
     - 1.6
     - 1.0
   * - bon_n through Mbp1 and Mbp2
     - Mbn1 over Mbn2
     - 3.0
     - 11.3
     - 0.7
   * - Other logic
     - Mi2p, Md2p, Md1n
     - 4.7
     - 4.7
     - 1.1
   * - Total
     -
     - 442.5
     - 448.0
     - 100

The share is taken with byp low. The stage's stack now carries the largest
share, with M2 and M1 both off and their gates near 0 V. With byp high, Mbn2
is on and Mbn1 alone holds bon_n at vdd, which adds 5.5 nA in all. Before
Mvbs was added, Mbq's leakage held vbs about 0.2 V above tail, the sink
was partly on, and the sink path carried 369.8 nA of a 0.668 uA total
(failure note 50). An lv NMOS of this kit leaks more at ff_hot as its
channel grows (3.7, 8.8, 16.2 and 25.7 nA/um at L 0.13, 0.18, 0.25 and
0.5 um with 1.32 V across it and its gate at 0 V, from single-device
ngspice runs on 2026-12-25 near 12:40 UTC), while an lv PMOS leaks less, so
a longer channel is no lever for the NMOS stacks.

9. Layout
---------

Every block is drawn by one Magic script with the kit's device generators,
and extraction is capacitance only. The table below gives each drawn cell's
area and extracted wiring from its own configuration's run of ``signoff
run``, each of which ended in ``SIGNOFF PASS`` with zero DRC errors, an LVS
match and its planted layout fault caught (runs in the CI run started
2026-12-25 at 14:32 UTC).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 56

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - Arrangement
   * - gomin_core
     - 16,363
     - 281
     - Two rows of 30 shared-diffusion M1 fingers with the two replica
       units at the centre and a dummy at each end, the cascode halves over
       the rows on one short stack bus, a tie ring around the transistors
   * - gomin_wake
     - 6,050
     - 411
     - Each fast-charge switch between its p and n dummies on shared fc and
       fc_n lines, the switches' wells on iref, vfilt, gate and iref on the
       edge toward the core, Rtime beside Ctime, each resistor drawn as
       one snake
   * - gomin_buf
     - 5,446
     - 140
     - The 50 sink units in a common-centroid row about the sink diode with
       a dummy at each end, the follower over the output bus, the footer
       halves under the sink's sources, the p mirror at L 0.5 um with Mvbs
       in its well
   * - gomin_byp
     - 2,990
     - 80
     - The series switch with gin on its shared middle strip, short to Rs,
       via arrays on the path to the DC block's four units and the shunt

The four cells hold 30,849 um2 in all, before the routes between them. The
series switch adds 7.4 to 7.7 fF at gin when open, within the 10 fF that
the input match allows it (``byp_block`` on the extraction at every corner,
run started 2026-12-25 at 07:47 UTC). The figures below are drawn by
``make layout-figure``, each at its own scale.

.. image:: figures/gomin_core.png
   :width: 60%

.. image:: figures/gomin_wake.png
   :width: 45%

.. image:: figures/gomin_buf.png
   :width: 45%

.. image:: figures/gomin_byp.png
   :width: 45%

10. Noise contributions
-----------------------

The table below gives each block's share of F - 1 at 2.44 GHz, from ngspice's
per-source .noise listing of the ``noise`` bench at tt and ss_hot (``make
noise-contributions``, runs started 2026-12-25 at 15:00 UTC on every block's
extraction, recorded in
``runs/noise_contributions.md``). Each source is referred to the input and
divided by the noise of the 50 ohm source at 290 K, so the shares add up to
F - 1. Capacitors, the coils' inductors and the ideal bench sources make no
noise in the listing, so the reference current's noise is not in it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Source
     - tt, F - 1
     - tt, share
     - ss_hot, F - 1
     - ss_hot, share
   * - Input device M1, 60 fingers
     - 0.1990
     - 35.6 %
     - 0.2594
     - 34.5 %
   * - Input coil Lg
     - 0.1143
     - 20.4 %
     - 0.1364
     - 18.2 %
   * - Cascode M2
     - 0.0560
     - 10.0 %
     - 0.0840
     - 11.2 %
   * - Tank resistor Rp
     - 0.0548
     - 9.8 %
     - 0.0695
     - 9.3 %
   * - Output buffer
     - 0.0374
     - 6.7 %
     - 0.0798
     - 10.6 %
   * - Wake block
     - 0.0343
     - 6.1 %
     - 0.0397
     - 5.3 %
   * - Load coil Ld
     - 0.0289
     - 5.2 %
     - 0.0405
     - 5.4 %
   * - Source coil Ls
     - 0.0165
     - 3.0 %
     - 0.0192
     - 2.6 %
   * - Bias network
     - 0.0142
     - 2.6 %
     - 0.0182
     - 2.4 %
   * - Bypass block
     - 0.0030
     - 0.5 %
     - 0.0037
     - 0.5 %
   * - Other (MIM series resistance, extraction's floating-net resistors)
     - 0.0006
     - 0.1 %
     - 0.0008
     - 0.1 %
   * - Total, F - 1
     - 0.5590
     - 100 %
     - 0.7511
     - 100 %
   * - NF
     - 1.93 dB
     -
     - 2.43 dB
     -

The input device and Lg's loss dominate, as the sizing for least noise factor
intends. The buffer's share grows at ss_hot, where the follower's
transconductance falls with the slow process and the heat.

11. Curves
----------

The curves below are drawn by make targets from runs of the benches. Each
figure carries the bench, the corners and the end time of its runs.

S11 and gain from 2.0 to 3.0 GHz at the five corners, with the 50 ohm source
and the 200 fF load, are drawn by ``make figures`` from the ``sp`` bench
(runs ended 2026-12-25 at 02:31 UTC), with byp low. The input match is
centred on 2.44 GHz at tt. The tank's peak sits near 2.40 GHz at tt and
2.31 GHz at ss_cold, at or below the band, because the 96 um follower adds
its input capacitance to the drain. Ld was lowered from 5 to 4.7 nH only to
take back the capacitance that the open bypass block adds to drn (failure note 32).
The tank was not centred further, because a centred tank would raise the
gain at ss_cold by up to 2 dB and with it the output swing that sets the
compression there.

.. image:: figures/s11_gain.png

The noise figure from 2.0 to 3.0 GHz comes from the ``noise`` bench in the
same make run.

.. image:: figures/nf.png

The wake envelope at ss_cold, for four rising edges of en after different
sleep times, comes from the ``wake`` bench in the same make run. The gain
enters the 1 dB band 118 ns after enable, when the fast-charge pulse ends,
and the settled gain is 21.57 dB (runs ended 2026-12-25 at 02:38 UTC).

.. image:: figures/wake_ss_cold.png

The gain against input level at tt, for the model and the transistors, is
drawn by ``make model-records`` (started on 2026-12-25 at 02:41 UTC, recorded
in ``runs/model_linearity.md``) from one tone at 2.44 GHz, with the im3
bench's one-tone case, with byp low. The input 1 dB compression point is
-17.9 dBm for the model and -18.5 dBm for the transistors. Above -20 dBm the
model holds more gain than the transistors, 0.6 dB more at -15 dBm and
2.9 dB more at 0 dBm. Inputs above the compression point are received in
bypass (section 7).

.. image:: figures/gain_vs_level.png

12. Model
----------

The behavioural model ``model/gomin.va`` is continuous-time Verilog-A for
OpenVAF, with the ports rfin, rfout, vdd and vss. It is a small-signal
circuit around the bias point with the large-signal curves of the follower,
its sink and the cascode's headroom, and M1's cubic term. The model bench
``model`` of ``signoff/gomin.toml`` refits it at every corner from block runs
at that corner. Its parameter byp selects the mode, 0 for the amplifier and
1 for bypass.

12.1 Equations
~~~~~~~~~~~~~~

The input loop holds Lg with its loss, the route capacitances, Cb, the outer
gate's shunt to ground (cg, gp), Cex from the outer gate to the source, R_G
to the inner gate, Cgs to the source and Cgd to the cascode's source node
(stack). The source returns through Ls with its loss and the source node's
capacitance. With v\ :sub:`gs` across Cgs, the channel current from the
stack into the source is

    i\ :sub:`ch` = gm v\ :sub:`gs` + g3 v\ :sub:`gs`\ :sup:`3` - gmb v\ :sub:`s` + gds (v\ :sub:`stack` - v\ :sub:`s`)

The stack node holds gst and cst to ground, and the cascode draws from the
drain

    i\ :sub:`casc` = -gcasc v\ :sub:`stack` + gds2 (v\ :sub:`drn` - v\ :sub:`stack`) + cds2 d(v\ :sub:`drn` - v\ :sub:`stack`)/dt

The tank is Ld with its loss in parallel with gt and ctk, which hold the
rppd, the trim capacitor, the buffer's input and the rest of the drain. The
cascode's headroom scales the whole stage current, bias and signal, by the
drain curve of the stage bench, a knee tanh((v\ :sub:`drn` - vac) / vkc)
with a slope lc, normalised at the drain's bias and less its slope there,
which the small-signal terms already carry.

The follower's channel current from vdd into rfout is an EKV curve with a
mobility term,

    i\ :sub:`f` = bf o\ :sup:`2` / (1 + thf o),  o = 2 nutf ln(1 + exp((u - vtf) / (2 nutf))),  u = vgsf + v\ :sub:`drn` - (1 + kbf) v\ :sub:`out`

where kbf carries the body and drain effects of the output, and the sink
draws iss tanh(v / vks) (1 + lks v) / (1 + mks v) at the output's level v.
Both enter as their deviation from the bias, beside co to ground. The input
match follows from these elements. At resonance its real part is about
gm Ls / (Cgs + Cex), less what the gate's shunt to ground and Cgd take.

The bypass block is a pi in both modes: a series resistor rbp and capacitor
from gin to drn, and a conductance with a capacitance from each end to ground
(drn's returns to vdd). With byp = 0 the pi holds the open block's values, a
few femtofarads at gin and at drn. With byp = 1 it holds the closed block's,
and the stage's equations above give way to the off stage's admittances among
the outer gate, the source and the drain. The off stage adds no noise, because
no block run measures its noise.

Every resistor makes 4kT/R of thermal noise (the coils' losses, R_G, gp and
the tank), the channel makes 4kT gamma gm, and the follower adds its
measured output noise current at rfout. The model uses no cross, timer,
transition, idtmod or absdelay. Each term is a separate contribution,
because OpenVAF dropped a branch whose terms were summed (failure note 21).

12.2 Parameter fit
~~~~~~~~~~~~~~~~~~

The parameters come from block runs at the corner, never from the whole
circuit's gain:

* The stage bench (``benches/blocks/stage.sp``) holds the drawn core with the
  wake block and the buffer attached as in operation, and drives in turn the
  gate, the source, the stack node (1 A) and the drain at 2.44 GHz with the
  other ports at AC ground. The five-node circuit of section 12.1 is fitted
  by least squares to the 16 complex port currents and stack voltages, with
  Cex fixed from a copy of its MIM.
* gamma is the drain short-circuit noise of the same bench, less the tank's
  and R_G's shares through the fitted circuit, over 4kT gm.
* g3 is the cubic coefficient of a fifth-order fit to the drain current over
  60 mV either side of the bias, scaled by the RF gm over the DC gm.
* The buffer block bench (``benches/blocks/buf.sp``) gives the follower's
  gain into 200 fF, its output admittance and its output noise, and two DC
  sweeps: the follower's current against its gate-source voltage with the
  output at its level, and the sink's current against the output voltage
  from 0 V to vdd with the follower off. The two curves are fitted and then
  scaled so that the follower's slope and output conductance equal the RF
  gain and admittance, which keeps the small-signal gain of the fit.
* The stage bench also sweeps the drain from 0.3 V to vdd + 0.8 V and reads
  M1's source current, which gives the cascode's knee.
* The bypass block bench (``benches/blocks/byp.sp``) gives the block's
  Y parameters from 1 to 4 GHz, open and closed, at the macro's bias (gin at
  0 V, drn at vdd). Each pi is taken exactly at 2.44 GHz and must hold the
  block's admittances within 5% from 2.0 to 3.0 GHz, the band of the model's
  own runs. The stage bench, with byp high after its amplifier runs, drives
  the gate, the source and the drain of the off stage in turn, which gives
  the off stage's admittances. The whole circuit's bypass gain is never
  fitted.
* The coils and route capacitors are read from ``spice/gomin_macro.spice``,
  and the coils' Q from a 1 nH coil run.
* The noise tool computes Rv and Fmin of the stage from the fitted gm,
  Cgs + Cex, R_G and gamma. The model's NF is printed beside the
  transistors' .noise figure at the same corner.

12.3 Parameters and agreement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the fitted parameters and the model's figures at each
corner, from the model bench of the same sign-off run (the CI run started on
2026-12-25 at 14:32 UTC).

.. include:: model_parameters.rst

The model's gain lies 0.20 to 0.27 dB above the transistors' at 2.44 GHz in
the same sign-off run, and it tracks S11 and gain from 2.0 to 3.0 GHz
(``runs/model_sweep.md``). On the two-tone case of the im3 bench at tt it
reads IIP3 -6.22 dBm against the transistors' -6.20 dBm in that run, and the
row ``model_iip3`` holds the difference (0.02 dB) at 2 dB or less. Its NF reads
0.2 to 0.4 dB below the transistors' (failure note 23), so the NF rows are
taken from the transistors only. The model holds more gain than the
transistors above -20 dBm (section 11), so its compression is quoted beside
theirs and is not a row.
