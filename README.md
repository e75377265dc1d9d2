# lull-sample

lull-sample is a hard-macro readout channel for a silicon-pixel sensor on
IHP SG13G2, built from sg13_hv devices for 3.0 to 3.6 V and -20 to 85 C. A
folded-cascode charge amplifier with a shielded 50 MOhm feedback line, a
passive pole-zero CR-RC shaper and a gain-4 Miller amplifier feed four
sample-and-hold cells clocked at 2 MHz. A multiplexer and a pseudo-differential
source-follower buffer read the cells out against a matched reference cell.
Pulse height and arrival time are reconstructed from the four held samples by
deconvolution of the CR-RC response, and a SystemVerilog sequencer runs
acquisition, readout and a test mode with eight injection phases.

```
IN ─┬─[ CSA ]──[ PZ-CR ]──[ RC ]──[ AMP x4 ]──┬─[ S/H 0..3 ]─[ MUX ]─[ SF ]── OUTP
    │  Cf 20f   Rpz(rhigh)   Ri,Ci   Miller    │              reset to VREF
   Cinj Rf 50M   Cd, Rd(rppd)        2-stage   └─[ S/H ref ]──[ SW ]──[ SF ]── OUTN
    │  (rhigh, 16 shields)                            VREF (buffered)
VTPH/VTPL switch ◄── level shifters ◄── sequencer (1.2 V) ◄── CLK2, CLK16, RST_N, START, TEST_EN, PHASE
```

## Results

The table below gives the figure of each row of the specification at the
typical corner and the worst over the three corners (typical; slow_cold at
3.0 V and -20 C; fast_hot at 3.6 V and 85 C). Every figure is from the
schematic of every block, the sample-and-hold bank included, from one run of
`signoff run signoff/channel.toml` made before the bank was drawn. The
channel now simulates the extracted bank, and the bank's own figures are in
the design notes (section 5). The noise figure is an
estimate from .noise and kT/C, as the specification asks, at slow_cold and
85 C. Rows still missed and parts not built stand in signoff/pending.

| Row | Limit | Typical | Worst | Bench |
|---|---|---|---|---|
| function_typical, function | 3.6 to 4.4 fC, 3 to 5 fC | 4.00 fC | 3.91 fC | acquire |
| amplitude_error | 3 % | 0.27 % | 0.54 % | reconstruct |
| arrival_time | 20 ns rms | 12.5 ns | 19.2 ns | reconstruct |
| noise | 250 e | | 244 e | noise |
| pedestal_spread | 2 mV | | 0.53 mV (20 samples) | pedestal |
| ripple | 200 e | 70 e | 93 e | ripple |
| test_steps | 15 ns | 5.0 ns | 8.6 ns | testmode |
| test_monotonic | 0 | 0 | 0 | testmode |
| power | 3 mW | 2.66 mW | | acquire |
| startup | 20 us | 29.8 us (missed) | 29.8 us | powerup |
| csa_stability | 60 deg | 65.6 deg | 65.6 deg | csa_loop |
| amp_stability | 60 deg | 74.7 deg | 72.9 deg | amp_loop |
| vref_stability | 60 deg | 68.2 deg | 65.2 deg | vref_loop |
| recovery (the project's row) | 3 % | 0.04 % | 0.07 % | recovery |

The stretch rows are missed: noise 244 e against 150 e, and arrival time
19.2 ns against 8 ns. The nominal held-peak gain is 63.5 mV/fC at typical
(OUTP - OUTN, reconstructed peak over charge, bench reconstruct), and the
peaking time of the CSA and shaper is 512 ns at typical, 643 ns at slow_cold
and 391 ns at fast_hot.

## Use

The channel needs these tools: ngspice 45 with d_cosim, Icarus Verilog 13,
Tcl 8.6 with tcllib, Magic 8.3, KLayout with its Python module (for the
layout's picture), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on this machine, which judges every row. Only a
run of `signoff` whose last line is SIGNOFF PASS is signed off. A last line
of SIGNOFF OPEN means that every check that failed stands in signoff/pending.

On a fresh machine the two set-up commands are

```
apt-get update && apt-get install -y tcl tcllib make
make check
```

The second builds the sequencer's image and the bank's layout, runs the Tcl
tests (`make test`) and `signoff run` on every configuration in signoff/,
and prints signoff/pending. `make layout` draws the bank into
build/layout/sh_bank.gds, `make drc`, `make lvs` and `make pex` run the
sign-off command's own checks on it, and `make plot` redraws
doc/sh_bank.png. `make demo` runs one 4 fC acquisition at the typical corner
and prints the four samples, the amplitude and the time.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level channel.spice |
| layout/ | the Magic script that draws the bank, and its picture's script |
| rtl/ | the sequencer and its d_cosim wrapper |
| bench/ | ngspice decks and Tcl command benches |
| lib/ | reconstruction, noise estimate and bench library (Tcl) |
| tests/ | tcltest suites, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review |
