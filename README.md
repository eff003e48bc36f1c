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

The core (gm_stage, switch_pair and both trim_load instances) is the part to be drawn in common centroid. Every block is one hand-written SPICE subcircuit in `cells/`, sized from the gm/ID tables in `gmid/tables/`.

| Block | File | Devices |
|---|---|---|
| transconductor | cells/gm_stage.spice | M1 nfet_01v8, 50 um / 0.25 um, 10 fingers |
| current boost | cells/boost.spice | MPB pfet_01v8_lvt, 480 um / 2 um |
| switching pair | cells/switch_pair.spice | MSP, MSN nfet_01v8_lvt, 32 um / 0.15 um |
| trimmed load | cells/trim_load.spice | R_L res_high_po, C_L cap_mim_m3_1, 31 res_xhigh_po units, 5 pfet_01v8 switches, 5 inverters |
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

## 3. Results

The figures below come from the schematic with estimated wire loads, because no block is drawn yet. The bench and corner that made each one are named. Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C).

The figures at each corner come from the `signoff run signoff/mixer.toml` of a whole `.ci/run` on a clean clone. The two-tone figures here are for code 16 with no mismatch. Bounds are marked with a greater-than sign.

| Figure | Bench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| conversion gain (dB) | conv | 16.61 | 18.22 | 15.16 | at least 10 |
| conversion gain (dB) | twotone | 16.53 | 18.12 | 15.09 | at least 10 |
| IIP3 (dBm) | twotone | -0.19 | -0.01 | 0.48 | at least -5 |
| IIP2, code 16, no mismatch (dBm) | twotone | > 49.4 | > 53.6 | > 57.7 | none |
| DC offset, code 16 (mV) | twotone | 1.18 | 1.20 | 1.16 | none |
| tail minimum (V) | conv | 0.71 | 0.45 | 0.99 | none |
| switch share of M1 current | conv | 0.40 | 0.39 | 0.42 | at least 0.25 |
| iref pin (V) | conv | 0.89 | 0.58 | 1.20 | none |
| supply current (mA) | supply | 3.02 | | | at most 4, tt only |
| DSB noise figure, estimate (dB) | noise | 4.5 | 3.1 | 5.3 | at most 12, stretch |

The trim bench gives the figures below for the five fixed-seed mismatch samples (seeds 1 to 5), from the same run. Each sample's code is chosen on its typical header and held at slow and fast.

| Sample | Code | IIP2 at code 16, tt (dBm) | IIP2 trimmed, tt (dBm) | Offset before, tt (mV) | Offset after, tt (mV) | Switch share, tt | IIP2 held, slow (dBm) | IIP2 held, fast (dBm) |
|---|---|---|---|---|---|---|---|---|
| 1 | 21 | 42.5 | > 52.0 | -4.2 | 7.3 | 0.40 | > 56.6 | 47.9 |
| 2 | 20 | 43.8 | > 50.5 | -3.3 | 6.3 | 0.42 | 54.4 | 49.4 |
| 3 | 6 | 38.0 | 53.6 | -3.3 | -27.7 | 0.41 | 50.4 | 48.1 |
| 4 | 16 | > 53.0 | > 53.0 | 2.3 | 2.3 | 0.42 | > 54.2 | > 59.2 |
| 5 | 13 | 48.4 | > 51.2 | 10.8 | 4.3 | 0.38 | > 54.2 | > 54.6 |

The limits are 45 dBm after trim at tt and 35 dBm held at slow and fast. The trim nulls the IM2 and not the DC offset, so the offset after trim can grow, to 28 mV on sample 3.

Trimmed IM2 lies near the resolution of the two-tone runs. A change that left the circuit as it was and moved only the bench's reference onto its own supply node moved the trimmed IIP2 figures by up to 3 dB (sample 2 from 53.5 to more than 50.5 dBm) and turned two measured figures into bounds, so these figures carry a numerical spread of a few dB beyond the 0.6 dB of the convergence run.

Gain runs from the gate voltage to the differential output. Input power is the gate voltage in 50 ohm. IIP2 and IIP3 come from coherent two-tone records at 904 and 905 MHz, -25 dBm a tone, with a 0.25 us settling time and a 1 us window on a T_LO/80 grid, read by `analysis/twotone.py`. The noise figure is an estimate from .noise with the switches frozen, because ngspice has no periodic noise analysis (`benches/noise.sp` gives the reasoning).

## 4. Use

The project needs ngspice, the sky130A kit under `PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | builds the gm/ID tables and runs conv, supply, twotone and noise at tt, printing their figures |
| `make test` | builds, runs the pytest cases and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make trim` | runs the trim bench on the five mismatch samples at tt |

CI runs `.ci/run`, which installs the Python packages and calls `make test`.

## 5. Verification

Every row of the specification is held in `signoff/mixer.toml`, a configuration of kind models that includes an exact copy of the locked limits. The benches are plain ngspice decks in `benches/`, except trim, which is a command.

| Bench | Stimulus and method | Figures |
|---|---|---|
| conv | 904 MHz at -30 dBm, code 16, 0.25 us settling and one 4 MHz period | gain_db, tail_min_v, switch_share |
| twotone | 904 and 905 MHz at -25 dBm each, code 16 | gain_db, iip3_dbm, iip2_dbm with its bound flag, offset_mv, floor_dbc |
| trim | code search on the sample's typical header, then two-tone runs at this corner | code, iip2_dbm, iip2_untrimmed_dbm, offset_before_mv, offset_after_mv, switch_share |
| supply | LO on, no RF, mean vdd current over 90 LO periods after 100 ns | idd_ma, iref_v |
| noise | .noise at 904 MHz with the switches frozen, plus 10 log10(pi^2/8) | nf_dsb_db |

The trim search runs on the kit's tt_mm section with the sample's seed, at 27 C and 1.8 V, so every corner holds the code chosen at typical. Two tones at 940 and 950 MHz put their IM2 at 10 MHz on a 0.1 us coherent window. The differential IM2 signed against the common-mode IM2 is found at codes 0 and 31, and the zero crossing gives the code. At tt the bench prints same_draw = 1 when M1's mismatch draw in its own header equals the one in signoff's header.

IM2 of a trimmed mixer lies 70 to 90 dB under the tones, so the two-tone decks use reltol 1e-5, vntol 1e-9, abstol 1e-14 and a T_LO/80 step. The floor is taken in bins 26 to 40 MHz, which hold no product of order five or less. A product less than 20 dB above the floor gives a conservative bound, and the flag iip2_bound or iip3_bound is then 1.

The CPU times below were measured on this machine with one ngspice thread a run. A two-tone run takes about 4.5 minutes when eight run side by side.

| Run | CPU time |
|---|---|
| conv at tt | 39 s |
| one search run (0.2 us) | 37 s |
| one two-tone run at tt (1.25 us) | 4.0 min |
| convergence run (tolerances ten times tighter, half the step) | 8.2 min |
| one trim sample at tt (two search runs, two two-tone runs) | 9.7 min |
| whole `signoff run signoff/mixer.toml` | 118 min, 16.7 min of wall time on 8 cores |

The convergence run repeated the two-tone run of sample 1 at code 21 with reltol 1e-6, vntol 1e-10, abstol 1e-15 and a T_LO/160 step. IIP2 moved from 53.8 to 53.2 dBm and IIP3 from -0.21 to -0.26 dBm, so -25 dBm a tone with the plan's tolerances is kept.

The time budget, recounted from these runs, is given in the table below.

| Item | Runs | CPU minutes |
|---|---|---|
| conv and noise at 3 corners, supply at tt | 7 short | 3 |
| twotone at 3 corners | 3 long | 13 |
| trim, 5 samples at tt | 10 short, 9 long | 47 |
| trim, 5 samples at slow and at fast | 20 short, 10 long | 55 |
| fault, conv at tt | 1 short | 1 |
| total | | 119 |

The longest single command is a trim sample at tt, about 10 minutes. A whole `.ci/run` on a clean clone, with an empty HOME, took 17.0 minutes of wall time and 117 CPU minutes on 8 cores.

## 6. Open items

Rows not met yet, and parts not built yet, stand in `signoff/pending` with their best figures, and CI prints that list. The core layout, the Verilog-A model with its parameter benches, the model_gain and iip2_band rows, and the layout and model faults are not built. The crossings outside CI (slow and cold, fast and hot at low supply, passives against transistors) and the res_xhigh_po temperature-coefficient run are not made yet.

## 7. Known model limitation

ngspice drops the temperature coefficient of res_xhigh_po (about -2.5e-3 per K in the kit, against +0.5e-3 per K for res_high_po), and its body makes no noise in .noise. In silicon the trim span moves to about 8.2% at -40 C and 11.7% at 85 C, which no corner run shows. The noise estimate misses about 5% of the load noise for the same reason.
