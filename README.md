# meilo-mixer

meilo-mixer is the I-channel single-balanced downconversion mixer of a sub-GHz direct-conversion receiver on SKY130, for a 900 MHz LO, a 1.62 to 1.98 V supply and -40 to 85 C. Its main figure is IIP2 after trim. Each RC load is paralleled by a 5-bit binary-weighted array of res_xhigh_po units switched at the supply end, and the trim code sets a deliberate load imbalance that cancels the circuit's own even-order asymmetry (Kivekäs et al., Calibration Techniques of Active BiCMOS Mixers, Section III). A Verilog-A model, fitted to block benches on each sample's own netlist, picks the code, and the transistors confirm it.

```
                          vdd
        ┌──────────────────┼──────────────────┬──────────────────┐
     load_p             load_n            boost MPB          lo_buffer ◄── lop, lon
  R_L | C_L | c     R_L | C_L | 31-c       (long L)              │
        │ outp             │ outn             │              gp  │  gn
       MSP ◄── gp         MSN ◄── gn          │
        └────────┬─────────┘                  │
                 t ◄──────────────────────────┘
                 │
  rf ──────────► M1 (gm_stage)
                 │
                vss

  iref ──► bias ──► vbp (boost, mirrors), rf through R_B, vbn and vcm (lo_buffer)
  trim4..trim0 ──► load_p (c / R_u on), load_n ((31 - c) / R_u on)
```

The I/Q variant `mixer_iq` puts two such channels, each with a gain load added on its outputs, on one RF gate and one bias block. The Q LO lags the I LO by 90 degrees, and the Q channel's 4-bit gain code is trimmed against the I channel's, which is held at 8 (datasheet section 10).

```
 rf ─┬──► I channel: core + boost + lo_buffer + gain_load ◄── lop, lon (0 deg)
     │       outip, outin      ◄── itrim4..0, igain3..0 (8)
     └──► Q channel: core + boost + lo_buffer + gain_load ◄── loqp, loqn (90 deg after I)
             outqp, outqn      ◄── qtrim4..0, qgain3..0 (trimmed)
 iref ──► bias ──► rf (R_B), vbp (both boosts), vbn and vcm (both LO buffers)
```

Each trim array holds 13 res_xhigh_po units of 1.41 um by 49.87 um, each R_u / 4 with R_u about 294.8 kOhm (296 R_L). Bit 4 is four units in parallel, bit 3 two in parallel, bit 2 one unit, bit 1 two in series and bit 0 four in series, so the bits weigh 16, 8, 4, 2 and 1 times 1 / R_u. Code c switches c / R_u onto load_p and (31 - c) / R_u onto load_n, which spans -9.9% to +9.9% of load imbalance in steps of 0.64%. M1 carries 2 mA, of which the boost takes 0.9 mA and the switching pair 1.1 mA.

The core (M1, the switching pair and both trimmed loads) is drawn in common centroid, with 26 trim units and 4 dummies, and the LO buffer, the boost and the bias are drawn as a cell each. The mixers are simulated from the extractions of the core, the LO buffer and the bias. The boost signs off alone but stays a schematic in the mixers, because its extracted gate-drain coupling upsets the two-tone window after the LO starts (boost_extracted in `signoff/pending`). The wire loads between blocks stay estimated until the top cell is drawn.

## 1. Results

The figures below come from the whole `.ci/run` of commit 342518f on 2 cores, on a clean clone beside a copy of shared/, with an empty HOME and CI=true (the CI run). It closed with SIGNOFF PASS on every configuration, with every fault caught and 405 pytest cases passed. Every row of the specification is met. The mixer's figures come from the extracted core, LO buffer and bias with the boost as a schematic, so signoff's own table marks them "met on the schematic". The table gives each row's worst value, with the run of a0ac73e (every block but the core as a schematic) beside it, and > marks a bound.

| Row | Figure | Limit | Worst | Where | a0ac73e |
|---|---|---|---|---|---|
| function_tt | conversion gain, conv | at least 10 dB | 16.53 dB | tt | 16.55 dB |
| function | conversion gain, conv | at least 10 dB | 15.00 dB | fast | 15.03 dB |
| gain | conversion gain of the trimmed samples, 15 points | at least 10 dB | 14.92 dB | fast, sample 5 | 14.82 dB |
| iip3 | IIP3 of the trimmed samples, 15 points | at least -5 dBm | -0.07 dBm | slow, sample 2 | 0.09 dBm |
| iip2_trimmed | IIP2 after trim, five samples | at least 45 dBm | 49.2 dBm | tt, sample 5 | > 52.2 dBm |
| iip2_held | IIP2 with the tt code held, five samples | at least 35 dBm | 39.9 dBm | fast, sample 5 | 41.4 dBm |
| supply_current | supply current, LO running | at most 4 mA | 3.01 mA | tt | 3.01 mA |
| model_gain | model against transistor conversion gain | at most 0.5 dB | 0.079 dB | tt | 0.080 dB |
| iip2_band (stretch) | IIP2 after trim, 880 to 940 MHz, model | at least 40 dBm | 57.6 dBm | tt, sample 4 | 55.6 dBm |
| noise_figure (stretch) | DSB noise figure from 200 ohm, .noise with the switches frozen | at most 12 dB | 5.04 dB | fast | 5.03 dB |

The extracted blocks draw every sample's mismatch anew, so the trimmed figures of the two runs belong to other draws. The I/Q variant's rows are the project's own (`signoff/iq.toml`). The table gives them from the same run, with IIP2 codes 16 in both channels.

| Row | Figure | Limit | Worst | Where | a0ac73e |
|---|---|---|---|---|---|
| iq_function_tt | smaller channel gain, iqconv | at least 10 dB | 16.00 dB | tt | 16.03 dB |
| iq_gain | smaller channel gain, iqconv | at least 10 dB | 14.51 dB | fast | 14.53 dB |
| iq_gain_error | gain error after trim, five samples | at most 0.05 dB | 0.028 dB | tt, sample 4 | 0.023 dB |
| iq_gain_held | gain error with the tt code held, five samples | at most 0.07 dB | 0.037 dB | slow, sample 4 | 0.037 dB |
| iq_phase_tt | phase departure, no mismatch | at most 1 degree | 0.0017 degrees | tt | 0.0015 degrees |
| iq_phase_error | phase departure, five samples | at most 1 degree | 0.41 degrees | slow, sample 4 | 0.70 degrees |
| iq_irr | image rejection, five samples | at least 40 dB | 47.6 dB | slow, sample 4 | 44.3 dB |
| iq_supply | supply current, both LOs running | at most 6.5 mA | 5.63 mA | tt | 5.63 mA |

The drawn blocks sign off alone in the same run, each with no DRC violation, an LVS match and its row at tt, slow and fast.

| Configuration | Area (um2) | Row | Worst | Limit |
|---|---|---|---|---|
| core | 18009 | conversion gain with schematic surroundings | 15.02 dB at fast | at least 10 dB |
| lo_buffer | 1560 | peak differential swing at the switch gates | 0.489 V at fast | at least 0.4 V |
| boost | 1310 | boost current | 0.895 mA at slow | 0.45 to 1.5 mA |
| bias | 1768 | M1's gate voltage | 0.978 V at slow | 0.85 to 1.05 V |

![core, LO buffer, boost and bias layouts](doc/layout.png)

The [datasheet](doc/datasheet.md) gives the design and its figures in full.

## 2. Use

The project needs ngspice, OpenVAF, Magic, netgen, KLayout and taskset, the sky130A kit under `PDK_ROOT`, Python 3 with the packages of `requirements.txt` (numpy, pytest, gdstk and matplotlib), and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

```
make typical    # conv, supply, twotone and noise at tt
make test       # build, pytest, then signoff run on every configuration
```

Both check the tools and the kit first, stop at once naming any that is missing, and install the Python packages once. CI runs `make test` through `.ci/run`. It rebuilds from source, runs the pytest cases and then `signoff run` on each configuration in `signoff/`, side by side from six cores on and one after another below, and prints the logs and `signoff/pending`.

## 3. Verification

`signoff/mixer.toml` (kind models) includes an exact copy of the locked limits and lists `mixer_core` with its layout, so every row is judged on the extracted core. `signoff/core.toml` (kind analog) holds `mixer_core` alone to zero DRC errors, an LVS match, a C-only extraction and the conversion gain at three corners. `signoff/iq.toml` (kind models) judges the I/Q rows on the same core in both channels, against limits of the project's own. The mixer and I/Q configurations also list the LO buffer and the bias with their layouts. `signoff/lo_buffer.toml`, `signoff/boost.toml` and `signoff/bias.toml` (kind analog) each hold one drawn block to the same checks and one row at three corners, with the other blocks as schematics around it: the LO swing at the switch gates, the boost current from its own supply source under the running LO, and M1's gate voltage.

| Bench | Method | Rows |
|---|---|---|
| conv | 904 MHz at -30 dBm, code 16, one 4 MHz period | function_tt, function |
| supply | LO on, no RF, mean vdd current | supply_current |
| noise | .noise at 904 MHz with the switches frozen, an estimate | noise_figure |
| model | block sessions, then model and transistor conversion gain | model_gain |
| trim | the model's 32-code search on the sample's typical header, one two-tone run at the corner with that code, and at tt the band on the model | iip2_trimmed, iip2_held, gain, iip3, iip2_band |
| iqconv, iqsupply, iqtrim | both channels, the Q gain code from a 10 MHz short pass | the I/Q rows |
| twotone | two tones at code 16, no mismatch | none |

A sample's code is chosen on its typical header (the kit's tt_mm section with the sample's seed, 27 C, 1.8 V) and held at slow and fast. Every trim and iqtrim point runs that chain itself in its own run folder.

Four faults are planted, each as a patch applied to a copy, and all are caught in the CI run. switch_gates_one_phase ties both switch gates to one LO phase (function_tt, -68.4 dB). tail_wire_load_2p makes the tail's wire load 2 pF, which parts the model's gain from the transistors' by 0.40, 0.53 and 0.48 dB at fast, slow and tt (model_gain, caught at slow only, against 0.42, 0.55 and 0.51 dB and slow and tt at a0ac73e). trim_unit_wrong_output moves a bit-4 unit of load_n to load_p's output (the core's LVS). q_lo_swapped swaps the Q LO buffer's inputs (iq_phase_tt, 179.997 degrees).

## 4. CI time

CI aims at the specification's 30 minutes on 8 cores, and the plan allows 110 minutes on a 2-core machine. The table gives the clean-clone `.ci/run` of 342518f on 8 cores and on two (`taskset -c 0,1`), with that of a0ac73e, whose blocks beside the core were schematics. Busy CPU is read from /proc/stat for the cores that the run was given. Other simulations ran on cores 2 to 7 beside each 2-core run. Both runs of 342518f closed with SIGNOFF PASS on all six configurations and gave the same values.csv for the mixer and the I/Q mixer. The busy CPU of its 8-core run was not read, because the timing script was given the cores as a range, which its /proc/stat reader did not parse, and the command benches' run folders summed 109.8 CPU minutes there against 123.5 on two cores.

| Run | Wall time (min) | Busy CPU (min) | Configurations |
|---|---|---|---|
| 342518f, 8 cores | 21.7 | not read | side by side |
| 342518f, 2 cores | 74.1 | 140.7 | core and blocks beside iq (15.3 min), then mixer 57.3 min |
| a0ac73e, 8 cores | 22.0 | 132.0 | side by side |
| a0ac73e, 2 cores | 71.3 | 134.5 | core 0.9, iq 12.8 and mixer 56.1 min, one after another |

The next table gives the CPU minutes of the command benches, summed over their run folders' cpu_seconds.

| Item | Points | 342518f, 8 cores | 342518f, 2 cores | a0ac73e, 2 cores |
|---|---|---|---|---|
| trim at tt | 5 | 30.5 | 34.4 | 32.6 |
| trim held at slow | 5 | 30.7 | 33.4 | 34.1 |
| trim held at fast | 5 | 28.0 | 30.6 | 30.0 |
| model bench | 3 | 3.1 | 3.6 | 3.5 |
| mixer faults' command points | 3 | 3.3 | 3.4 | 3.0 |
| iqtrim | 15 | 14.2 | 18.0 | 18.8 |

The extracted LO buffer and bias cost little in the decks. On one machine, each run on a core of its own and side by side, the two-tone deck at tt (code 16, no mismatch) took 192 s from deck to log with every block but the core as a schematic and 194 s with the LO buffer and the bias extracted, and iqconv at tt 61 and 67 s. With the boost extracted as well, another such pair took 250 s against 207 s and 65 s against 62 s. The blocks' own configurations add about 3 minutes of single-threaded checks and short points, which on two cores run beside the I/Q configuration.

## 5. Records

The records too long for CI are make targets, each last run at the commit below. Those at 342518f ran on the extracted core, LO buffer and bias with the boost as a schematic. Those at a0ac73e and before had the other blocks as schematics and drew other mismatch, and those before a0ac73e also predate the segmented array and the 0.9 mA boost.

| Target | Commit | Result |
|---|---|---|
| `make bits` | a0ac73e | every bit within 0.56% of 2^k / R_u at tt, slow and fast, span at least plus and minus 9.54% (schematic) |
| `make trim-record` | 342518f | trimmed IIP2 equal to the CI run's, the model's line 1.38 to 1.77 times as steep as the transistors' |
| `make trim30` | 342518f | all 30 samples at 45.5 dBm or more, median 54.1 dBm |
| `make model-curve` | 342518f | model codes 17 and 9 against the transistors' best 17 and 10, model slope 1.60 and 1.38 times the transistors' on samples 1 and 2 |
| `make iq-trim` | 342518f | all ten channels at 50.0 dBm or more |
| `make block-timing` | a371037 | sample 4's code moves from 21 to 22 with settled sessions (extracted core) |
| `make settling` | 343a84c | a window 0.2 us later moves the trimmed IM2 by 0.06 to 0.27 uV at tt (extracted core) |
| `make crossings` | 97ce763 | gain at least 14.64 dB, tail at least 0.449 V at the six crossings (extracted core) |
| `make tempco` | d67c584 | held codes keep 55.7 dBm or more with the resistor's coefficient (schematic) |
| `make resolution` | 65dfaa2 | 2 us records agree with the 1 us figures |
| `make model-band` | c153ea0 | transistors at 54.9 dBm or more from 880 to 940 MHz on samples 1 and 2 (earlier model) |
| `make iq-before` | 7bba2cf | gain errors before the I/Q trim at slow and fast |

`make band` has not been run on its own. Its sessions run in every trim point at tt of the CI run.

## 6. Open items

Rows not met and parts not built stand in `signoff/pending` with their best figures, and CI prints that list. It holds the items below.

| Item | State |
|---|---|
| model_trim_line | The model's codes 17, 9, 29, 23 and 20 lie one to five codes from those of the transistors' line (18, 10, 30, 25 and 25), and its line is 1.38 to 1.77 times as steep (`make trim-record`, commit 342518f). Every trimmed sample still reads 49.2 dBm or more. |
| block_settling | The pair-IM2 block session opens its window before the mixer has settled (`make block-timing`, commit a371037). Settling it in CI has not been tried. |
| boost_extracted | The drawn boost signs off alone, but its extracted t-to-vbp coupling kicks vbp when the LO starts and buries the trimmed IM2 under the two-tone drift read, so the mixers simulate its schematic (design note 38). |

The [design review](doc/design_review.rst) lists its findings and what covers each, and the [design notes](doc/design_notes.md) the design failures met, with causes and fixes. Not run so far: the tempco run on the extracted core or with the model's codes, the crossings with mismatch or with the two-tone, trim or model benches, and the band edges on the transistors for samples 3 to 5.
