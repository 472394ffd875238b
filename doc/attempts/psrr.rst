Supply rejection at 1 MHz
=========================

The specification asks for at least 30 dB from AVDD to OUT at 1 MHz. With the 13.5 pF input and
the pair's 0.74 uS, a ripple current at the folding node reaches OUT with a gain of about
15.7 kOhm at 1 MHz, so 30 dB needs less than 2 uA/V of ripple current there. These are the
attempts so far, each run at tt with an AC source of 1 V on AVDD.

.. list-table::
   :header-rows: 1
   :widths: 5 55 20 20

   * - #
     - Change
     - Run
     - Rejection
   * - 1
     - Cascoded folding source, cascode gate from a 5 uA pMOS stack, folded cascode's gate
       from a resistor fed by a constant current. The source's gate lagged AVDD through its
       filter resistor's substrate capacitance, and its cascode gate lagged through the
       cascode's own gate capacitance.
     - preamplifier with ideal bias currents, first sizing deck
     - 14 dB, then 17 dB with the filter resistor's body on AVDD
   * - 2
     - nMOS cascode on the input device, cascode gate taken from the folding diode through
       R1 and held to AVDD by 3 pF, 4.5 pF on the source's filtered gate, self-cascode tail on
       the Krummenacher pair. Larger folding devices (L = 2 um, W doubled) were tried on top
       and did not lower the 2.3 uA/V, which is set by the cascode's intrinsic gain of about 45
       and the source's 15 kOhm in this kit.
     - channel with ideal bias currents
     - 30.1 dB
   * - 3
     - The bias network's own outputs added ripple (IB_TAIL's gate node lagged AVDD, the tail's
       drain junction sat on AVDD). The tail gate now has 270 kOhm and 1 pF to AVDD and the
       tail's lower half is 1 um wide.
     - ``make sim BENCH=psrr CORNER=tt``
     - 25.5 dB (22.5 dB before the tail changes)
   * - 4
     - Re-bias of the folding branch for 1.08 V: folding source 416u/2u, its cascode gate from a
       separate 10 uA diode branch (M11, R1) held to AVDD by 25 pF, cascode 400 um, folded
       cascode's gate referred to VBL, and a plain 1u/24u Krummenacher tail. The large hold
       capacitor is needed because the cascode's gate load made the 30 kOhm branch lag AVDD;
       a 600 um cascode or a 30 uA branch gave 20 to 22 dB.
     - ``signoff sim signoff/channel.toml psrr`` on the schematic with the drawn feedback
       network, and on a copy of the configuration with the extracted preamplifier too
     - schematic: 31.6 dB at tt, 26.1 dB at ss_hot, 30.4 dB at ff_hot, no operating point at
       ss_cold; extracted preamplifier: 29.2, 24.5 and 28.5 dB, and 30.4 dB at ss_cold

On the drawn preamplifier the capacitance of the folding source's gate to AVSS (2.3 fF after
shielding, against 4.5 pF to AVDD) costs about 2 dB: each fF there is worth about 0.9 dB near
30 dB. The next attempt is a larger C1 on that gate, and a folding cascode whose headroom at
ss_hot allows a larger Vds, since ss_hot is the corner furthest from the row.

Later changes, not attempts on this row, moved the figure: the input cascode's gate on a
tracking diode and the 0.2 pF load on OUT that damps the clock-edged ripple. On the extracted
core (sign-off run of commit "Discriminator load 0.2 pF, keeping the preamplifier's phase
margin; nominal 2 fC setting 0.338 V") the row gives 27.9 dB at tt, 29.0 dB at ss_cold,
23.2 dB at ss_hot and 26.8 dB at ff_hot.
