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
   * - 5
     - C1 from 4.5 pF to 8.4 pF (one 75 um square, the largest MIM), and the replica M9 from
       10 fingers to 2 (1/30 of M6's density), which lowers the fold by 36 mV at ss_cold. At
       ss_hot the folding cascode sat 58 mV above its Vdsat with an intrinsic gain of 36, so
       the source's drain followed AVDD only to 34 mV/V and coupled into the source's gate
       through its gate-drain capacitance.
     - ``signoff sim signoff/channel.toml psrr --corner C`` on the extracted preamplifier,
       after ``make nodeset``
     - 29.7 dB at tt, 31.1 dB at ss_cold, 26.9 dB at ss_hot, 28.6 dB at ff_hot
   * - 6
     - Attempt 5 with a second 8.4 pF square (C1B) beside C1, 16.8 pF on the source's gate.
     - as attempt 5
     - 30.5 dB at tt, 31.8 dB at ss_cold, 27.9 dB at ss_hot, 29.4 dB at ff_hot
   * - 7
     - C7, 55 fF (one 6 um MIM square) from AVDD to M7's filtered gate, so that the output
       sink draws from OUT the ripple current that the folding source adds to the fold. C1,
       the replica and every operating point stay as drawn before attempt 5.
     - as attempt 5
     - 34.1 dB at tt, 33.9 dB at ss_cold, 36.6 dB at ss_hot, 36.5 dB at ff_hot

On the drawn preamplifier the capacitance of the folding source's gate to AVSS (2.3 fF after
shielding, against 4.5 pF to AVDD) costs about 2 dB: each fF there is worth about 0.9 dB near
30 dB. The next attempt is a larger C1 on that gate, and a folding cascode whose headroom at
ss_hot allows a larger Vds, since ss_hot is the corner furthest from the row.

Later changes, not attempts on this row, moved the figure: the input cascode's gate on a
tracking diode and the 0.2 pF load on OUT that damps the clock-edged ripple. On the extracted
core (sign-off run of commit "Discriminator load 0.2 pF, keeping the preamplifier's phase
margin; nominal 2 fC setting 0.338 V") the row gives 27.9 dB at tt, 29.0 dB at ss_cold,
23.2 dB at ss_hot and 26.8 dB at ff_hot.

After attempt 6 the folded cascode (M6) keeps 40 mV above saturation at ss_cold with OUT at VBL
(``signoff sim design/channel.toml margins --schematic --corner ss_cold``), against the 50 mV of
the folding branch's budget, so the lower fold of attempts 5 and 6 cannot stay as drawn, and
neither attempt is in the design: both were run on a copy of the project, where the other rows
were run only for stability (tt, ss_hot) and the channel bench (tt, ss_hot), which held.

AC runs of the extracted core at ss_hot, with ideal elements added in a scratch copy, bound what
the folding source can still give. Referred to a current into the fold, 1 uA/V gives 0.026 V/V
at OUT at 1 MHz, so the row needs less than 1.2 uA/V in all. Before attempt 5 the folding
source carried 3.6 uA/V, mostly in phase with AVDD, and its cascode added 1.4 uA/V in
quadrature through about 230 fF of gate-drain and drain-junction capacitance onto nodes that
follow AVDD. An ideal regulated cascode (gain 10 or 30 on the source's drain) removed the
in-phase part but left 25.9 dB at ss_hot, and an ideal gate on top of it 24.4 dB, because the
cascode's capacitance and the bias network's and feedback cell's shares (about 0.8 uA/V
together) remain. A larger hold capacitor saturates the same way (28.0 dB at ss_hot with
16.8 pF), and a longer IB_CASC sink in the bias network (10u/8u or 12.5u/10u) gave 21.0 and
19.3 dB at ss_hot, because it moved the cascode's gate and the source's Vds.

Where the ripple enters
-----------------------

An AC run at ss_hot on the extracted core, with each block's AVDD on a source of its own, gave
these gains from AVDD to OUT at 1 MHz, magnitude and phase: the whole channel 0.069 at 89 degrees
(23.2 dB, the row's figure); the preamplifier alone 0.082 at 76, the bias network 0.011 at -144,
the feedback network 0.011 at -159, the holder 0.0009 and the discriminator 0.0002. A second run,
with the preamplifier from its schematic and each of its devices' AVDD connections on a source of
its own (whole channel 0.057), split the preamplifier: the folding source M3 (source and body)
gives 28.0 at 65 degrees and the capacitor C1 that holds its gate to AVDD 25.7 at -111, which
cancel to about 2.9; the IB_FOLD diode M5 gives 1.85 at 159 degrees, the IB_CASC hold capacitors
C2 1.74 at -102, the M11 and R1 branch 0.27, the folding cascode's body 0.35 and R2's body 0.03.
The row's figure is thus a small residual of large terms that cancel, led by how closely the
folding source's gate follows AVDD: C1 against the gate's capacitance to AVSS and the R2 path
from the M5 diode. The decks were scratch copies of the sign-off run's psrr deck at ss_hot.

Attempt 7
---------

Attempt 7 takes the folding source's in-phase current out at OUT instead of lowering it. On the
schematic at ss_hot, read through a 0 V source in series with M4's drain, the folding cascode
passes 2.8 uA/V into the fold in phase with AVDD: the source's drain falls 31 mV/V short of
AVDD, which the source's 42 uS of output conductance turns into 1.3 uA/V, and its gate 0.65 mV/V
short, which its 2.3 mS turns into 1.5 uA/V. The 42 uS falls only to 33 uS with 27 mV more
headroom (R1 at 54 um, which leaves M4 30 mV), so the Vds that M6's 50 mV leaves to the folding
branch buys little. C7 against C3 and M7's gate capacitance puts 2.8% of AVDD on M7's gate at tt
and 3.0% at ss_hot, 10 degrees ahead of AVDD at 1 MHz; above the corner of R3 with that
capacitance the divider is flat, as the folding source's current is. C7 was sized on the
extracted preamplifier with an ideal capacitor added in a scratch copy: 40 fF left 30.4 dB at
ss_hot and 70 fF left 29.7 dB at ff_hot, each fF moving OUT by about 1 mV/V at 1 MHz. From
10 kHz to 10 MHz the rejection falls nowhere by more than 0.15 dB, which it does at 10 MHz; at
316 kHz it rises from 35.3 to 38.3 dB at tt.

No operating point moves with C7. These are the other rows after attempt 7, on the extracted
preamplifier, feedback network and holder, each run as ``signoff sim signoff/channel.toml BENCH
--corner C``; the margins are from ``signoff sim design/channel.toml margins --schematic
--corner C``, and power is a row at tt only.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - least saturation margin
     - 72.8 mV, M6
     - 76.3 mV, M6
     - 57.4 mV, M4
     - 56.7 mV, M3
   * - enc
     - 723 e-
     - 641 e-
     - 766 e-
     - 812 e-
   * - linearity, 5 to 100 fC
     - 2.2%
     - 4.1%
     - 2.6%
     - 2.3%
   * - tot_100fc
     - 2.115 us
     - 2.126 us
     - 2.160 us
     - 2.102 us
   * - false_hits
     - 0
     - 0
     - 0
     - 0
   * - power
     - 446 uW
     -
     -
     -
   * - main
     - 84 counts
     - 85 counts
     - 86 counts
     - 84 counts
   * - preamp_pm
     - 70.7 deg
     - 71.5 deg
     - 72.5 deg
     - 69.7 deg
   * - holder_pm
     - 72.3 deg
     - 72.0 deg
     - 74.0 deg
     - 80.3 deg
   * - startup
     - 1.17 us
     - 1.94 us
     - 1.97 us
     - 0.53 us
