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
3.0 V and -20 C; fast_hot at 3.6 V and 85 C). Every figure comes from one
run of `signoff run signoff/channel.toml` by .ci/run on a clean clone of
revision 2f68e41 (1060 s and 95.8 CPU-minutes for the whole of .ci/run on
8 cores). The sample-and-hold bank is simulated as drawn and extracted
(capacitance only), and every other block from its schematic. The noise figure is an
estimate from .noise and kT/C, as the specification asks, at slow_cold and
85 C. The bank's own configuration, signoff/sh_bank.toml, passes DRC, LVS,
extraction and its own row in the same run. Both configurations end in
SIGNOFF PASS, and signoff/pending lists nothing. The datasheet,
doc/datasheet.rst, gives every row at every corner.

| Row | Limit | Typical | Worst | Source | Bench |
|---|---|---|---|---|---|
| function_typical, function | 3.6 to 4.4 fC, 3 to 5 fC | 3.99 fC | 3.91 fC | extracted bank | acquire |
| amplitude_error | 3 % | 0.26 % | 0.56 % | extracted bank | reconstruct |
| arrival_time | 20 ns rms | 4.1 ns | 7.1 ns | extracted bank | reconstruct |
| noise | 250 e | | 238.8 e | extracted bank, estimate | noise |
| pedestal_spread | 2 mV | | 0.41 mV (20 samples) | extracted bank | pedestal |
| ripple | 200 e | 48 e | 61 e | extracted bank | ripple |
| test_steps | 15 ns | 2.0 ns | 3.3 ns | extracted bank | testmode |
| test_monotonic | 0 | 0 | 0 | extracted bank | testmode |
| power | 3 mW | 2.66 mW | | extracted bank | acquire |
| startup | 20 us | 6.2 us | 8.7 us | extracted bank | powerup |
| csa_stability | 60 deg | 64.9 deg | 64.9 deg | schematic | csa_loop |
| amp_stability | 60 deg | 76.4 deg | 74.5 deg | schematic | amp_loop |
| vref_stability | 60 deg | 67.0 deg | 64.2 deg | schematic | vref_loop |
| model_agreement | 3 % | 0.17 % | 0.18 % | model against extracted bank | model |
| logic_bench | 0 | 0 | | RTL, 8534 checks | logic |
| logic_reset | 0 | 0 | | RTL, 10604 checks | logic |
| setup_slack | 0 ns at least | | 17.30 ns | routed sequencer, slow and fast | flow |
| hold_slack | 0 ns at least | | 0.096 ns | routed sequencer, slow and fast | flow |
| route_violations | 0 | | 0 | routed sequencer | flow |

The project's own rows hold as well: recovery (a 0.5 fC hit after a 10 fC
hit, 0.05% at the most against 3%), peaking_time (412 ns at fast_hot against
400 ns), pulse_residue (4.0% against 5%), csa_exponential (1.13% against
2%), shifter_delay (1.24 ns against 5 ns), shifter_skew (0.15 ns against
0.5 ns), and the reruns_* rows, which are 0 in every bench. The stretch row
of arrival time is met (7.1 ns against 8 ns), and that of noise is missed
(238.8 e against 150 e). The nominal held-peak gain is 67.2 mV/fC at
typical (OUTP - OUTN, reconstructed peak over charge, bench reconstruct),
and the peaking time of the CSA and shaper is 545 ns at typical, 688 ns at
slow_cold and 412 ns at fast_hot. The figures at the crossings of the
corners are in the design notes (section 6).

## Use

The channel needs these tools: ngspice 45 with d_cosim, Icarus Verilog 13,
Tcl 8.6 with tcllib, Magic 8.3, KLayout with its Python module (for the
layout's picture), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`
and Yosys with read_slang (for the sequencer's flow), gnuplot (for the
datasheet's curves only), the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command installed on this machine, which judges
every row. Only a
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
and prints the four samples, the amplitude and the time. `make crossings`
runs the block benches, acquire and reconstruct at the crossings of the
corners, outside sign-off, and its results are recorded in the design notes.
`make records` runs the long records
through the real-number model (linearity, time error over 64 phases and a
noise Monte Carlo), whose results are in the datasheet, and `make curves`
draws the datasheet's curves from them. `make flow` takes the sequencer
through the OpenROAD flow, and `make logic` runs its bench and reset test in
Icarus. `make check` ends with the CPU minutes of each bench
(bench/cost.tcl), read from the cpu_s figure that every command bench
prints. The plain deck benches print no CPU time and are listed as not
measured. .ci/run prints its elapsed time and the CPU time of all that it
ran, which must stay under 120 minutes.

Four faults are planted by sign-off in a copy of the project: the shield
divider connected end for end (tests/faults/shield_taps_reversed.patch),
which fails csa_exponential, the shaper's integrating resistor drawn 600 um
long instead of 1600 um (tests/faults/shaper_ri_digit.patch), which fails
model_agreement, the bank's dummies wired to the phase of their own switch
(tests/faults/dummy_phase.patch), which fails LVS, and the test pulse fired
one CLK16 period late (tests/faults/injection_phase_off_by_one.patch),
which fails logic_bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level channel.spice |
| layout/ | the Magic script that draws the bank, and its picture's script |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the channel |
| flow/ | the OpenROAD flow script of the sequencer, its settings and constraints |
| bench/ | ngspice decks and Tcl command benches |
| lib/ | reconstruction, noise estimate and bench library (Tcl) |
| tests/ | tcltest suites, with their inputs in tests/cases/, and the planted faults |
| sweep/ | the runs at the crossings and the model's long records, outside sign-off |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, its curves and their script, design notes and the design review |
