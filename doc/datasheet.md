# meilo-mixer datasheet

I-channel single-balanced downconversion mixer with IIP2 trim, SKY130, 900 MHz LO

## 1. Description

meilo-mixer is the I-channel downconversion mixer of a sub-GHz direct-conversion receiver. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C, converts a 900 MHz band to baseband with a voltage gain of about 16.6 dB, and reaches an IIP2 of 49.8 dBm or more after trim on five fixed-seed mismatch samples at tt, against 45 dBm required, and more than 43.1 dBm when the samples hold their codes at slow and fast, against 35 dBm. Its IIP2 trim parallels each RC load with a 5-bit binary-weighted array of switched res_xhigh_po units, so that a deliberate load imbalance cancels the circuit's own even-order asymmetry (Kivekäs et al., Calibration Techniques of Active BiCMOS Mixers, Section III).

A common-source NMOS transconductor (M1, 2 mA) drives an NMOS switching pair through the tail node t. A long-channel PMOS current-boost source takes 1.2 mA of M1's current at the tail, so the switches and loads carry 0.8 mA and the loads can be large for their headroom. Each load is a res_high_po resistor of about 980 ohm, drawn as two series halves, with a cap_mim_m3_1 capacitor of 5.4 pF, which with the 0.5 pF next-stage load places the output pole near 27 MHz. A resistively loaded differential buffer drives the switch gates with 0.5 V peak differential at a high level of vdd - 0.1 V. A PMOS mirror fed from an external 20 uA reference biases every block, and M1's gate comes from a one-tenth replica of M1 under a replica of the on switch.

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

The trim code c turns on c units in load_p and 31 - c in load_n, so the total trim conductance is constant. With each unit at 296 times R_L, the load imbalance spans -9.9% at code 0 to +9.9% at code 31 in steps of 0.64%. Code 16 is the untrimmed default.

The core (transconductor, switching pair and both trimmed loads) is drawn as one cell, `mixer_core`, and is simulated from its extraction. The LO buffer, the boost and the bias stay schematic, with estimated wire loads on the nets between blocks.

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
| rf | input | 0.95 V DC, set inside | transconductor gate, driven AC-coupled from 200 ohm (5 pF in the benches) |
| lop, lon | input | 0.3 V peak each side | 900 MHz LO from 50 ohm each side, AC-coupled inside |
| outp, outn | output | about vdd - 0.38 V | differential baseband, each loaded by 0.5 pF |
| trim4 .. trim0 | input | 1.8 V CMOS, static | IIP2 trim code c, 0 to 31 |
| iref | input | vdd - 0.9 V at tt | 20 uA sunk by an nfet mirror |
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) | one supply for every block |

The gate's DC level comes from the bias block through R_B (20 kOhm), so R_B and the coupling capacitor set how fast the gate recovers when the LO starts. With 5 pF the mixer settles within 0.25 us of the LO's start (section 9).

## 3. Electrical characteristics

Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). Input power is the gate voltage expressed in 50 ohm, and gain runs from the gate to the differential output. The tones are at 904 and 905 MHz, driven from a 200 ohm source into 0.5 pF per output. Unless a table says otherwise, every figure in this section comes from the `signoff run` of `signoff/mixer.toml` in the whole `.ci/run` of commit a371037 on a clean clone with an empty HOME (the CI run), with the extracted core.

### 3.1 At each corner

The table gives each bench's figures with no mismatch and code 16. The twotone figures come from `signoff sim signoff/mixer.toml twotone --corner tt,slow,fast` at commit a371037, because no row reads that bench in CI. Bounds are marked with a greater-than sign.

| Figure | Bench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| conversion gain (dB) | conv | 16.59 | 18.18 | 15.16 | at least 10 |
| conversion gain (dB) | twotone | 16.51 | 18.08 | 15.10 | none (the gain row reads the trim points) |
| IIP3 (dBm) | twotone | -0.25 | -0.21 | 0.69 | none (the iip3 row reads the trim points) |
| IIP2, no mismatch (dBm) | twotone | 54.7 | > 46.2 | > 54.4 | none |
| two-tone floor with the drift read (dBc) | twotone | -105.7 | -91.2 | -99.4 | none |
| DC offset (mV) | twotone | 1.16 | 1.31 | 1.14 | none |
| tail minimum (V) | conv | 0.71 | 0.45 | 0.99 | none |
| switch share of M1 current | conv | 0.400 | 0.386 | 0.424 | none |
| iref pin (V) | conv | 0.89 | 0.58 | 1.20 | none |
| supply current (mA) | supply | 3.02 | | | at most 4, tt only |
| DSB noise figure, estimate (dB) | noise | 4.47 | 3.70 | 5.01 | at most 12, stretch |
| model conversion gain (dB) | model | 16.53 | 18.13 | 15.08 | none |
| model against transistor gain (dB) | model | 0.068 | 0.045 | 0.078 | at most 0.5 |

signoff's own table marks these rows "met on the schematic", because the boost, the LO buffer and the bias have no layout. Each run's netlist holds the extracted core with its 198 wiring capacitors.

### 3.2 Over the mismatch samples

Five fixed-seed mismatch samples are trimmed at tt and hold their code at slow and fast. The table gives the minimum, the median and the maximum over the five samples of the trim bench's two-tone figures at the trimmed code.

| Figure | Corner | Minimum | Median | Maximum | Limit |
|---|---|---|---|---|---|
| conversion gain (dB) | tt | 16.40 | 16.52 | 16.56 | at least 10 |
| | slow | 17.93 | 18.08 | 18.12 | at least 10 |
| | fast | 15.02 | 15.11 | 15.15 | at least 10 |
| IIP3 (dBm) | tt | -0.49 | -0.33 | -0.23 | at least -5 |
| | slow | -0.37 | -0.19 | -0.11 | at least -5 |
| | fast | 0.15 | 0.56 | 0.70 | at least -5 |
| IIP2 (dBm) | tt, trimmed | 49.8 | > 61.5 | 66.7 | at least 45 |
| | slow, held | 45.9 | 49.3 | > 62.4 | at least 35 |
| | fast, held | 51.6 | 54.1 | > 65.3 | at least 35 |
| DC offset after trim (mV) | tt | -11.18 | 3.85 | 15.12 | none |
| | slow | -10.61 | 3.61 | 15.14 | none |
| | fast | -11.32 | 4.22 | 14.92 | none |
| switch share | tt | 0.385 | 0.395 | 0.402 | none |
| | slow | 0.369 | 0.379 | 0.388 | none |
| | fast | 0.411 | 0.419 | 0.426 | none |

The gain and iip3 rows read these fifteen points, and signoff's own table of the CI run counts 15 values for each. The held record opens its window at 0.35 us at slow and at 0.45 us at fast (section 9), and at 0.25 us at tt. The slow rows of IIP2, IIP3 and DC offset come from the clean-clone CI run of commit 6fa9844 and the fast rows from that of commit bcac11e (extracted core), where every other figure of the table read as in the CI run. One held figure at slow (sample 1) and one at fast (sample 5) are bounds set by the drift read of section 9, not by the IM2 bin. With the window at 0.25 us, as in the CI runs of a371037 and 3658763, four of the five at slow were bounds (43.1 to 49.2 dBm) and two of the five at fast (54.2 and 54.0 dBm), the IIP3 at slow read up to 0.005 dB lower and that at fast up to 0.009 dB higher.

### 3.3 Corner crossings

`make crossings` runs conv and supply once at each crossing that the specification's ranges allow, on the extracted core (commit 97ce763). Every case keeps the gain at 10 dB or more, the switch share at 0.25 or more, the tail above M1's Vdsat plus 0.1 V (about 0.35 V) and the iref pin above the reference sink's 0.3 V of compliance. The same cases on the schematic (commit d67c584) gave gains within 0.06 dB, tails within 5 mV, shares within 0.006 and supply currents within 0.03 mA of these.

| Case | Process | R and C | vdd (V) | Temperature (C) | Gain (dB) | Tail minimum (V) | Switch share | iref pin (V) | Supply current (mA) |
|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss | high | 1.62 | -40 | 18.18 | 0.449 | 0.386 | 0.580 | 2.912 |
| fast and hot, low supply | ff | low | 1.62 | 85 | 14.64 | 0.669 | 0.399 | 0.847 | 2.975 |
| passives low, transistors slow | ss | low | 1.62 | -40 | 15.89 | 0.531 | 0.390 | 0.580 | 2.913 |
| passives low, transistors slow | ss | low | 1.98 | -40 | 16.35 | 0.846 | 0.405 | 0.935 | 3.072 |
| passives high, transistors fast | ff | high | 1.62 | 85 | 16.92 | 0.576 | 0.394 | 0.847 | 2.970 |
| passives high, transistors fast | ff | high | 1.98 | 85 | 17.47 | 0.886 | 0.419 | 1.202 | 3.146 |

## 4. IIP2 trim

### 4.1 Code choice

Each sample's code is chosen by the behavioural model (section 8) on the sample's typical header, the kit's tt_mm section with the sample's seed at 27 C and 1.8 V. The model runs the judged two-tone record (904 and 905 MHz, 1 us window) at all 32 codes and takes the code of least IM2. The transistors then confirm that code through one two-tone run at tt, slow and fast, which hold it. The trim bench also prints the model's own IIP2 and DC offset at its code and at code 16.

`make trim-record` repeats the trim at tt with the figures that CI leaves out: a transistor two-tone run at code 16, the earlier transistor search at codes 0 and 31 (two tones at 940 and 950 MHz put their IM2 at 10 MHz, and the zero crossing of the differential IM2, signed against the common mode, gives the code), and the line through the transistors' IM2 phasors at code 16 and at the model's code. The line's least magnitude gives the transistors' best code, and where its nearest integer differs from the model's code the record runs that code too. `analysis/trimsummary.py` writes the record's table into `signoff/records/trim_record.md`.

### 4.2 Results

The limits are 45 dBm after trim at tt and 35 dBm held at slow and fast. These are draws of the extracted mixer. The trimmed and held figures come from the CI run, the held figures at slow from the clean-clone CI run of commit 6fa9844 and at fast from that of commit bcac11e (section 3.2), the figures at code 16 and the line from `make trim-record` (commit 343a84c, rerun at commit 410bdc3 with every figure the same, `signoff/records/trim_record.md`), whose runs at the model's code gave the CI run's figures to the printed digit. The model's figures are its own.

| Sample | Model's code | IIP2 at code 16 (dBm) | Model's IIP2 at 16 (dBm) | IIP2 trimmed (dBm) | Model's IIP2 at its code (dBm) | Held, slow (dBm) | Held, fast (dBm) | Band, model (dBm) |
|---|---|---|---|---|---|---|---|---|
| 1 | 21 | 45.1 | 44.2 | > 63.7 | 66.9 | > 62.4 | 54.0 | 64.2 |
| 2 | 10 | 42.9 | 42.0 | > 61.5 | 66.0 | 45.9 | 51.6 | 62.2 |
| 3 | 18 | 44.7 | 49.0 | 49.8 | 63.3 | 45.9 | 54.1 | 62.3 |
| 4 | 21 | 47.4 | 42.8 | 56.5 | 68.9 | 62.3 | 65.1 | 67.2 |
| 5 | 16 | 66.7 | 62.5 | 66.7 | 62.5 | 49.3 | > 65.3 | 61.3 |

The DC offset before and after trim at tt and the transistors' IM2 phasors come from the same record. The best code is that of the line through the phasors at code 16 and at the model's code (code 17 where the model chose 16). Every sample prints same_draw = 1.

| Sample | Offset before (mV) | Offset after (mV) | IM2 at code 16 (uV, in phase and quadrature) | IM2 at the model's code (uV) | Best code of the line | IIP2 at its nearest code (dBm) |
|---|---|---|---|---|---|---|
| 1 | 3.30 | 15.12 | -37.8, 0.8 | 1.1, -1.6 | 20.84 | the model's code |
| 2 | 2.30 | -11.18 | 47.9, -0.9 | -1.0, 2.5 | 10.14 | the model's code |
| 3 | 2.60 | 6.94 | -38.7, 1.8 | -21.4, 0.2 | 20.46 | 64.2 at code 20 |
| 4 | -7.79 | 3.85 | -28.8, 1.9 | 10.0, -1.5 | 19.70 | > 62.1 at code 20 |
| 5 | -1.79 | -1.79 | -3.0, 0.9 | -3.0, 0.9 | 16.38 | the model's code |

The model's code is the line's nearest code on samples 1, 2 and 5. On sample 4 it lies one code away, and on sample 3 two codes away, where the run at the line's code reads 5.6 and 14.3 dB higher, so the model's code meets the 45 dBm row on every sample but not the transistors' best. The transistor search at codes 0 and 31 chose 20, 11, 20, 20 and 17.

Before the mixer was made to settle (the CI runs of 0f2bfeb and 5df30a5, which printed the same figures), the same samples were trimmed to codes 21, 11, 19, 21 and 17 and read 58.2, 56.6, 53.2, 55.2 and 59.7 dBm at tt, 54.7, 50.6, 48.4, 56.1 and 54.5 dBm held at slow and 53.7, 48.8, 59.2, 61.5 and 56.7 dBm held at fast, from windows that the start-up still leaked into (design note 16). The boost filter and the coupling capacitor also changed the samples' codes on samples 2, 3 and 5.

The trim nulls the IM2, not the DC offset. The offset is the pair's DC current times the load imbalance. The IM2 is the low-frequency current that the transconductor makes from the tones times the same imbalance, plus the pair's own IM2 and the switches' drain feedback, which have no counterpart in the offset. The code that cancels the IM2 therefore leaves the imbalance that cancels those terms, and its offset can exceed the untrimmed one (15.1 mV against 3.3 mV on sample 1).

### 4.3 Model against the transistors over the codes

`make model-curve` runs the model at every code and the transistors at the model's code, at 16 and at one and three codes either side, for samples 1 and 2 at tt (commit 343a84c, extracted core). The transistors' IM2 phasor moves along a line with the code, and the model's line is steeper.

The table below gives, for each sample, the codes, the IIP2 at the model's code and at the transistors' best run, and the slope of a line fitted to the IM2 phasors at the six transistor codes, on the transistors and in the model at the same codes. The record of commit 343a84c printed the transistors' phasors only, so the model's were read from that record's own model deck, rerun with every code's output kept. The record prints both slopes from commit d16204e on.

| Sample | Model's code | Best code of the transistor runs | IIP2 at the model's code (dBm) | IIP2 at the best run (dBm) | Transistor slope (uV a code) | Model slope (uV a code) | Model / transistors |
|---|---|---|---|---|---|---|---|
| 1 | 21 | 21 | > 63.7 | the same run | 7.82 | 9.06 | 1.16 |
| 2 | 10 | 10 | > 61.5 | the same run | 8.17 | 9.39 | 1.15 |

The transistors' slopes are those of the unsettled bench to within 0.08 uV a code and the model's to within 0.28 (7.81 and 8.25 against 9.00 and 9.67 at commit ad34cc0), so the model's excess is not an effect of the start-up. Near the null the transistors' IM2 now keeps a quadrature part of 1.6 and 2.5 uV (codes 21 and 10), where the unsettled bench read 8 to 9 uV, which was the start-up's leak.

At code 16 the record gives the model's IIP3 as -1.07 and -1.25 dBm against the transistors' -0.23 and -0.45 dBm.

The figure shows sample 1. The model follows the transistors to within 1.9 dB at codes 16, 18, 20, 22 and 24, and both find their null at code 21, where the transistors' figure is a bound.

![IIP2 against the trim code, sample 1](trim_curve.png)

### 4.4 Thirty samples

`make trim30` trims 30 fixed-seed mismatch samples at tt with the model's code and confirms each with one two-tone run at that code, as the CI trim bench does, and runs the transistor search at codes 0 and 31 beside it (`signoff/records/trim30.md`, commit 410bdc3, the settled bench, extracted core). Its IIP2 figures, codes and offsets equal those of the record of commit a371037. Samples 1 to 5 are the five of the CI run and give its figures. Every sample reaches the 45 dBm row.

| Figure | Value |
|---|---|
| IIP2 after trim, minimum, median and maximum (dBm) | 45.7, 57.4, 66.7 |
| samples at 45 dBm or more | 30 of 30 |
| samples at 55 dBm or more | 21 of 30 |
| samples at 60 dBm or more | 8 of 30 |
| model's code equal to the transistor search's, within one code | 5 of 30, 17 of 30 |
| DC offset after trim, magnitude, minimum, median and maximum (mV) | 0.54, 6.66, 29.48 |
| codes chosen | 7 to 30, code 16 on five samples |
| figures printed as bounds | 10 of 30 |

![Trimmed IIP2 of 30 samples](trim30.png)

The lowest samples are 26 (45.7 dBm at code 7) and 14 and 29 (48.6 and 48.8 dBm at code 18). Where the model's code lies within one code of the transistor search's (17 samples), no sample reads under 54.2 dBm. The six samples under 50 dBm are all among the 13 where the two differ by two codes or more (design note 31). The search is itself an estimate: on the five samples of section 4.2 it gives the line's nearest code on two, where the model gives it on three. The record runs one two-tone a sample, so it does not show how far each code lies from the transistors' best. The earlier record on the unsettled bench (commit 0f2bfeb) gave 46.6, 56.4 and 62.9 dBm with 5 bounds.

## 5. Linearity

IIP3 is P_in + (P_fund - P_IM3)/2 with the larger of the products at 3 and 6 MHz, and IIP2 is P_in + P_fund - P_IM2 at 1 MHz, from coherent two-tone transients at -25 dBm a tone at the gate (`analysis/twotone.py`). Section 3 gives both at every corner. The figure shows the differential output of sample 1 trimmed to code 21 at tt (`make model-curve`, commit 343a84c, extracted core). The largest products besides IM3 sit at 12 to 15 MHz, which the third LO harmonic mixes from the tones' third-order products.

![Two-tone output spectrum, sample 1 at code 21](twotone_spectrum.png)

The gain and IIP3 at the three corners are drawn below from the twotone bench at commit a371037, with no mismatch and code 16.

![Gain and IIP3 at the corners](corners.png)

IM2 of a trimmed mixer lies 80 to 100 dB under the tones, so the two-tone decks use reltol 1e-5, vntol 1e-9, abstol 1e-14 and a T_LO/80 step. In CI the floor is read in the 36 to 40 MHz bins, which hold no product of order seven or less, together with the leak of the output's drift across the window into the IM2 bin, and a product less than 20 dB above the floor is printed as a bound. `make resolution` repeats the trim at tt on 2 us records, whose half-MHz bins hold no product at all. There the floor reads -99 to -103 dBc, 4 to 10 dB above the 1 us floor beyond the output pole, and every 2 us figure agrees with its 1 us figure (commit 65dfaa2, extracted core, with the transistor search's codes). Those runs predate the settled mixer of design note 16, and the settled 1 us records resolve a trimmed IIP2 to about 60 to 64 dBm at tt (section 9).

## 6. Noise

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise figure is an estimate. The noise bench freezes the switches with one side fully on and runs .noise at 904 MHz, where the tail's white noise is what the switches convert. The 200 ohm source is noiseless in the run, and its 290 K noise is added to the input-referred noise, because ngspice gives a resistor with its own instance temperature the noise of 317 K at every corner. The single-sideband figure of the frozen circuit is then taken to DSB by 10 log10(pi^2/8). The estimate leaves out the switches' noise at the crossings, the LO buffer's noise and the noise of the res_xhigh_po units, which ngspice's model does not make (section 9).

| Corner | DSB noise figure, estimate (dB) | Limit (stretch) |
|---|---|---|
| tt | 4.40 | at most 12 |
| slow | 3.63 | at most 12 |
| fast | 4.94 | at most 12 |

## 7. Layout

`layout/core.py` draws the core with gdstk into `build/gds/mixer_core.gds` (`make gds`). The picture is written from that GDS by `layout/plot.py` through KLayout.

![mixer_core layout](layout.png)

The resistor array fills the middle. Its 62 trim units (0.35 um by 40 um, 1 um pitch) stand either side of the axis. The two bit-0 units sit at the centre, and each side carries the same 30 units of bits 1 to 4 in a ruler order (4, 3, 4, 2, 4, 3, 4, 1, ...), alternating load_p and load_n, so that every bit of each load is mirrored about the axis. Two dummy units with both heads on vss close each end. Each R_L is two series halves on a cross-quad at the centre (load_p upper left and lower right), so that linear gradients in both directions cancel. The units' supply ends reach ten horizontal met2 buses under the switch row, and their output ends reach the outp and outn buses at the bottom.

The ten supply-end PMOS switches and the ten bit inverters share one n-well with its vdd tap. Below the array, the switching pair is interdigitated in finger pairs ABBA ABBA with a dummy of its own diffusion at each end, and M1 (ten 5 um fingers) is centred under it. A p-tap ring labelled vss surrounds both. The two MIM capacitors are mirrored either side of the NMOS block.

The table gives the figures of the drawn core from `signoff run signoff/core.toml` in the CI run.

| Figure | Value | Check |
|---|---|---|
| core area | 15256 um2 | signoff lvs |
| wiring capacitance | 424.9 fF | signoff pex, C only |
| DRC | no violation in KLayout (sky130A_mr.drc) or Magic (drc full) | signoff drc |
| LVS | 101 devices and 13 ports match; 4 dummy units and 2 dummy nfets are dropped | signoff lvs |
| conversion gain of the core alone, 3 corners | at least 10 dB | signoff spec |

Sample k of the extracted core is a new mismatch draw of every device, because ngspice draws mismatch in the order the instances are expanded and the extracted core lists its devices in another order. Schematic and extracted core are therefore compared with no mismatch, at tt and code 16 (`signoff sim`, with and without `--schematic`, commit d67c584).

| Figure | Schematic | Extracted |
|---|---|---|
| conversion gain, conv (dB) | 16.62 | 16.59 |
| IIP3 (dBm) | -0.38 | -0.32 |
| IIP2 at code 16 (dBm) | > 52.9 (the IM2 bin alone gives 61.8) | 53.6 |
| DC offset (mV) | 1.17 | 1.09 |
| supply current (mA) | 3.022 | 3.022 |
| switch share | 0.400 | 0.400 |

The extracted core's IM2 at code 16 is about 9 dB higher than the schematic's. Its wiring is not exactly symmetric (103 fF on outp against 98 fF on outn), which is one likely cause. No run has isolated it, and the trim takes it up like any other imbalance.

## 8. Behavioural model

### 8.1 Equations

`model/mixer.va` is a Verilog-A module, `mixer_model`, with the mixer core's pins (rf, gp, gn, outp, outn, trim4 to trim0, vdd, vss) and one internal state for the tail. OpenVAF compiles it in the build (`make osdi`), and `signoff/mixer.toml` loads it through `[spice] osdi`. It is continuous in time and uses no event function.

With v the gate voltage less its bias vg0, and u the switching argument,

    u      = (V(gp, gn) - vos + kdrain (V(outp, outn) - vdrain0)) / vsw
    i_gm   = (gm v + a2 v^2 + a3 v^3) (1 - gdip sech^2 u)
    i_tail + tau_tail d(i_tail)/dt = i_gm
    i_pair = ipair0 + i_tail
    k      = kpair + kpair_g (G_p - G_n)
    i_p    = i_pair (1 + tanh u) / 2 + k (i_pair - ipair0)^2 / 2
    i_n    = i_pair (1 - tanh u) / 2 - k (i_pair - ipair0)^2 / 2

i_p and i_n are drawn from outp and outn. Each output has its load to vdd and its capacitance to vss, with the trim bits w_k = V(trim_k)/V(vdd),

    G_p = gload_p + sum over k of w_k gbit_k_p
    G_n = gload_n + sum over k of (1 - w_k) gbit_k_n

The gates are driven by sources that rebuild each gate's own waveform from its DC level and first seven harmonics. The terms stand for the following.

| Term | Stands for |
|---|---|
| gm, a2 | M1's current into the pair against its gate, with the tail where the LO holds it |
| a3 | the third-order current of M1 and the commutating pair together, under gate tones with the LO running |
| gdip | M1's loss of transconductance where the tail dips at each LO crossing |
| tau_tail | the tail's pole, which takes part of the RF current at the LO frequency |
| vsw, vos | the pair's switching voltage, and the offset that gives its duty-cycle error |
| kdrain, vdrain0 | the crossing's shift with the switches' drain difference, so the IF at the outputs feeds back into the steering |
| kpair, kpair_g | the pair's own IM2, from the square of the tail's RF current, and its change with the drains' DC difference, which the load imbalance G_p - G_n sets |
| gload, gbit, cload | each load, each trim bit and each output's capacitance |

### 8.2 Parameters from block benches

`benches/blocks.py` measures the parameters on each sample's own netlist at each corner, in four ngspice sessions. Every session is the bench fixture itself with the tail and the LO gates brought out as pins and with sources added, so ngspice expands the same instances in the same order and draws the same mismatch as in the mixer benches. The running-LO and held sessions print the delvto of M1R (in bias) and of the LO pair device MLP, and the model and trim benches check them against their own transistor runs (same_draw).

| Session | Bench | Gives |
|---|---|---|
| running LO | 45 LO periods to settle and 10 to measure at code 16, no RF, then the code steps to 31 and 10 more periods follow 36 of settling | each gate's harmonics, vg0, the outputs' running levels and so the pair's mean split at both codes, kdrain |
| held | op of the loads at their running levels with the pair off, at codes 0, 31, each single bit and each single bit cleared | gload, gbit |
| held | AC of the free outputs at 30 MHz | cload |
| held | DC sweep of the gate, outputs held, gp at the LO's high level and at the crossing | gm, a2, gdip |
| held | AC from the gate to the tail at 1 MHz and at 904 MHz | tau_tail |
| held | DC sweeps of the gate difference at two pair currents and with the drains 100 mV apart | vsw, and a static drain term kept as a check |
| tail tones | two tones of current into the tail 40 and 50 MHz above the LO, M1's gate held, one 0.1 us window at code 0 and one at code 31 | kpair, kpair_g |
| gate tones | two 18.2 mV tones at M1's gate 40 and 50 MHz above the LO, LO running, outputs held at their running levels, 0.1 us window | a3 |

vos is then solved so that the model's mean split under the measured gate waveform equals the running LO's at code 16, and kdrain so that it equals the running LO's at code 31 as well. kpair at each code is the pair's differential current at the 10 MHz beat, taken from each output's phasor through that output's own load, over the square of the tone current. a3 follows from the larger IM3 product against its neighbouring tone, a3 = r gm / (A^2 (3/4 - 9/4 r)), with the sign of r's in-phase part. No parameter comes from the mixer's own gain or IIP2.

### 8.3 Agreement

The model bench runs the block benches, the model's conversion gain and the transistors' conv bench at each corner with no mismatch, and prints the magnitude of the difference (the model_gain row, at most 0.5 dB). The figures are from the clean-clone CI run of commit 3658763, where conv and the model's conv record settle for 0.1 us. The CI run of a371037, with 0.15 us, read differences of 0.068, 0.045 and 0.078 dB.

| Corner | Model gain (dB) | Transistor gain, conv (dB) | Difference (dB) | Limit (dB) |
|---|---|---|---|---|
| tt | 16.526 | 16.594 | 0.068 | at most 0.5 |
| slow | 18.134 | 18.180 | 0.046 | at most 0.5 |
| fast | 15.081 | 15.159 | 0.078 | at most 0.5 |

The parameters at tt, no mismatch, were gm 12.03 mS, a2 12.4 mA/V^2, a3 -188 mA/V^3 (the gate tones' IM3 48.1 dB under the fundamental), gdip 2.3%, pair current 0.811 mA, vsw 124.7 mV, vos 0.21 mV, kdrain 99 mV/V (69 mV/V from the static sweep), tau_tail 28.0 ps, loads 943 and 946 ohm at code 16 and 6.12 pF. The model bench leaves out the pair's IM2, which makes no fundamental (design note 18). The trim bench's blocks give kpair of -1.0 to 1.1 per A and kpair_g of 6200 to 6800 per A and S on the five samples at tt (`make block-timing`, commit a371037).

On the judged two-tone record the model gives, for samples 1 and 2 at tt, the IIP2 curves of section 4.3, which match the transistors to within 1.3 dB away from the null on sample 1 and at codes 12 to 16 on sample 2, and find the null at the same code on sample 1 and one code away on sample 2. The band row is the model's worst IIP2 after trim from 880 to 940 MHz, with each LO frequency's own gate waveform from the running-LO session and the code held from 900 MHz. `make model-band` compares it with the transistors at the band edges for samples 1 and 2 (commit c153ea0, with the three-harmonic gates of design note 13 and the earlier model terms, extracted core, LO at 880 and 940 MHz with the tones 4 and 5 MHz above it). That record was not repeated with the present model.

| Sample | Code | Model, 880 MHz (dBm) | Transistors, 880 MHz (dBm) | Model, 900 MHz (dBm) | Transistors, 900 MHz (dBm) | Model, 940 MHz (dBm) | Transistors, 940 MHz (dBm) |
|---|---|---|---|---|---|---|---|
| 1 | 20 | 62.7 | 57.2 | 65.4 | 55.8 | 66.3 | 54.9 |
| 2 | 11 | 59.2 | 57.2 | 56.3 | 56.6 | 57.9 | 57.5 |

Across the band the transistors hold 54.9 dBm or more on both samples, so the row's 40 dBm stands with margin. The model reads up to 11.4 dB high near its null, where a few microvolts of the transistors' quadrature IM2 set their figure, so its band figure is an optimistic estimate of the same trend.

One model two-tone run of 1.25 us took 1.42 s of CPU against 392 s for the transistor run on the extracted core at the same code, side by side in the same record run (sample 1, `make model-curve`, commit 343a84c), a ratio of 276. The four block sessions take about 150 s of CPU on the extracted core on their own, and the 32-code search about 45 s more.

## 9. Known limitations

ngspice drops the temperature coefficient of res_xhigh_po (about -2.5e-3 per K in the kit, against +0.5e-3 per K for res_high_po), so no corner run shows the trim span's move with temperature. `make tempco` applies the kit's coefficient to a copy of the trim units in the run's own netlist (schematic, commit d67c584). The span then moves from 9.90% at 27 C to 8.10% at slow and 11.61% at fast, and the five samples, each holding its tt code, keep 55.7 dBm or more at slow and fast against the 35 dBm limit. Those codes came from the transistor search and the samples are schematic draws, unrelated to the extracted draws of section 4.

ngspice's res_xhigh_po body is a behavioural resistor that makes no noise in .noise, so the noise estimate misses about 5% of the load noise.

The two-tone records start their 1 us window 0.25 us after the LO starts. The mixer settles in that time (design note 16): when the window starts 0.2 us later, the trimmed IM2 phasor moves by 0.06 to 0.27 uV on samples 1 to 3 at tt and by 0.53 and 0.71 uV on samples 1 and 2 at slow (`make settling`, commit 343a84c). The gate bias recovers through R_B and the coupling capacitor, so an application with a coupling capacitor larger than the benches' 5 pF settles more slowly (20 pF took about 0.4 us). The post reads the output's drift across the window and counts its leak into the IM2 bin in the floor. That read still gives 1 to 4 uV on settled records at tt, from the IF tones' own settling and the simulator's error, so a trimmed IM2 under about 10 uV is printed as a bound, and trimmed IIP2 is resolved to about 60 to 64 dBm at tt. At slow (ss, 1.62 V, -40 C) the bias nodes vbp, vcm and vbn still recover from the LO's start 0.25 us after it, and the read gave 8.8 to 17.6 uV there, which made four of the five held figures bounds. The held record at slow therefore opens its window at 0.35 us, where the read gives 0.2 to 1.9 uV and the IM2 phasor has moved by 0.71 uV or less (design note 28), at about 8% more CPU for the five slow two-tone runs. At fast the read rings in sign from one start to the next (-3.5, 3.0 and -0.6 uV on sample 4 for starts of 0.25, 0.35 and 0.45 us), so a start of 0.35 us would not clear it. The held record at fast opens at 0.45 us, at about 16% more CPU for the five fast two-tone runs, where the read gives -1.83 to 0.29 uV and four of the five held figures are measured (51.6 to 65.1 dBm); sample 5 is still a bound at 65.3 dBm (design note 30).

The model's block sessions open their windows 50 ns after the LO starts, before the mixer has settled. With the LO run 0.4 us longer first, the pair's code-dependent IM2 coefficient kpair_g falls by 2.6 to 8.9% on the five samples at tt, the running-LO parameters move by 0.8% or less, and sample 4's code moves from 21 to 22 (`make block-timing`, commit a371037, design note 17). Settling the pair-IM2 session in CI would have cost about 100 CPU minutes when every trim and band point ran its own fit, and about 25 now that each sample's fit runs once (design note 19). It has not been tried, so the sessions keep their timing and the shift stands in the pending list.

The model's trim line is still steeper than the transistors', by 16 and 15% on samples 1 and 2 (`make model-curve`) and by 9 to 29% on samples 1 to 4 of `make trim-record` (the line through code 16 and the model's code, commit 343a84c), against an aim of 10%. Sample 5, whose code is 16, reads 18% flat on the line through codes 16 and 17. The model's code is the line's nearest code on samples 1, 2 and 5 and two codes short on sample 3, where it reads 49.8 dBm against 64.2 dBm at code 20, and one code away on sample 4 (56.5 against more than 62.1 dBm). The excess sits in the load term, because with the outputs free the transistors' common-mode IM2 at the outputs is about 6% below the model's (design note 15). A tail-current tone at 1 MHz with the LO running shows the running pair loading each output with about 53 uS that the model lacks, so the transistors turn 5% less common-mode current into output voltage and 6.7 to 7.3% less into a differential voltage per code (design note 27). Eleven changes to the model were tried on the five samples at tt (design note 27), among them that conductance, the drain term as a conductance in place of its place in the steering, the pair's IM2 solved on 10 MHz gate tones and the drains' square law. Those that keep the drain term in the steering read IM2 that follows the duty error about 28 uV per percent more than the transistors, which puts samples 3 and 4 off, and those that take it out move samples 1 and 4 off instead. None put more samples on the transistors' nearest code than the model as built, so the model is unchanged. The model's code is confirmed by the transistors on every sample in CI, and `make trim-record` shows how far it lies from the transistors' best code.

The model's cubic term comes from gate tones with the outputs held, which overstate the IM3 product by about 1 dB against free outputs, so the model's IIP3 reads 0.6 to 0.7 dB below the transistors' (design note 14). On samples 1 and 2 at tt it reads -1.07 and -1.25 dBm against -0.23 and -0.45 dBm (`make model-curve`, commit 343a84c), so it meets the aim of 1 dB.

## 10. I/Q variant

`mixer_iq` puts two channels on one RF gate and one bias block. Each channel (`iq_channel`) is the I mixer's core, boost and LO buffer with a gain load added on its outputs. The gain load parallels both loads of a channel with a 4-bit binary-weighted array of res_high_po units (106 um by 0.35 um, 106 kOhm) behind supply-end PMOS switches, the same code on both sides, so the code moves the channel's gain without moving its balance. The I channel's gain code is held at 8, and the Q channel's code is trimmed until the two gains agree (Kivekäs et al., Calibration Techniques of Active BiCMOS Mixers, Section IV, trim the transconductors' current for the same purpose). The single-channel `mixer` is unchanged.

### 10.1 Ports

The ports of `mixer_iq` are listed below. The others are as in section 2.

| Port | Direction | Description |
|---|---|---|
| rf | input | shared transconductor gate, AC-coupled from 200 ohm |
| lop, lon | input | I LO, 0.3 V peak each side from 50 ohm |
| loqp, loqn | input | Q LO, the same, 90 degrees after the I LO |
| outip, outin, outqp, outqn | output | differential outputs of the two channels, each loaded by 0.5 pF |
| itrim4 .. itrim0, qtrim4 .. qtrim0 | input | IIP2 trim code of each channel, 0 to 31 |
| igain3 .. igain0, qgain3 .. qgain0 | input | gain code of each channel, 0 to 15, I held at 8 |
| iref, vdd, vss | | as in `mixer` |

### 10.2 Gain trim

iqtrim chooses each sample's Q gain code on its typical header. A short pass (910 MHz tone, 0.1 us settling and one 10 MHz output period, both gain codes 8) gives the signed gain error of Q against I at 10 MHz. The step a code comes from an .ac of the Q channel's output load at gain codes 0 and 15 at 10 MHz, with its switch gates held at 0 V (design note 20), and the code is 8 plus the error over the step, rounded. The same short stimulus then reads the errors at each corner with that code held.

The table gives the gain load's step a code at each corner, from iqtrim's .ac of the Q output load (sample 1, clean-clone CI run of commit 648ff09). The five samples agree within 0.001 dB at each corner.

| Corner | Step at 10 MHz (dB) | Step at DC (dB) |
|---|---|---|
| tt | 0.063 | 0.071 |
| slow | 0.061 | 0.073 |
| fast | 0.063 | 0.069 |

The step is about 3% larger than the running channel's, because the running pair loads the outputs a little (design note 20). From code 8 to code 15 the running channel's gain at 10 MHz falls by 0.41 to 0.42 dB over the corners (design note 21). The output pole moves with the code as well, so the Q channel's phase at 10 MHz moves by about 0.13 degrees a code, and the trim spends part of the phase error's 1 degree on codes far from 8.

### 10.3 Results

The rows of the I/Q variant are judged in `signoff/iq.toml`. The first table gives iqconv with no mismatch (IIP2 codes 16, gain codes 8, 0.1 us of settling) and iqsupply, from the clean-clone CI run of commit 3658763 on the extracted core.

| Corner | Gain, I (dB) | Gain, Q (dB) | Gain error (dB) | Phase departure (deg) | Image rejection (dB) | Tail minimum (V) |
|---|---|---|---|---|---|---|
| tt | 16.060 | 16.059 | 0.001 | 0.0044 | 80.6 | 0.704 |
| slow | 17.629 | 17.626 | 0.002 | 0.0064 | 76.3 | 0.440 |
| fast | 14.651 | 14.651 | 0.001 | 0.0022 | 87.3 | 0.983 |

The supply current of both channels and the bias is 5.66 mA at tt, against 6.5 mA. The gain load at code 8 costs each channel about 0.5 dB against the single-channel mixer.

The second table gives each trimmed sample at each corner at the 10 MHz output. The code and the errors after trim come from the CI run of 648ff09, whose iqtrim figures equal those of 7bba2cf and 7bcff99. Before trim means both gain codes at 8: at tt that is iqtrim's own typical pass, and at slow and fast it comes from `make iq-before`, run on the tree of commit 7bba2cf. The IIP2 codes are 16 in both channels.

| Sample | Corner | Gain code | Gain error before (dB) | After (dB) | Phase departure before (deg) | After (deg) | IRR before (dB) | After (dB) | Step at 10 MHz (dB) | Step at DC (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | 7 | -0.073 | -0.013 | 0.47 | 0.33 | 44.6 | 50.5 | 0.0629 | 0.0711 |
| 1 | slow | 7 | -0.064 | -0.005 | 0.59 | 0.42 | 43.9 | 48.6 | 0.0614 | 0.0734 |
| 1 | fast | 7 | -0.082 | -0.023 | 0.34 | 0.23 | 45.1 | 52.4 | 0.0634 | 0.0686 |
| 2 | tt | 8 | 0.022 | 0.022 | 0.35 | 0.35 | 49.6 | 49.6 | 0.0634 | 0.0717 |
| 2 | slow | 8 | 0.024 | 0.024 | 0.41 | 0.41 | 48.2 | 48.2 | 0.0618 | 0.0740 |
| 2 | fast | 8 | 0.020 | 0.020 | 0.30 | 0.30 | 51.0 | 51.0 | 0.0639 | 0.0692 |
| 3 | tt | 9 | 0.054 | -0.007 | -0.05 | 0.10 | 50.1 | 60.5 | 0.0636 | 0.0720 |
| 3 | slow | 9 | 0.055 | -0.005 | -0.07 | 0.10 | 49.9 | 60.4 | 0.0619 | 0.0743 |
| 3 | fast | 9 | 0.053 | -0.008 | -0.03 | 0.08 | 50.3 | 61.9 | 0.0641 | 0.0695 |
| 4 | tt | 8 | -0.009 | -0.009 | -0.62 | -0.62 | 45.2 | 45.2 | 0.0633 | 0.0717 |
| 4 | slow | 8 | -0.018 | -0.018 | -0.75 | -0.75 | 43.6 | 43.6 | 0.0617 | 0.0740 |
| 4 | fast | 8 | -0.005 | -0.005 | -0.51 | -0.51 | 47.0 | 47.0 | 0.0638 | 0.0692 |
| 5 | tt | 7 | -0.045 | 0.016 | 0.03 | -0.11 | 51.7 | 57.6 | 0.0632 | 0.0716 |
| 5 | slow | 7 | -0.041 | 0.019 | 0.07 | -0.11 | 52.3 | 57.0 | 0.0617 | 0.0738 |
| 5 | fast | 7 | -0.050 | 0.010 | -0.02 | -0.12 | 50.7 | 58.3 | 0.0637 | 0.0691 |

The worst gain error after trim is 0.022 dB at tt (row 0.05 dB) and 0.024 dB held at slow and fast (row 0.07 dB). The worst phase departure is 0.62 degrees at tt and 0.75 degrees at slow, both on sample 4, which keeps code 8 (row 1 degree), and the worst image rejection is 45.2 dB at tt and 43.6 dB at slow (row 40 dB). The CI runs of commit 66552be, whose fixture starts the Q LO a quarter period late (design note 25), and of commit 3658763, where every iqtrim point runs its own typical pass, give the same figures to the digits shown.

### 10.4 IIP2 trim of each channel

`make iq-trim` trims each channel of `mixer_iq` on the five samples at tt. The block sessions run on that channel inside `mixer_iq` with the other channel's LO running, the model is fitted to them, and its 32-code search picks the code. One two-tone run of both channels at both codes and the Q gain code then gives the figures below, read over 1 us from 0.65 us (design note 24). The record was made on the tree of commit 66552be (extracted core, schematic boost, LO buffer, bias and gain load), and `signoff/records/iq_trim.md` holds it in full. A figure marked ≥ is a bound.

| Sample | Q gain code | I code | I IIP2 (dBm) | I model IIP2 at 16 (dBm) | Q code | Q IIP2 (dBm) | Q model IIP2 at 16 (dBm) | IIP3 I, Q (dBm) | Gain I, Q (dB) | Q less I (dB) | same_draw |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 7 | 20 | 55.4 | 45.0 | 9 | 57.0 | 42.1 | -0.19, -0.14 | 16.01, 16.00 | -0.014 | 1, 1 |
| 2 | 8 | 10 | 49.9 | 41.7 | 10 | 50.8 | 42.5 | -0.66, -0.58 | 15.95, 15.97 | +0.022 | 1, 1 |
| 3 | 9 | 18 | 48.9 | 50.3 | 0 | 44.0 | 31.2 | -0.58, -0.57 | 15.86, 15.87 | +0.007 | 1, 1 |
| 4 | 8 | 20 | ≥ 57.2 | 44.4 | 12 | 50.6 | 46.3 | -0.33, -0.50 | 15.85, 15.84 | -0.008 | 1, 1 |
| 5 | 7 | 16 | 55.4 | 63.9 | 15 | 46.0 | 57.5 | -0.16, -0.16 | 16.01, 16.03 | +0.018 | 1, 1 |

Nine of the ten channels reach 45 dBm. The Q channel of sample 3 reads 44.0 dBm at code 0, the end of the trim range, and the model reads 44.0 dBm there as well, so the asymmetry of that channel lies beyond the range. It stands in the pending list. The I codes equal the single-channel mixer's model codes on the same samples within one code (20, 10, 18, 20, 16 against 21, 10, 18, 21, 16).

