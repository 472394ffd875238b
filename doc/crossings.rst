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

The figures below come from one ``make crossings`` run (``signoff sim design/channel.toml BENCH
--schematic --corner ss_cold_high,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs`` for the benches
margins, block_bias, block_holder and block_disc) on the schematic of commit "Operating point:
power-on latch removed, holder preset released from the supply ramp, noopiter". The four
signed-off corners come from one ``make margins`` run of the same schematic, for comparison.

Saturation margins
------------------

Vds - Vdsat in mV after 150 us of settling; the target is 50 mV for every signal-path device.
Devices not listed keep more than 50 mV everywhere.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - Input cascode
     - Folding source
     - Discriminator reference
     - Least
   * - tt
     - 157.6
     - 164.7
     - 75.1
     - 70.8
     - 70.8
   * - ss_cold
     - 154.1
     - 192.0
     - 91.3
     - 341.4
     - 53.0 (discriminator tail)
   * - ss_hot
     - 183.3
     - 147.1
     - 68.5
     - 54.5
     - 54.5
   * - ff_hot
     - 161.7
     - 141.7
     - 56.7
     - 339.5
     - 56.7
   * - ss_cold_high
     - no value
     - no value
     - no value
     - no value
     - no value
   * - ff_hot_low
     - 160.6
     - 142.9
     - 44.3
     - 26.0
     - 26.0
   * - ff_cold
     - 132.1
     - 187.2
     - 79.3
     - 76.8
     - 53.7 (folded cascode)
   * - ss_cold_bcs
     - 39.8
     - 306.9
     - 57.7
     - 330.2
     - 39.8
   * - ff_hot_wcs
     - 275.4
     - 26.2
     - 95.0
     - 26.1
     - 26.1

At ss_cold_high the margins bench, which holds two channels, found no operating point: gmin
stepping, source stepping and the transient fallback all failed, so it printed nothing.

The input device and its cascode share a window of about 330 mV, whose position is set by
the cascode gate, a current of the bias network across rppd resistors. With bcs resistors the
gate is low and the input device keeps 40 mV; with wcs resistors it is high and the cascode
keeps 26 mV. A gate made of a diode-connected nMOS and a shorter resistor would track the
devices rather than the resistors; it is not built. The discriminator's reference device is
read with the threshold 1 mV below the baseline, where the hysteresis current already holds
the first stage off balance, so its 26 mV at ff_hot_low and ff_hot_wcs is the margin of a
resting comparator rather than of one at its trip point. The folding source's 44 mV at
ff_hot_low is the cost of 1.08 V with fast, hot devices.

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
     - 0.97
     - 73.1
     - -0.14
     - 3.20
     - -6.4
     - 7.1
     - 5.8
   * - ff_hot_low
     - 0.85
     - 83.3
     - -1.60
     - 0.92
     - 6.7
     - 9.7
     - 6.5
   * - ff_cold
     - 0.78
     - 71.9
     - 0.69
     - 1.03
     - -2.3
     - 8.2
     - 5.9
   * - ss_cold_bcs
     - 0.99
     - 71.6
     - -0.14
     - 1.75
     - 0.6
     - 7.2
     - 6.0
   * - ff_hot_wcs
     - 0.83
     - 84.1
     - -1.59
     - 1.38
     - 0.5
     - 9.6
     - 6.5

Every bias branch settles within 1 us, and the discriminator's delay stays under the 10 ns
budget. The holder's ready error, OUT against VBL 55 us after power-up in its block bench,
misses the 5 mV budget at ss_cold_high and ff_hot_low (0.6 mV at tt in the same bench). The
preset is set by the replica and its trim finger; which of their mismatches against the sink
carries the error there was not separated.

Open cases
----------

Each miss stands in ``signoff/pending`` under a key without a colon, so that it can become a
locked row: ``crossing_ss_cold_high`` (no operating point for the margins bench; holder ready
error), ``crossing_ff_hot_low`` (folding source 44 mV, discriminator reference 26 mV, holder
ready error), ``crossing_ss_cold_bcs`` (input device 40 mV) and ``crossing_ff_hot_wcs`` (input
cascode 26 mV, discriminator reference 26 mV). None has been mended yet.
