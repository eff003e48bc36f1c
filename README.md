# meilo-mixer

meilo-mixer is the I-channel single-balanced downconversion mixer of a sub-GHz direct-conversion receiver on SKY130, for a 900 MHz LO, a 1.62 to 1.98 V supply and -40 to 85 C. Its main figure is IIP2 after trim. Each RC load is paralleled by a 5-bit binary-weighted array of switched res_xhigh_po units, and the trim code sets a deliberate load imbalance that cancels the circuit's own even-order asymmetry (Kivekäs et al., Calibration Techniques of Active BiCMOS Mixers, Section III).

## 1. Design

A common-source NMOS transconductor (M1, 2 mA) drives an NMOS switching pair through the tail node t. A long-channel PMOS current-boost source takes 1.2 mA of M1's current at the tail, so the switches and loads carry 0.8 mA and the loads can be large for their headroom. Each load is a res_high_po resistor (1 kOhm) with a cap_mim_m3_1 capacitor (5.4 pF), which with the 0.5 pF next-stage load places the output pole near 27 MHz. A resistively loaded differential buffer drives the switch gates with 0.5 V peak differential, high level vdd - 0.1 V. A PMOS mirror fed from an external 20 uA reference biases every block, and M1's gate comes from a one-tenth replica of M1 under a replica of the on switch.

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

The trim code c turns on c units in load_p and 31 - c in load_n, so the total trim conductance is constant. With R_u = 296 R_L the load imbalance spans -9.9% at code 0 to +9.9% at code 31 in steps of 0.64%. Code 16 is the untrimmed default.

The core (gm_stage, switch_pair and both trim_load instances) is drawn as one cell, `mixer_core`, and every figure below is taken on its extracted netlist unless it says otherwise. The LO buffer, the boost and the bias stay schematic, with estimated wire loads on the nets between blocks. Every block is one hand-written SPICE subcircuit in `cells/`, sized from the gm/ID tables in `gmid/tables/`.

| Block | File | Devices |
|---|---|---|
| transconductor | cells/gm_stage.spice | M1 nfet_01v8, 50 um / 0.25 um, 10 fingers |
| current boost | cells/boost.spice | MPB pfet_01v8_lvt, 480 um / 2 um |
| switching pair | cells/switch_pair.spice | MSP, MSN nfet_01v8_lvt, 32 um / 0.15 um |
| trimmed load | cells/trim_load.spice | R_L as two series res_high_po halves, C_L cap_mim_m3_1, 31 res_xhigh_po units, 5 pfet_01v8 switches, 5 inverters |
| LO buffer | cells/lo_buffer.spice | nfet_01v8 pair and tail, res_high_po loads and bias, MIM input couplers |
| bias | cells/bias.spice | pfet_01v8_lvt mirror, M1 and LO tail replicas, R_B |
| core | cells/mixer_core.spice | gm_stage, switch_pair, two trim_load |
| top | cells/mixer.spice | mixer_core, boost, lo_buffer, bias |

## 2. Ports

The top-level subcircuit `mixer` has the ports below.

| Port | Direction | Level | Description |
|---|---|---|---|
| rf | input | 0.95 V DC, set inside | transconductor gate, driven AC-coupled from 200 ohm |
| lop, lon | input | 0.3 V peak each side | 900 MHz LO from 50 ohm each side, AC-coupled inside |
| outp, outn | output | about vdd - 0.38 V | differential baseband, each loaded by 0.5 pF |
| trim4 .. trim0 | input | 1.8 V CMOS, static | IIP2 trim code c, 0 to 31 |
| iref | input | vdd - 0.9 V at tt | 20 uA sunk by an nfet mirror |
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) | one supply for every block |

## 3. Layout

`layout/core.py` draws the core with gdstk into `build/gds/mixer_core.gds` (`make gds`). The picture below is written from that GDS by `layout/plot.py` through KLayout and is committed as a generated file.

![mixer_core layout](doc/layout.png)

The resistor array fills the middle. Its 62 trim units (0.35 um by 40 um, 1 um pitch) stand either side of the axis. The two bit-0 units sit at the centre, and each side carries the same 30 units of bits 1 to 4 in a ruler order (4, 3, 4, 2, 4, 3, 4, 1, ...), alternating load_p and load_n, so that every bit of each load is mirrored about the axis. Two dummy units with both heads on vss close each end. Each R_L is two series halves on a cross-quad at the centre (load_p upper left and lower right), so that linear gradients in both directions cancel. The units' supply ends reach ten horizontal met2 buses under the switch row, and their output ends reach the outp and outn buses at the bottom.

The ten supply-end PMOS switches and the ten bit inverters share one n-well with its vdd tap, load_p's columns to the left of the axis and load_n's to the right. Below the array, the switching pair is interdigitated in finger pairs ABBA ABBA with a dummy of its own diffusion at each end, and M1 (ten 5 um fingers) is centred under it. A p-tap ring labelled vss surrounds both. The two MIM capacitors are mirrored either side of the NMOS block.

| Figure | Value | Source |
|---|---|---|
| core area (mixer_core.area_um2) | 15256 um2 (budget 30000) | signoff lvs, the CI run |
| wiring capacitance (mixer_core.wiring_fF) | 424.9 fF | signoff pex, C only, the CI run |
| DRC | no violation in KLayout (sky130A_mr.drc) or Magic (drc full) | signoff drc, the CI run |
| LVS | 101 devices and 13 ports match; 4 dummy units and 2 dummy nfets are dropped | signoff lvs, the CI run |

## 4. Results

Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). The figures in this section come from the `signoff run` of `signoff/mixer.toml` and `signoff/core.toml` in the whole `.ci/run` of commit 65dfaa2 on a clean clone, with an empty HOME (the CI run), on the extracted core, unless the table says otherwise.

### 4.1 Corners

The table gives the figures of each bench with no mismatch and code 16. Bounds are marked with a greater-than sign.

| Figure | Bench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| conversion gain (dB) | conv | 16.59 | 18.18 | 15.16 | at least 10 |
| conversion gain (dB) | twotone | 16.51 | 18.07 | 15.10 | at least 10 |
| IIP3 (dBm) | twotone | -0.32 | -0.29 | 0.65 | at least -5 |
| IIP2, code 16, no mismatch (dBm) | twotone | 53.6 | 61.1 | 54.2 | none |
| two-tone floor (dBc) | twotone | -107.9 | -106.2 | -112.8 | none |
| DC offset, code 16 (mV) | twotone | 1.09 | 1.22 | 1.08 | none |
| tail minimum (V) | conv | 0.71 | 0.45 | 0.99 | none |
| switch share of M1 current | conv | 0.400 | 0.386 | 0.424 | at least 0.25 |
| iref pin (V) | conv | 0.89 | 0.58 | 1.20 | none |
| supply current (mA) | supply | 3.02 | | | at most 4, tt only |
| DSB noise figure, estimate (dB) | noise | 4.40 | 3.63 | 4.94 | at most 12, stretch |

signoff's own table marks these rows "met on the schematic", because the boost, the LO buffer and the bias have no layout. Each run's netlist holds the extracted core, with its 198 wiring capacitors. `signoff/core.toml` gives SIGNOFF PASS, with the conversion gain on the extracted core at all three corners.

### 4.2 Schematic against extracted core

Sample k of the extracted core is a new mismatch draw of every device in the mixer, because ngspice draws mismatch in the order the instances are expanded and the extracted core lists its devices in another order. The two netlists are therefore compared with no mismatch, at tt and code 16. The schematic figures come from `signoff sim --schematic` runs of the same benches on the same tree (commit d67c584).

| Figure | Schematic | Extracted |
|---|---|---|
| conversion gain, conv (dB) | 16.62 | 16.59 |
| conversion gain, twotone (dB) | 16.54 | 16.51 |
| IIP3 (dBm) | -0.38 | -0.32 |
| IIP2 at code 16 (dBm) | > 52.9 (the IM2 bin alone gives 61.8) | 53.6 |
| DC offset (mV) | 1.17 | 1.09 |
| output common mode (V) | 1.418 | 1.418 |
| supply current (mA) | 3.022 | 3.022 |
| switch share | 0.400 | 0.400 |

The extracted core's IM2 at code 16 is about 9 dB higher than the schematic's. Its wiring is not exactly symmetric (103 fF on outp against 98 fF on outn in the extracted netlist), which is one likely cause. No run has isolated it, and the trim takes it up like any other imbalance.

### 4.3 Trim

Each sample's code is chosen on its typical header and held at slow and fast. The limits are 45 dBm after trim at tt and 35 dBm held at slow and fast. These are draws of the extracted mixer, unrelated to the schematic samples of earlier records.

| Sample | Code | IIP2 at code 16, tt (dBm) | IIP2 trimmed, tt (dBm) | Offset before, tt (mV) | Offset after, tt (mV) | Switch share, tt | IIP2 held, slow (dBm) | IIP2 held, fast (dBm) |
|---|---|---|---|---|---|---|---|---|
| 1 | 20 | 45.1 | 55.8 | 3.3 | 12.7 | 0.402 | 54.0 | 51.2 |
| 2 | 11 | 42.7 | 56.6 | 2.2 | -9.0 | 0.391 | 50.6 | 48.8 |
| 3 | 20 | 44.8 | 57.6 | 2.5 | 11.3 | 0.385 | 52.0 | 64.1 |
| 4 | 19 | 48.1 | > 58.7 | -7.9 | -0.9 | 0.396 | 49.2 | 61.4 |
| 5 | 17 | > 62.4 | 59.7 | -1.9 | 0.5 | 0.395 | 54.5 | 56.7 |

Every sample prints same_draw = 1.

The trim nulls the IM2 and not the DC offset, so the offset after trim can grow. The trim bench also prints the IM2 phasor of each two-tone run, in phase and in quadrature with the tones' beat, for the model that will choose the code.

### 4.4 Resolution of the trimmed IIP2

`make resolution` repeats the trim of the five samples at tt with 2 us two-tone windows. With the tones and the LO on whole MHz, every product then falls on a whole-MHz bin, and the floor is read in the half-MHz bins from 8.5 to 20.5 MHz, at least 2 MHz from DC, the IF tones and the IM3 products.

The table compares the trimmed samples of the 1 us CI records with the 2 us records (`make resolution` on commit 65dfaa2, extracted core). The half-MHz floor reads -99 to -103 dBc, 4 to 10 dB above the 36 to 40 MHz floor of the 1 us records, which lies beyond the output pole. With the 20 dB margin, a trimmed IIP2 above about 55 to 58 dBm can therefore only be shown as a bound on these records, and four of the five 2 us figures are bounds. Every 2 us figure agrees with its 1 us figure, and sample 2, measured on both, moves by 0.5 dB.

| Sample | Code | IIP2 trimmed, 1 us (dBm) | Floor, 1 us (dBc) | IIP2 trimmed, 2 us (dBm) | Floor, 2 us (dBc) |
|---|---|---|---|---|---|
| 1 | 20 | 55.8 | -111.5 | > 55.9 | -100.8 |
| 2 | 11 | 56.6 | -108.3 | 57.1 | -103.0 |
| 3 | 20 | 57.6 | -107.3 | > 54.1 | -99.0 |
| 4 | 19 | > 58.7 | -103.5 | > 56.4 | -101.2 |
| 5 | 17 | 59.7 | -110.7 | > 57.0 | -101.8 |

### 4.5 Crossings

`make crossings` runs conv and supply once at each crossing that the specification's ranges allow, on the extracted core (commit 97ce763). The passive crossings have corners of their own in `signoff/records/crossings.toml`, which CI does not run as a sign-off.

The table gives conv's and supply's figures at each crossing. Each must keep the gain at 10 dB or more, the switch share at 0.25 or more, the tail above M1's Vdsat plus 0.1 V (about 0.35 V) and the iref pin above the reference sink's 0.3 V of compliance. Every case does. The same cases on the schematic (commit d67c584) gave gains within 0.06 dB, tails within 5 mV, shares within 0.006 and supply currents within 0.03 mA of these.

| Case | Process | R and C | vdd (V) | Temperature (C) | Gain (dB) | Tail minimum (V) | Switch share | iref pin (V) | Supply current (mA) |
|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss | high | 1.62 | -40 | 18.18 | 0.449 | 0.386 | 0.580 | 2.912 |
| fast and hot, low supply | ff | low | 1.62 | 85 | 14.64 | 0.669 | 0.399 | 0.847 | 2.975 |
| passives low, transistors slow | ss | low | 1.62 | -40 | 15.89 | 0.531 | 0.390 | 0.580 | 2.913 |
| passives low, transistors slow | ss | low | 1.98 | -40 | 16.35 | 0.846 | 0.405 | 0.935 | 3.072 |
| passives high, transistors fast | ff | high | 1.62 | 85 | 16.92 | 0.576 | 0.394 | 0.847 | 2.970 |
| passives high, transistors fast | ff | high | 1.98 | 85 | 17.47 | 0.886 | 0.419 | 1.202 | 3.146 |

### 4.6 Trim units with the kit's temperature coefficient

ngspice drops the temperature coefficient of res_xhigh_po. `make tempco` applies the kit's coefficient to a copy of the trim units in the run's own netlist, chooses each sample's code at tt without it, and holds that code at slow and fast (`make tempco` on commit d67c584, schematic).

Each unit's body is scaled by s = f(T) / f(27 C), with the kit's f(T) = 1 + tc1 (T - 25) + 2.7e-6 (T - 25)^2 and tc1 = -1.47e-3 - 5e-7 rs, where rs is read from the corner's own parameters. The bench shortens each unit's length to scale its body and raises its mult to hold l times mult, which keeps its mismatch draw, and checks the scale on one unit run alone. The span is read from a DC run of the two loads at codes 0 and 31.

| Where | s | Span with the coefficient | Span without it |
|---|---|---|---|
| tt at -40 C | 1.178 | 8.28% | 9.68% |
| tt at 27 C | 1 | 9.90% | 9.90% |
| tt at 85 C | 0.866 | 11.63% | 10.16% |
| slow (ss, high R, -40 C) | 1.188 | 8.10% | 9.54% |
| fast (ff, low R, 85 C) | 0.875 | 11.61% | 10.23% |

The held-code IIP2 of the five samples is given below with and without the coefficient, on the same codes (`signoff sim signoff/mixer.toml trim --schematic` for the figures without it). The limit is 35 dBm.

| Sample | Code | Slow, without (dBm) | Slow, with (dBm) | Fast, without (dBm) | Fast, with (dBm) |
|---|---|---|---|---|---|
| 1 | 17 | 56.95 | 55.67 | 57.81 | 58.03 |
| 2 | 12 | > 60.26 | > 62.47 | > 57.17 | > 64.46 |
| 3 | 14 | > 63.47 | > 63.44 | > 54.44 | > 56.55 |
| 4 | 18 | > 54.91 | 56.98 | > 55.12 | > 57.35 |
| 5 | 17 | 59.12 | 57.65 | > 56.34 | > 56.29 |

The codes lie near mid-scale, where the span's move with temperature matters least, and the changes lie within the few dB of numerical spread of these runs. These are schematic samples, unrelated to the draws of the extracted core in section 4.3.

## 5. Use

The project needs ngspice, Magic, netgen and KLayout, the sky130A kit under `PDK_ROOT`, Python 3 with numpy, pytest and gdstk, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make gds` | draws the core into `build/gds/mixer_core.gds` |
| `make typical` | builds the gm/ID tables and the GDS, and runs conv, supply, twotone and noise at tt, printing their figures |
| `make test` | builds, runs the pytest cases and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make trim` | runs the trim bench on the five mismatch samples at tt |
| `make resolution` | the trim of the five samples at tt on 2 us records |
| `make crossings` | conv and supply at the six corner crossings |
| `make tempco` | held-code IIP2 at slow and fast with the kit's res_xhigh_po coefficient |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## 6. Verification

Every row of the specification is held in `signoff/mixer.toml`, a configuration of kind models that includes an exact copy of the locked limits and lists `mixer_core` with its layout, so every row is judged on the extracted core. `signoff/core.toml`, of kind analog, lists `mixer_core` alone and holds it to zero DRC errors, an LVS match, a C-only extraction and the conversion gain at three corners. The benches are plain ngspice decks in `benches/`, except trim, which is a command.

| Bench | Stimulus and method | Figures |
|---|---|---|
| conv | 904 MHz at -30 dBm, code 16, 0.25 us settling and one 4 MHz period | gain_db, tail_min_v, switch_share, iref_v |
| twotone | 904 and 905 MHz at -25 dBm each, code 16 | gain_db, iip3_dbm, iip2_dbm with its bound flag, offset_mv, floor_dbc, the IM2 phasor |
| trim | code search on the sample's typical header, then two-tone runs at this corner | code, iip2_dbm, iip2_untrimmed_dbm, offset_before_mv, offset_after_mv, switch_share, the IM2 phasors |
| supply | LO on, no RF, mean vdd current over 90 LO periods after 100 ns | idd_ma, iref_v |
| noise | .noise at 904 MHz with the switches frozen, plus 10 log10(pi^2/8) | nf_dsb_db |

The extracted core's devices can't be probed by name, so the switch share is the supply current less the boost, the LO tail and every bias branch, all of which stay schematic, over that current plus the boost's. On the drawn core at tt, conv gives a share of 0.40003 extracted and 0.40012 with `--schematic` (`signoff sim signoff/mixer.toml conv --corner tt`, with and without `--schematic`, on commit d67c584).

The trim search runs on the kit's tt_mm section with the sample's seed, at 27 C and 1.8 V, so every corner holds the code chosen at typical. Two tones at 940 and 950 MHz put their IM2 at 10 MHz on a 0.1 us coherent window. The differential IM2 signed against the common-mode IM2 is found at codes 0 and 31, and the zero crossing gives the code. At tt the bench prints same_draw = 1 when M1R's mismatch draw in its own header equals the one in signoff's header. The trim decks leave out every schematic cell that signoff's netlist supplies, so the drawn core is never replaced by its schematic.

IM2 of a trimmed mixer lies 70 to 90 dB under the tones, so the two-tone decks use reltol 1e-5, vntol 1e-9, abstol 1e-14 and a T_LO/80 step. In CI the floor is read in the 36 to 40 MHz bins, which hold no product of order seven or less. These bins lie beyond the output pole, where the numerical error reads 4 to 10 dB under its in-band level (section 4.4), which leaves at least 10 dB of the bound's 20 dB margin. A product less than 20 dB above the floor gives a conservative bound, and the flag iip2_bound or iip3_bound is then 1. The 40 MHz bin holds the eighth-order product 8 f2 - 8 f_LO and can set the floor (design note 7).

The CPU times below were measured on this machine with one ngspice thread a run. A run alone takes less than one of eight side by side, where a two-tone run on the extracted core takes 8 to 9 CPU minutes.

| Run | CPU time |
|---|---|
| conv at tt, extracted core, alone | 56 s |
| one two-tone run at tt (1.25 us), extracted core, alone | 4.7 min |
| one search run (0.2 us), schematic | 30 to 36 s |
| one trim sample at tt, extracted core, five side by side | 11.1 min |
| one trim point at slow or fast, extracted core, five side by side | 6.1 min |
| one `make resolution` sample (2.25 us records), five side by side | 18.9 min |
| core drc, lvs and pex together | 5 s |
| the CI run of 65dfaa2, whole | 230 min, 33.5 min of wall time on 8 cores |
| a second CI run, of 9556dfc, whole | 194 min, 28.6 min of wall time on 8 cores |

The two clean-clone CI runs took 33.5 and 28.6 minutes against the 30-minute aim. The two commits differ only in documents, comments and the records run outside CI, and gave the same figures, so the 5 minutes between them come from the machine's load, and the aim holds with no margin. It stands in `signoff/pending`. The longest single command is a trim sample at tt, 17 to 18 minutes of wall time in CI. The table below recounts the CI budget from these runs. The first four items split the measured total in proportion to their runs' CPU times alone. The model's items are estimates, because the model is not built yet. They assume a 32-code model search of about a minute at each trim point and block benches of about 1.5 CPU minutes a set, scaled by the same factor of 1.7 that CI's side-by-side runs cost over runs alone.

| Item | Runs | CPU minutes |
|---|---|---|
| conv, noise and supply, core conv at 3 corners, both faults | 11 short | 15 |
| twotone at 3 corners | 3 long | 24 |
| trim, 5 samples at tt | 10 short, 10 long | 90 |
| trim, 5 samples at slow and at fast | 20 short, 10 long | 100 |
| whole CI run of 65dfaa2, measured | | 230 |
| model block benches, one set at each of 15 trim points and 3 model points | 18 sets | 45 |
| 32-code model search at each trim point | 15 | 25 |
| model bench (model and transistor conv) at 3 corners, and its fault | 6 short | 20 |
| band bench, 5 samples at tt | 5 | 25 |
| total with the model, estimated | | 345 |

At about 345 CPU minutes and the packing of this CI run (6.9 cores busy on average), CI would take about 50 minutes, so the model's work must also take time out of the trim. One way is to let the model's code replace the transistor search at slow and fast, which saves 20 search runs, and to keep the two-tone runs for the reported figures alone.

## 7. Open items

Rows not met yet, and parts not built yet, stand in `signoff/pending` with their best figures, and CI prints that list. The Verilog-A model with its parameter benches and code search, the model_gain row, the band bench for the iip2_band stretch row, the model fault and the datasheet are not built. CI's wall time of 28.6 to 33.5 minutes holds its 30-minute aim with no margin (section 6). The design review's findings and their coverage are in doc/design_review.rst, and the design failures met so far, with their causes and fixes, in doc/design_notes.md.

## 8. Known model limitation

ngspice drops the temperature coefficient of res_xhigh_po (about -2.5e-3 per K in the kit, against +0.5e-3 per K for res_high_po), and its body makes no noise in .noise. No corner run shows the trim span's move with temperature, which section 4.6 gives from a run of its own. The noise estimate misses about 5% of the load noise for the same reason.
