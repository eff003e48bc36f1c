# meilo-mixer datasheet

I-channel single-balanced downconversion mixer with IIP2 trim, SKY130, 900 MHz LO

## 1. Description

meilo-mixer is the I-channel downconversion mixer of a sub-GHz direct-conversion receiver, for one supply of 1.62 to 1.98 V and -40 to 85 C, with about 16.6 dB of voltage gain. After trim it reaches an IIP2 of 49.2 dBm or more on five fixed-seed mismatch samples at tt, and 39.9 dBm or more when they hold their codes at slow and fast (section 3.2). Each RC load is paralleled by a 5-bit binary-weighted array of switched res_xhigh_po units, so that a deliberate load imbalance cancels the circuit's own even-order asymmetry (Kivekäs et al., Calibration Techniques of Active BiCMOS Mixers, Section III).

A common-source NMOS transconductor (M1, 2 mA) drives an NMOS switching pair through the tail node t. A long-channel PMOS current-boost source takes 0.9 mA of M1's current at the tail, so the switches and loads carry 1.1 mA. Each load is a res_high_po resistor of about 980 ohm, drawn as two series halves, with a cap_mim_m3_1 capacitor of 5.4 pF, which with the 0.5 pF next-stage load places the output pole near 27 MHz. A resistively loaded differential buffer drives the switch gates with 0.5 V peak differential at a high level of vdd - 0.1 V. A PMOS mirror fed from an external 20 uA reference biases every block, and M1's gate comes from a one-tenth replica of M1 under a replica of the on switch.

Each trim array holds 13 res_xhigh_po units of 1.41 um by 49.87 um, each R_u / 4 with R_u = 296 R_L (about 294.8 kOhm). The units make up the bits as the table below shows, and bit k has a supply-end pfet_01v8 switch of 2^k unit widths (3 um by 0.15 um) with its own inverter.

| Bit | Units | Conductance | Switch width (um) |
|---|---|---|---|
| 4 | four in parallel | 16 / R_u | 48 |
| 3 | two in parallel | 8 / R_u | 24 |
| 2 | one | 4 / R_u | 12 |
| 1 | two in series | 2 / R_u | 6 |
| 0 | four in series | 1 / R_u | 3 |

Code c turns on the bits of c in load_p and those of 31 - c in load_n, so the total trim conductance stays 31 / R_u. The imbalance spans -9.9% at code 0 to +9.9% at code 31 in steps of 0.64%, and code 16 is the default. Each bit's conductance must lie within 1% of 2^k / R_u at every corner (`make bits`). The array is segmented to cut the core's res_xhigh_po instances, each two behavioural resistors in the kit's model, from 66 to 30 (design notes 32 and 33).

The core (transconductor, switching pair and both trimmed loads) is drawn as one cell, `mixer_core`, and the LO buffer, the boost and the bias as a cell each. The mixer is simulated from the extractions of the core, the LO buffer and the bias. The boost signs off alone but is simulated from its schematic in the mixer (section 9), and the wire loads between blocks stay estimated until the top cell is drawn. Each block listed below is `cells/NAME.spice`.

| Block | Devices |
|---|---|
| transconductor | M1 nfet_01v8, 50 um / 0.25 um, 10 fingers |
| current boost | MPB pfet_01v8_lvt, 360 um / 2 um, 8 fingers |
| switching pair | MSP, MSN nfet_01v8_lvt, 32 um / 0.15 um |
| trimmed load | R_L as two series res_high_po halves, C_L cap_mim_m3_1, 13 res_xhigh_po units, 5 pfet_01v8 switches, 5 inverters |
| LO buffer | nfet_01v8 pair (10 um / 0.15 um, 2 fingers each) and tail (40 um / 0.5 um, 1 finger), res_high_po loads and bias, MIM input couplers |
| bias | pfet_01v8_lvt mirror of 8 um / 2 um fingers, M1 and LO tail replicas, R_B |
| core | gm_stage, switch_pair, two trim_load |
| top | mixer_core, boost, lo_buffer, bias |

## 2. Ports

The top-level subcircuit `mixer` has the ports below.

| Port | Direction | Level | Description |
|---|---|---|---|
| rf | input | 0.95 V DC, set inside | transconductor gate, driven AC-coupled from 200 ohm (5 pF in the benches) |
| lop, lon | input | 0.3 V peak each side | 900 MHz LO from 50 ohm each side, AC-coupled inside |
| outp, outn | output | about vdd - 0.52 V | differential baseband, each loaded by 0.5 pF |
| trim4 .. trim0 | input | 1.8 V CMOS, static | IIP2 trim code c, 0 to 31 |
| iref | input | vdd - 0.9 V at tt | 20 uA sunk by an nfet mirror |
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) | supply of the LO buffer and the bias, and ground |
| vddl | supply | vdd | supply of the core (both loads and the trim switches), joined to vdd in use |
| vddb | supply | vdd | supply of the boost, joined to vdd in use |

The gate's DC level comes from the bias block through R_B (20 kOhm), so R_B and the coupling capacitor set how fast the mixer settles after the LO starts (section 9).

## 3. Electrical characteristics

Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). Input power is the gate voltage in 50 ohm, and gain runs from the gate to the differential output. Unless a table says otherwise, figures come from `signoff run` of `signoff/mixer.toml` in the clean-clone `.ci/run` of commit 342518f on 2 cores (the CI run), on the extracted core, LO buffer and bias with the boost as a schematic. The extracted blocks draw every sample's mismatch anew, so runs named at a0ac73e, with every block but the core as a schematic, drew other mismatch, and runs at earlier commits also predate the segmented trim array (31 units of 0.35 um by 40 um a load) and the boost's 0.9 mA.

### 3.1 At each corner

The table gives each bench's figures with no mismatch and code 16, from the CI run of commit a0ac73e with every block but the core as a schematic. No row reads the twotone bench, so its figures come from `signoff sim signoff/mixer.toml twotone --corner tt,slow,fast` at that commit, and > marks a bound. In the CI run of 342518f conv reads 16.53, 18.14 and 15.00 dB at tt, slow and fast, and supply 3.01 mA.

| Figure | Bench | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| conversion gain (dB) | conv | 16.55 | 18.17 | 15.03 | at least 10 |
| conversion gain (dB) | twotone | 16.49 | 18.08 | 14.97 | none |
| IIP3 (dBm) | twotone | 2.25 | 0.64 | 3.11 | none |
| IIP2, no mismatch (dBm) | twotone | 54.4 | > 48.2 | 60.0 | none |
| two-tone floor with the drift read (dBc) | twotone | -100.7 | -93.2 | -107.5 | none |
| DC offset (mV) | twotone | 1.44 | 1.52 | 1.45 | none |
| tail minimum (V) | conv | 0.67 | 0.41 | 0.95 | none |
| switch share of M1 current | conv | 0.547 | 0.535 | 0.565 | none |
| iref pin (V) | conv | 0.89 | 0.58 | 1.20 | none |
| supply current (mA) | supply | 3.01 | | | at most 4, tt only |
| DSB noise figure, estimate (dB) | noise | 4.36 | 3.57 | 5.03 | at most 12, stretch |

### 3.2 Over the mismatch samples

Five fixed-seed mismatch samples are trimmed at tt and hold their code at slow and fast. The table gives the minimum, median and maximum of the trim bench's two-tone figures over the five samples. The limits are 10 dB of gain, -5 dBm of IIP3, and 45 dBm of IIP2 after trim and 35 dBm held.

| Figure | Corner | Minimum | Median | Maximum |
|---|---|---|---|---|
| conversion gain (dB) | tt | 16.43 | 16.46 | 16.56 |
| | slow | 17.98 | 18.04 | 18.15 |
| | fast | 14.92 | 14.96 | 15.03 |
| IIP3 (dBm) | tt | 1.57 | 2.34 | 2.43 |
| | slow | -0.07 | 0.53 | 0.66 |
| | fast | 2.88 | 3.02 | 3.25 |
| IIP2 (dBm) | tt, trimmed | 49.2 | > 54.8 | > 56.7 |
| | slow, held | 45.7 | 50.4 | > 57.1 |
| | fast, held | 39.9 | 43.2 | > 72.4 |
| DC offset after trim (mV) | tt | -7.97 | 17.69 | 20.61 |
| | slow | -6.90 | 18.40 | 19.87 |
| | fast | -8.61 | 16.39 | 21.10 |
| switch share | tt | 0.523 | 0.549 | 0.551 |
| | slow | 0.503 | 0.533 | 0.536 |
| | fast | 0.547 | 0.570 | 0.572 |

The held window opens 0.35 us after the LO starts at slow and 0.45 us at fast (section 9). Eight of the fifteen IIP2 figures are bounds set by the floor and the drift read.

### 3.3 Corner crossings

`make crossings` runs conv and supply at the six crossings that the specification's ranges allow (extracted core, commit 97ce763, boost at 1.2 mA). The gain is lowest, 14.64 dB, for ff with low R and C at 1.62 V and 85 C, and the tail (0.449 V) and the iref pin (0.580 V) for ss with high R and C at 1.62 V and -40 C, above M1's Vdsat plus 0.1 V and the sink's 0.3 V of compliance. The supply current stays at 3.146 mA or less. With the boost at 0.9 mA the slow tail fell from 0.45 to 0.41 V in conv, so the worst crossing is expected near 0.40 V. The crossings have not been rerun.

## 4. IIP2 trim

### 4.1 Code choice

Each sample's code is chosen by the model (section 8) on the sample's typical header (the kit's tt_mm section with the sample's seed, 27 C, 1.8 V), as the code of least IM2 over all 32 codes on the judged two-tone record. One transistor two-tone run at each corner confirms the code, which every corner holds.

### 4.2 Results

The table gives each sample's figures, trimmed and held from the CI run. The code-16 figures, the offsets and the line come from `make trim-record` (commit 342518f, `signoff/records/trim_record.md`), whose trimmed figures equal the CI run's. It adds at tt a run at code 16, the transistor search at codes 0 and 31, and the line through the transistors' IM2 phasors at code 16 and the model's code, and > marks a bound.

| Sample | Model's code | IIP2 at code 16 (dBm) | IIP2 trimmed (dBm) | Held, slow (dBm) | Held, fast (dBm) | Offset at 16 (mV) | Offset after (mV) | Best code of the line | IIP2 at its nearest code (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 17 | > 53.1 | > 54.7 | > 57.1 | > 72.4 | -3.79 | -0.54 | 17.65 | > 52.9 at code 18 |
| 2 | 9 | 44.3 | > 56.4 | 50.4 | 50.2 | 12.79 | -7.97 | 9.82 | > 58.9 at code 10 |
| 3 | 29 | 38.5 | > 54.8 | > 54.4 | 43.2 | -19.35 | 20.61 | 29.79 | > 55.0 at code 30 |
| 4 | 23 | 43.8 | > 56.7 | > 49.6 | 41.1 | -2.49 | 19.99 | 24.68 | > 57.6 at code 25 |
| 5 | 20 | 43.9 | 49.2 | 45.7 | 39.9 | 5.13 | 17.69 | 24.65 | > 55.5 at code 25 |

The model's code lies one code from the line's nearest on samples 1, 2 and 3, two on sample 4 and five on sample 5, and the transistor search chose 17, 11, 27, 22 and 23. The IIP2 at the model's code lies within 1 dB of that at the line's nearest on samples 3 and 4, and sample 5 reads 49.2 dBm at the model's code 20 against > 55.5 dBm at code 25. The trim nulls the IM2, not the offset, so the trimmed offset can exceed that at code 16.

### 4.3 Model against the transistors over the codes

`make model-curve` runs the model at every code and the transistors at code 16, at the model's code and one and three codes either side of it, for samples 1 and 2 at tt (commit 342518f). The model chose 17 and 9 and the best transistor runs were at 17 and 10, and a line through the IM2 phasors at code 16 and the model's code was 1.60 and 1.38 times as steep in the model as on the transistors (7.55 against 4.71 and 9.09 against 6.58 uV a code). The figure shows sample 1, where the model follows the transistors within 7.5 dB at codes 14 to 20 and both peak at code 17, where the transistors' figure is a bound. One model two-tone run took 1.9 s of CPU against 221 s for the transistors.

![IIP2 against the trim code, sample 1](trim_curve.png)

### 4.4 Thirty samples

`make trim30` trims 30 fixed-seed samples at tt as CI does, with the transistor search beside the model (`signoff/records/trim30.md`, commit 342518f). Every sample reached 45.5 dBm or more, with a median of 54.1 dBm and a maximum of 60.7 dBm, and 10 reached 55 dBm (17 of the 30 figures are bounds). The codes ran from 5 to 29, and the trimmed offsets from 0.39 to 27.03 mV in magnitude (median 12.71 mV).

![Trimmed IIP2 of 30 samples](trim30.png)

The model's code equalled the search's on 11 samples and lay within one code on 17. The three samples under 50.7 dBm (45.5, 49.2 and 50.6 dBm) lie among the 13 where the two differ by two codes or more, as the six under 50 dBm did at commit 410bdc3 (design note 31).

## 5. Linearity

IIP3 is P_in + (P_fund - P_IM3)/2 with the larger product at 3 or 6 MHz, and IIP2 is P_in + P_fund - P_IM2 at 1 MHz, from coherent two-tone transients (904 and 905 MHz, -25 dBm a tone from 200 ohm, 0.5 pF per output, `analysis/twotone.py`). The spectrum below is sample 1 trimmed to code 17 at tt (`make model-curve`, commit 342518f), and the corner plot is the twotone bench of section 3.1.

![Two-tone output spectrum, sample 1 at code 17](twotone_spectrum.png)

![Gain and IIP3 at the corners](corners.png)

The two-tone decks use reltol 1e-5, vntol 1e-9, abstol 1e-14 and a T_LO/80 step. The floor is read in the 36 to 40 MHz bins, free of products of order seven or less, together with the leak of the window's drift into the IM2 bin, and a product within 20 dB of the floor is printed as a bound. On 2 us records, whose half-MHz bins hold no product, every trimmed figure agreed with its 1 us figure (`make resolution`, commit 65dfaa2, before the mixer was made to settle).

## 6. Noise

The noise figure of section 3.1 is an estimate, because ngspice has no periodic noise analysis. The noise bench freezes the switches with one side on and runs .noise at 904 MHz, where the tail's white noise is what the switches convert. The source's 290 K noise is added afterwards (design note 6), and the SSB figure is taken to DSB by 10 log10(pi^2/8). It leaves out the switches at the crossings, the LO buffer and the res_xhigh_po units.

## 7. Layout

`layout/core.py` draws the core with gdstk (`make gds`), and `layout/plot.py` writes the picture through KLayout: from the left the core, the LO buffer, the boost and the bias, at one scale.

![mixer_core, lo_buffer, boost and bias layouts](layout.png)

The trim array fills the middle with the 26 units of both loads in one row and two dummy units at each end. Bit 2's single units of the two loads sit at the array's axis, one either side. The units of the other bits are split evenly about it, and one half row mirrors the other, so that every bit of each load has its centroid on the axis. Each R_L is two series halves on a cross-quad about the array's centre. Below the array the switching pair is interdigitated ABBA ABBA with end dummies, M1 is centred under it, and the MIM capacitors are mirrored either side.

The table gives the drawn core's figures from `signoff run signoff/core.toml` in the CI run. The core was 15256 um2 with the 31-unit arrays (120.4 by 126.7 um) and is 18009 um2 with the segmented ones (120.4 by 149.6 um), because each unit is 10 um longer.

| Figure | Value | Check |
|---|---|---|
| core area | 18009 um2 | signoff lvs |
| wiring capacitance | 418.3 fF | signoff pex, C only |
| DRC | no violation in KLayout (sky130A_mr.drc) or Magic (drc full) | signoff drc |
| LVS | 65 devices and 13 ports match; 4 dummy units and 2 dummy nfets are dropped | signoff lvs |
| extracted devices | 30 res_xhigh_po and 66 MOS fingers, against 66 and 110 before | extraction of each core |

`layout/lo_buffer.py`, `layout/boost.py` and `layout/bias.py` draw the other three blocks. The buffer's pair is ABBA on two diffusions, each holding one MLP and one MLN finger on a shared tail, so gp and gn see the same junctions, with the tail device below and the loads and couplers mirrored about the pair's axis. The boost's eight fingers share one diffusion between two dummies inside an n-tap ring. Every bias mirror finger is 8 um by 2 um on its own diffusion, in one row ordered xABAAAACRCABABAAAx (A MP1, B MP2, C MP3, R MP0, x dummies), so MP3 sits symmetric about MP0, with the replica stacks under the buses. Each block is signed off alone by `signoff run signoff/NAME.toml` with the other blocks as schematics around it. The table gives the figures from the clean-clone CI run of commit 342518f on 2 cores, each row at tt, slow and fast.

| Block | Area (um2) | Wiring (fF) | LVS | Extracted devices | Row | tt | slow | fast | Limit |
|---|---|---|---|---|---|---|---|---|---|
| lo_buffer | 1559.9 | 82.6 | 10 devices, 8 ports | 14 | swing at the switch gates (V) | 0.562 | 0.627 | 0.489 | at least 0.4 |
| boost | 1309.7 | 217.2 | 1 device, 3 ports | 10 | boost current (mA) | 0.914 | 0.895 | 0.928 | 0.45 to 1.5 |
| bias | 1767.8 | 170.0 | 13 devices, 7 ports | 28 | M1's gate (V) | 0.948 | 0.978 | 0.923 | 0.85 to 1.05 |

Each block shows no DRC violation in KLayout or Magic. The swing limit keeps 60% above the 0.25 V at which the pair steers 99% of its current (design note 37).

Schematic and extracted core were last compared on the 31-unit core with the boost at 1.2 mA (`signoff sim` with and without `--schematic`, commit d67c584, tt, code 16, no mismatch). Gain differed by 0.03 dB, IIP3 by 0.06 dB, the offset by 0.08 mV and the supply current not at all, and the extracted core's IM2 was about 9 dB above the schematic's, likely from its uneven wiring (103 fF on outp, 98 fF on outn). The trim takes it up like any other imbalance. The comparison has not been repeated on the segmented core.

## 8. Behavioural model

### 8.1 Equations

`model/mixer.va` (module `mixer_model`, built by OpenVAF in `make osdi`) has the core's pins and one internal state for the tail, and uses no event function.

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

The gates are driven by sources that rebuild each gate's waveform from its DC level and first seven harmonics. The terms are listed below.

| Term | Stands for |
|---|---|
| gm, a2 | M1's current into the pair against its gate |
| a3 | the third-order current of M1 and the commutating pair |
| gdip | M1's loss of gm where the tail dips at each LO crossing |
| tau_tail | the tail's pole |
| vsw, vos | the pair's switching voltage and its duty-cycle offset |
| kdrain, vdrain0 | the crossing's shift with the drains' difference |
| kpair, kpair_g | the pair's own IM2 and its change with G_p - G_n |
| gload, gbit, cload | each load, trim bit and output capacitance |

### 8.2 Parameters from block benches

`benches/blocks.py` measures the parameters on each sample's own netlist at each corner in four ngspice sessions. Each is the bench fixture with the tail and the LO gates brought out as pins, so it draws the same mismatch as the mixer benches (same_draw compares the delvto of M1R and MLP). The sessions and what each gives are listed below.

| Session | Bench | Gives |
|---|---|---|
| running LO | no RF, 10 LO periods measured at code 16 and at code 31 after settling | gate harmonics, vg0, output levels, kdrain |
| held | op of the loads, AC of the outputs, DC sweeps of the gate and of the gate difference, AC from gate to tail | gload, gbit, cload, gm, a2, gdip, vsw, tau_tail |
| tail tones | tail current tones 40 and 50 MHz above the LO, gate held, codes 0 and 31 | kpair, kpair_g |
| gate tones | 18.2 mV gate tones 40 and 50 MHz above the LO, outputs held | a3 |

vos and kdrain are solved so that the model's mean split under the measured gates equals the running LO's at codes 16 and 31. kpair is the pair's differential current at the 10 MHz beat over the square of the tone current, and a3 = r gm / (A^2 (3/4 - 9/4 r)) from the ratio r of the larger IM3 product to its neighbouring tone. No parameter comes from the mixer's own gain or IIP2.

### 8.3 Agreement

The model bench compares the model's conversion gain with the transistors' conv at each corner with no mismatch (the model_gain row). The table gives the CI run.

| Corner | Model gain (dB) | Transistor gain, conv (dB) | Difference (dB) | Limit (dB) |
|---|---|---|---|---|
| tt | 16.455 | 16.534 | 0.079 | at most 0.5 |
| slow | 18.077 | 18.142 | 0.064 | at most 0.5 |
| fast | 14.928 | 15.000 | 0.072 | at most 0.5 |

In the CI run the parameters at tt with no mismatch were gm 12.01 mS, a2 11.7 mA/V^2, a3 -91.7 mA/V^3, gdip 2.2%, pair current 1.093 mA, vsw 137.8 mV, vos 0.85 mV, kdrain 87 mV/V, tau_tail 20.9 ps, loads 943 and 946 ohm at code 16 and 6.14 pF.

The band row is the model's worst IIP2 from 880 to 940 MHz at the code held from 900 MHz. `make model-band` set it against the transistors on samples 1 and 2 (commit c153ea0, extracted core, an earlier model and earlier draws, not repeated with the present model). At 880, 900 and 940 MHz the model read 62.7, 65.4 and 66.3 dBm on sample 1 (code 20) against the transistors' 57.2, 55.8 and 54.9 dBm, and 59.2, 56.3 and 57.9 dBm on sample 2 (code 11) against 57.2, 56.6 and 57.5 dBm.

The transistors hold 54.9 dBm or more across the band, and the model's band figure, up to 11.4 dB high near its null, is an optimistic estimate. One model two-tone run took 1.42 s of CPU against 392 s for the transistors (`make model-curve`, commit 343a84c).

## 9. Known limitations

ngspice drops the temperature coefficient of res_xhigh_po (about -2.5e-3 per K in the kit). With it applied to the trim units (`make tempco`, schematic, commit d67c584) the span moves from 9.90% at 27 C to 8.10% at slow and 11.61% at fast, and five schematic samples holding their tt codes keep 55.7 dBm or more.

The drawn boost holds 25.7 to 27 fF between t and vbp. When the LO starts, the tail's step kicks vbp through it and the output drifts by about 30 uV across the two-tone window, which buries the trimmed IM2 under the benches' drift read. The mixer is therefore simulated with the boost as a schematic, and the item stays on the pending list (design note 38). The running mixer is not affected.

ngspice's res_xhigh_po body is a behavioural resistor that makes no noise in .noise, so the noise estimate misses about 5% of the load noise.

The two-tone window opens 0.25 us after the LO starts at tt, where the mixer has settled, and later at slow and fast (design notes 16, 28 and 30). A window 0.2 us later moves the trimmed IM2 phasor by 0.06 to 0.27 uV at tt (`make settling`, commit 343a84c). A coupling capacitor above the benches' 5 pF settles more slowly. The drift read gives -2.5 to 4.2 uV at tt in the CI run, so trimmed IIP2 is resolved to about 54 to 57 dBm.

The block sessions open their windows 50 ns after the LO starts, before the mixer has settled. With the LO run 0.4 us longer, kpair_g falls by 2.6 to 8.9% and sample 4's code moves from 21 to 22 (`make block-timing`, commit a371037). Settling them in CI has not been tried.

Through code 16 and the model's code, the model's trim line is 1.38 to 1.77 times as steep as the transistors' on the five samples (`make trim-record`, commit 342518f), and its code lies one to five codes from the transistor line's nearest (section 4.2). Design notes 15 and 27 record the attempts to close the gap, and the item stays on the pending list.

The model's cubic term comes from gate tones with the outputs held, which overstate the IM3 product by about 1 dB, so the model's IIP3 at code 16 reads 1.81 and 1.15 dBm against the transistors' 2.47 and 1.57 dBm on samples 1 and 2 at tt (`make model-curve`, commit 342518f), within the aim of 1 dB.

## 10. I/Q variant

`mixer_iq` puts two channels (`iq_channel`, the I mixer's core, boost and LO buffer with a gain load) on one RF gate and one bias block. The gain load parallels both loads of a channel with a 4-bit binary-weighted array of res_high_po units (106 um by 0.35 um) behind supply-end PMOS switches, the same code on both sides, so the code moves the gain and not the balance. The I gain code is held at 8 and the Q code is trimmed until the gains agree.

### 10.1 Ports

The ports of `mixer_iq` are listed below.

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

iqtrim chooses each sample's Q gain code on its typical header. A short pass (910 MHz tone, 0.1 us settling, one 10 MHz period, gain codes 8) gives the Q gain error at 10 MHz, and the code is 8 plus the error over the step, rounded. The step comes from an .ac of the Q output load with its switch gates at 0 V (design note 20). For sample 1 in the CI run it was 0.063, 0.062 and 0.064 dB at 10 MHz at tt, slow and fast, against 0.071, 0.074 and 0.069 dB at DC.

The output pole moves with the code, so the Q channel's phase at 10 MHz moves by about 0.13 degrees a code.

### 10.3 Results

The table gives iqconv with no mismatch (IIP2 codes 16, gain codes 8) from the CI run (signoff/iq.toml), extracted core, LO buffer and bias. The gain load at code 8 costs each channel about 0.5 dB, and both channels draw 5.63 mA at tt.

| Corner | Gain, I (dB) | Gain, Q (dB) | Gain error (dB) | Phase departure (deg) | Image rejection (dB) | Tail minimum (V) |
|---|---|---|---|---|---|---|
| tt | 16.005 | 16.005 | 0.001 | 0.0017 | 88.0 | 0.664 |
| slow | 17.587 | 17.585 | 0.001 | 0.0036 | 82.0 | 0.399 |
| fast | 14.510 | 14.510 | 0.000 | 0.0007 | 98.0 | 0.945 |

The next table gives each trimmed sample at the 10 MHz output from the CI run, at tt, slow and fast in turn, with IIP2 codes 16. Every sample kept gain code 8, so the figures before trim, from iqtrim's typical pass at tt, equal those after at tt.

| Sample | Gain code | Gain error after (dB) | Phase departure after (deg) | Image rejection after (dB) |
|---|---|---|---|---|
| 1 | 8 | 0.004, 0.013, -0.011 | 0.15, 0.27, 0.07 | 57.6, 52.1, 61.4 |
| 2 | 8 | 0.007, 0.016, -0.009 | 0.08, 0.19, 0.02 | 61.9, 54.4, 65.7 |
| 3 | 8 | 0.011, 0.016, 0.009 | 0.29, 0.38, 0.24 | 51.7, 49.3, 53.3 |
| 4 | 8 | -0.028, -0.037, -0.017 | -0.29, -0.41, -0.20 | 50.5, 47.6, 53.9 |
| 5 | 8 | 0.018, 0.012, 0.021 | -0.14, -0.17, -0.13 | 55.9, 55.8, 55.7 |

The phase departure follows the difference of the two transconductors' thresholds, through the pair's DC current (design note 35). With the pair at 0.8 mA, on the draws of commit 8d32c07, sample 1 read 1.29 degrees at slow.

### 10.4 IIP2 trim of each channel

`make iq-trim` trims each channel of `mixer_iq` on the five samples at tt with the model's search on that channel's block sessions. One two-tone run of both channels, read over 1 us from 0.65 us (design note 24), gives the figures below (commit 342518f, extracted core, LO buffer and bias). ≥ marks a bound, and every run prints same_draw = 1.

| Sample | Q gain code | I code | I IIP2 (dBm) | I model IIP2 at 16 (dBm) | Q code | Q IIP2 (dBm) | Q model IIP2 at 16 (dBm) | IIP3 I, Q (dBm) | Gain I, Q (dB) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 8 | 17 | ≥ 55.3 | 55.0 | 6 | 50.0 | 37.9 | 1.78, 1.90 | 15.86, 15.87 |
| 2 | 8 | 7 | 52.7 | 39.8 | 13 | 55.2 | 49.5 | 2.53, 2.52 | 16.05, 16.05 |
| 3 | 8 | 30 | 55.6 | 36.1 | 22 | ≥ 53.2 | 42.3 | 2.37, 2.39 | 15.90, 15.91 |
| 4 | 8 | 22 | ≥ 55.4 | 44.1 | 21 | ≥ 52.8 | 44.9 | 2.29, 2.11 | 16.07, 16.04 |
| 5 | 8 | 20 | 51.5 | 46.5 | 10 | ≥ 51.5 | 43.5 | 2.28, 2.16 | 15.94, 15.96 |

All ten channels reach 45 dBm, from 50.0 to 55.6 dBm. At commit 66552be, on other draws, the Q channel of sample 3 read 44.0 dBm at code 0, the end of the trim range. Sample 3's I channel now trims at code 30, one code from that end.
