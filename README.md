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
             | |  holder  |-+   starved OTA, OUT against VBL, cap_cmim on HOLD
             | +----------+
   IREF -->  bias (mirrors, power-on pulse POR for the HOLD preset)
```

## Results

RESULTS_TABLE

## Use

The channel at the typical corner with a 100 fC hit, printing the ToT and the counter's code:

    make run

The tests and the whole sign-off, as CI runs them:

    make check

Both commands install the Debian packages they need (make, tcl, tcllib, rsync) and check that
ngspice, xschem, iverilog and `signoff` are on the path. The project needs `signoff`, the
sign-off command of the design environment: `make check` runs `signoff run` on every
configuration in `signoff/`, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which CI prints.

While designing, `make sim BENCH=name CORNER=tt` runs one bench at one corner. The benches are
noise, tot_sweep, psrr, ripple, threshold, power, stability, startup and channel, and the block
benches block_bias, block_preamp, block_holder and block_disc; the corners are tt, ss_cold,
ss_hot and ff_hot.

## Layout of the project

| Path | Content |
|---|---|
| `xschem/` | the five leaf cells: bias, preamp, feedback, holder, disc |
| `spice/channel.spice` | the channel above the leaves |
| `spice/fixture.spice` | the bench strip and the bench references |
| `benches/` | the ngspice decks, one a bench; `benches/blocks/` holds the block benches |
| `rtl/` | the ToT counter and its d_cosim wrapper |
| `scripts/` | the measurements written here (line fit, ENC shares, hit count), in Tcl |
| `tests/` | the measurements' tests; `tests/cases/` holds their inputs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |
