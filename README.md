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

The core (M1, the switching pair and both trimmed loads) is drawn in common centroid and simulated from its extraction. The boost, the LO buffer and the bias stay schematic, with estimated wire loads.

FILL_RESULTS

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
| `make test` | checks the tools, rebuilds, runs the pytest cases, then `signoff run` on every configuration in `signoff/` side by side, each into `build/logs/NAME.log`; it prints the logs one after another, fails if any run failed, then prints `signoff/pending` |
| `make trim` | the trim bench on the five mismatch samples at tt |
| `make trim-record` | the trim record of the five samples at tt, with the transistor search, code 16 and the trim line, summarized in `signoff/records/trim_record.md` |
| `make trim30` | the CI trim of 30 fixed-seed samples at tt, summarized in `signoff/records/trim30.md` with an IIP2 histogram |
| `make resolution` | the trim of the five samples at tt on 2 us records |
| `make crossings` | conv and supply at the six corner crossings |
| `make tempco` | held-code IIP2 at slow and fast with the kit's res_xhigh_po coefficient |
| `make model-curve` | model IIP2 at all 32 codes against transistor two-tone runs at six codes, samples 1 and 2 at tt |
| `make model-band` | model against transistors at LO 880 and 940 MHz, samples 1 and 2 at tt |
| `make plots` | the datasheet's PNGs from a CI run (`RUN=`) and the model-curve record, and the layout picture (needs `PYTHON_EXE` with klayout) |

CI runs `.ci/run`, which installs make and pip from the distribution if either is missing and calls `make test`, so the packages and the tool check come from the Makefile alone.

## 2. Verification

Every row of the specification is held in `signoff/mixer.toml`, a configuration of kind models that includes an exact copy of the locked limits and lists `mixer_core` with its layout, so every row is judged on the extracted core. `signoff/core.toml`, of kind analog, lists `mixer_core` alone and holds it to zero DRC errors, an LVS match, a C-only extraction and the conversion gain at three corners. signoff's own table marks the mixer's rows "met on the schematic", because the boost, the LO buffer and the bias have no layout, while each run's netlist holds the extracted core with its 198 wiring capacitors.

| Bench | Kind | Stimulus and method | Figures |
|---|---|---|---|
| conv | deck | 904 MHz at -30 dBm, code 16, 0.25 us settling and one 4 MHz period | gain_db, tail_min_v, switch_share, iref_v |
| supply | deck | LO on, no RF, mean vdd current over 90 LO periods after 100 ns | idd_ma, iref_v |
| twotone | deck | 904 and 905 MHz at -25 dBm each, code 16, 1 us window after 0.25 us | gain_db, iip3_dbm, iip2_dbm with its bound flag, offset_mv, floor_dbc, the IM2 phasor |
| noise | deck | .noise at 904 MHz with the switches frozen, an estimate | nf_dsb_db |
| model | command | block benches, then the model's and the transistors' conversion gain | gain_error_db with both gains, the model's parameters |
| band | command | block benches, the model's code at 900 MHz, the model at 880 to 940 MHz | iip2_min_dbm |
| trim | command | block benches and the model's 32-code search on the sample's typical header, one two-tone run at this corner with the model's code | code, iip2_dbm, offset_after_mv, the IM2 phasor, the model's IIP2 and offset at its code and at code 16 |

The command benches write their own decks. They leave out every schematic cell that signoff's netlist supplies, so the drawn core is never replaced by its schematic, and they load the model through a `.spiceinit` of their own. The block benches are the bench fixture with the core's tail and gates brought out as pins, so each sample keeps its own mismatch draw. The model and trim benches print same_draw = 1 when the draws of M1R (in bias) and of the LO pair device MLP in the block benches equal those of their transistor runs, and the band bench stops if one of its later LO sessions draws otherwise.

Three faults are planted, each as a patch applied to a copy. switch_gates_one_phase ties both switch gates to one LO phase and is caught by function_tt. tail_wire_load_2p types the tail's wire load as 2 pF in place of 20 fF, which moves the model's tail pole from 27 to about 206 ps and its gain with it, and is caught by model_gain, because the model's gain then parts from the transistors' by 0.6 to 1.0 dB. trim_unit_wrong_output, in `signoff/core.toml`, puts one unit's output on the wrong load and is caught by LVS.

The records outside CI use configurations in `signoff/records/`, which include the locked rows. `make model-band` therefore also prints the iip2_band row as not measured, because that record prints transistor figures and no iip2_min_dbm.

The CPU times below were measured on this machine with one ngspice thread a run. A run alone takes less than one of eight side by side, where a two-tone run on the extracted core takes 8 to 9 CPU minutes.

| Run | CPU time |
|---|---|
| conv at tt, extracted core, alone | 56 s |
| one two-tone run at tt (1.25 us), extracted core, alone | 4.7 min |
| the three block-bench sessions of one sample, extracted core, with one to three other runs on the machine | 57 to 77 s |
| one model two-tone run (1.25 us), side by side with a transistor run of the same record | 1.47 s, against 693 s (ratio 470) |
| the model bench at one corner, alone | about 2 min |
| core drc, lvs and pex together | 5 s |

The whole `.ci/run` of commit b340e93 on a clean clone with an empty HOME took 35.4 minutes of wall time on 8 cores, of which signoff's rows took 30.8 minutes and its faults 2.5 minutes, and the machine was busy for about 250 CPU minutes over the run (read from /proc/stat, with no other simulation running). The two CI runs before the model, of commits 65dfaa2 and 9556dfc, took 33.5 and 28.6 minutes (230 and 194 CPU minutes). The model's benches added block benches and a 32-code model search at each of the 15 trim points, the model bench at three corners, the band bench on five samples and the model fault at three corners, and took the transistor search out of the slow and fast trim points. A second clean-clone run, of commit 092315b (the datasheet, shared run helpers, the MLP draw check and the model source test added), took 32.9 minutes and about 225 CPU minutes, and gave every figure of the first. A third, of commit 5680696 (the model's gates from seven harmonics), took 28.4 minutes. The 30-minute aim is met in one of three runs, and it stands in `signoff/pending`. The longest points are the trim samples at tt, each with block benches, the model search, the transistor search and two two-tone runs, about 20 minutes of wall time in CI.

## 3. Open items

Rows not met yet and parts not built yet stand in `signoff/pending` with their best figures, and CI prints that list. Every row of the specification is met in the CI run, and the one open item is CI's wall time against its 30-minute aim.

Not run so far: the tempco run on the extracted core or with the model's codes (it ran on the schematic with the transistor search's codes), the crossings with mismatch or with the two-tone, trim or model benches, the band edges on the transistors for samples 3 to 5, and a search for what makes the model's trim line steeper than the transistors' (datasheet section 9). The design review's findings and their coverage are in doc/design_review.rst, and the design failures met, with their causes and fixes, in doc/design_notes.md.
