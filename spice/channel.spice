* channel core with the preamplifier output and the holder output as two ports each, so that the
* stability bench can break either loop; the channel below joins them

.subckt channel_core AVDD AVSS IN VBL VTHR IREF HIT OUT_DRIVE OUT HOLD_DRIVE HOLD
xbias AVDD AVSS IREF ib_fold ib_casc ib_sink ib_vcas ib_tail ib_hold ib_repl ib_disc bias
xpreamp AVDD AVSS IN OUT_DRIVE OUT VBL ib_fold ib_casc ib_sink ib_vcas preamp
xfeedback AVDD AVSS IN OUT VBL HOLD ib_tail feedback
xholder AVDD AVSS OUT VBL HOLD_DRIVE ib_hold ib_repl holder
xdisc AVDD AVSS OUT VTHR HIT ib_disc disc
* ngspice's Newton solve from zero fails at random at ss_cold (doc/notes.rst, Operating point at
* ss_cold); starting from the ss_cold operating point it converges at once at every corner
.include nodeset.spice
.ends channel_core

.subckt channel AVDD AVSS IN VBL VTHR IREF HIT
xcore AVDD AVSS IN VBL VTHR IREF HIT OUT OUT HOLD HOLD channel_core
.ends channel

* the design's nominal 2 fC setting of VTHR, at the bench baseline of 0.38 V
.param baseline_nominal = 0.38
.param threshold_nominal = 0.338
