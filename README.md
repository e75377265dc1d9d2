# lull-sample

lull-sample is a hard-macro readout channel for a silicon-pixel sensor on
IHP SG13G2, built from sg13_hv devices for 3.0 to 3.6 V and -20 to 85 C. A
folded-cascode charge amplifier with a shielded 50 MOhm feedback line, a
passive pole-zero CR-RC shaper and a gain-4 Miller amplifier feed four
sample-and-hold cells clocked at 2 MHz. A multiplexer and a pseudo-differential
source-follower buffer read the cells out against a matched reference cell.
Pulse height and arrival time are reconstructed from the four held samples by
deconvolution of the shaper's two-pole response, and a SystemVerilog sequencer runs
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
revision e4b0d98 (926 s and 110.2 CPU-minutes for the whole of .ci/run on
8 cores). Every bench starts from a state of steady operation, with the
hold cells and the inner plates of their capacitors at the idle level, and
the pedestal row is judged on the whole channel with its sensor. The
sample-and-hold bank is simulated as drawn and extracted (capacitance only),
and every other block from its schematic. The noise figure is an estimate
from .noise and kT/C, as the specification asks, at slow_cold and 85 C,
where the specification states the row. That is not the worst corner: the
fast corner at 85 C gives more noise. The estimate takes the pedestals as
noiseless, averaged over many idle acquisitions. With the pedestals of a
single idle acquisition the noise row fails. The bank's own configuration,
signoff/sh_bank.toml, passes DRC (the kit's KLayout deck without antenna or
density rules), LVS, extraction and its own row in the same run and ends in
SIGNOFF PASS. The channel's configuration ends in SIGNOFF OPEN, because
three of the project's own rows stand in signoff/pending. The datasheet,
doc/datasheet.rst, gives every row at every corner.

| Row | Limit | Typical | Worst | Source | Bench |
|---|---|---|---|---|---|
| function_typical, function | 3.6 to 4.4 fC, 3 to 5 fC | 4.16 fC | 4.09 fC | extracted bank | acquire |
| amplitude_error | 3 % | 0.19 % | 0.24 % | extracted bank | reconstruct |
| arrival_time | 20 ns rms | 1.7 ns | 2.2 ns | extracted bank | reconstruct |
| noise | 250 e |  | 230.2 e at slow_cold and 85 C | extracted bank, estimate | noise |
| pedestal_spread | 2 mV |  | 0.46 mV (20 samples) | extracted bank | pedestal |
| ripple (20 mV peak to peak. The figures are the worst of ten ripple phases 5 ns apart. The disturbance peaks between two of them, so the worst phase gives more.) | 200 e | 55.5 e | 87.4 e | extracted bank | ripple |
| test_steps | 15 ns | 0.75 ns | 0.98 ns | extracted bank | testmode |
| test_monotonic | 0 | 0 | 0 | extracted bank | testmode |
| power | 3 mW | 2.66 mW | 2.66 mW | extracted bank | acquire |
| startup (RST_N low through a 10 us supply ramp, released at its end) | 20 us | 4.78 us | 10.50 us | extracted bank | powerup |
| csa_stability | 60 deg at least | 62.4 deg | 62.4 deg | schematic | csa_loop |
| amp_stability | 60 deg at least | 76.5 deg | 74.5 deg | schematic | amp_loop |
| vref_stability | 60 deg at least | 67.0 deg | 64.2 deg | schematic | vref_loop |
| model_agreement | 3 % | 0.13 % | 0.13 % | model against extracted bank | model |
| logic_bench | 0 | 0 | 0 | RTL | logic |
| logic_reset | 0 | 0 | 0 | RTL | logic |
| setup_slack | 0 ns at least | 17.30 ns | 17.30 ns | routed sequencer, slow and fast | flow |
| hold_slack | 0 ns at least | 0.096 ns | 0.096 ns | routed sequencer, slow and fast | flow |
| route_violations | 0 | 0 | 0 | routed sequencer | flow |

The function rows of this run divide by the former datasheet gain of
67.2 mV/fC. The gain fitted at typical in the same run is 69.9 mV/fC, which
is now the datasheet gain (lib/gain.tcl), so 4 fC reads 4.16 fC here and
will read 4.00 fC with it.

The project's own rows judge steady operation. Two idle acquisitions in a
row agree within 0.14 mV (start_state_mv, 0.2 mV at most), the pedestal
spread without mismatch is 0.40 mV at slow_cold and 0.21 mV at fast_hot
(pedestal_spread_corners), and the linear range is 20 fC or more at typical
and fast_hot and 14.0 fC at slow_cold (linear_range_fc, the smaller of
phases 1 and 5, 12 fC at least). 0.5 fC read in the acquisition after 10 fC
is 0.61, 0.62 and 0.05 % off at typical, slow_cold and fast_hot (pileup),
and 1.23, 0.51 and 1.02 % off 2.5 us after a 10 fC hit that no acquisition
took (pileup_unacquired), both against 3 %. The overflow and pile-up flags
are judged on every acquisition of the reconstruct bench and make no wrong
flag at any corner (flag_errors). The rows peaking_time (412 ns at fast_hot
against 400 ns), pulse_residue (0.69 % against 1 %, the pulse against the
two-pole pulse fitted to it over 8 us), shifter_delay (1.70 ns against
5 ns), shifter_skew (0.13 ns against 0.5 ns) and every reruns_* row (0)
hold. Three rows are missed and stand in signoff/pending.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| leakage_amplitude (5 nA) | 3 % | 0.10 % | 30.40 % | 0.20 % | leakage |
| csa_stability_small_sensor (100 fF) | 60 deg at least | 57.4 deg | 59.0 deg | 56.5 deg | csa_loop |
| csa_exponential | 2 % | 2.38 % | 1.76 % | 3.46 % | csa_step |

The first follows from the leakage's DC path through the feedback line and
the pole-zero network, and the last two from the shield divider of the CSA
returning its current into VREF, which the loop benches take from the
channel's bias block. The stretch row of arrival time is met in noiseless
transient runs, without device noise (2.2 ns against 8 ns), and that of
noise is missed (230.2 e against 150 e). The held-peak gain is 69.9 mV/fC
at typical (OUTP - OUTN, reconstructed peak over charge, bench
reconstruct). The pulse is fitted with time constants of 806 and
378 ns and a latency of 8.8 ns at typical, 1052 and 466 ns and 8.0 ns at
slow_cold, and 592 and 290 ns and 10.2 ns at fast_hot, and its peaking time
is 544, 686 and 412 ns. The figures at the crossings of the corners are in
the design notes (section 6). They were made on an earlier revision and
have not been run again.

.ci/run took 110.2 CPU-minutes in the run above, within the project's
budget of 120, and 85.6 CPU-minutes for revision 458ebff on a clean clone
on the same machine. The same script took 126.7 CPU-minutes for revision
990a7c0 with another job beside it, and 234.2 for revision ce2101b on
another machine. A clean clone of revision 1d5cb70, with the same circuits
as 458ebff, took 218.9 CPU-minutes and 1787 s on 8 cores of a slower
machine (2.0 GHz Xeon), with every bench 1.5 to 2.8 times as long. The
figure moves with the machine by more than the margin, so the budget
stands in signoff/pending. The cost of each bench is printed by
`make check` and given in the design notes (note 11.7).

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
which fails csa_stability, the shaper's pole-zero resistor drawn 9.5 um
long instead of 49.5 um (tests/faults/shaper_rpz_digit.patch), which moves
the model's pulse with it and fails pulse_residue, the bank's
dummies wired to the phase of their own switch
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
