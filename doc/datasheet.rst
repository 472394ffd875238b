Bagot time-over-threshold readout channel
=========================================

Bagot reads one DC-coupled silicon strip and gives the collected charge as a time over threshold
(ToT) and an 8-bit code. It is designed on IHP SG13G2 at 1.2 V. The strip's holes and its
leakage flow into IN; the folded-cascode preamplifier integrates the charge on a 27 fF cap_cmim
feedback capacitor, and its output OUT falls, clipping at the bottom of its range for large
charges. A Krummenacher pair then discharges the capacitor at a constant 47 nA, so OUT returns to
the baseline VBL on a straight ramp, and the two-stage discriminator holds HIT high while OUT is
below VTHR. The strip holds the charge that the clipped preamplifier cannot, so the ToT stays
proportional to the charge beyond the clipping level. A starved baseline holder keeps OUT at VBL
and sinks the strip leakage inside the feedback network, and every bias current is mirrored from
one bench reference current IREF. The counter, in SystemVerilog, counts 40 MHz clock edges while
HIT is high.

::

                Cf 27 fF
             +-----||-----+
             |            |
    strip    |  +-------+ |  OUT     +------+          +-------------+
    IN ------+--|preamp |-+----+-----| disc |-- HIT -->| tot_counter |--> code, overflow, valid
    10 pF,      +-------+      |     +------+          +-------------+
    5 nA  ------+              |         ^ VTHR              ^ clk 40 MHz, rst_n
                | +----------+ |
                +-| feedback |-+   Krummenacher pair, sink at IN (gate HOLD)
                | +----------+ |
                |      ^ HOLD  |
                | +----------+ |
                | |  holder  |-+   starved OTA, OUT against VBL
                | +----------+
      IREF -->  bias (mirrors)

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 20 48

   * - Port
     - Direction
     - Nominal
     - Function
   * - AVDD, AVSS
     - supply
     - 1.2 V, 0 V
     - analog supply; the strip returns to AVSS
   * - IN
     - input
     - 0.36 V
     - strip node; the charge and the leakage flow in
   * - VBL
     - input
     - 0.38 V
     - baseline of OUT and the Krummenacher pair's reference
   * - VTHR
     - input
     - 0.338 V
     - discriminator threshold; 0.338 V is the design's 2 fC setting with VBL at 0.38 V
   * - IREF
     - input
     - 10 uA
     - bias reference current into the pin
   * - HIT
     - output
     - CMOS on AVDD
     - high while OUT is below the threshold
   * - clk, rst_n
     - input
     - DVDD
     - counter clock, 40 MHz, and its asynchronous reset, active low
   * - code[7:0], overflow, valid
     - output
     - DVDD
     - clock edges counted while HIT was high, saturated at 255 with overflow set; valid is
       high for one clock after the trailing edge

Operating conditions
--------------------

The channel is specified from 1.08 to 1.32 V and from -20 to 70 C. Sign-off runs it at four
corners: tt (1.2 V, 27 C), ss_cold (slow devices, 1.08 V, -20 C), ss_hot (slow devices,
1.08 V, 70 C) and ff_hot (fast devices, 1.32 V, 70 C), the slow corners with worst-case
resistors and capacitors. The bench strip is 10 pF to AVSS with 5 nA of leakage into IN, and a
charge arrives as a 10 ns current pulse. VBL and VTHR come from sources through 1 kOhm, and IREF
from a 10 uA source with 10 MOhm beside it.

Electrical characteristics
--------------------------

The figures below are from the sign-off run of ``.ci/run`` on a clean clone of commit "Bias
network: larger nanoamp feed, diode and mirrors; ToT spread over mismatch from 7.3% to 4.0%, all
30 samples within the main row". The preamplifier, the feedback network and the holder are
simulated from their extracted layouts (capacitance only), the bias network and the discriminator
from their schematics; the model rows come from the model bench, which runs the same blocks.
Minimum and maximum are over the four corners, and typical is tt.

.. list-table::
   :header-rows: 1
   :widths: 38 10 10 10 10 22

   * - Characteristic
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Limit of the specification
   * - ENC with the 10 pF strip (a .noise estimate)
     - 641
     - 723
     - 811
     - e- rms
     - at most 1500
   * - ToT at 100 fC
     - 2.102
     - 2.115
     - 2.159
     - us
     - 1.5 to 2.5
   * - ToT deviation from a straight line, 5 to 100 fC
     - 2.2
     - 2.2
     - 4.1
     - %
     - at most 10
   * - ToT deviation from a straight line, 3 to 100 fC
     - 1.9
     - 1.9
     - 4.8
     - %
     - at most 10 (stretch)
   * - Code at 100 fC
     - 84
     - 84
     - 86
     - counts
     - 59 to 101
   * - Code against ToT / 25 ns
     - 0.05
     - 0.57
     - 0.57
     - counts
     - at most 1
   * - Supply rejection, AVDD to OUT at 1 MHz
     - 33.9
     - 33.9
     - 36.3
     - dB
     - at least 30
   * - Supply rejection at 1 MHz, lowest over 1.08 and 1.32 V and -20 and 70 C (see Supply
       rejection)
     - 28.99
     - 31.1
     - 34.9
     - dB
     - at least 30, unmet
   * - False hits, 2 fC threshold, 20 mV clock-edged ripple, 100 periods
     - 0
     - 0
     - 0
     - hits
     - 0
   * - Threshold dispersion before trim, sigma of 30 mismatch samples at tt
     -
     - 0.098
     -
     - fC
     - at most 0.3
   * - Power at 1.2 V and 27 C
     -
     - 450
     -
     - uW
     - at most 800
   * - Preamplifier loop phase margin
     - 69.7
     - 70.7
     - 72.5
     - deg
     - at least 60
   * - Holder loop phase margin
     - 72.0
     - 72.3
     - 80.3
     - deg
     - at least 45
   * - Bias start-up to 2% of every branch current
     - 3.33
     - 3.61
     - 4.05
     - us
     - at most 10
   * - Model ToT at 50 fC against the transistors
     - 0.15
     - 0.63
     - 1.22
     - %
     - at most 5

The noise figure is an estimate from ngspice's .noise analysis of the channel at its operating
point, integrated at OUT and referred to the input by the peak gain; ngspice has no periodic
noise analysis, and its devices are silent in transient.

.. image:: datasheet_enc.png

Transfer
--------

The ToT grows by 21.04 ns a femtocoulomb at tt, on a line of 13.7 ns intercept fitted to the
transistor points from 5 to 100 fC (3, 5, 10, 20, 50 and 100 fC from the tot_sweep bench, a run
of ``make datasheet``); the points lie within 2.2% of it.

.. image:: datasheet_tot.png

The line in the plot is the model's record (``make linearity``: every 0.1 fC from 2 to 3 fC and
every 1 fC from 3 to 100 fC, with the model's tt parameters); its residuals are taken against the
line fitted to the transistors. The model's ToT is a straight line in the charge, so its own
deviation from a line is zero. Against the transistor points it is within 1% from 20 to 100 fC
(0.9% short at 50 fC, 0.4% long at 100 fC) and short by 2% at 10 fC, 9% at 5 fC and 13% at
3 fC: below the preamplifier's clipping level the transistors' ToT carries the rise of OUT and the
discriminator's overdrive, which the model's constant delays do not follow. The record gives no
hit at 2.0 and 2.1 fC (the model's threshold charge is 2.1 fC) and a first hit of 51 ns at
2.2 fC.

.. image:: datasheet_waveforms.png

Over mismatch, the ToT at 100 fC at tt has a sigma of 86.5 ns about a mean of 2140 ns, 4.0% of
the gain, in 30 samples of the channel bench with the counter (``signoff sim
signoff/channel.toml channel --corner tt --samples 30``); the samples span 1915 to 2271 ns and
codes 76 to 91. Most of the spread is the Krummenacher tail current's, from the bias network's
nanoamp mirror and the pair itself. An instance of the model with a seed draws its discharge
current with this 4.0% sigma.

Supply rejection
----------------

.. image:: datasheet_psrr.png

The rejection from AVDD to OUT is 33.9 dB at 1 MHz at tt (the psrr bench, run by ``make
datasheet``). Most of the supply ripple that reaches OUT enters as current through the folding
source and its cascode, in phase with AVDD. C7, 55 fF from AVDD to the output sink's filtered
gate, makes the sink draw a fixed current from OUT that cancels it at the four sign-off corners.
The folding source's current falls as the supply rises, because the cascode then has more Vds and
more gain, so the cancellation does not hold over the whole supply range.

The specification's 30 dB is not met with slow devices above about 1.25 V when hot, nor with fast
devices against wcs passives at 1.32 V. At 70 C with slow devices and wcs passives the rejection is
30.96 dB at 1.2 V, 30.12 dB at 1.24 V, 29.78 dB at 1.26 V and 28.99 dB at 1.32 V; at -20 C and
1.32 V it is 30.94 dB. Fast devices with wcs passives give 28.91 dB at 1.32 V and 70 C and
30.7 dB at 1.32 V and -20 C. Typical devices keep 31.1 dB or more everywhere in the ranges, and
every case at 1.08 V keeps 31.6 dB or more. These are the extracted core's figures from
``signoff sim signoff/channel.toml psrr`` (the row psrr_range, and a supply sweep with ``--at``)
on commit "Supply rejection at both ends of the supply and temperature ranges: psrr_range row at
every corner, psrr in the crossing runs; it misses at ss, 1.32 V, 70 C and stays pending"; the
cases with passives crossed against the devices come from scratch copies of that deck with the
passives' corner changed. The row stands in ``signoff/pending``, and the design notes (Supply
rejection at the ends of the supply range) give the cause and the three attempts.

Counter
-------

The counter sets a capture flip-flop asynchronously on HIT's leading edge, so that a hit shorter
than a clock period still gives a word, and passes the hit through a two-stage synchroniser. It
counts the clock edges at which the synchronised hit is high, saturates at 255 with overflow
set, and gives the word with valid for one clock after the trailing edge. A hit shorter than a
period reads 1. For up to two clock periods after a hit's trailing edge the capture is held
clear, so a hit that starts and ends inside that time gives no word of its own (scratch runs of
the counter's bench); the channel's HIT lasts 78 ns at 3 fC on the transistors (tot_sweep at tt)
and 51 ns at 2.2 fC in the model. A reset released while HIT is high counts the rest of that hit
as a new one.

The self-checking bench (``make counter_tb``) drives the counter from the model and directly:
random charges from 2.5 to 400 fC, hits shorter than a period, hits across a clock edge,
back-to-back hits, hits beyond 255 periods and resets in the middle of a hit, with a reset test
that fails on any unknown output. In the sign-off run it ran 294 cases with no failure.

The stock OpenROAD flow of the kit (``make flow``) routes the counter with no violation. With a 5% derate, the worst setup slack is 3.67 ns (slow) and the worst hold slack
0.13 ns (fast) over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries. The capture
flip-flop is clocked by HIT; its two crossings with the clock are bounded to 10 ns and have no
hold check, which the constraints explain.

Model
-----

``model/channel_model.sv`` is a real-number model of the channel for chip simulations in Icarus
(``iverilog -g2012``). A charge enters by the task ``inject(charge_fc)`` at the time of the call,
and the model drives ``hit`` and a real ``out_mv``, OUT's step below the baseline. Its equations:
the charge left on the feedback capacitor falls as q(t) = Q - I t; OUT steps by
min(G q, V_sat); HIT rises D_rise after a charge that exceeds Q_thr, and falls when OUT, lagging
the charge left by T_lag, rises through the release level V_thr - V_hys, D_fall later. After a
hit that saturated the preamplifier, the baseline is displaced by V_rec, decaying with tau_rec,
which moves the threshold for the next hit. A charge during a hit adds to the charge left. With
``seed`` set to a non-zero value, an instance draws Q_thr and I from the measured spread (0.098 fC,
the dispersion row, and 4.0%, the ToT's spread over mismatch below), so that many channels see
their dispersion.

The model bench (``make sim BENCH=model CORNER=tt``) takes the parameters at each corner from
three block runs: the discriminator alone, with OUT driven through its levels and past them (its
levels, hysteresis and delays); the front end, with OUT after 1, 20 and 80 fC (the gain, the
saturation, the discharge current, the threshold charge, the lag and the recovery); and it
compares the model with the whole channel on transistors at 50 fC.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 10

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Unit
   * - Charge gain on the return, G
     - 23.81
     - 23.56
     - 19.14
     - 23.44
     - mV/fC
   * - Saturation, V_sat
     - 380
     - 380
     - 380
     - 379
     - mV
   * - Discharge current, I
     - 47.20
     - 46.94
     - 46.66
     - 47.81
     - nA
   * - Threshold charge, Q_thr
     - 2.102
     - 2.110
     - 2.179
     - 2.045
     - fC
   * - Threshold level below VBL, V_thr
     - 45.2
     - 44.1
     - 45.1
     - 46.4
     - mV
   * - Hysteresis at OUT, V_hys
     - 7.87
     - 7.03
     - 8.43
     - 8.74
     - mV
   * - Lag of OUT on the return, T_lag
     - 39.3
     - 29.0
     - 59.0
     - 59.1
     - ns
   * - Rise delay, D_rise
     - 10.87
     - 10.44
     - 11.84
     - 11.27
     - ns
   * - Fall delay, D_fall
     - 9.08
     - 8.56
     - 10.20
     - 9.67
     - ns
   * - Baseline shift after saturation, V_rec
     - -9.1
     - -7.1
     - -9.5
     - -8.4
     - mV
   * - Its time constant, tau_rec
     - 2.10
     - 2.66
     - 1.92
     - 2.18
     - us
   * - Transistor ToT at 50 fC
     - 1070.3
     - 1060.5
     - 1091.8
     - 1082.9
     - ns
   * - Model ToT at 50 fC
     - 1063.6
     - 1058.9
     - 1087.8
     - 1069.7
     - ns

The recovery is negative: after a saturating hit OUT overshoots above VBL, which raises the
threshold for the next hit until it decays. The model's own defaults are the tt column.

Layout
------

The preamplifier, the feedback network and the holder are drawn by Magic scripts (``make
layout``) and pass DRC and LVS in their own sign-off configurations. The bias network and the
discriminator are not drawn.

.. image:: layout_preamp.png

.. image:: layout_feedback.png

.. image:: layout_holder.png

Unmet and not built
-------------------

At one crossing of the corners outside sign-off (doc/crossings.rst), fast devices at 1.08 V and
70 C, the folding source keeps 44 mV above saturation against the design's 50 mV; it waits for a
locked row. Supply rejection at 1 MHz falls below 30 dB at the high end of the supply range
(see Supply rejection); the project's row psrr_range stands unmet. The bias network and the
discriminator are simulated from their schematics.
