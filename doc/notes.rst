Design notes
============

Each entry is a design failure met while building the channel, with its cause and its fix.

Preamplifier gain too low with one long output sink
---------------------------------------------------

The first preamplifier had a 50 uA folding branch and one long nMOS output sink. Its
open-loop gain was about 250 (48 dB), because the kit's long devices have an Early voltage
of only 3 to 10 V at these currents (an 8 um nMOS at 50 uA gave 100 to 230 kOhm), and the
input device's own 6 kOhm output resistance loaded the folding node. An nMOS cascode now holds
the input device's drain, so the folding node is high impedance, and the output branch runs
at 10 uA, where the 10/10 um sink gives about 0.6 MOhm. The loop gain is 66 dB at 10 kHz.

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

Nanoamp tail gate lagging AVDD
------------------------------

With the bias network's real outputs, the Krummenacher tail added 36 mV/V of AVDD ripple at OUT
at 1 MHz. Its gate node, a 100 nA diode of about 340 kOhm, lagged AVDD through a few fF of line
capacitance to AVSS, so the tail current moved with the supply, and half of that went into IN.
The tail gate is now fed through 270 kOhm of rhigh and held to AVDD by 1 pF; the same run then
gave 15.7 mV/V.

Tail drain junction on AVDD
---------------------------

The remaining 15.7 mV/V from the feedback cell came from the tail's drain junction: its lower
half, 4 um wide in an n-well on AVDD, put about 4 fF between AVDD and the common source. The
lower half is now 1 um wide, and the feedback cell's share is 4.4 mV/V.

Ripple step at OUT from the folding cascode
-------------------------------------------

Each 20 mV step of AVDD moves OUT by about 14 mV for 10 to 20 ns. The folding-source cascode
(195 um wide) couples about 0.1 pF of gate-drain and drain-junction capacitance from
AVDD-following nodes into the folding node, and that charge reaches OUT through the folded
cascode before the loop answers. A narrower cascode lowers the step (65 um halves it) but costs
supply rejection at 1 MHz and headroom at ss_cold, so the width stays. The discriminator's
8 mV hysteresis and the average baseline check keep the ripple bench at zero false hits at tt;
the corners are still to be run.

Strip charged by its leakage before power-up
--------------------------------------------

With AVDD at 0 V the strip's 5 nA charges IN to about 0.57 V, and after power-up the pair
discharges it at 50 nA, so the channel is ready only after about 62 us, against the plan's
50 us. A switch from IN to a replica of the input device, closed by POR, brought this to
22 us, but it made the channel's operating point fail gmin stepping, and source stepping then
left the power-on latch high in some runs of the ToT sweep. The switch was removed; the start-up
bench prints the ready time.

Operating point in one mismatch sample
--------------------------------------

In sample 15 of the 30-sample threshold run, the operating point fails gmin and source
stepping and ngspice falls back to a transient start, which leaves OUT at the upper rail. The
bench sees it and prints no threshold for that sample.

Discriminator hysteresis from a cross-coupled load
--------------------------------------------------

A cross-coupled load gave a hysteresis spread of 3.7 mV sigma and 2.6 mV of kickback on OUT,
because the load mismatch adds to the hysteresis directly and the latch swings M1's drain by
0.36 V. A linear first stage with a 0.35 uA current switched by HIT now sets 8 mV, with 0.23 mV
sigma.

Discriminator offset from a three-mirror second stage
-----------------------------------------------------

A second stage of two nMOS mirrors and a pMOS mirror gave 1.5 to 4 mV of corner-dependent
systematic offset from the drain-voltage differences at the trip point. The second stage is now
one small device (M5) sized to trip where both first-stage drains are equal.

Holder offset with an unsaturated mirror
----------------------------------------

In the first holder the nMOS mirror diode at 0.5 nA sat at 44 mV, below 4 Ut, and gave 11 mV of
offset; a symmetric OTA cancelled that but had three mirrors in its offset (2.5 mV sigma), and 4
of 30 samples then left OUT more than 5 mV from VBL. The holder is now a five-transistor OTA with
a cascoded mirror and a 1/8 um pair, at 1.18 mV sigma (200 seeds, scratch run).

Holder preset error from the replica's drain voltage
----------------------------------------------------

The 20-finger replica runs with its drain at its gate, while the sink's drain sits at IN, about
45 mV higher; DIBL put the preset 1 to 5 mV off on HOLD, 2 to 10 mV on OUT, and the holder's
0.2 ms time constant kept it there past 50 us. A trim finger at three times the sink's length
now corrects it, and a release circuit keeps the preset switch on 1.2 to 2.2 ms after POR so
that the large mirror settles first.

Bias start-up and the power-on timer
------------------------------------

The pMOS cascode gate was first fed from the nanoamp chain, which needs that gate to start, so
nothing started; it is now fed from the reference. The power-on timer was then fooled while the
cascode gate came up slowly, and briefly charged at microamps; a 1 uA cascode-bias branch and
smaller cascodes fixed it. A single long device for 100 nA came out 1.6 to 2.5 times high,
depending on the corner, because longer channels have a lower threshold here; ratios are now
set by finger count only.

Device length limit
-------------------

The kit's MOS PCell stops at 10 um. Longer devices are series stacks, and the preamplifier's
16 um sink and replica were redrawn at 10 um with the same W/L.

Budgets the first cut does not hold
-----------------------------------

The folding source adds 581 e- against the input device's 696 e- at tt (noise bench), 70% of
its noise power against the plan's 20%: at 1.08 V there is no headroom for a larger overdrive or
a degeneration resistor, and the total of 966 e- still meets the ENC row. The bias network draws
90 uA with the local diodes against the plan's 80 uA, because its outputs alone sum to 86 uA;
the channel's power of 426 uW is well inside the row. The channel is ready 62 us after AVDD
rather than 50 us (see the strip's leakage above).

Folding branch above 1.08 V
---------------------------

At ss_cold no bench found an operating point. The folding diode (0.70 V), 0.34 V across the
level-shift resistor and a cascoded bias sink needed about 1.25 V, so the sink pulling the
cascode gate (IB_FOLD) sat at 0.04 to 0.2 V, the loop railed with OUT at 1.06 V, and the folding
source and both cascodes were out of saturation. The stack was budgeted again for 1.08 V: the
folding source is now 416u/2u (Vdsat about 0.2 V instead of 0.26 V), its diode carries IB_FOLD
directly, and the cascode gate comes from a separate 10 uA branch (diode M11 with R1 onto
IB_CASC), whose uncascoded sink works down to 0.2 V. The sink's ripple current then no longer
reaches the folding source's gate through the 4.33 mirror. The folded cascode's gate is taken
from VBL through a replica (M9) at 1/150 of its current density, so the fold sits about
0.19 V above the baseline and tracks the folded cascode's Vdsat with temperature; a replica
referred to a resistor on AVSS had put the fold 50 mV high at ss and 50 mV low at ff. Every
signal-path device keeps at least 50 mV of Vds - Vdsat at the four corners (``make margins``).

Cascode gate lagging AVDD
-------------------------

The new cascode-bias branch runs at 10 uA, so its node is about 30 kOhm, and the gate
capacitance of the 600 um folding cascode made it lag AVDD at 1 MHz: the supply rejection at tt
fell to 21.6 dB. A stiffer branch (30 uA) did not help, which points at the capacitive load
rather than the sink's output resistance. The cascode is 400 um wide again, the hold capacitor
C2 is 25 pF (drawn as four 65 um squares, the largest MIM the rules allow), and the psrr bench
gives 31.6 dB at tt on the schematic (``signoff sim``, with the drawn feedback network).

Least margin lost by compose
----------------------------

The power bench built its margins with ``compose margins values $&a $&b``, and ngspice reads
"0.65 -0.22" as one difference, so a negative margin disappeared from the minimum (at ss_cold
it printed -282.69 mV where the folded cascode was at -376.78 mV). The margins bench fills the
vector element by element and names the device with the least margin; it was tried with the
least margin first and last in the list.

Operating point at ss_cold
--------------------------

After the re-bias the channel settled correctly at ss_cold in a 150 us transient, but its
operating point failed gmin and source stepping at ss_cold and in mismatch samples 5 and 11
at tt, and the transient fallback stopped on the reference node (IREF). Two causes were
found, by operating-point runs of the whole channel at the four corners, the five crossings
and the 30 mismatch samples at tt.

The first is ngspice's: its first Newton solve from zero drives the high-impedance nodes
(IREF, fed by the bench current through 10 MOhm, and the nanoamp nodes of the holder) to
hundreds of volts, where the kit's OSDI resistors warn of vmax and the node voltages turn
into NaN. Dynamic gmin stepping, true gmin stepping and source stepping then start from that
state and all fail. Whether the first solve diverges changes with any small edit (another
reltol, a resistor model, a 1 GOhm anywhere), which made the failure look path-dependent.
The channel's configurations now set ngspice's noopiter option, so that the operating point
starts with gmin stepping.

The second is the circuit's: the holder's preset switch was driven from the power-on latch
of the bias network (timer, Schmitt trigger, inverter, release pMOS), a DC path from a
bistable circuit into the baseline loop. With noopiter alone the operating point still failed
at ss_cold, at ss with 1.32 V and -20 C, and in samples 15 and 18. The latch is gone: the
release node is now coupled to AVDD by a 2 pF capacitor and discharged by the same chain of
long nMOS segments on the replica's gate, which carries no current until IREF runs. The
preset therefore starts with the supply and ends about 2 ms after IREF arrives, as before.
With both changes every corner, crossing and sample converged by gmin stepping, except ff_hot,
ff at 1.08 V and ff with wcs passives, which converged by source stepping.

The convergence stays fragile. In the sign-off runs after these changes, each circuit edit
moved which single operating point failed: one step of the ToT sweep's threshold search at
ss_cold with 0.5 pF on OUT, one step of the ripple bench's search at ss_cold with 0.2 pF. A
sweep of VTHR over 33 values at ss_cold on the extracted core failed at three of them, and at
one with every kit resistor replaced by an ideal one, so the resistor models are not the whole
cause. The benches that search by repeated operating points void their figure when one step
falls back.

The fix is a set of starting guesses. ``make nodeset`` runs the operating point of the drawn
core at ss_cold (benches/operating_point.spice) and writes a ``.nodeset`` for each port and named
net of the blocks (spice/nodeset.spice, 140 nodes), which the channel core includes; extracted
nets (net_*) are left out, since their names change with the layout. With noopiter the first
gmin step starts from these values. In scratch runs at ss_cold on the extracted core, 66
operating points at VTHR from 0.30 to 0.37 V all converged by gmin stepping (four by true gmin
stepping after dynamic gmin stepping failed), against 2 of 33 falling back without the
nodesets, and the bias_tail_width fault's circuit converged at the four corners. Without
noopiter the same nodesets gave a direct solve at all four corners, but a circuit that had moved
away from them (the fault) then failed at ss_cold every way, so noopiter stays. A sub-set of the
nodes (the bias network, the holder or the signal path alone) left 2 to 4 of 33 falling back.
The nodesets must follow the circuit: ``make nodeset`` is rerun after a change to a schematic or
a layout script. ``make sim BENCH=ripple CORNER=ss_cold`` then found its 2 fC setting at 0.337 V
in eight transients, none by the fallback, and counted 0 false hits.

A first version of the fix coupled the release node to POR rather than to AVDD. The preset
switch then opened when POR fell, about 14 us after power-up at ss_cold, while IN was still
slewing down from 0.67 V; the holder, saturated meanwhile, carried HOLD away and OUT sat about
20 mV above VBL at 120 us, so the start-up bench found the channel not ready (a scratch copy of
the start-up deck at ss_cold). Coupling to AVDD keeps the switch closed for the milliseconds that
the discharge chain takes, as the latch-driven release did.

Tried before the causes were found, each without success at ss_cold: a POR coupled through a
capacitor with a pull-down, nodesets on POR, the timer, the release node, IN, OUT and HOLD, a
Schmitt trigger without hysteresis, a clamp diode from IREF to AVDD, and the solver options
klu, gmin, pivtol, pivrel, itl1, gminsteps and srcsteps.

False hits after the re-bias
----------------------------

After the re-bias the ripple bench counts one or two false hits: the 5 fC hit fires HIT a
second time on its trailing edge. OUT carries the 20 mV supply steps at about 35 mV peak, far
more than the discriminator's 8 mV of hysteresis. An AC run of the schematic at tt gives a
gain from AVDD to OUT of 0.026 at 1 MHz, 0.98 at 10 MHz and 2.7 at 50 MHz. With the folding
source (M3, M4, their bias and capacitors) on a quiet supply the gain at 50 MHz falls to 0.04,
so the steps enter there: the folding cascode's drain capacitance (its gate and well follow
AVDD) puts about 6 fC per step into the folding node, and the folded cascode passes it to OUT,
which has only a few hundred femtofarads. Narrowing the cascode (400u to 200u or 100u, or
100u/0.13u) cut the 50 MHz gain two to three times while the 1 MHz supply rejection fell below
30 dB; 0.5 to 2 pF at OUT cut it five to thirteen times but slows the preamplifier against the
54 ns small-signal decay of the Krummenacher pair, and cost 1 to 3 dB at 1 MHz. A 330 kOhm,
0.15 pF filter at the discriminator's input removed the false hits at the four corners, but
the 2 fC signal then reached the pair at a third of its height (the 2 fC setting with ripple
moved from 0.31 V to 0.36 V) and the delay at 10 mV overdrive rose from 6 ns to 126 ns, so it
was not kept. The discriminator now carries 0.2 pF from OUT to AVSS, and its tail was widened to keep 76 mV
above saturation at ss_cold with the pair near balance. A first try with 0.5 pF removed the
false hits at the four corners in the sign-off run of commit 731fa0d, lowered the ENC estimate from 1014 to 653 e- at tt (the
noise bandwidth fell more than the gain), and cut the 1 fC step at OUT from 26.3 to 18.4 mV, but
took the preamplifier's phase margin to 54 to 57 degrees. Reruns of the stability and ripple
decks of that run with the load changed gave, at the four corners, 70 to 73 degrees and no
false hit with 0.2 pF, and 63 to 66 degrees with 0.29 pF. The sign-off run of commit 7be3664,
with 0.2 pF, gives 69.7 to 72.5 degrees and no false hit at tt, ss_hot and ff_hot; at ss_cold
one step of the bench's threshold search fell to the transient fallback and the bench gave no
figure. The load costs supply rejection at 1 MHz (1.7 dB at tt with 0.5 pF). The 76 mV of the
tail comes from ``make margins`` on the schematic.

Input cascode gate at the crossings
-----------------------------------

The input cascode's gate was a bias current across 261 squares of rppd, so it moved with the
resistor corner (0.58 V with bcs, 0.73 V with wcs, slow devices) while the cascode's V_GS moved
with the device corner. At ss with bcs resistors the input device kept 40 mV above saturation,
at ff with wcs resistors the cascode kept 26 mV. The lower 184 squares are now a diode-connected
nMOS (2u/4u), so the gate follows the nMOS threshold and the resistors carry only 0.19 V.
Operating points of the schematic at the four corners and five crossings give at least 115 mV
for the input device and 111 mV for its cascode.

The reference resistors Rtap and Rref sit over an n-well tied to ncasc. On the substrate, their
OSDI models turned the reference node to NaN during gmin stepping in one of these trial
circuits (ff, -20 C, 1.32 V); with the well and noopiter, all 39 operating points converged
(four corners, five crossings, 30 mismatch samples at tt), three of them by source stepping.
Without noopiter ss_cold and ss at 1.32 V still failed.

ToT bow
-------

The ToT curve of the first cut was S-shaped against its fitted line (5 fC 9.8% low at ff_hot).
The same sweep on the re-biased preamplifier gives 1.0% at tt and 5.1% at ff_hot, so the bow
went with the folding branch's headroom (the folded cascode sat within 35 mV of triode at tt
and in triode at ff_hot, and the folding source within 30 mV). Which of the two devices carried it, and
through which mechanism, was not separated.

Tail of the Krummenacher pair
-----------------------------

The self-cascode tail kept only 26 mV above saturation at ss_cold. One long device (1u/24u)
keeps 82 mV there and gave slightly better supply rejection than the self-cascode, because at
1 MHz the tail's output conductance matters more than its drain junction.

Model's trailing edge from the peak gain
----------------------------------------

The first model took its charge gain from the peak of OUT after 1 fC (21.5 mV/fC at tt) and let
HIT fall when the charge left reached the discriminator's release level divided by that gain.
The model bench then gave 1021.7 ns at 50 fC against 1071.7 ns on the transistors, 4.7% at tt.
The peak is cut by the discharge during the charge's own arrival, while on the return the charge
left and OUT are tied by the slower slope of the ramp (23.8 mV/fC at tt), and OUT lags the
charge left by the loop's settling. The model now takes its gain from the return's slope and
its lag from the return times at 20 and 80 fC, and keeps the peak gain only for the threshold
charge; the bench gave 0.67% at tt and 0.18% at ss_cold (``make sim BENCH=model``).

Counter reading 2 for a short hit
---------------------------------

The counter's capture flip-flop stayed set until the synchroniser's second stage had seen it,
so the first stage sampled it twice and a hit shorter than a clock period read 2, against
ToT / 25 ns within one count; the counter's bench found it with hits of 0.2 to 24 ns. The
capture now feeds the first stage only while that stage is low, so such a hit counts once;
long hits count as before, and the stock flow closed again with 3.67 ns of setup and 0.13 ns of
hold slack (``make flow``). In Icarus 13, ``$isunknown`` on a concatenation of variables
returns 1 even when every bit is known, so the bench's reset test checks a named vector of the
counter's outputs.

Supply rejection from the folding source
----------------------------------------

The psrr row stood at 23.2 to 29.0 dB through six attempts. AC runs that gave each block's and
each preamplifier device's AVDD a source of its own showed the figure to be the residual of large
terms that cancel, and a 0 V probe in M4's drain at ss_hot showed the cause: the folding cascode
passes 2.8 uA/V of ripple current into the fold in phase with AVDD, half from the source's drain
falling short of AVDD through its 42 uS output conductance, half from its gate falling short
through its 2.3 mS. More headroom, a larger gate capacitor and ideal regulated cascodes each
left ss_hot below 30 dB. The fix cancels the current where it arrives: C7, 55 fF from AVDD to the
output sink's filtered gate, puts about 3% of AVDD on M7's gate, and M7 then draws a matching
current from OUT. No operating point moves; the row gives 34.1 dB at tt, 33.9 at ss_cold, 36.6
at ss_hot and 36.5 at ff_hot on the extracted core (doc/attempts/psrr.rst, Attempt 7). The
cancellation holds about 4 dB of margin, and each fF of C7 moves OUT by about 1 mV/V at 1 MHz.

ToT gain spread over mismatch
-----------------------------

In 30 mismatch samples of the channel bench at tt the ToT at 100 fC had a sigma of 156 ns on
2136 ns (7.3%), and one sample read code 106, above the 101 counts of the main row. The ToT goes
as the charge over the Krummenacher discharge current, so the spread is that of I_K/2. In 30
samples of the bias network's block bench the nanoamp tail IB_TAIL spread by 5.0%: the 1 uA
feed into the nanoamp diode was one 0.5u/4u finger (the kit's 3.9 mV um for the nMOS threshold
gives 2.8 mV on 2 um^2), and the 100 nA diode and its mirror were 2u/8u each in weak inversion.
The feedback network alone, with an ideal tail current, adds 2.7% from its pair. The fix is in
the bias network: the feed takes four fingers at 4 uA into a diode of forty fingers, so the
nanoamp mirror keeps its ratio, and the 100 nA diode, its mirrors and their cascodes are 4u/16u.
IB_TAIL then spreads by 2.7%, and the channel's ToT by 86.5 ns about 2140 ns (4.0%), codes 76 to
91 (``signoff sim signoff/channel.toml channel --corner tt --samples 30``). The larger gates
slow the bias network's settling at ss_cold from 1.94 to 3.83 us, against 10 us.

Holder ready error at the crossings from its bench
--------------------------------------------------

The holder's block bench gave ready errors of -6.4 mV at ss_cold_high and 6.7 mV at ff_hot_low
against the 5 mV budget, and under 1 mV at the signed-off corners. The bench held the sink's
drain, IN, at a level chosen by the supply, which at the four corners also names the process;
at the crossings it gave the slow sink the fast input level and the reverse, so the sink and
the replica that presets it stood at different drain voltages. The drain now sits on a copy of
the input device at its 240 uA, which follows process and temperature (0.275 V at tt against
0.276 V in the channel), and the ready error is at most 0.8 mV at all nine corners and crossings
(``signoff sim design/channel.toml block_holder --schematic --corner ...``).

Folding source at ff_hot_low
----------------------------

At the crossing of fast devices, 70 C and 1.08 V the folding source keeps 44 mV above
saturation against the 50 mV that every signal-path device is to keep (doc/crossings.rst). Its
drain sits one cascode-bias diode and R1 below AVDD, less the cascode's Vsg, and R1 (47 um of
rppd at 10 uA) drops 0.260 V with wcs resistors and 0.223 V with bcs, while the source's Vdsat is
0.200 V at ss_hot and 0.196 V at ff_hot_low. The slow corners take wcs resistors and the fast ones
bcs, so the resistor's spread works against the window at 1.08 V, where the folding cascode
keeps 57 mV at ss_hot. The first attempt set the level by the diode's overdrive: IB_CASC at
40 uA into the same diode and R1 at 2 um. The margins bench then gave at least 53.6 mV for every
device at the four corners and five crossings (folding source 61.2 mV at ff_hot_low, folding
cascode 65.1 mV at ss_hot), and the preamplifier's own configuration passed with its bench's
cascode-gate current raised to match. The supply rejection of the extracted core fell to
24.5 dB at ss_hot (36.4 tt, 32.8 ss_cold, 39.5 ff_hot); with C7 at 7 um square it gave 27.9 dB at
ss_hot. That layout matched in LVS but broke a TopMetal1 spacing rule, and at 5 um C7 broke DRC
and LVS both, since its landing is drawn for 6 um; the figures of the 5 um run are void. The folding branch's ripple current no longer matched C7's at ss_hot alone, and the cause
was not found; the attempt was taken back. The second attempt kept the branch and lengthened
R1: at 48.3 um the margins bench gave 49.0 mV for the source at ff_hot_low and 52.1 mV for the
cascode at ss_hot, and at 48.55 um 49.9 and 51.1 mV. The two margins share about 101 mV at
1.08 V, so a longer R1 leaves both within 1 mV of the target at best; it was taken back too, and
the case stays in the pending list.

Layout traps
------------

- Magic's ``ntap`` and ``ptap`` are the kit's tie-resistor devices; painted in a well they make
  Magic write nBuLay, and LVS then finds a parasitic pnp. Well and substrate taps are drawn
  with ``nsd``/``nsc`` and ``psd``/``psc``.
- Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD. The markers must cover
  the resistor body (PolyRes) and its heads grown by 0.18 um; markers grown from the poly alone
  gave Rhi.a and Rhi.f errors and no device in LVS. ``layout/resistor_marker.py`` adds them.
- LVS merges series resistor strips, so long resistors are drawn as straight strips joined at
  their ends; each strip's body extracts as a floating node, which is harmless.
- The MOS generator takes ``w`` per finger, where the schematic's ``w`` is the total.
- A MIM plate's edge fringe is extracted to AVSS even over an AVDD well. On the nanoamp tail's
  gate 4.4 fF of it cost 0.76 dB of supply rejection, so that gate is the bottom plate over a
  metal4 AVDD plane; on the folding source's gate (C1) the remaining 2.3 fF to AVSS cost about
  2 dB, and the extracted core gives 29.2 dB at tt against 31.6 dB on the schematic.
- A cap_cmim larger than 5625 um^2 breaks the rule table, although the KLayout deck does not
  flag it; C2 is four squares.
- The fold node extracts at 60 fF against the 15 fF estimate, mostly between the folding
  cascode's interleaved strips; taking source and drain vias to opposite finger ends cut it from
  104 fF. The preamplifier's phase margin did not move (82.7 degrees at tt).
- Two ``signoff sim`` runs of the same bench share and empty one folder; run them one at a
  time.
- Generated devices of two widths (0.51 and 0.50 um, the holder's input halves) cannot share a
  diffusion contact; they stand 0.6 um apart and their sources are joined in metal.
- The kit's 0.2 um via pads on narrow devices are below the least metal area; narrow rows are
  generated with ``viasrc 0 viadrn 0``, the pads grown in metal1, and vias drawn only where used.
- ``polycov 80`` shortens only the poly contact; narrow devices also need ``viagate 80`` to keep
  the gate metal 0.18 um from the pads.
- KLayout's LU.b (n+ diffusion within 20 um of a substrate tie) fails a 46 um tall nMOS array,
  and Magic does not check it; the holder's mirror has a substrate tie across its middle.
- An n-well on another net needs 1.8 um of space (NW.b1), and a pMOS gate 0.33 um to an n-well
  tap.

Supply rejection at the ends of the supply range
------------------------------------------------

At the four sign-off corners the psrr row held with about 3 dB to spare, but slow devices with
wcs passives at 1.32 V and 70 C gave 28.99 dB at 1 MHz, and fast devices against wcs passives at
1.32 V and 70 C gave 28.91 dB. The sign-off corners run slow devices only at 1.08 V and fast
devices only with bcs passives, so no run reached those cases. The row psrr_range of
``signoff/channel.toml`` now runs the psrr bench at 1.08 and 1.32 V and at -20 and 70 C at each
corner, and ``make crossings`` runs psrr at the five crossings.

The cause, from AC runs of the sign-off run's psrr deck at ss, 70 C and both ends of the supply
with 0 V probes in the drains of M4 and M7: the folding source's drain falls short of AVDD by
the folding cascode's 1/A (33.7 mV/V at 1.08 V, 16.9 mV/V at 1.32 V, since the cascode's Vds
grows with the supply while the fold stays near VBL), and M3's gate follows its drain through
about 10% of its gate capacitance, as M3 sits within 70 to 90 mV of triode. The ripple current
into the fold, in phase with AVDD, therefore halves from 2.9 to 1.6 uA/V between 1.08 and 1.32 V,
while C7 draws a fixed 2.0 uA/V out of OUT. C7 under-cancels at the low supply and over-cancels at
the high one. The cascode also carries about 1.3 uA/V in quadrature into the fold through about
200 fF of gate-drain and drain capacitance, and the bias network's IB_VCAS, IB_SINK and IB_FOLD
outputs add 0.006 to 0.023 V/V at OUT, through a lagging pbias1 node and ripple on nbias and
IREF. At 1.08 V the folding branch has no headroom for a better cascode, so the row rests on a
cancellation whose balance follows the supply.

Three attempts, each run on scratch copies of the psrr deck of ``signoff sim signoff/channel.toml
psrr --schematic`` at 20 combinations (tt, ss with wcs, ff with bcs, ss with bcs and ff with wcs,
each at 1.08 and 1.32 V and -20 and 70 C), or with the extracted core at 24. None is in the
design; the row stays pending.

1. The bias network cleaned: a 330 kOhm and 3 pF filter between the pbias1 diode and the sink
   and vcas mirrors, and 2.4 pF on nbias. IB_SINK's ripple at 1 MHz fell from 200 to 58 nA/V and
   IB_VCAS's from 161 to 92 nA/V (tt, 70 C, 1.32 V), but the bias ripple was part of the balance
   that C7 was sized against. With C7 at 6 um the extracted core gave 30.2 to 30.5 dB at the
   1.32 V hot cases and 27.6 dB at ss with bcs passives, 70 C, 1.08 V; C7 at 5.5 or 6.5 um gave
   26.1 and 28.2 dB at worst. The 330 kOhm filter also took the bias settling to 12.1 us at
   ss_cold against the 10 us of the startup row; 55 kOhm and 8.4 pF kept it at 6.6 us.
2. More hold on the folding source's gate and a wider source, to lower the 10% coupling: C1 with
   two more 65 um squares (17 pF), or M3 at 832 um with M5 scaled, each with C7 at 3 to 7 um. The
   worst case stayed at 25.5 to 28.9 dB.
3. A gain-boosted folding cascode with C7 removed: a common-gate pMOS sensing the folding source's
   drain against a filtered copy of IB_CASC, a cascoded nMOS load, a pMOS output stage from AVDD
   on a short 100 to 150 um cascode, and Miller compensation. An ideal amplifier of gain 50 to 100
   at 1 MHz in its place, with the bias network cleaned, gave 35 dB at worst; gain 30 gave
   30.8 dB. The first transistor versions gave 26.3 dB at worst, because the booster's reference
   rippled with IB_CASC's uncascoded sink and a source follower lost a fifth of its swing to body
   effect. A two-stage version with a 600 kOhm reference filter met 31.2 dB at all 20
   combinations in AC, but in the noise bench's transient at tt it oscillated at 82 MHz with OUT
   between 0.31 and 0.47 V. The last version, with a nulling resistor, M3 and M5 twice as wide,
   ten new devices in the preamplifier and the bias network cleaned, gave 31.08 dB at worst in AC
   and settled after a 20 mV supply step at six corners, but its booster loop kept only 24 and
   29 degrees of phase margin at -20 C and 1.32 V (ff with wcs passives, ss), and a version with
   55 degrees or more gave 30.5 dB. It was not drawn, and its other rows were not run.

The datasheet states where the row fails (Supply rejection). A fix needs the folding branch to
carry less ripple at 1.08 V by design, not by a fixed cancellation: the booster above with its
stability and layout closed, or more headroom for the folding cascode.

make run on a fresh clone
-------------------------

On a fresh clone ``make run`` stopped at once: signoff found no build/layout/preamp.gds, since the
run and sim targets built the netlists and the counter but not the drawn layouts that the channel
simulates. Both targets now depend on the layouts, and ``make run`` on a fresh clone with an empty
HOME gives code 84 at tt.
