# meilo-mixer

meilo-mixer is the I-channel single-balanced downconversion mixer of a sub-GHz direct-conversion receiver on SKY130, for a 900 MHz LO, a 1.62 to 1.98 V supply and -40 to 85 C. Its main figure is IIP2 after trim. Each RC load is paralleled by a 5-bit binary-weighted array of switched res_xhigh_po units, and the trim code sets a deliberate load imbalance that cancels the circuit's own even-order asymmetry (Kivekäs et al., Calibration Techniques of Active BiCMOS Mixers, Section III). A Verilog-A model, fitted to block benches on each sample's own netlist, picks the code, and the transistors confirm it.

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
  trim4..trim0 ──► load_p (c units on), load_n (31 - c units on)
```

The I/Q variant `mixer_iq` puts two such channels, each with a gain load added on its outputs, on one RF gate and one bias block. The Q LO lags the I LO by 90 degrees, and the Q channel's 4-bit gain code is trimmed against the I channel's, which is held at 8 (datasheet section 10).

```
 rf ─┬──► I channel: core + boost + lo_buffer + gain_load ◄── lop, lon (0 deg)
     │       outip, outin      ◄── itrim4..0, igain3..0 (8)
     └──► Q channel: core + boost + lo_buffer + gain_load ◄── loqp, loqn (90 deg after I)
             outqp, outqn      ◄── qtrim4..0, qgain3..0 (trimmed)
 iref ──► bias ──► rf (R_B), vbp (both boosts), vbn and vcm (both LO buffers)
```

The core (M1, the switching pair and both trimmed loads) is drawn in common centroid and simulated from its extraction. The boost, the LO buffer and the bias stay schematic, with estimated wire loads.

## Results

Every row of the specification is met in the whole `.ci/run` of commit bcac11e on a clean clone beside a copy of shared/, with an empty HOME and CI=true (the CI run), where `signoff run` closed with SIGNOFF PASS on all three configurations on 8 cores; it was not run on two cores. Its values.csv differs from that of the CI run of 6fa9844 only in the held two-tone figures at fast, whose window now opens at 0.45 us (design note 30): the held IIP2, IIP3 by at most 0.009 dB and gain by at most 0.00002 dB. That of 6fa9844, which ran on 8 cores and on two, differs from the CI run of 3658763 only in the held two-tone figures at slow, whose window opens at 0.35 us (design note 28): the held IIP2, IIP3 by at most 0.005 dB and gain by at most 0.00002 dB. That of 3658763 differs from the CI run of a371037, which most of the datasheet's figures name, only in the conv and model_gain figures, which moved by at most 0.0011 dB when conv's settling was cut to 0.1 us (design note 26). The table gives each row's worst value and where it occurs. The mixer's figures come from the extracted core with the boost, the LO buffer and the bias as schematics, so signoff's own table marks them "met on the schematic". A figure marked > is a bound.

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

The I/Q variant's rows are the project's own, in `signoff/iq.toml`, and all are met in the CI run (SIGNOFF PASS, fault caught). The figures at the 10 MHz output come from iqtrim's short pass with each sample's gain code, and the IIP2 codes are 16 in both channels.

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

The two-tone post counts the output's drift across its window in the floor. At slow the bias nodes still recover 0.25 us after the LO starts and the record read 9 to 18 uV of drift there, so the held record at slow opens its window at 0.35 us, and four of its five figures are measured, not bounds (datasheet section 9, design note 28). At fast the read rings from one start to the next, so the held record there opens at 0.45 us, and four of its five figures are measured; sample 5 is still a bound at 65.3 dBm (design note 30).

The four planted faults are caught: switch_gates_one_phase by function_tt, tail_wire_load_2p by model_gain, trim_unit_wrong_output by LVS and q_lo_swapped by iq_phase_tt.

![mixer_core layout](doc/layout.png)

The two commands below do their own set-up: they install the Python packages once and stop at once, naming it, if a tool or the kit is missing.

```
make typical    # conv, supply, twotone and noise at tt
make test       # build, pytest, then signoff run on every configuration
```

The datasheet, [doc/datasheet.md](doc/datasheet.md), describes the circuit, its ports and its figures at every corner, the IIP2 trim, the layout, the Verilog-A model and the known limitations. This file covers how the project is built, run and signed off.

## 1. Use

The project needs ngspice, OpenVAF, Magic, netgen and KLayout, the sky130A kit under `PDK_ROOT`, Python 3 with numpy, pytest, gdstk and matplotlib, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages of `requirements.txt` into the first `python3` on the path, once (stamped in `build/requirements.stamp`, as for every command below), then builds the gm/ID tables, the core's GDS (`make gds`) and the model (`make osdi`, OpenVAF into `build/model/mixer.osdi`) |
| `make typical` | checks the tools and the sky130A kit under `PDK_ROOT` (`make tools`, as `make test` and the bench commands below do) and stops at once naming any that is missing, then runs conv, supply, twotone and noise at tt and prints their figures |
| `make test` | checks the tools, rebuilds, runs the pytest cases, then `signoff run` on every configuration in `signoff/`, each into `build/logs/NAME.log`, side by side from six cores on and one after another below; it prints the logs one after another, fails if any run failed, then prints `signoff/pending` |
| `make trim` | the trim bench on the five mismatch samples at tt |
| `make trim-record` | the trim record of the five samples at tt, with the transistor search, code 16 and the trim line, summarized in `signoff/records/trim_record.md` |
| `make trim30` | the CI trim of 30 fixed-seed samples at tt, summarized in `signoff/records/trim30.md` with an IIP2 histogram |
| `make band` | the band's running-LO sessions and model alone on the five samples at tt, as the trim points at tt run them |
| `make resolution` | the trim of the five samples at tt on 2 us records |
| `make settling` | one 1.65 us two-tone run at the model's code for samples 1 to 3 at tt and 1 and 2 at slow, read from windows starting at 0.25 to 0.65 us |
| `make block-timing` | the model's code and parameters on the five samples at tt from the CI block sessions, with the LO run 0.4 us longer first, and without the gate tones |
| `make iq-before` | the iqtrim bench at slow and fast on the five samples, with a window at gain code 8 before the step to the held code |
| `make iq-trim` | each channel of `mixer_iq` trimmed for IIP2 on the five samples at tt, from block sessions on that channel and the model's search, and confirmed in one two-tone run of both channels, summarized in `signoff/records/iq_trim.md` |
| `make crossings` | conv and supply at the six corner crossings |
| `make tempco` | held-code IIP2 at slow and fast with the kit's res_xhigh_po coefficient |
| `make model-curve` | model IIP2 at all 32 codes against transistor two-tone runs at six codes, samples 1 and 2 at tt |
| `make model-band` | model against transistors at LO 880 and 940 MHz, samples 1 and 2 at tt |
| `make plots` | the datasheet's PNGs from a CI run (`RUN=`) and the model-curve record, and the layout picture (needs `PYTHON_EXE` with klayout) |

CI runs `.ci/run`, which installs make and pip from the distribution if either is missing and calls `make test`, so the packages and the tool check come from the Makefile alone.

## 2. Verification

Every row of the specification is held in `signoff/mixer.toml`, a configuration of kind models that includes an exact copy of the locked limits and lists `mixer_core` with its layout, so every row is judged on the extracted core. `signoff/core.toml`, of kind analog, lists `mixer_core` alone and holds it to zero DRC errors, an LVS match, a C-only extraction and the conversion gain at three corners. `signoff/iq.toml`, of kind models, holds the I/Q variant's rows on the same extracted core in both channels. Its limits are the project's own (`signoff/iq.limits.toml`), with the mixer's three corners, and are not locked. signoff's own table marks the mixer's rows "met on the schematic", because the boost, the LO buffer and the bias have no layout, while each run's netlist holds the extracted core with its 198 wiring capacitors.

| Bench | Kind | Stimulus and method | Figures |
|---|---|---|---|
| conv | deck | 904 MHz at -30 dBm, code 16, 0.15 us settling and one 4 MHz period | gain_db, tail_min_v, switch_share, iref_v |
| supply | deck | LO on, no RF, mean vdd current over 90 LO periods after 100 ns | idd_ma, iref_v |
| twotone | deck, `make typical` and records only | 904 and 905 MHz at -25 dBm each, code 16, 1 us window after 0.25 us | gain_db, iip3_dbm, iip2_dbm with its bound flag, offset_mv, floor_dbc with the drift read, the IM2 phasor |
| noise | deck | .noise at 904 MHz with the switches frozen, an estimate | nf_dsb_db |
| model | command | block benches without the tail tones, then the model's and the transistors' conversion gain | gain_error_db with both gains, the model's parameters |
| trim | command | block benches and the model's 32-code search on the sample's typical header, then one two-tone run at this corner with the model's code, its window from 0.35 us at slow; at tt also the running LO at 880, 920 and 940 MHz and the model there at that code | code, gain_db, iip3_dbm, iip2_dbm, offset_after_mv, floor_dbc, drift_uv, the IM2 phasor, the model's IIP2 and offset at its code and at code 16, and at tt iip2_band_min_dbm |
| iqconv | deck, I/Q | 904 MHz at -30 dBm at the shared gate, IIP2 codes 16, gain codes 8, 0.15 us settling and one 4 MHz period | gain_i_db, gain_q_db, gain_min_db, gain_error_db, phase_departure_deg, phase_error_deg, irr_db, tail_min_i_v, tail_min_q_v |
| iqsupply | deck, I/Q | both LOs on, no RF, mean vdd current over 90 LO periods after 100 ns | idd_ma |
| iqtrim | command, I/Q | a short pass at 910 MHz on the sample's typical header and an .ac of the Q output load give the Q gain code, then the same short pass at this corner with that code | gain_code, step_db and step_dc_db, gain_error_db, phase_departure_deg, phase_error_deg, irr_db |

A sample's code is chosen on its typical header and held at slow and fast. Every trim point therefore runs the block sessions and the model's 32-code search on a typical header of its own (the kit's tt_mm section with the sample's seed, 27 C and 1.8 V), in its own run folder, and so does every iqtrim point with its typical pass and output load. No point reads a result that another point or an earlier run computed, so a held point's cost includes the sample's whole typical chain. The trim point at tt also runs the band: the running LO at 880, 920 and 940 MHz on its own header and the model at the chosen code at each, and the stretch row iip2_band reads its iip2_band_min_dbm. `make band` runs the same sessions alone.

No row reads the twotone bench, because gain and IIP3 are judged on the trim bench's fifteen two-tone runs (five samples at each corner, each with the code it holds), so `signoff run` notes it as not run. signoff's own table of the CI run counts 15 values each for gain and iip3.

The two-tone post reads the differential output's drift across its window, as the mean over the window's last 50 ns less the mean over the 50 ns before it, and counts the leak |D| / pi that such a drift puts into the 1 MHz IM2 bin in the floor. A figure that the mixer's settling could set is then printed as a bound.

The command benches write their own decks. They leave out every schematic cell that signoff's netlist supplies, so the drawn core is never replaced by its schematic, and they load the model through a `.spiceinit` of their own. The block benches are the bench fixture with the core's tail and gates brought out as pins, so each sample keeps its own mismatch draw. The trim, model and iqtrim benches stop with an error when a run draws another mismatch than the block sessions or typical pass that feed it, comparing the delvto of M1R (in bias) and of the LO pair device MLP. At slow and fast the corner's run prints the corner's threshold shift as well as the draw, so the point reads that shift from two operating points of the fixture with the kit's mismatch switched off, one on each header, and compares the draws less that shift. A point that passes prints same_draw = 1.

Four faults are planted, each as a patch applied to a copy. switch_gates_one_phase ties both switch gates to one LO phase and is caught by function_tt. tail_wire_load_2p types the tail's wire load as 2 pF in place of 20 fF, which moves the model's tail pole from 27 to about 206 ps and its gain with it, and is caught by model_gain, because the model's gain then parts from the transistors' by 0.56 to 0.67 dB (the CI run). trim_unit_wrong_output, in `signoff/core.toml`, puts one unit's output on the wrong load and is caught by LVS. q_lo_swapped, in `signoff/iq.toml`, swaps the Q LO buffer's inputs, so the Q output lags the I output, and is caught by iq_phase_tt (a departure of -179.999 degrees).

The records outside CI use configurations in `signoff/records/`, which include the locked rows. `make model-band` and `make band` therefore also print the iip2_band row as not measured, because it reads the trim bench.

The times below are read from the run folders of the clean-clone CI run of 3658763 on 8 cores, with eight runs side by side and one ngspice thread a run, and the two-tone row also from that of 6fa9844. Runs that the command benches make are timed by their own CPU seconds (each folder's cpu_seconds), and decks that signoff runs by the wall time from deck to log.

| Run | CPU time |
|---|---|
| conv, extracted core | 76 to 83 s |
| one two-tone run (1.25 us, 1.35 us at slow from 6fa9844), extracted core | 366 to 371 s at tt, 389 to 406 s at slow, 322 to 338 s at fast (3658763); 377 to 398 s at tt, 440 to 456 s at slow, 350 to 391 s at fast (6fa9844) |
| block sessions of one trim point, on its typical header | running LO 32 to 42 s, held 3 to 5 s, tail tones at two codes 83 to 108 s, gate tones 44 to 54 s |
| the model's 32-code search | 48 to 58 s |
| the band's running LO at one frequency | 19 to 22 s |
| the corner's draw shift, two operating points | under 1 s |
| core drc, lvs and pex together | 11 s |

The whole `.ci/run` of commit bcac11e, whose held record at fast opens its window 0.2 us later, was run in the same way on 8 cores only, with no other simulation on the machine. It closed with SIGNOFF PASS on core, mixer and iq, with every fault caught and 405 pytest cases passed, in 40.1 minutes of wall time and 266.1 busy CPU minutes. The core's checks ended after 3.3 minutes, the I/Q configuration after 36.8 and the mixer after 40.0. Its trim points took 55.6, 59.6 and 57.7 CPU minutes at tt, slow and fast, against 58.2, 58.5 and 52.2 in the run of 6fa9844, the model bench 8.0 against 7.2, the mixer faults' command points 6.8 against 6.9, and iqtrim 51.5 against 42.1 with its decks unchanged. The later window at fast adds 0.2 us to each of the five fast runs of 1.25 us, about 5 CPU minutes, and the rest of the rise is the machine's speed again (iqtrim 22% slower, the tt points 4% faster). A 2-core run of bcac11e was not made: at the 2-core runs' 0.53 minutes of wall time a busy CPU minute it would take about 140 minutes (an estimate, not a run), over the 120 of a 2-core machine's CI.

The whole `.ci/run` of commit 6fa9844, whose held record at slow opens its window 0.1 us later, was run in the same way, once on 8 cores and once on two, with no other simulation on the machine. Both closed with SIGNOFF PASS on core, mixer and iq, with every fault caught and 401 pytest cases passed, and gave the same values.csv. On 8 cores it took 38.2 minutes of wall time and 248.2 busy CPU minutes. The core's checks ended after 1.3 minutes, the I/Q configuration after 30.2 and the mixer after 36.8. Its trim points took 58.2, 58.5 and 52.2 CPU minutes at tt, slow and fast, against 57.1, 52.5 and 46.0 in the run of 3658763. The later window adds 0.1 us to each of the five slow runs of 1.25 us, about 3 CPU minutes, and decks that did not change took 2 to 21% more CPU than in the run of 3658763 (the fast two-tone runs 31.0 against 27.6 CPU minutes, iqtrim 42.1 against 34.9), so most of the rise is the machine's speed. On two cores (`taskset -c 0,1`, configurations one after another) it took 130.5 minutes and 248.3 busy CPU minutes, over the 120 minutes of a 2-core machine's CI. The core's checks took 1.8 minutes, the I/Q configuration 32.1 against 24.3 in the 2-core run of 3658763 and the mixer 94.9 against 88.9. Decks that did not change ran slower than in that run: the iqtrim decks took 48.4 CPU minutes against 35.0 and the trim points at tt 60.4 against 55.1, and the trim points at fast 46.9 against 45.2, so the machine ran 4 to 38% slower than then, and the slow window's 3 CPU minutes add about 1.5 minutes on two cores.

The shares of the command benches in the runs of 6fa9844, summed over the cpu_seconds of their points' run folders, are below. The decks that signoff runs itself (conv, supply, noise, iqconv, iqsupply, the core's conv and the I/Q fault's iqconv) were not summed for this run; in the run of 3658763 they took about 20 CPU minutes on 8 cores (table below), and the rest of each total is theirs and the build's.

| Item | Points | CPU minutes, 8 cores | CPU minutes, 2 cores |
|---|---|---|---|
| trim at tt | 5 | 58.2 | 60.4 |
| trim held at slow, window from 0.35 us | 5 | 58.5 | 58.2 |
| trim held at fast | 5 | 52.2 | 46.9 |
| model bench | 3 | 7.2 | 6.2 |
| mixer faults' command points | 3 | 6.9 | 5.5 |
| iqtrim | 15 | 42.1 | 48.4 |
| busy CPU of the whole run (/proc/stat) | | 248.2 | 248.3 |

The whole `.ci/run` of commit 3658763 was run on a clean clone beside a copy of shared/, with an empty HOME and CI=true, once on 8 cores and once on two (`taskset -c 0,1`), with no other simulation on the machine, but for a few seconds of checks on other cores during the 2-core run. Both closed with SIGNOFF PASS on core, mixer and iq, with every fault caught and 387 pytest cases passed, and gave the same values.csv.

On 8 cores the run took 35.4 minutes of wall time, and the machine was busy for 225.4 CPU minutes (read from /proc/stat). The build and the pytest cases took the first 1.4 minutes. The core and the mixer then ran on cores 0 to 5 and the I/Q configuration on cores 6 and 7 beside them. The core's checks took 1.4 minutes, the I/Q rows 23.0 minutes and its fault 1.9, and the mixer's rows 31.8 minutes and its faults 2.3.

On two cores the run took 115.9 minutes, 5.9 more than the 110 that the plan allows and inside the 120 of a 2-core machine's CI. Below six cores the Makefile runs the configurations one after another, each on both cores, so no core ran two simulations. The build and the pytest cases took the first 1.2 minutes, the core's checks 1.5 minutes, the I/Q rows 22.4 minutes and its fault 1.9, and the mixer's rows 82.7 minutes and its faults 6.2. A fault gets half of the cores, so during the mixer's faults one core ran the model fault's three points one after another while the other had finished the function fault. The machine was busy for 219.1 CPU minutes.

The table gives each item's share, summed over the ngspice runs in its points' run folders.

| Item | Points | CPU minutes, 8 cores | CPU minutes, 2 cores |
|---|---|---|---|
| trim at tt: block sessions, 32-code search, band's running LO and model at 880, 920 and 940 MHz, two-tone | 5 | 57.1 | 55.1 |
| trim held at slow: block sessions and search on the typical header, draw shift, two-tone at slow | 5 | 52.5 | 52.0 |
| trim held at fast: the same, two-tone at fast | 5 | 46.0 | 45.2 |
| model bench | 3 | 6.1 | 6.2 |
| conv, supply and noise | 7 | 4.5 | 2.8 |
| core conv | 3 | 3.9 | 2.2 |
| mixer faults, function_tt once and model_gain at three corners | 4 | 7.4 | 6.8 |
| iqconv | 3 | 7.4 | 6.6 |
| iqsupply | 1 | 1.6 | 1.1 |
| iqtrim: typical pass and load, then the corner's pass and load (at tt only where the code is not 8) and draw shift | 15 | 34.9 | 35.0 |
| fault q_lo_swapped, one iqconv run | 1 | 1.9 | 1.9 |
| build, pytest, core drc, lvs and pex | | about 2.2 | about 2.1 |
| total | | about 225.4 | about 217.1 |

The conv, supply, noise, iqconv and iqsupply decks are timed by wall time, which on 8 cores includes waiting for a busy core, so their shares fall on two cores. The rest are CPU seconds.

Every trim point runs its sample's block sessions (about 3.0 CPU minutes) and the model's 32-code search (about 0.9) on its own typical header, so a held point at slow or fast costs the whole typical chain as well as its two-tone run, and every iqtrim point runs its own typical pass. Against the clean-clone run of adc37a8 made on the same machine the same day (28.0 minutes and 181.2 CPU minutes, failing only the lock, which had changed), that is about 45 CPU minutes more. The clean-clone run of 9772a28, with every point on its own and nothing shortened yet, took 35.6 minutes and 230.3 CPU minutes, and its values.csv equals that of adc37a8 byte for byte (design note 26).

CI is therefore over the plan's 200 CPU minutes and the specification's 30 minutes on 8 cores, and over the 110 minutes that the plan allows on two cores. The run of 3658763 was inside a 2-core machine's 120 minutes, and that of 6fa9844, on a slower day, was not (130.5 minutes); that of bcac11e took 266.1 CPU minutes on 8 cores, which puts a 2-core run near 140 minutes by the same ratio (an estimate, not a run). Of the levers in sight only 0.1 us of settling for conv and iqconv held its figures. The two-tone's and the block sessions' doubled step and both cheaper model searches moved figures or codes, and 50 ns of settling for the I/Q short pass moved two phase departures at slow by more than 0.02 degrees (design note 26). The machine's speed also moves between runs by more than those levers save: the clean-clone run of 4205cf8, with the same trim decks, took 16 to 20% more CPU for its two-tone runs than the run of 9772a28, and 41.6 minutes and 261.7 CPU minutes. ci_time stands in `signoff/pending` with these figures.

## 3. Open items

Rows not met yet and parts not built yet stand in `signoff/pending` with their best figures, and CI prints that list. Every row of the specification is met in the CI run. The open items are the Q channel of sample 3 in the I/Q variant, which reads 44.0 dBm at the end of its trim range in `make iq-trim` (the I/Q rows themselves run with IIP2 codes 16), the model's trim line, whose slope is 0.82 to 1.29 times the transistors' on the five samples against an aim of 10% and whose code is the transistors' nearest on samples 1, 2 and 5 only, after eleven more attempts at the model that put no more samples on it (design note 27), the block sessions, which open their windows before the mixer has settled (datasheet sections 4 and 9), and CI's time, which is over its budget on 8 cores since every point runs its own typical chain (section 2).

The records outside CI are recorded here with their commits. `make model-curve` and `make settling` ran at commit 343a84c, on the settled bench and the present model. `make trim-record` ran at commit 343a84c and again at commit 410bdc3, which gave the same record. `make block-timing` ran at commit a371037. `make trim30` ran at commit 410bdc3 and trimmed 30 samples, all at 45 dBm or more (minimum 45.7, median 57.4 dBm, 21 at 55 dBm or more, 8 at 60 dBm or more, 10 figures printed as bounds), with the transistor search beside the model on every sample, summarized in `signoff/records/trim30.md` and drawn in `doc/trim30.png`. Its figures and codes equal those of its run at commit a371037. The model's code lies within one code of the search's on 17 of 30 samples, none of which reads under 54.2 dBm, and the six samples under 50 dBm are all among the 13 where the two differ by two codes or more (design note 31). The twotone bench at the three corners (`signoff sim signoff/mixer.toml twotone --corner tt,slow,fast`) ran at commit a371037 for the datasheet's section 3.1 and its corners plot. `make model-band`, `make resolution`, `make crossings` and `make tempco` were last run on earlier commits (datasheet sections 3.3, 5, 8.3 and 9), before the mixer was made to settle, and were not repeated.

`make model-curve` was not rerun: the model and the decks that it runs are unchanged since commit 343a84c, and the trim record, which runs the same model search on its own, gave the same figures at 410bdc3. `make band` is new and has not been run on its own; its sessions run in every trim point at tt of the CI run. The records above were not rerun after the store's removal, which changed no deck that they write. Not run so far: the tempco run on the extracted core or with the model's codes, the crossings with mismatch or with the two-tone, trim or model benches, and the band edges on the transistors for samples 3 to 5. The design review's findings and their coverage are in doc/design_review.rst, and the design failures met, with their causes and fixes, in doc/design_notes.md.
