Design review
=============

The plan was reviewed before design work by reading and hand calculation, and again later by a
second reading of the plan and the specification. The table keeps each failing case found, its
severity, the fix or the reason for none, and the run or row that covers it. Figures named in
the last column come from the runs listed in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pair acts as 1.4 MOhm across Cf, whose zero at 5.6 MHz with Cf = 20 fF leaves about
       50 degrees of preamplifier phase margin once the folding pole is counted.
     - high
     - Cf is 27 fF. The folding branch carries 10 uA behind an nMOS cascode on the input
       device, so the folding node sees no input drain capacitance and its pole is far above
       the crossover.
     - stability bench, row preamp_pm
   * - 2
     - The same zero gives a damping near 0.66, so a delta charge peaks at about 0.6 Q/Cf,
       not Q/Cf, and the 2 fC step is about 55 mV.
     - medium
     - The gain is taken from the transient peak; the noise bench prints it beside the ENC.
     - noise bench (gain_mv_per_fc)
   * - 3
     - At ss_cold a cascoded output sink and the discriminator's pMOS pair need VBL ranges that
       do not overlap.
     - high
     - One long nMOS output sink (10/10 um at 10 uA), VBL at 0.38 V, the Krummenacher pair in
       its own well on its common source. The power bench prints the saturation margins.
     - every bench at ss_cold; power bench margins
   * - 4
     - A 5 kHz holder slews HOLD at 1 mV/us during each hit and bows ToT, putting the 5 fC
       point 6 to 10% off the fitted line.
     - high
     - The holder's loop crosses unity below 1 kHz and its slew is starved to about
       0.13 mV/us. It is never frozen (see case 12).
     - tot_sweep bench, row linearity
   * - 5
     - Charges run in one transient interact through the holder's recovery.
     - medium
     - Each charge of the ToT sweep runs from its own operating point.
     - tot_sweep bench
   * - 6
     - HOLD starts at 0 V, so after power-up the channel spends about 0.5 ms with HIT high.
     - high
     - A power-on pulse presets HOLD to a replica of the sink; every transient bench voids
       its figures unless OUT is within 5 mV of VBL and HIT is low before its first pulse.
     - startup bench (ready_us); every transient bench
   * - 7
     - A plain long folding source gives 7 to 19 dB of supply rejection at 1 MHz.
     - high
     - A cascoded folding source whose cascode gate is taken from the folding diode through a
       resistor, gates filtered to AVDD, the folded cascode's gate referred to AVSS, the
       pair's well on its common source.
     - psrr bench, row psrr
   * - 8
     - Clock-edged ripple through mirror gates steps OUT by 11 to 19 mV and fires real hits
       twice on their trailing edges.
     - high
     - Each block holds its own diodes, mirror ratios into pMOS sources are 5 or less, and
       the discriminator's hysteresis is switched, not latched. The ripple bench injects 2.5,
       5 and 20 fC hits at three phases of the clock.
     - ripple bench, row false_hits
   * - 9
     - "2 fC" was set in three ways, and a per-sample calibration would cancel the offsets
       that the dispersion row must measure.
     - medium
     - One definition, the VTHR at which a 2 fC pulse just fires HIT, found by bisection in
       the ToT sweep and ripple benches; the threshold bench fixes VTHR and bisects on charge,
       failing outside 1 to 3 fC. Every measure of a search is tested before use.
     - threshold bench, row dispersion
   * - 10
     - The ENC budget left out the folding source's noise.
     - low
     - The source's gate is filtered and its overdrive is as large as the headroom allows.
       Its share is printed beside the input device's.
     - noise bench (enc_folding_e)
   * - 11
     - The discriminator's delay depends on the input slope.
     - low
     - None needed: the delay is under 10 ns at 10 mV overdrive and enters the line fit as
       part of the intercept.
     - tot_sweep bench
   * - 12
     - Freezing the holder while HIT is high can lock the channel with HIT high: a power-on
       pulse that ends before IREF arrives leaves HOLD near 0 V, and a supply dip that leaves
       HOLD low does the same.
     - high
     - The holder is never frozen. The preset's release node is discharged by a chain on the
       replica's gate, which carries no current until IREF is present.
     - startup bench (late_ready_us)
   * - 13
     - At ss_cold no bench finds an operating point: the folding diode, 0.34 V of level shift
       and a cascoded bias sink need about 1.25 V, so the loop rails with OUT at 1.06 V.
     - high
     - Folding branch re-budgeted for 1.08 V: wider folding source, cascode gate from its own
       10 uA branch with an uncascoded sink, folded cascode's gate referred to VBL, plain long
       Krummenacher tail. Every signal-path device keeps 50 mV of Vds - Vdsat at the four
       corners.
     - ``make margins``; every bench at ss_cold
   * - 14
     - At ff, 70 C and 1.08 V the folded cascode is 34 mV out of saturation and the supply
       rejection falls to 13.6 dB.
     - high
     - The same re-budget, run at the crossings.
     - ``make crossings``, doc/crossings.rst
   * - 15
     - The power bench's least margin drops negative values, since ``compose`` reads
       "0.65 -0.22" as one difference.
     - medium
     - The margins bench fills its vector element by element and names the device.
     - ``make margins``
   * - 16
     - Mismatch sample 15 at tt and every run at ss_cold reach no operating point by gmin or
       source stepping.
     - high
     - ngspice's first Newton solve from zero leaves NaN that every later stepping starts
       from: the configurations set noopiter. The holder's preset switch was driven from the
       bias network's power-on latch: the latch is removed and the preset released by a
       capacitor from AVDD and a long discharge chain. Single steps of the threshold searches
       still fell back at random at ss_cold; the channel core now carries nodesets at the
       ss_cold operating point (``make nodeset``).
     - threshold bench, 30 samples; every bench at ss_cold
   * - 17
     - The ToT curve is S-shaped, 9.8% at ff_hot against the 10% row.
     - medium
     - The bow went with the folding branch's headroom: after the re-bias the same sweep gives
       1.0% at tt and 5.1% at ff_hot.
     - tot_sweep bench, row linearity
   * - 18
     - Supply rejection below 30 dB.
     - high
     - Fourth attempt recorded with the re-bias. The seventh found the folding cascode passing
       in-phase ripple current into the fold; 55 fF from AVDD to the output sink's gate draws
       the same current from OUT (doc/attempts/psrr.rst, Attempt 7).
     - psrr bench, row psrr
   * - 19
     - After the re-bias OUT carries the 20 mV clock-edged supply steps at about 35 mV, and the
       5 fC hit of the ripple bench fires twice.
     - high
     - The steps enter through the drain capacitance of the folding cascode. 0.2 pF on OUT
       damps them below the hysteresis; it costs supply rejection and part of the small-signal
       step, and lowers the ENC estimate. 0.5 pF took the phase margin below 60 degrees.
     - ripple bench, row false_hits
   * - 20
     - Over 30 mismatch samples at tt the ToT at 100 fC spreads by 7.3%, and one sample reads
       code 106, above the main row's 101 counts.
     - medium
     - The nanoamp tail's mirrors were small devices in weak inversion. Larger feed, diode and
       mirrors in the bias network: 4.0%, codes 76 to 91.
     - channel bench, 30 samples at tt (doc/notes.rst, ToT gain spread over mismatch)
   * - 21
     - Supply rejection 28.99 dB at ss, 1.32 V, 70 C; C7's fixed cancellation fits one supply.
     - high
     - Pending after three attempts (Design notes, Supply rejection at the ends of the supply
       range).
     - psrr bench, row psrr_range

At the time of writing, the typical corner shows findings 1, 2, 4, 5, 6, 8, 9, 10, 11 and 12 in
the runs named. Finding 3 needs the ss_cold runs, and finding 7 is not met (25.5 dB at tt);
both stood in the pending list when they were found. The supply dip of
case 12 was run on the bias network's power-on latch, which has since been removed (finding 16);
the holder's present release path has not been run with a supply dip.
