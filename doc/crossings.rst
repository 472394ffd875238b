Crossing runs
=============

The specification's ranges allow corners that the four signed-off corners do not reach: slow
devices cold at the high supply, fast devices hot at the low supply, fast devices cold at the
high supply, and passives against transistors. Each block's shortest bench and the saturation
margins of the signal path run there on the schematic, from ``design/channel.toml``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.32
     - -20
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 70
     - bcs
   * - ff_cold
     - ff
     - 1.32
     - -20
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -20
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 70
     - wcs

The figures below come from ``make crossings`` (``signoff sim design/channel.toml BENCH
--schematic --corner ss_cold_high,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs`` for the benches
margins, block_bias, block_holder and block_disc) and ``make margins`` for the four signed-off
corners, on the schematic of commit "Bias network: larger nanoamp feed, diode and mirrors; ToT
spread over mismatch from 7.3% to 4.0%, all 30 samples within the main row". ``make margins``
overwrote the crossings' margins log in that run, so those margins come from the same command run
again for the margins bench alone; the crossings now keep logs of their own
(build/design/crossings_*).

Saturation margins
------------------

Vds - Vdsat in mV after 150 us of settling; the target is 50 mV for every signal-path device.
The discriminator is read fired, with its threshold 10 mV above the baseline: resting unfired,
its hysteresis current holds the reference device in triode by design. Devices not listed keep
more than 50 mV everywhere.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - Input cascode
     - Folding source
     - Folding cascode
     - Discriminator tail
     - Least
   * - tt
     - 152.2
     - 170.1
     - 75.1
     - 237.0
     - 246.2
     - 72.7 (folded cascode)
   * - ss_cold
     - 148.7
     - 197.3
     - 91.3
     - 150.5
     - 77.2
     - 76.3 (folded cascode)
   * - ss_hot
     - 173.2
     - 157.3
     - 68.5
     - 57.4
     - 88.6
     - 57.4
   * - ff_hot
     - 158.2
     - 145.2
     - 56.7
     - 332.9
     - 425.5
     - 56.7
   * - ss_cold_high
     - 149.3
     - 196.7
     - 109.3
     - 373.4
     - 314.8
     - 76.3 (folded cascode)
   * - ff_hot_low
     - 157.7
     - 145.8
     - 44.3
     - 104.7
     - 187.2
     - 44.3
   * - ff_cold
     - 133.0
     - 186.3
     - 79.3
     - 423.3
     - 409.6
     - 53.6 (folded cascode)
   * - ss_cold_bcs
     - 114.8
     - 231.6
     - 57.7
     - 184.9
     - 77.5
     - 57.7
   * - ff_hot_wcs
     - 192.3
     - 110.7
     - 95.0
     - 294.2
     - 425.1
     - 56.8 (sink at IN)

Two cases were mended after the first crossing run. The input cascode's gate was a bias
current across rppd resistors, so with bcs resistors the input device kept 40 mV (ss_cold_bcs)
and with wcs resistors the cascode kept 26 mV (ff_hot_wcs); the gate now stands on a
diode-connected nMOS. The discriminator's reference device read 26 mV at ff_hot_low and
ff_hot_wcs because it was read resting unfired; read fired, it keeps more than 430 mV. The
margins bench first found no operating point at ss_cold_high; with the reference resistors
over their n-well it converges.

The folding source keeps 44 mV at ff_hot_low, the one margin under 50 mV. Its window with the
folding cascode is set by the cascode-gate branch (a diode and 47 um of rppd): at ss_hot the
cascode keeps 57 mV, so a shift of the branch that gave the source 6 mV more at ff_hot_low
would leave the cascode near 51 mV at ss_hot. The source's drain voltage is the diode's Vsg
plus 10 uA across R1 less the cascode's Vsg, and R1's 0.24 V moves with the rppd corner by
+-10%: 0.260 V at ss_hot with wcs resistors, 0.223 V at ff_hot_low with bcs, while the
source's Vdsat is 0.200 and 0.196 V there. One attempt, recorded in doc/notes.rst (Folding
source at ff_hot_low), set the level by the diode's overdrive instead: 40 uA from IB_CASC and
2 um of rppd. Every margin then held at least 53.6 mV at the nine corners and crossings, but the
supply rejection of the extracted core fell to 24.5 dB at ss_hot, and the change was taken back.
A second attempt lengthened R1 to 48.55 um: 49.9 mV for the source at ff_hot_low and 51.1 mV for
the cascode at ss_hot, within 1 mV of the target on both sides, so it was taken back too. The
case stays open.

Supply rejection
----------------

The psrr bench at the crossings, on the schematic, from ``signoff sim design/channel.toml psrr
--schematic --corner ss_cold_high,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs`` (the psrr step of
``make crossings``) on commit "Supply rejection at both ends of the supply and temperature
ranges: psrr_range row at every corner, psrr in the crossing runs; it misses at ss, 1.32 V, 70 C
and stays pending". The schematic reads 1.5 to 2 dB below the extracted core here.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rejection at 1 MHz (dB)
   * - ss_cold_high
     - 29.1
   * - ff_hot_low
     - 44.0
   * - ff_cold
     - 32.0
   * - ss_cold_bcs
     - 37.2
   * - ff_hot_wcs
     - 27.2

Two crossings miss the specification's 30 dB, both at 1.32 V: slow devices cold, and fast
devices against wcs passives. They stand in ``signoff/pending`` as ``crossing_psrr``; the cause
is that of the row psrr_range (Design notes, Supply rejection at the ends of the supply range).

Block benches
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bias settling (us)
     - Holder phase margin (deg)
     - Holder offset (mV)
     - Holder release (ms)
     - Holder ready error (mV)
     - Hysteresis (mV)
     - Delay at 10 mV (ns)
   * - ss_cold_high
     - 3.99
     - 73.1
     - -0.14
     - 3.20
     - 0.5
     - 6.9
     - 7.0
   * - ff_hot_low
     - 3.73
     - 83.3
     - -1.60
     - 0.92
     - 0.7
     - 8.8
     - 7.4
   * - ff_cold
     - 3.53
     - 71.9
     - 0.69
     - 1.03
     - 0.8
     - 7.4
     - 6.9
   * - ss_cold_bcs
     - 4.05
     - 71.6
     - -0.14
     - 1.75
     - 0.5
     - 7.0
     - 7.0
   * - ff_hot_wcs
     - 3.68
     - 84.1
     - -1.59
     - 1.38
     - 0.8
     - 8.7
     - 7.5

Every bias branch settles within 4.1 us, and the discriminator's delay stays under the 10 ns
budget. The holder's ready error is OUT against VBL 55 us after power-up in its block bench,
against the 5 mV budget; it is 0.5 mV at tt in the same bench.

The holder bench first held the sink's drain, which is IN, at a level chosen by the supply:
0.36 V below 1.14 V and 0.19 V above 1.26 V. At the crossings that puts the slow devices' sink at
the fast devices' input level and the reverse (the channel's IN is 0.362 V at ss_cold_high and
0.192 V at ff_hot_low in the margins bench), and the bench gave ready errors of -6.4 and 6.7 mV
there. The drain now stands on a copy of the input device carrying its 240 uA (0.357 and
0.198 V at those crossings). The table's ready errors, and the 0.5 mV at tt, come from that
bench on commit "Holder bench: the sink's drain on a copy of the input device, not a level
chosen by the supply; the crossings' ready errors were the bench's", run at the four corners and
the five crossings with ``signoff sim design/channel.toml block_holder --schematic``.

Open cases
----------

The misses stand in ``signoff/pending`` under keys without a colon, so that they can become
locked rows: ``crossing_ff_hot_low`` (folding source 44 mV above saturation) and ``crossing_psrr``
(supply rejection at ss_cold_high and ff_hot_wcs).
