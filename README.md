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

Each trim array holds 13 res_xhigh_po units of 1.41 um by 49.87 um, each R_u / 4 with R_u about 294.8 kOhm (296 R_L). Bit 4 is four units in parallel, bit 3 two in parallel, bit 2 one unit, bit 1 two in series and bit 0 four in series, so the bits weigh 16, 8, 4, 2 and 1 times 1 / R_u. Code c switches c / R_u onto load_p and (31 - c) / R_u onto load_n, which spans -9.9% to +9.9% of load imbalance in steps of 0.64%. Bit k's PMOS switch is 2^k unit switches wide.

The core (M1, the switching pair and both trimmed loads) is drawn in common centroid, with 26 trim units and 4 dummies, and simulated from its extraction. The boost, the LO buffer and the bias stay schematic, with estimated wire loads.

## 1. Results

The figures below come from the whole `.ci/run` of commit bcac11e on 8 cores, on a clean clone beside a copy of shared/, with an empty HOME and CI=true (the CI run). It closed with SIGNOFF PASS on core, mixer and iq, with every fault caught and 405 pytest cases passed. It predates the segmented array (31 units of 0.35 um by 40 um a load). Every row of the specification is met. The mixer's figures come from the extracted core with the boost, the LO buffer and the bias as schematics, so signoff's own table marks them "met on the schematic". The table gives each row's worst value.

| Row | Figure | Limit | Worst | Where | From |
|---|---|---|---|---|---|
| function_tt | conversion gain, conv | at least 10 dB | 16.59 dB | tt | extracted core |
| function | conversion gain, conv | at least 10 dB | 15.16 dB | fast | extracted core |
| gain | conversion gain of the trimmed samples, 15 points | at least 10 dB | 15.02 dB | fast, sample 3 | extracted core, code from the model |
| iip3 | IIP3 of the trimmed samples, 15 points | at least -5 dBm | -0.49 dBm | tt, sample 3 | extracted core, code from the model |
| iip2_trimmed | IIP2 after trim, five samples | at least 45 dBm | 49.8 dBm | tt, sample 3 | extracted core, code from the model |
| iip2_held | IIP2 with the tt code held, five samples | at least 35 dBm | 45.9 dBm | slow, sample 3 | extracted core, code from the model |
| supply_current | supply current, LO running | at most 4 mA | 3.02 mA | tt | extracted core |
| model_gain | model against transistor conversion gain | at most 0.5 dB | 0.078 dB | fast | model and extracted core |
| iip2_band (stretch) | IIP2 after trim, 880 to 940 MHz | at least 40 dBm | 61.3 dBm | tt, sample 5 | model |
| noise_figure (stretch) | DSB noise figure from 200 ohm, estimate | at most 12 dB | 5.01 dB | fast | .noise with the switches frozen, extracted core |

The I/Q variant's rows are the project's own (`signoff/iq.toml`). The table gives them and the core's checks from the same run, with IIP2 codes 16 in both channels.

| Row | Figure | Limit | Worst | Where | From |
|---|---|---|---|---|---|
| iq_function_tt | smaller channel gain, iqconv | at least 10 dB | 16.06 dB | tt | extracted core |
| iq_gain | smaller channel gain, iqconv | at least 10 dB | 14.65 dB | fast | extracted core |
| iq_gain_error | gain error after trim, five samples | at most 0.05 dB | 0.022 dB | tt, sample 2 | extracted core |
| iq_gain_held | gain error with the tt code held, five samples | at most 0.07 dB | 0.024 dB | slow, sample 2 | extracted core |
| iq_phase_tt | phase departure, no mismatch | at most 1 degree | 0.0044 degrees | tt | extracted core |
| iq_phase_error | phase departure, five samples | at most 1 degree | 0.75 degrees | slow, sample 4 | extracted core |
| iq_irr | image rejection, five samples | at least 40 dB | 43.6 dB | slow, sample 4 | extracted core |
| iq_supply | supply current, both LOs running | at most 6.5 mA | 5.66 mA | tt | extracted core |
| core drc, lvs, pex | `mixer_core` alone | no violation, match | no violation, 101 devices and 13 ports match, 424.9 fF of wiring | | drawn core |
| core function | conversion gain of the core with schematic surroundings | at least 10 dB | 15.16 dB | fast | extracted core |

![mixer_core layout](doc/layout.png)

The [datasheet](doc/datasheet.md) gives the design and its figures in full.

## 2. Use

The project needs ngspice, OpenVAF, Magic, netgen, KLayout and taskset, the sky130A kit under `PDK_ROOT`, Python 3 with the packages of `requirements.txt` (numpy, pytest, gdstk and matplotlib), and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

```
make typical    # conv, supply, twotone and noise at tt
make test       # build, pytest, then signoff run on every configuration
```

Both check the tools and the kit first, stop at once naming any that is missing, and install the Python packages once. CI runs `make test` through `.ci/run`. It rebuilds from source, runs the pytest cases and then `signoff run` on each configuration in `signoff/`, side by side from six cores on and one after another below, and prints the logs and `signoff/pending`. Records too long for CI are make targets, named in the datasheet with their commits.

## 3. Verification

`signoff/mixer.toml` (kind models) includes an exact copy of the locked limits and lists `mixer_core` with its layout, so every row is judged on the extracted core. `signoff/core.toml` (kind analog) holds `mixer_core` alone to zero DRC errors, an LVS match, a C-only extraction and the conversion gain at three corners. `signoff/iq.toml` (kind models) judges the I/Q rows on the same core in both channels, against unlocked limits of the project's own. The benches are listed below.

| Bench | Method | Rows |
|---|---|---|
| conv | 904 MHz at -30 dBm, code 16, one 4 MHz period | function_tt, function |
| supply | LO on, no RF, mean vdd current | supply_current |
| noise | .noise at 904 MHz with the switches frozen, an estimate | noise_figure |
| model | block sessions, then model and transistor conversion gain | model_gain |
| trim | the model's 32-code search on the sample's typical header, then one two-tone run at the corner with that code, and at tt the band on the model | iip2_trimmed, iip2_held, gain, iip3, iip2_band |
| iqconv, iqsupply, iqtrim | both channels, the Q gain code from a 10 MHz short pass | the I/Q rows |
| twotone | two tones at code 16, no mismatch | none, `make typical` and records only |

A sample's code is chosen on its typical header (the kit's tt_mm section with the sample's seed, 27 C, 1.8 V) and held at slow and fast. Every trim and iqtrim point runs that typical chain itself in its own run folder, and no point reads another's result. The trim, model and iqtrim benches stop when a run draws another mismatch than the sessions that feed it. The two-tone post counts the output's drift in its floor and prints a figure that the floor could set as a bound.

Four faults are planted, each as a patch applied to a copy, and all are caught in the CI run. switch_gates_one_phase ties both switch gates to one LO phase (function_tt). tail_wire_load_2p types the tail's wire load as 2 pF in place of 20 fF, which parts the model's gain from the transistors' by 0.56 to 0.67 dB (model_gain). trim_unit_wrong_output puts one trim unit's output on the wrong load (the core's LVS). q_lo_swapped swaps the Q LO buffer's inputs (iq_phase_tt, -179.999 degrees).

## 4. CI time

CI aims at the specification's 30 minutes on 8 cores, and the plan's section 5 allows 110 minutes on a 2-core machine, whose CI stops at 120. The table gives each command bench's CPU minutes, summed over its run folders, and the whole run's time. The CI run was not made on two cores, so that column is the clean-clone `.ci/run` of 6fa9844 (`taskset -c 0,1`), whose held window at fast opened 0.2 us earlier. The decks that signoff runs itself were not summed.

| Item | Points | 8 cores, bcac11e | 2 cores, 6fa9844 |
|---|---|---|---|
| trim at tt | 5 | 55.6 | 60.4 |
| trim held at slow | 5 | 59.6 | 58.2 |
| trim held at fast | 5 | 57.7 | 46.9 |
| model bench | 3 | 8.0 | 6.2 |
| mixer faults' command points | 3 | 6.8 | 5.5 |
| iqtrim | 15 | 51.5 | 48.4 |
| busy CPU of the whole run | | 266.1 | 248.3 |
| wall time | | 40.1 min | 130.5 min |

Design note 32 compares them with earlier runs.

## 5. Open items

Rows not met and parts not built stand in `signoff/pending` with their best figures, and CI prints that list. It holds the items below.

| Item | State |
|---|---|
| model_trim_line | The model's code is the transistors' nearest on samples 1, 2 and 5 only, and its trim line is 0.82 to 1.29 times the transistors' against an aim of 10% (`make trim-record`, commit 343a84c), after sixteen recorded attempts (design notes 15 and 27). |
| block_settling | The pair-IM2 block session opens its window before the mixer has settled. Settling it moves sample 4's model code from 21 to 22 (`make block-timing`, commit a371037), and has not been tried in CI. |
| iq_iip2_trim | The Q channel of sample 3 reads 44.0 dBm at code 0, the end of its trim range (`make iq-trim`, commit 66552be). |
| ci_time | CI is over 30 minutes on 8 cores and 110 on two (section 4). The 2-core run of 621aa5b took 150.5 minutes (design review R33). |

The records outside CI predate the segmented array and have not been repeated on it. Not run so far: `make band` on its own, the tempco run on the extracted core or with the model's codes, the crossings with mismatch or with the two-tone, trim or model benches, and the band edges on the transistors for samples 3 to 5. The [design review](doc/design_review.rst) lists its findings and what covers each, and the [design notes](doc/design_notes.md) the design failures met, with causes and fixes.
