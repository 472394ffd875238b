# Bagot

Bagot is a time-over-threshold (ToT) readout channel for silicon strip trackers, designed on the
IHP SG13G2 process at 1.2 V. A folded-cascode charge preamplifier integrates the charge of a
DC-coupled strip on a 27 fF feedback capacitor. A Krummenacher pair discharges that capacitor at
a constant 50 nA, so the output returns to its baseline on a straight ramp and the time that a
two-stage discriminator holds HIT high is proportional to the charge. A starved baseline holder
fixes the baseline at VBL and sinks the strip leakage inside the feedback network, and every bias
current comes from one 10 uA bench reference. An 8-bit counter at 40 MHz, in SystemVerilog,
turns the ToT into a code and runs beside the transistors through ngspice's d_cosim.

```
             Cf 27 fF (cap_cmim)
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
             | |  holder  |-+   starved OTA, OUT against VBL, cap_cmim on HOLD, preset at power-up
             | +----------+
   IREF -->  bias (mirrors)
```

## Results

The figures are from the sign-off run of `.ci/run` on a clean clone of commit "Bias network:
larger nanoamp feed, diode and mirrors; ToT spread over mismatch from 7.3% to 4.0%, all 30 samples
within the main row", at the four corners (tt: 1.2 V, 27 C; ss_cold: 1.08 V, -20 C; ss_hot: 1.08
V, 70 C; ff_hot: 1.32 V, 70 C). The preamplifier, the feedback network and the holder are
simulated from their extracted layouts (capacitance only), the bias network and the discriminator
from their schematics; signoff labels each row "on the schematic" because two blocks are not
drawn. `make sim BENCH=name CORNER=corner` reruns one bench at one corner, and `signoff/pending`
lists every row that is unmet or unbuilt.

| Row | Bench | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| enc (a .noise estimate) | noise | at most 1500 e- | 723 | 641 | 766 | 811 |
| linearity, 5 to 100 fC | tot_sweep | at most 10% | 2.2 | 4.1 | 2.6 | 2.3 |
| linearity_3fc (stretch) | tot_sweep | at most 10% | 1.9 | 4.4 | 2.7 | 4.8 |
| tot_100fc | tot_sweep | 1.5 to 2.5 us | 2.115 | 2.124 | 2.159 | 2.102 |
| psrr at 1 MHz | psrr | at least 30 dB | 33.9 | 33.9 | 36.3 | 36.1 |
| psrr_range (project's own: lowest over 1.08 and 1.32 V, -20 and 70 C; unmet, pending) | psrr | at least 30 dB | 31.1 | 29.0 | 29.0 | 34.9 |
| false_hits | ripple | 0 | 0 | 0 | 0 | 0 |
| dispersion (30 samples) | threshold | sigma at most 0.3 fC | 0.098 fC | | | |
| power | power | at most 800 uW | 450 uW | | | |
| main (code at 100 fC) | channel | 59 to 101 counts | 84 | 85 | 86 | 84 |
| counter (code against ToT / 25 ns) | channel | at most 1 count | 0.57 | 0.13 | 0.19 | 0.05 |
| preamp_pm | stability | at least 60 deg | 70.7 | 71.5 | 72.5 | 69.7 |
| holder_pm | stability | at least 45 deg | 72.3 | 72.0 | 74.0 | 80.3 |
| startup (bias settling) | startup | at most 10 us | 3.61 | 3.83 | 4.05 | 3.33 |
| model (ToT at 50 fC against the transistors) | model | at most 5% | 0.63 | 0.15 | 0.36 | 1.22 |
| logic_bench (failures in 294 cases) | counter_tb | 0 | 0 | | | |
| slack_setup (slow and fast libraries, 5% derate) | counter_flow | at least 0 ns | 3.67 | | | |
| slack_hold | counter_flow | at least 0 ns | 0.13 | | | |
| route_violations | counter_flow | 0 | 0 | | | |

The psrr_range row comes from `signoff sim signoff/channel.toml psrr` on commit "Supply
rejection at both ends of the supply and temperature ranges: psrr_range row at every corner, psrr
in the crossing runs; it misses at ss, 1.32 V, 70 C and stays pending".

The design's nominal 2 fC setting of VTHR is 0.338 V with VBL at 0.38 V. The drawn blocks'
own configurations (`signoff/preamp.toml`, `signoff/feedback.toml`, `signoff/holder.toml`)
pass DRC, LVS and their block rows in the same run; `doc/crossings.rst` holds the runs at the
crossings of the corners, and `doc/layout_*.png` the three layouts. The model row is judged on
the model bench, the logic and flow rows at one corner, since they have none. `doc/datasheet.rst`
is the channel's datasheet: ports, operating conditions, these characteristics with their
sources, the ToT transfer against the model, the spread over mismatch, the counter, the model's
parameters at each corner and what stays unmet.

## Use

The channel at the typical corner with a 100 fC hit, printing the ToT and the counter's code:

    make run

The tests and the whole sign-off, as CI runs them:

    make check

Both commands need `make` already installed (`apt-get install make` on a fresh machine); they
install the other Debian packages they need (tcl, tcllib, rsync) and check that ngspice, xschem,
iverilog, magic, klayout and `signoff` are on the path. The project needs `signoff`, the
sign-off command of the design environment: `make check` runs `signoff run` on every
configuration in `signoff/`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which CI prints.

While designing, `make sim BENCH=name CORNER=tt` runs one bench at one corner. The benches are
noise, tot_sweep, psrr, ripple, threshold, power, stability, startup and channel, the model's
bench model, the counter's benches counter_tb and counter_flow (which have no corners, and run
with CORNER=tt), and the block benches block_bias and block_disc; the corners are tt, ss_cold,
ss_hot and ff_hot; waveforms draws OUT and HIT for the datasheet. `make counter_tb` and `make
flow` run the counter's bench and its stock flow alone, `make linearity` writes the model's full
ToT record, and `make datasheet` reruns the benches behind the datasheet's plots and redraws
them. The holder's block bench reads its devices by name, so it runs on the schematic in
`design/channel.toml` (`make crossings`); `make margins` prints the saturation margins at the
four corners. The channel core starts its operating point from the nodesets in
`spice/nodeset.spice`, which `make nodeset` writes from the drawn core's operating point at
ss_cold; rerun it after a change to a schematic or a layout script.

## Layout of the project

| Path | Content |
|---|---|
| `xschem/` | the five leaf cells: bias, preamp, feedback, holder, disc |
| `spice/channel.spice` | the channel above the leaves |
| `spice/nodeset.spice` | the channel core's starting guesses, generated by `make nodeset` |
| `spice/fixture.spice` | the bench strip and the bench references |
| `benches/` | the ngspice decks, one a bench; `benches/blocks/` holds the block benches |
| `layout/` | the Magic scripts of the drawn blocks (preamp, feedback, holder), the resistor-marker patch of their GDS and the layout picture command |
| `design/` | the schematic-only configuration behind `make margins` and `make crossings` |
| `rtl/` | the ToT counter and its d_cosim wrapper |
| `model/` | the real-number model of the channel, its bench (block decks, parameter fit, comparison at 50 fC) and its linearity record |
| `tb/` | the counter's self-checking bench around the model, with its reset test |
| `flow/` | the counter's stock OpenROAD flow: configuration, constraints and the script that prints its slack and violations |
| `scripts/` | the measurements written here (line fit, ENC shares, hit count, the flow's reports) and the nodeset writer, in Tcl |
| `tests/` | the measurements' tests (the model's fit among them); `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations (the channel and each drawn block), the locked limits and the pending list |
| `doc/` | the datasheet and its plots (`doc/plots/` holds the gnuplot scripts of `make datasheet`), the design review, the design notes, the crossing runs, the attempts on unmet rows and the layout pictures |
