Design notes
============

Each entry is a design failure met while building the channel, with its cause and its fix.

Preamplifier gain too low with one long output sink
---------------------------------------------------

The first preamplifier had a 50 uA folding branch and one long nMOS output sink. Its
open-loop gain was about 250 (48 dB), because the kit's long devices have an Early voltage
of only 3 to 10 V at these currents (a 16 um nMOS at 50 uA gave about 100 kOhm), and the
input device's own 6 kOhm output resistance loaded the folding node. An nMOS cascode now holds
the input device's drain, so the folding node is high impedance, and the output branch runs
at 10 uA, where the 16/16 um sink gives about 0.6 MOhm. The loop gain is 66 dB at 10 kHz.

Krummenacher pair loading OUT
-----------------------------

With MK1 and MK2 at 2/10 um for matching, MK2's gate put 119 fF on OUT, the crossover fell to
5 MHz, below the pair's zero, and the phase margin to 53 degrees. The pair is now 1/2 um
(9 fF); its mismatch moves the discharge current and so the ToT gain, not the threshold.

Folding-source cascode out of saturation and its gate lagging AVDD
------------------------------------------------------------------

A cascode gate taken from a 5 uA pMOS diode stack put the folding source in triode at ss_cold,
and at 1 MHz the gate lagged AVDD by 2.5%, because the cascode's own gate capacitance loads a
20 kOhm node. The cascode gate is now taken from the folding diode's branch through a 5.7 kOhm
rppd (R1), so that the source's Vds stays at its Vdsat plus about 0.05 V at every corner, and
3 pF to AVDD hold it. The separate cascode bias current of the plan (IB_CASP) was dropped.

Folding mirror noise
--------------------

The folding source copies its diode 4.33 times, so the diode's channel noise appeared at the
folding node 19 times over, 3.6 mV rms at OUT against 2.4 mV from the input device. A 330 kOhm
rhigh and 4.5 pF to AVDD now filter the source's gate above 100 kHz.

Filter resistor on the substrate
--------------------------------

The filter resistor's body on AVSS coupled the source's gate to AVSS through its substrate
capacitance, and the gate lagged AVDD by 0.3% at 1 MHz, which alone cost 4 dB of supply
rejection. Resistors whose ends must follow AVDD sit in an n-well on AVDD (body AVDD).

Feedback capacitor outside the measured loop
--------------------------------------------

With Cf inside the preamplifier's OUT port, the stability probe at OUT left the Cf path on the
driving side, and the measured loop was the pair alone (crossover 2.8 MHz). The preamplifier
now brings Cf's plate out as FB, which the channel joins to OUT on the probe's loaded side.

Comparisons in ngspice control lines
------------------------------------

In the first benches, ``let settled = a < b & c < d`` failed with "vector not available",
because ngspice's control language reads ``<``, ``>`` and ``&`` as redirections. The benches
use ``lt``, ``gt``, ``and`` and ``or``.
