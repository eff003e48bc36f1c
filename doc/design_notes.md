# meilo-mixer design notes

Each entry is a design failure met while building the mixer, with its cause and the fix. Figures name the run that gave them and whether it was the schematic, an extracted layout or the model.

## 1. Tail headroom at the slow corner

The first LO buffer had R_CM = 340 ohm and R_D = 1 kOhm, with 24 um switches. At the slow corner (ss, 1.62 V, -40 C) the conv bench on the schematic gave a tail minimum of 0.31 V at the LO crossing, below M1's Vdsat plus 0.1 V.

The high-resistor corner raised the buffer swing to 0.74 V per side, so the crossing sat 0.6 V under the supply, and the slow lvt switches needed about 0.75 V of Vgs at 0.4 mA each.

R_CM was halved to 170 ohm (high level vdd - 0.1 V), R_D cut to 850 ohm (0.5 V peak differential) and the switches widened to 32 um (gm/ID 15 at the crossing). conv then gave a tail minimum of 0.45 V at slow, 0.71 V at tt and 0.99 V at fast, with the gain between 15.2 and 18.2 dB (schematic).

## 2. Noise estimate dominated by commutated flicker noise

The first noise bench took the frozen-switch figure at the 4 MHz IF and gave NF_DSB = 13.5 dB at tt (schematic). Its largest terms were the 1/f noise of M1 and of the bench's reference mirror.

In the running mixer that noise sits at low frequency in the tail and is commutated to the LO harmonics, away from the IF. The frozen circuit has no commutation, so it passed the noise straight to the output.

The frozen figure is now taken at 904 MHz, where the tail's white noise is what the switches convert. Loads and tail meet the same output pole, so the input-referred figure holds. The estimate became 4.5 dB at tt (schematic), still without switch noise at the crossings.

## 3. Trim search that nulled the offset but not the IM2

The first trim search followed the plan: a single 10 MHz tone at the gate, with the differential output at 10 MHz signed against the common mode, at codes 0 and 31. On mismatch sample 1 at tt (schematic, trim bench) it chose code 18, which cut the DC offset from -4.2 mV to 0.36 mV but moved IM2 only from -67.4 to -70.3 dBc (IIP2 from 42.6 to 45.5 dBm).

The linear feedthrough of a tone at the tail is nulled by load imbalance and duty-cycle error alone. The IM2 of this mixer also comes from the switching pair itself, where the switches' offset turns the RF voltage at the tail into a differential low-frequency output. The load trim can cancel that too, against the common-mode IM2, but at another code.

The search now drives two tones at 940 and 950 MHz, whose IM2 falls at 10 MHz on a 0.1 us coherent window, and signs the differential IM2 against the common-mode IM2. On the same sample it chose code 21, where the two-tone IIP2 is 53.8 dBm (schematic). Codes 20 and 23 gave 50.1 and 53.6 dBm.

## 4. Floor set by the mixer's own higher-order products

At -25 dBm a tone, the two-tone floor taken over bins free of products of order three or less came out at -77 dBc (twotone bench, tt, schematic). The largest bins were 21 to 24 MHz and 2, 7 and 11 MHz, which hold fifth and fourth-order products of the tones. Every IIP2 then fell under the bound rule at about 32 dBm.

A run with no RF input gave 0.1 to 0.5 uV in every bin, about -112 dBc against the -25 dBm fundamental, and halving the time step moved the low bins by only 2 dB. The floor bins were then moved to bins that hold no product of order five or less (26 to 40 MHz), which was taken to leave only the simulator's noise there. Entry 7 shows that it did not. A run with a single tone showed about -87 dBc of skirt in the bins next to a strong tone, which sets the resolution of IIP2 near 62 dBm at -25 dBm.

## 5. Bench reference counted in the supply current

The bench fed its 20 uA reference from the vdd source, so the supply bench counted the bench's own reference with the mixer's current and gave 3.04 mA at tt (schematic). The reference now has a bench supply of its own, and the supply bench gives 3.02 mA.

## 6. Noise source taken at the corner's temperature

The noise bench divided the input-referred noise, which held the 200 ohm source's own noise at the simulation temperature, by the noise of a 290 K source. The estimate therefore read low at -40 C and high at 85 C.

Setting the source resistor's instance temperature to 16.85 C did not help, because ngspice then gave it the noise of 317 K at every corner (a one-resistor .noise run at -40, 27 and 85 C). The source resistor is now noiseless and its 290 K noise is added to the input-referred noise, so NF_DSB is 4.39 dB at tt, 3.62 dB at slow and 4.94 dB at fast (noise bench, schematic), against 4.5, 3.1 and 5.3 dB from the same bench before the change (the CI run of the first landing).

## 7. Two-tone floor set by a sixth-order product

In the tt twotone record of the first landing (code 16, schematic), the floor bins of entry 4 held the sixth-order product 2 f1 + 4 f2 - 6 f_LO at 28 MHz, at -94.2 dBc. The floor was then 10 to 15 dB above the other bins, so IIP2 was printed as a bound of 49.4 dBm where the IM2 bin gave 61.4 dBm.

The CI floor is now read in the 36 to 40 MHz bins, which hold no product of order seven or less. Every one of those bins still holds an eighth-order product, and in the tt record of the drawn core's schematic the 40 MHz bin (8 f2 - 8 f_LO, the eighth harmonic of the 5 MHz IF tone) reads -97.7 dBc against -100 to -108 dBc in the others, while the IM2 bin reads -87.0 dBc, so code-16 figures can still come out as bounds (twotone bench, tt, `--schematic`). The rows are far from that level, because a bound at -97.7 + 20 dBc is about 52 dBm. The 2 us records of `make resolution` read the floor in half-MHz bins, where no product can fall.

## 8. MIM top plate counted as wiring

The first layout covered each MIM's top plate with a full met4 sheet. Magic books the met4-to-met3 area and fringe capacitance over the MIM as wiring, on top of the device itself, so each output gained about 0.2 pF (outp to vss 256 fF, 801 fF of wiring in all, signoff pex). The top plate is now reached by three met4 fingers, and the wiring is 425 fF in all.

## 9. Load resistor raised by its own heads

Drawing each R_L as two series halves of 5.5 um for the cross-quad gave each half a head of its own. In the kit's model a head is about 80 ohm, so R_L rose from 980 to about 1080 ohm. conv on the extracted core at tt gave 17.36 dB and an output common mode of 1.380 V, against 16.62 dB and 1.418 V on the schematic.

The halves are now 4.85 um long, and the schematic holds the two halves as well, so LVS compares like with like. conv gives 16.59 dB and 1.418 V on the extracted core (tt).

## 10. First DRC of the core

The first DRC runs of the core found three kinds of error in both KLayout and Magic: li ending flush with the last contact of a tap strip (li.5), met1 at the res_xhigh_po heads stopping short of the outer contacts (met1.4), and via1 cuts at the R_L outputs 0.15 um apart (via.2). The li now runs 0.08 um past the end contacts, the head met1 runs 0.055 um past the body end as in Magic's own generator, and the via1 pitch is 0.35 um.

## 11. Model IM2 buried under Newton's residual

The first model two-tone runs used the transistor decks' tolerances (reltol 1e-5, vntol 1e-9). With a linear transconductor, where no IM2 can arise, every bin from 1 to 11 MHz still read 20 to 90 uV and the IM2 bin 88 uV, about -63 dBc (model on sample 1 of the `make resolution` run, extracted core). Halving the tones did not halve it, and the time steps were uniform, so it was neither a product nor a stepping error. It was Newton's residual, which reltol 1e-5 leaves at about 14 uV on the 1.4 V outputs at every step.

The model decks now use reltol 1e-8, vntol 1e-12 and abstol 1e-15, with trtol 1000 to hold the steps on the T_LO/80 grid. The same linear run then reads 0.01 to 0.04 uV in those bins and a floor of -156 dBc, and a 1.25 us model run takes about 1 s.

## 12. Model IM2 of the wrong sign

The first model took the pair's own IM2 from its switching voltage's dependence on the pair current (0.35 power, from pair sweeps at two currents). On sample 1 (extracted core, the block benches on the `make resolution` netlist) it gave +110 uV of IM2 at code 16, where the transistors give -38.9 uV, and chose code 7 where the transistors' best code is near 21.

The quasi-static steering law overstates what the pair does at 904 MHz. The pair's own IM2 is now measured directly, by two tones of current injected into the tail with M1's gate held still (40 and 50 MHz above the LO, 10 MHz beat), and enters the model as a coefficient on the square of the tail's RF current. The model then gave -28.7 uV at code 16 and chose code 19 for sample 1 and code 12 for sample 2. On the transistors these codes gave 52.1 and 51.3 dBm, against 55.8 and 56.6 dBm at the transistor search's codes 20 and 11 (trim bench at tt with `--samples 2` for the model's codes, the CI run of 65dfaa2 for the search's, extracted core).

Two further changes were tried on sample 1. The switches' drains move the crossing (68 mV of offset a volt of drain difference, from a pair sweep with the outputs held 100 mV apart), so the IF at the outputs feeds back into the steering. With that term the model reads -41.1 uV at code 16 and chooses code 20, and its conversion gain fell from 16.93 to 16.63 dB against 16.56 dB on the transistors, so it was kept. Measuring the pair's IM2 with the outputs held still, to keep the drain term out of it, gave a coefficient with a quadrature part as large as its real part and moved the choice to code 18, so it was not kept.

The kept coefficient is measured with the outputs free, so it also holds part of the drain term, at the 40 and 50 MHz IF of that bench. A first slow tone at 70 MHz, added to the same record, moved the coefficient by 30%, because the product 2 f1 - 2 f_LO - 70 MHz of that record falls on the 10 MHz beat, and the slow tone was moved off the 10 MHz grid before it was dropped.

The transistors' IM2 still moves about 7.9 uV a code and the model's about 11 uV. A slow tone of tail current (5 and 15 MHz) at codes 0 and 31 showed the incremental split moving only about 1 uV a code, so the rest of the difference is not yet found. It limits how far from code 16 the model's code can be trusted (datasheet section 8).

## 13. Model gates rebuilt from too few harmonics

The model's gate sources rebuilt each LO gate from its DC level and three harmonics, while the offset vos was solved on the simulated gate difference itself. On sample 3 of the CI run of 092315b the rebuilt gate was up to 29 mV (12 mV rms) from the simulated one, and the offset solved on the rebuilt difference came out 2.4 mV from the one the model used (1.0 mV on sample 1), so the model's mean split was not the measured one.

The gates are now rebuilt from seven harmonics (4.9 mV from the simulated gate at worst), and the offset is solved on the rebuilt difference that the model sees. The model bench at tt then gives 16.646 dB against 16.593 dB on the transistors, where it gave 16.602 dB before.

## 14. Model IIP3 from a DC sweep of M1

The model took its cubic term a3 from the DC sweep of M1's current against its gate with the outputs held (-32.6 and -34.9 mA/V^3 on samples 1 and 2). At code 16 the model's IIP3 read 5.78 and 5.44 dBm on the judged two-tone record, against -0.30 and -0.51 dBm on the transistors (tt, extracted core, the model from the block benches of this change with the DC a3 put back, the transistors from the twotone bench with `--samples 2`).

Most of the third-order product at the outputs is made in the running circuit, where the tail swings at RF and the pair commutates. Two gate tones with the LO running and the outputs held give an IM3 product 48.0 dB under the fundamental on both samples, at -115 degrees from it, where M1's DC cubic alone gives about 61 dB.

A fourth block session now measures that ratio. Two tones of 18.2 mV at 40 and 50 MHz above the LO drive M1's gate around vg0 at code 16, with the outputs held at their running levels, and the differential current in the holding sources is taken at the IF tones (40 and 50 MHz) and the IM3 products (30 and 60 MHz) over a 0.1 us window after 0.05 us of settling. The larger product's ratio r to its neighbouring tone gives a3 = r gm / (A^2 (3/4 - 9/4 r)), with the sign of r's in-phase part, because the model's cubic can only be in phase with the fundamental. On samples 1 and 2 this gives a3 of -190 and -189 mA/V^3 and a model IIP3 of -1.04 and -1.07 dBm, 0.74 and 0.56 dB below the transistors. The model bench with `--samples 2` then gives gain errors of 0.04 to 0.07 dB at tt, 0.09 to 0.12 dB at slow and 0.02 to 0.03 dB at fast (no mismatch and samples 1 and 2, extracted core). The model's gain moved by 0.013 dB or less, and at slow with no mismatch the DC a3 gave 0.119 dB on the same parameters against 0.110 dB now, so the slow corner's larger error predates this change.

The session costs 40 s of CPU a sample on the extracted core, as much as the pair IM2 session. With 30 ns of settling the ratio moved by up to 0.13 dB and with 20 ns by 0.5 dB. A 20 MHz grid (tones 40 and 60 MHz, 0.05 us window, 26 s) moved by 0.3 to 0.7 dB with the window's start, so it was not kept.

The model reads low for two reasons, found on sample 1. With the outputs free the same tones give -49.1 dBc, once the load impedance at each frequency is divided out, within 0.1 dB of the transistors' two-tone record (-49.0 dBc), so the IF swing at the drains takes about 1 dB off the held product. The tone spacing is not the cause, because tones 5 MHz apart gave -48.0 and -48.1 dBc held. The model itself, run with its outputs held on the same tones, gives 0.2 to 0.3 dB more IM3 than the ratio it was fitted to, because its tail pole, gm dip and pair IM2 mix the tones further (with tau_tail set to zero it returns the ratio to 0.01 dB). Both errors make the model's IIP3 pessimistic.

## 15. Model trim line steeper than the transistors'

The model held the pair's own IM2 at its code-16 value and took the drain term from a static pair sweep at the LO crossing. On samples 1 and 2 at tt its IM2 phasor moved 11.46 and 11.72 uV a code, against 7.74 and 8.20 uV a code on the transistors (the line through the two-tone runs at code 16 and at the model's code, the trim bench of commit 2a6eba1 with `--samples 2`, extracted core). The model chose codes 19 and 11 where the transistors' lines put the best code at 20.94 and 9.77, and sample 1 lost 6 dB of IIP2 against a run at code 21.

Five changes were tried on samples 1 and 2, each measured by the model's 32-code search on the same block benches.

| Change | Slope, sample 1 | Slope, sample 2 | Kept |
|---|---|---|---|
| none | 11.46 | 11.72 | |
| pair IM2 bench at codes 0 and 31, the pair's coefficient linear in G_p - G_n | 9.55 | 9.92 | yes |
| the same, with the model's own drain response subtracted from each code's beat | 9.37 | 9.85 | no, the code-16 IM2 moved 14 to 15 uV off the transistors' |
| the same bench with tones 10 MHz either side of the LO, so the IF sits near the judged one | 10.61 | 10.97 | no |
| incremental split of a slow tail current, from current steps with the outputs held at the levels of codes 0, 16 and 31 | 9.89 | not run | no, it steepens the line |
| drain term solved on the running duty at code 31 | 9.03 | 9.53 | yes |

The pair's differential current at the 10 MHz beat rises about 2.1 nA a code on both samples, where the model's own terms move it by less than 0.1 nA a code. The kept coefficient is linear in the load conductance difference G_p - G_n, which is what sets the drains' DC difference, so the model needs no low-pass of its outputs for it. The running pair moves its mean split 44 uS a volt of drain difference (held outputs, LO running, sample 1), where the static sweep at the crossing gives the model 33 uS, so the drain term is now solved from the running duty after the LO session steps the code from 16 to 31. Held-output gate tones at the drain levels of codes 0 and 31 gave a pair IM2 slope of opposite sign on the two samples and were not used.

The model's remaining excess of about 16% sits in the load term. With the outputs free the transistors' common-mode IM2 at the outputs is 1.82 mV on sample 1, 6% below the 1.94 mV of the model and below what the held-output current gives, so the loads turn less common-mode IM2 into a differential IM2 in the transistors than in the model. The mechanism that lowers the free common-mode IM2 was not found.

With both kept changes, `make trim-record` (commit ad34cc0) gives line slopes of 7.7 to 8.8 uV a code on the five samples and 8.9 to 10.5 in the model, ratios of 1.12 to 1.35. The model chose codes 21, 11, 19, 21 and 17, and the lines put the transistors' best codes at 20.85, 9.77, 20.42, 19.52 and 16.15. Only sample 1's code is the line's nearest, and the runs at the nearest code on samples 2 to 5 read 2.7 to 6.1 dB higher. The worst trimmed IIP2 rose from 49.7 dBm (codes 19, 11, 18, 20 and 16 before the change) to 53.2 dBm. The slope aim of 10% is not met and stands in the pending list.

The code step in the running-LO session is not fully settled when its window opens. In the CI run of 5df30a5 (tt, sample 1, extracted core) the differential output after the step reads 37.20 mV in the 17th period, 38.77 mV in the 29th and 38.90 mV in the last, and the common mode still moves by 0.01 mV, so the window's mean lies about 0.3% short of the settled step. Duty and drain difference both lag, and the error that this leaves in kdrain was not measured. A longer settle would cost about 3 s of CPU for every 10 periods.

## 16. Mixer still settling inside the two-tone window

The trimmed IM2 was read while the mixer was still settling from the LO's start. With the LO at rest both switches sit at the crossing level, and the transient's operating point put the tail at 0.717 V. Within the first LO period its mean rose to 0.850 V. Through the boost's gate-drain capacitance that step lifted vbp by 0.21 mV, and through M1's gate-drain capacitance it lifted the gate by 0.08 mV. vbp then recovered through the 40 kOhm filter and MP0 (about 0.35 us), and the gate through R_B and the bench's 20 pF coupling capacitor (0.4 us). The pair's DC current moved by about 0.2% meanwhile, and at a code far from 16 the load imbalance turns that into a differential drift that leaks into the 1 MHz IM2 bin. M1's gain followed the gate as well, so the IF tones settled with it.

The first table gives the 1 MHz bin of the differential output with the LO alone and no tones, over 1 us windows, on sample 1 at tt with code 21 (the supply deck's netlist of the extracted core, rerun as 1.5 us records).

| Window start (us) | 0.10 | 0.25 | 0.40 | 0.50 |
|---|---|---|---|---|
| as built (uV) | 3.52 | 1.72 | 0.78 | 0.50 |
| boost gate filter 5 kOhm (uV) | 1.70 | 0.52 | 0.25 | 0.29 |
| 5 kOhm and a 2 pF coupling capacitor (uV) | 0.43 | 0.32 | 0.18 | 0.15 |

The filter is now 5 kOhm, which still takes the reference's noise out of the boost above 1.4 MHz, and vbp recovers in about 0.11 us, set mostly by MP0's own 11 kOhm. The noise bench at tt gave 4.3997 dB against 4.3983 dB before, and with the 5 pF coupling capacitor below the CI run of a371037 gives 4.47, 3.70 and 5.01 dB at tt, slow and fast, 0.07 dB above the 20 pF figures. The bench's coupling capacitor is now 5 pF, about what an on-chip coupling capacitor would be, so the gate recovers in 0.1 us. The gain is taken from the gate, so the capacitor does not enter it. A smaller R_B would speed the gate as well, but it loads the 200 ohm source and adds noise, and 10 kOhm still moved sample 1's phasor by 1.18 uV for a window 0.2 us later.

The second table gives the IM2 phasor at the trimmed code for 1 us windows starting at 0.25 us (the CI window) and 0.45 us, and how far it moves between them (extracted core, two-tone record of 1.65 us at each sample's model code). The first line of each sample is the circuit as it was, with the bench code of this change (codes 21, 11 and 19), the second the 5 kOhm filter with the 20 pF capacitor, and the third the final circuit and bench from `make settling` (commit 343a84c).

| Sample, corner | Circuit | Code | IM2 at 0.25 us (uV) | IM2 at 0.45 us (uV) | Move (uV) |
|---|---|---|---|---|---|
| 1, tt | as built | 21 | -0.03 - 8.68j | 0.74 - 3.55j | 5.19 |
| | 5 kOhm filter | 21 | 0.16 - 4.42j | 0.64 - 2.16j | 2.31 |
| | final | 21 | 1.13 - 1.62j | 1.13 - 1.67j | 0.06 |
| 2, tt | as built | 11 | 10.23 + 0.63j | 9.66 + 3.15j | 2.59 |
| | 5 kOhm filter | 10 | 1.77 + 1.87j | 1.49 + 2.63j | 0.81 |
| | final | 10 | -0.95 + 2.50j | -0.68 + 2.50j | 0.27 |
| 3, tt | as built | 19 | -13.45 - 6.65j | -12.93 - 1.29j | 5.38 |
| | 5 kOhm filter | 18 | -22.12 - 2.12j | -21.74 - 0.10j | 2.06 |
| | final | 18 | -21.44 + 0.16j | -21.61 + 0.00j | 0.23 |
| 1, slow | final | 21 | 4.68 - 4.08j | 4.55 - 3.57j | 0.53 |
| 2, slow | final | 10 | -40.27 + 4.65j | -39.94 + 5.27j | 0.71 |

The CI window therefore keeps its start at 0.25 us, and the two-tone runs cost no more than before. The old CI figure of sample 1 (58.2 dBm from 8.68 uV) was a reading of the start-up.

The two-tone post now reads the drift across its window as the mean of the differential output over the window's last 50 ns less its mean over the 50 ns before the window. Every product sits on a whole bin of the window, so the steady part cancels exactly. A ramp with that change leaks |D| / (pi k) into bin k, more than any decay with the same change, and that leak enters the floor that decides the bounds. In the settled records above the read still gives 1 to 4 uV at tt, from the IF tones' own settling and the simulator's error at reltol 1e-5, and 18 uV on slow sample 2 at 0.25 us. A trimmed IM2 under about ten times its leak is then printed as a bound, so figures near the null come out as bounds of 55 to 64 dBm where the IM2 bin alone would read more.

The trim figures before this change came from windows that the start-up still leaked into. In the CI runs of 0f2bfeb and 5df30a5, which printed the same figures, the five samples were trimmed to codes 21, 11, 19, 21 and 17 and read 58.2, 56.6, 53.2, 55.2 and 59.7 dBm at tt, 54.7, 50.6, 48.4, 56.1 and 54.5 dBm held at slow and 53.7, 48.8, 59.2, 61.5 and 56.7 dBm held at fast (extracted core). The boost filter and the coupling capacitor moved the codes of samples 2, 3 and 5 to 10, 18 and 16. The 30-sample record on that bench (commit 0f2bfeb) gave 46.6, 56.4 and 62.9 dBm at its minimum, median and maximum, with 5 bounds. The trim line did not come from the start-up. `make model-curve` on the settled bench (commit 343a84c) fits slopes of 7.82 and 8.17 uV a code on the transistors and 9.06 and 9.39 in the model on samples 1 and 2, against 7.81 and 8.25 on the transistors and 9.00 and 9.67 in the model on the unsettled bench (commit ad34cc0). Near the null the transistors' quadrature IM2 fell from 8 to 9 uV to 1.6 and 2.5 uV (codes 21 and 10), which was the start-up's leak.

## 17. Block sessions read before the mixer has settled

The model's block sessions open their windows 50 ns after the LO starts, so they too read a mixer that is still settling (note 16). `make block-timing` reruns them on the five samples at tt with the LO run 0.4 us longer before each transient session, and without the gate tones, and runs the model's 32-code search on each set (commit a371037, extracted core).

The table gives, for each sample, the model's code and its IIP2 at that code, and kpair_g, from the CI blocks, with the 0.4 us lead, and without the gate tones (the cubic term then from the DC sweep).

| Sample | Code, CI | Code, lead | Code, no gate tones | Model IIP2, CI (dBm) | Lead | No gate tones | kpair_g, CI (per A and S) | Lead |
|---|---|---|---|---|---|---|---|---|
| 1 | 21 | 21 | 21 | 66.9 | 69.4 | 83.1 | 6770 | 6167 |
| 2 | 10 | 10 | 10 | 66.0 | 64.2 | 61.4 | 6612 | 6438 |
| 3 | 18 | 18 | 19 | 63.3 | 65.9 | 61.9 | 6356 | 5861 |
| 4 | 21 | 22 | 21 | 68.9 | 63.6 | 60.7 | 6202 | 5931 |
| 5 | 16 | 16 | 16 | 62.5 | 58.8 | 61.4 | 6494 | 6328 |

With the LO run longer first, kpair_g falls by 2.6 to 8.9% and kpair moves by up to 18% on sample 4, where it is small (-0.225 to -0.184 per A). The pair current moves by 0.35% or less, the duty error by 0.001 percentage points and kdrain by 0.8% or less.

The running-LO session holds its parameters to 0.8% or better, because its window sits at the LO's own rate and its levels are means. The pair-IM2 session does not. Its two runs at codes 0 and 31 set the outputs' DC levels about 70 mV apart, so the pair current's settling drifts the two outputs in opposite directions, and the drift leaks into the 10 MHz beat with a sign that follows the code. That drift enters kpair_g, the part of the pair's IM2 that follows the code. A settled session needs about 0.4 us more of simulated time at each code, which took the session from 124 to 436 s on sample 1 (the same record, eight runs side by side), about 5 CPU minutes a sample and 100 CPU minutes over the 20 trim and band points of CI, which CI's budget does not hold, so the sessions keep their timing and the shift stands in the pending list as block_settling.

Leaving the gate tones out of the trim and band benches would save about 13 CPU minutes. The cubic term makes no even-order product in M1, but in the model it also passes through the tail pole, the gm dip and the pair IM2, and near the null that moves the model's IM2 by a few tenths of a microvolt. Without the gate tones sample 3's code moved from 18 to 19 and the model's IIP2 at its code by 1.1 to 16.2 dB. It was therefore not kept.

## 18. CI over its CPU budget

With the nominal twotone bench out of CI (gain and IIP3 are judged on the trim points), the clean-clone `.ci/run` of commit d16204e took 31.2 minutes and 208.7 CPU minutes on 8 cores, over the 200 CPU minutes allowed. Two changes were made, each checked against that run with `signoff sim` at the three corners and no mismatch.

| Change | Figure | Before (CI run of d16204e) | After |
|---|---|---|---|
| conv settles 0.15 us in place of 0.25 us, now that the mixer settles in about 0.1 us | conv gain at tt, slow and fast (dB) | 16.5936, 18.1792, 15.1593 | 16.593, 18.179, 15.159 |
| | tail minimum at tt, slow and fast (V) | 0.71166, 0.44937, 0.98860 | 0.71166, 0.44937, 0.98860 |
| the model bench leaves out the pair-IM2 session, because a square of the pair current makes no fundamental | model gain at tt, slow and fast (dB) | 16.5216, 18.1337, 15.0782 | 16.5257, 18.1337, 15.0808 |
| | model_gain figure at tt, slow and fast (dB) | 0.0720, 0.0455, 0.0811 | 0.0678, 0.0455, 0.0784 |

Both changes are kept. The model's own conv record keeps its settling equal to the transistors'. The tail_wire_load_2p fault read gain errors of 0.634, 0.668 and 0.566 dB in the run of d16204e, and it stays caught in the run of a371037 (gain errors of 0.637, 0.671 and 0.566 dB at tt, slow and fast).

## 19. The same typical fit run four times a sample

The clean-clone CI run of commit a371037 took 196.8 CPU minutes on 8 cores, against the plan's aim of 150, and a 2-core machine would need about 100 minutes for it, against the 90 that leave room for the I/Q configuration. Its run folders showed where the time went. A sample's code is chosen on its typical header and held at slow and fast, so the trim points at slow and fast ran the tt point's block sessions (about 3 CPU minutes) and 32-code model search (0.8 minutes) once more on the same typical header and the same netlist, and the band point at tt ran them a fourth time. Their decks differed only in the folders' paths, and their printed figures were equal.

`benches/typicalfit.py` now runs them once a sample and stores the code, the fitted parameters and the model's 32 figures under the SHA-256 of the project's inputs to them, the header and the netlist taken without their comment lines. The kit's model files enter the key only by their paths, and ngspice not at all. The trim and band benches ask it for the fit. A point that finds the result stored reads it back, and one that finds another point running the sessions waits on that key's lock. If a fit fails, nothing is stored and the next point runs the sessions itself, so a point never waits on a run that has stopped. Each point's folder holds typical_fit.txt, which names the folder where its fit was computed and how long the point waited. The band bench takes its fit from its own typical header, which at tt differs from signoff's header only in its comment line.

A first cut was checked with `signoff sim` on samples 1 and 2, with trim at tt and slow and band at tt started side by side. The trim points shared their fits, and every figure they printed equalled the CI run of a371037. The band points ran their own, because the key then read the netlist's comment line, which names the bench, so the key now leaves comment lines out. Then the whole `.ci/run` was run on a clean clone with an empty HOME (commit 9b6e52d, 8 cores). The table compares that run with the CI run of a371037.

| Figure | CI run of a371037 | CI run of 9b6e52d |
|---|---|---|
| figures printed by the 15 trim points, the 5 band points, the 3 model points and the 3 conv points | | equal to every printed digit |
| signoff's table of the rows and its values.csv | | equal, byte for byte |
| model codes of samples 1 to 5 | 21, 10, 18, 21, 16 | 21, 10, 18, 21, 16 |
| worst gain, worst IIP3 and worst trimmed IIP2 over the trim points | 15.019 dB, -0.489 dBm, 49.82 dBm | the same |
| model_gain at tt, slow and fast (dB) | 0.0678, 0.0455, 0.0784 | the same |
| tail_wire_load_2p fault, gain error at tt, slow and fast (dB) | 0.637, 0.671, 0.566 | 0.637, 0.671, 0.566, caught |
| wall time on 8 cores | 28.9 min | 20.5 min |
| busy CPU time | 196.8 min | 132.5 min |

The same `.ci/run` on two cores (`taskset -c 0,1`, clean clone, empty HOME) took 70.5 minutes, against 122.1 for the CI run of bd5d9fe, and gave the same table and values.csv.

The change is kept. Three trim points at slow waited 157 to 176 s for the fit of a tt point that had started beside them. On 8 cores that waiting leaves a core idle but costs no CPU, and the run still finished 8.4 minutes sooner. The criteria for a shorter bench (gain within 0.02 dB, IIP3 within 0.1 dB, the settled IM2 within 1 uV, and the model's code and model_gain unchanged, on the five samples at tt and slow) hold trivially, because nothing is computed differently.

Other shortenings were weighed against that run and not made. Leaving the gate tones out of the trim and band benches moved sample 3's code (design note 17), so it was not kept. After the change, the block sessions cost about 15 CPU minutes a run (tail tones at two codes about 7.4, running LO 4.2), the model search 3.8, and the model fault 5.6. Settling the pair-IM2 session (note 17) would now cost about 25 CPU minutes, not 100, and it has not been tried. A shorter session or a coarser search step would move the fitted parameters, and it would have to be shown at tt and slow to move neither a code nor model_gain, for at most a few minutes. With the run inside its budget, none of these was tried.

The store was later removed (design note 26). A point that reads another point's result depends on which point ran first, and the key left out the kit's model files and ngspice, so a stale entry would have given a wrong held code with no error. Every trim point now runs its sample's block sessions and model search on its own typical header in its own run folder, every iqtrim point runs its own typical pass and output load, and the band's LO sessions run inside the trim points at tt.

## 20. Gain step read low with the LO stopped

The first iqtrim took the gain load's step from an .ac of the whole Q channel with the LO amplitude at zero. It read 0.048 to 0.050 dB a code at 10 MHz on samples 1 and 2 at tt, where scratch runs of the I/Q fixture at gain codes 0, 8 and 15 gave about 0.06. With the LO stopped, both switches sit half on, and for a differential signal their common source is a virtual ground, so each output sees the switch's own drain resistance, about 2 kOhm, beside its load. The output then read 645 ohm where the load alone is about 950 ohm, and every step shrank with it. While the LO runs, one switch of the pair is off most of the time and the other is cascoded by the tail, which loads the output far less.

The load deck now brings the Q channel's switch gates out of the fixture and holds them at 0 V, so the outputs see only R_L and C_L with the trim units, the gain load with its switches, the 0.5 pF next stage and the wiring. The step then reads 0.063 dB a code at 10 MHz and 0.072 at DC at tt. That is about 3% above the step of the running channel, because the running pair still loads the output a little. An error of 3% in the step moves the ratio of error to step by 0.2 codes at the end of the range, so it can change the chosen code only where the error lies near a half step.

## 21. Gain-load range short of 0.4 dB

A unit of 115 um by 0.35 um gave a range of only 0.386 dB at a 10 MHz output from code 8 to code 15 (seven codes up, against eight down). The plan's figure of about 80 ohm for the heads holds for the wide R_L. A 0.35 um unit's heads measure 963 ohm in the kit, and the body 995 ohm a micrometre. The unit is now 106 um long, 106 kOhm, and the range from 8 to 15 reads 0.416 dB at tt, 0.410 at slow and 0.412 at fast. These figures come from scratch runs of the I/Q fixture with a 910 MHz tone at Q gain codes 8 and 15, with no mismatch, outside the committed benches.

## 22. I/Q phase rows judged at tt alone

The first configuration of the I/Q variant gave the rows iq_phase_error and iq_irr five samples and no corner list, meaning them for every corner. signoff judges such a row at tt alone, as the review found for gain and IIP3 (R19), so the clean-clone CI run of commit 7bba2cf printed a worst phase departure of 0.62 degrees and an image rejection of 45.2 dB at tt, while its own iqtrim points at slow had read 0.75 degrees and 43.6 dB on sample 4. Both rows now name tt, slow and fast.

## 23. CI over 30 minutes with the I/Q configuration

With `signoff/iq.toml` added, the Makefile ran the three configurations side by side as before, and each signoff run took every core. The I/Q configuration alone costs about 31 CPU minutes, but the clean-clone CI run of commit 7bba2cf took 31.5 minutes of wall time and 223.9 busy CPU minutes, against the 132.5 of the mixer and core alone. With two or three runs on each core, every run took longer and the machine spent about a quarter more CPU on the same work. Four runs were made on 8 cores, each on a clean clone with an empty HOME.

| Commit | Cores given to each configuration | Wall time (min) | Busy CPU (min) | Mixer rows and faults (min) | I/Q rows and fault (min) |
|---|---|---|---|---|---|
| 7bba2cf | all three on all 8 | 31.5 | 223.9 | 27.5 and 2.4 | 13.7 and 3.8 |
| 7bcff99 | mixer on 0 to 5, core and I/Q on 6 and 7 | 30.8 | 198.3 | 23.4 and 2.5 | 25.3 and 4.0 |
| ddbeff6 | mixer on all 8, core and I/Q on 6 and 7, and iqtrim at tt reuses its typical pass at code 8 | 31.8 | 185.8 | 20.9 and 1.9 | 27.6 and 2.3 |
| 648ff09 | mixer and core on 0 to 5, I/Q on 6 and 7 | 23.6 | 157.0 | 20.4 and 1.9 | 15.2 and 2.2 |

The last split is kept. The I/Q configuration finishes on its own two cores about 5 minutes before the mixer, and no core carries two runs. Below six cores the Makefile gives every configuration every core, as before. All four runs closed with SIGNOFF PASS on every configuration and gave the same mixer figures. The I/Q figures were the same in all four, and from 7bcff99 on the rows iq_phase_error and iq_irr are judged at slow and fast too (note 22).

## 24. I/Q two-tone read while the shared bias settles

The first `make iq-trim` read each channel's two-tone figures over the single-channel bench's window, 1 us from 0.25 us. On samples 1 and 2 at tt every IIP2 came out as a bound (34.4 to 46.9 dBm), because the drift read across the window was 8 to 34 uV against 1 to 4 uV on the single-channel mixer (note 16). A scratch run of the I/Q fixture with the LO alone (sample 1 at tt, both IIP2 codes 21, schematic cells with the extracted core, 1.5 us) showed the cause. vbp now drives both boosts' gates through the bias's filter and recovers from the LO's start with a time constant of about 0.19 us, against the single channel's 0.11 us. It still moved by 22 uV from 0.25 to 0.35 us and by 13 uV in the next 0.1 us, and M1's gain and the IF tones followed it. The record now runs 1.65 us and is read from 0.65 us, and the same record is also read from 0.25 and 0.45 us. Read from 0.65 us, the drift on the five samples is 0.07 to 3.6 uV in the record of commit 66552be (design note 25's fixture), against 4.4 to 16 uV of Q drift from 0.45 and 0.25 us on sample 3. The bias is not changed for this, because a running receiver never sees the LO start.

## 25. Q channel's block sessions read the Q LO's start

The first full `make iq-trim` (five samples at tt, run on the uncommitted tree just before commit 66552be, with the Q LO starting at its peak) chose Q codes of 5, 6, 0, 8 and 10 against I codes of 21, 10, 18, 21 and 16, and the fitted Q channels had systematic offsets from the I channels. kpair came out at -1.5 to -3.7 in every Q channel, against -0.8 to +1.0 in the I channels and in the single-channel mixer on the same samples. kdrain came out at 83 to 88 mV/V, against 97 to 104. The Q channel of sample 3 needed a code below 0. Its model IIP2 at code 0 was 39.8 dBm, and the transistors read 44.2 dBm there.

The Q LO sources had phases of -90 and +90 degrees from t = 0, so the Q LO started at its peak while the I LO started at its mean. The block sessions open their windows 50 ns after the start (note 17), so the Q channel's sessions read a different start-up from the I channel's. The block sessions were rerun in scratch runs with the Q LO sources delayed by a quarter period, phase 0 and 180 degrees, so that they start from their mean and then lag the I LO by exactly 90 degrees. Sample 1's Q kpair then moved from -1.82 to -0.69 and its kdrain from 83.2 to 96.4 mV/V. Sample 3's Q kpair moved from -3.75 to -2.76 and its kdrain from 87.5 to 101.8 mV/V. Sample 1's I channel moved by under 1% (kpair 1.035 to 1.029, kdrain 97.5 to 97.1 mV/V). The fixture's Q LO sources now start that way. The I/Q rows read their windows after 0.1 us or more. In the clean-clone CI run of 66552be they moved from those of 648ff09 by at most 0.0002 degrees of phase and 0.012 dB of image rejection, with no figure changed at the digits that the datasheet shows.

## 26. CI over its budget once every point runs its own typical chain

Design note 19's store let the trim points at slow and fast, the band points and the iqtrim points at slow and fast read a fit or a typical pass that another point had computed. The store was removed, and every point now runs what it needs on its own typical header in its own run folder (README section 3). The clean-clone CI run of commit 9772a28 (8 cores, empty HOME, CI=true, beside a copy of shared/) was made before any bench was shortened. It closed with SIGNOFF PASS on core, mixer and iq, and its values.csv of all three configurations equals that of a clean-clone run of adc37a8 byte for byte. All 326 figures that the trim, model and conv points of both runs print under the same names are equal, and so are all 215 of the I/Q points. The band's figures moved into the trim points at tt unchanged (iip2_band_min_dbm 64.18, 62.20, 62.35, 67.20 and 61.34 dBm on samples 1 to 5). The codes stayed 21, 10, 18, 21 and 16, and the tail_wire_load_2p fault still read gain errors of 0.637, 0.671 and 0.566 dB. The run took 35.6 minutes of wall time and 230.3 busy CPU minutes, against 28.0 and 181.2 for the run of adc37a8 on the same machine the same day. The plan allows 200 CPU minutes and 30 minutes of wall time.

The levers below were each tried on the decks that the CI run of adc37a8 wrote for sample 3 at tt (extracted core, code 18), run outside signoff, and the promising ones on more samples. CPU times of runs made side by side are compared only with runs made beside them.

| Lever | Check | Result | Kept |
|---|---|---|---|
| two-tone maximum step T_LO/40 | IM2 phasor within 0.3 uV | ngspice's interp then wrote a broken grid (61988 rows for 90001, the gate at -41 V), so the output was put on the grid with linearize, which at the base step gives the base figures to every digit. 14% less CPU (328 against 380 s), but the phasor moved from (-21.44 + 0.16j) to (-8.13 - 1.78j) uV, IIP3 from -0.489 to -0.561 dBm and the floor from -100.6 to -94.2 dBc. The phasor taken from the simulator's own points read (-8.20 - 5.29j) uV, so the move comes from the integration, not the interpolation. T_LO/20 took 342 s | no |
| block sessions' maximum step T_LO/40 | parameters within 2%, code unchanged | 14 to 24% less CPU a session, but kpair_g moved 13.8%, vos 10.2%, kpair 5.5% and a3 5.0%, and the code moved from 18 to 19 | no |
| model search on a T_LO/40 grid | code unchanged | 38.7 against 47.2 s, code 18 moved to 16 | no |
| model search as 32 model instances in one transient | code unchanged | 10 against 53 s, but the IM2 at each code moved by 0.3 to 7.4 uV and the code from 18 to 19 | no |
| I/Q short pass with 50 ns of settling in place of 0.1 us | gain error within 0.005 dB, phase within 0.02 degrees, code unchanged | 35% less CPU a pass (61 against 94 s, sample 1 at tt). Five samples at tt and two at slow held (0.0031 dB, 0.017 degrees), but the CI run of 4205cf8 moved the phase departure of samples 3 and 4 at slow by 0.021 and 0.026 degrees | no, removed again |
| I/Q short pass maximum step T_LO/20 or T_LO/30, with 50 ns of settling | as above | 43 and 47 s a pass, phase moved up to 0.035 and 0.022 degrees | no |
| conv and iqconv with 0.1 us of settling in place of 0.15, and the model's conv record with them | gain within 0.01 dB, model_gain within 0.01 dB, I/Q gain error within 0.005 dB and phase within 0.02 degrees | 12.5% less simulated time. conv gain moved by at most 0.0011 dB, tail minimum not at all, model_gain by at most 0.0006 dB, the iqconv gain error by 0.0039 dB and its phase by 0.0047 degrees, at tt, slow and fast | yes |
| configurations one after another below six cores | no core runs two simulations | the 2-core run of 3658763 (note 32) | yes |

The model's IM2 is uneven from code to code. On sample 3 the single-code runs took 96147 accepted and 8507 rejected time points for the 90000-point grid, and the IM2 magnitude departs from a straight line in the code by 1 to 2 uV, so a solver change that moves every code by a few microvolts can move the code of least IM2 near a null. This matters for the model's code on the transistors' null (model_trim_line) more than for CI's cost.

The machine's speed also moved between runs. The clean-clone CI run of 4205cf8 ran the same trim two-tone decks as the run of 9772a28 and took 16 to 20% more CPU for them (37.1 against 31.8 CPU minutes at tt), so its 261.7 busy CPU minutes and 41.6 minutes of wall time measure the machine as much as the change. The levers that were kept cut about 3.5 CPU minutes of simulated work, which is inside that spread. The clean-clone CI run of 3658763, with conv and iqconv at 0.1 us and the I/Q short pass back at 0.1 us, took 35.4 minutes and 225.4 CPU minutes on 8 cores and 115.9 minutes on two, with the configurations one after another on both cores. Both runs gave the same values.csv, which differs from that of 9772a28 only in the conv, model_gain and iqconv figures named above. CI therefore stays over the plan's 200 CPU minutes, 30 minutes on 8 cores and 110 minutes on two, and ci_time stands in the pending list with these figures. On two cores the mixer's faults left one core idle for most of their 6.2 minutes, which a start of the next configuration beside them could fill, and that has not been tried.

## 27. Model's code still off the transistors' null on samples 3 and 4

On the trim record of commit 343a84c the transistors' line nulls are 20.84, 10.14, 20.46, 19.70 and 16.38 on samples 1 to 5 at tt, so the nearest codes are 21, 10, 20 or 21 (20.46 lies within 0.1 of a half code), 20 and 16. The model chooses 21, 10, 18, 21 and 16, and misses on samples 3 and 4. The runs below were made on the decks that the clean-clone CI run of 3658763 wrote for the five trim points at tt (extracted core), outside signoff, on the same machine on 2026-12-24. The model runs reuse those points' block records, so each variant sees the same transistor measurements.

What the transistors do that the block sessions do not show:

| Run (transistors, sample) | Transistors | Against |
|---|---|---|
| tail-current tone at 1 MHz, LO running, outputs free, common-mode output per ampere (ohm), samples 1, 3, 4 | 451.8, 448.8, 448.0 | model (variant A below, whose loads and linearised drain term are the model's as built): 475.5, 472.3, 471.8 |
| the same, differential output per code (ohm a code), samples 1, 3, 4 | 2.705, 2.695, 2.664 | model (variant A): 2.915, 2.889, 2.875 |
| gate tones at 904 and 905 MHz from a stiff source (18.2 mV), code 16, IM2 (uV), samples 2, 3, 4 | 50.87 - 2.46j, -37.57 + 1.98j, -29.70 - 0.12j | |
| the trim record's IM2 at code 16 (5 pF source, 17.84 mV at the gate), scaled to 18.2 mV, samples 2, 3, 4 | 49.82 - 0.95j, -40.29 + 1.89j, -29.96 + 1.93j | |
| pair IM2 from tail tones at a 1 MHz beat, code 16 (per A), samples 1 to 4 | 1.185, -0.955, 1.062, -0.102 | the CI pair session's line at code 16 (10 MHz beat): 1.124, -0.963, 1.075, -0.240 |
| IF current tones into the outputs with the gate held, common-mode and differential beat per square volt of IF, at a 10 MHz beat (40 and 50 MHz), samples 2, 3, 4 | 0.027, 0.028, 0.029; 0.0005, 0.0014, 0.0005 | |
| the same at a 1 MHz beat (4 and 5 MHz) | 0.0012, 0.0012, 0.0013; under 0.0001 | |

The gate network does not cause the miss: a stiff gate drive reads the same IM2 as the bench's source within 2.7 uV. The pair's own IM2 holds from the session's 10 MHz beat to the judged 1 MHz within 0.14 per A, about 5 uV. The loads turn 5% less common-mode current into output voltage in the transistors than in the model, and 6.7 to 7.3% less into a differential voltage per code. The static loads are linear (on sample 3 the slope of a DC sweep of each output's load agrees with its current over voltage to 0.01 uS at code 16, and the square term stays under 0.06 uS a volt at codes 0, 16 and 31), so the missing conductance, about 53 uS a side, comes from the running pair. The drains' own square law acts at the pair session's 10 MHz beat, where the IF tones sit at 40 and 50 MHz, but about 23 times less in common mode, and below what the run resolves differentially, at 1 MHz.

Each variant below was run as the model's search on a T_LO/160 grid at codes 6 to 26, and its null is that of the straight line through the search's phasors, which removes the search's scatter from code to code (3.3 uV rms on the T_LO/80 grid of CI, 0.4 uV on T_LO/160). A code is on the null when it is the null's nearest.

| Variant | Model nulls, samples 1 to 5 | On the null |
|---|---|---|
| as built (CI's search, T_LO/80, least IM2) | codes 21, 10, 18, 21, 16 | 1, 2, 5 |
| as built | 20.46, 10.10, 18.39, 21.01, 16.01 | 2, 5 |
| A: the drain term as a linear differential conductance in place of its place in the steering | 18.96, 11.13, 18.65, 18.78, 15.96 | 5 |
| B: A with a common-mode conductance of 53 uS a side and the gate tones at 17.84 mV | 19.29, 10.89, 18.82, 18.92, 15.93 | 5 |
| C: kpair and kpair_g solved so that the model gives the transistors' 10 MHz IM2 of stiff gate tones at codes 0 and 31 | 19.96, 8.37, 18.39, 19.75, 14.43 | 4 |
| C on A | 18.55, 9.42, 19.32, 17.64, 14.40 | none |
| C on B, in-phase parts alone | 19.02, 9.31, 19.83, 18.20, 14.93 | 3 |
| C with the drains' square law taken out of the 10 MHz IM2 | 19.21, 8.61, 18.07, 19.70, 14.73 | 4 |
| D: A with the drains' square law in the model, from the injected IF tones | 26.47, 8.42, 23.52, 21.20, 16.51 | none |
| A with the pair session's kpair freed of the drains' square law | 18.36, 11.05, 18.17, 18.61, 15.79 | 5 |
| as built, the same kpair | 19.78, 10.02, 17.87, 20.81, 15.82 | 2, 5 |
| E: the drain term linear inside the steering | 20.03, 10.60, 18.26, 20.89, 16.09 | 5 |

C brings the slope within 7% of the transistors' (8.1 to 8.9 uV a code against 7.8 to 8.7) but moves the null of samples 2 and 5 by about two codes, because the 10 MHz IM2 is not the 1 MHz IM2: the drains' square law adds to it at 10 MHz and hardly at 1 MHz. D, with that law in the model, flattens the slope to 5.0 to 6.0 uV a code, since the IF swing on each side follows that side's load. Every variant that keeps the drain term in the steering (as built, E) reads IM2 that follows the duty error about 28 uV per percent more than the transistors do, which is what puts samples 3 (duty -0.30%) and 4 (0.91%) off; every variant built on A, which takes it out, moves the codes of samples 1 and 4 off instead. A with the freed kpair, for one, reads 15.2, 17.2 and 3.5 uV less negative IM2 at code 16 than the transistors on samples 1, 3 and 4 (the trim record scaled to 18.2 mV). No variant puts all five samples on the null, none does better than the model as built, and the model is unchanged. The model_trim_line row in the pending list gives these figures.

## 28. Held figures at slow read as bounds

At slow (ss, 1.62 V, -40 C) four of the five held IIP2 figures of the CI run of 3658763 were bounds (43.1 to 49.2 dBm), because the two-tone post read 8.8 to 17.6 uV of drift across the window that opens 0.25 us after the LO starts, and the drift's leak enters the floor that decides a bound (note 16). At fast two of five were bounds (samples 4 and 5, 54.2 and 54.0 dBm, drift -3.5 and -3.6 uV). The records below are the CI run's own two-tone decks at each sample's held code, run 1.45 or 1.65 us long outside signoff (extracted core) and read from later window starts with the same post.

| Sample, corner, code | Window start (us) | 0.25 | 0.35 | 0.45 |
|---|---|---|---|---|
| 2, slow, 10 | IIP2 (dBm) | ≥ 43.10 | 45.94 | 45.99 |
| | drift (uV) | 17.64 | 0.17 | -1.95 |
| | IM2 (uV) | -40.27 + 4.65j | -40.19 + 5.11j | -39.94 + 5.27j |
| 4, slow, 21 | IIP2 (dBm) | ≥ 45.69 | 62.25 | 62.27 |
| | drift (uV) | 13.16 | -0.27 | -0.13 |
| | IM2 (uV) | -5.89 - 2.84j | -5.82 - 2.23j | -5.80 - 2.23j |
| 5, slow, 16 | IIP2 (dBm) | ≥ 43.84 | 49.30 | 49.34 |
| | drift (uV) | 16.38 | -0.46 | -1.40 |
| | IM2 (uV) | -27.71 + 2.49j | -27.62 + 3.19j | -27.46 + 3.26j |
| 4, fast, 21 | IIP2 (dBm) | ≥ 54.19 | ≥ 55.56 | 65.06 |
| | drift (uV) | -3.51 | 3.00 | -0.58 |
| 5, fast, 16 | IIP2 (dBm) | ≥ 54.04 | ≥ 58.13 | ≥ 65.30 |
| | drift (uV) | -3.58 | 2.24 | -0.98 |

On sample 2 at slow, the same record with the node voltages saved shows what still moves. The differential output's mean over 1 us windows is steady to 0.7 uV from a start of 0.2 us on, with the tones and with the LO alone. Across the window that opens at 0.25 us, the drift read in the same way is 103 uV on the outputs' common mode, -21.8 uV on vbp, 52.1 uV on vcm and 14.4 uV on vbn, and for the window at 0.35 us -8.8, -7.6, 18.1 and 5.1 uV. The gate moves by under 7 uV and the tail by under 16 uV at every start. The bias nodes thus still recover from the LO's start at 0.25 us, about 2.9 times less each 0.1 us (a time constant of about 0.09 us at slow, against about 0.1 us set by MP0 and the boost's gate filter at tt, note 16), and the 50 ns mean before the window that the post compares with the window's end is taken inside that recovery. The IM2 phasor itself moves by 0.71 uV or less from 0.25 to 0.35 us on the three slow samples, so the bounds came from the drift read and not from the IM2.

Speeding vbp and vcm would take more current in MP0 or a smaller filter, which note 16 already cut to 5 kOhm for the reference's noise. The held record at slow therefore opens its window at 0.35 us instead, which costs 0.1 us of simulated time on each of the five slow two-tone runs (about 8% of their CPU). At fast the read alternates in sign from one start to the next (-3.5, 3.0 and -0.6 uV on sample 4), a ringing that a start of 0.35 us does not clear. Sample 4 is measured from 0.45 us but sample 5 is still a bound there, and the window at fast is unchanged. The held figures at fast stand in the pending list as held_fast. In the clean-clone CI run of 6fa9844 the held figures at slow read 62.45 dBm as a bound on sample 1 (drift 1.92 uV against an IM2 of about 6 uV) and 45.94, 45.89, 62.25 and 49.30 dBm measured on samples 2 to 5, with drift reads of 0.17, -0.23, -0.27 and -0.46 uV. Every other figure of the run equals that of 3658763, but for the IIP3 at slow (up to 0.005 dB higher) and its gain (0.00002 dB).

## 29. CI on two cores over 120 minutes

The clean-clone CI run of 6fa9844 on two cores (`taskset -c 0,1`) took 130.5 minutes, against 115.9 for 3658763 and the 120 minutes that a 2-core machine allows. Both runs gave the same values.csv as their 8-core runs. The later window at slow adds 0.1 us to five two-tone runs, about 3 CPU minutes or 1.5 minutes on two cores. The rest came from the machine: decks that did not change took more CPU than in the 2-core run of 3658763 (iqtrim 48.4 against 35.0 CPU minutes, the trim points at tt 60.4 against 55.1), and the I/Q configuration took 32.1 minutes against 24.3. No lever was added in this change, so the cause stands unfixed and ci_time in the pending list gives these figures.

## 30. Held figures at fast read as bounds

At fast (ff, 1.98 V, 85 C) the drift read across the window rings in sign from one start to the next (-3.5, 3.0 and -0.6 uV on sample 4 for starts of 0.25, 0.35 and 0.45 us, note 28), and two of the five held figures of the CI runs of 3658763 and 6fa9844 were bounds (samples 4 and 5, 54.2 and 54.0 dBm). Their IM2 is about 3 uV at the held code, so a drift read of 3.5 uV sets the floor. The held record at fast now opens its window at 0.45 us (`FAST_SETTLE` in `benches/trim.py`), which adds 0.2 us to each of the five fast two-tone runs of 1.25 us, about 16% of their CPU. No device changed.

`signoff sim signoff/mixer.toml trim --corner fast --samples 5` on the tree of commit 410bdc3 (extracted core, the other blocks schematic) gives the held figures below, against the CI run of 6fa9844 with the window at 0.25 us.

| Sample, code | IIP2 from 0.25 us (dBm) | drift (uV) | IIP2 from 0.45 us (dBm) | drift (uV) | IM2 from 0.45 us (uV) |
|---|---|---|---|---|---|
| 1, 21 | 54.28 | -2.66 | 53.99 | 0.29 | -11.43 - 1.07j |
| 2, 10 | 51.72 | -4.34 | 51.60 | -1.83 | 14.95 + 0.46j |
| 3, 18 | 54.27 | -3.35 | 54.11 | -0.39 | -11.14 - 0.23j |
| 4, 21 | ≥ 54.19 | -3.51 | 65.06 | -0.58 | 3.02 - 1.03j |
| 5, 16 | ≥ 54.04 | -3.58 | ≥ 65.30 | -0.98 | 3.11 + 0.13j |

Four of the five are measured. Sample 5 is still a bound, at 65.3 dBm: its drift read of 0.98 uV leaks into the floor too close to its IM2 of about 3.1 uV, where sample 4's 0.58 uV against 3.2 uV does not. The gains move by 0.00002 dB or less and the IIP3 by 0.009 dB or less (sample 1, 0.698 against 0.707 dBm). The clean-clone CI run of bcac11e gives the same figures to every printed digit. The five trim points at fast, each with its typical chain and its two-tone run, took 57.7 CPU minutes in that run against 52.2 in the run of 6fa9844, on a day when unchanged decks ran up to 22% slower, so the window's own cost of about 5 CPU minutes is an estimate from the simulated time (0.2 us more on five runs of 1.25 us).

## 31. The model's code against the transistor search on 30 samples

`make trim30` at commit 410bdc3 runs the transistor search (codes 0 and 31 on the transistors, the imbalance line's zero crossing rounded to a code) beside the model on each of the 30 samples at tt, and confirms the model's code with one two-tone run as in CI. Every IIP2 figure, code and offset equals that of the record of a371037. The model's code equals the search's on 5 of 30 samples and lies within one code of it on 17. Of those 17 none reads under 54.2 dBm (median 58.9, 6 at 60 dBm or more). The other 13, where the two differ by two codes or more, hold all six samples under 50 dBm (3, 7, 14, 17, 26 and 29, from 45.7 to 49.8 dBm, differences of 2 to 6 codes) and read 53.8 dBm at the median. The search is not the transistors' null either: on the five samples of the trim record it gives codes 20, 11, 20, 20 and 17 against the nulls' nearest 21, 10, 20, 20 and 16, two of five, where the model gives three. A disagreement of two codes or more thus marks the samples that the model trims worst, but neither estimate alone finds the null, and the record does not show which of the two lies nearer on the 25 samples outside the trim record, because it runs one two-tone a sample. Nothing in the product changed with this record.

## 32. CI over 120 minutes on two cores

Once every point ran its own typical chain (note 26), CI's time grew with each later two-tone window and with the machine's speed from day to day. The table gives the clean-clone `.ci/run` of each commit since, each beside a copy of shared/ with an empty HOME and CI=true. On two cores the run was held to `taskset -c 0,1`, with the configurations one after another. The runs of 3658763, 6fa9844 and bcac11e closed with SIGNOFF PASS on core, mixer and iq with every fault caught, as did the 2-core run of 621aa5b, and the 8-core and 2-core runs of one commit gave the same values.csv. Busy CPU is read from /proc/stat.

| Commit | Change | 8 cores, wall (min) | 8 cores, busy CPU (min) | 2 cores, wall (min) | 2 cores, busy CPU (min) |
|---|---|---|---|---|---|
| 3658763 | conv and iqconv settle for 0.1 us (note 26) | 35.4 | 225.4 | 115.9 | 219.1 |
| 6fa9844 | held window at slow from 0.35 us (note 28) | 38.2 | 248.2 | 130.5 | 248.3 |
| bcac11e | held window at fast from 0.45 us (note 30) | 40.1 | 266.1 | not run | |
| 621aa5b | documents and one test file, no bench or cell | 50.5 | about 313 | 150.5 | 260.9 in its run folders |
| 8d32c07 | segmented trim array, 0.8 mA in the pair (note 33) | 21.1 | 126.8 | not run | |
| a0ac73e | boost at 0.9 mA, 1.1 mA in the pair (note 35) | 22.0 | 132.0 | 71.3 | 134.5 |
| 342518f | LO buffer and bias extracted, block configurations beside the I/Q one (notes 36 to 38) | 21.7 | not read | 74.1 | 140.7 |

The runs of 621aa5b are the sixth design review's, and two other runs of the review shared the 8-core machine for its last 12 minutes, so its 8-core figures are high. The table below gives the CPU minutes of each item, summed over its points' run folders. A blank cell was not summed in that run.

| Item | Points | 3658763, 8 cores | 3658763, 2 cores | 6fa9844, 8 cores | 6fa9844, 2 cores | bcac11e, 8 cores |
|---|---|---|---|---|---|---|
| trim at tt | 5 | 57.1 | 55.1 | 58.2 | 60.4 | 55.6 |
| trim held at slow | 5 | 52.5 | 52.0 | 58.5 | 58.2 | 59.6 |
| trim held at fast | 5 | 46.0 | 45.2 | 52.2 | 46.9 | 57.7 |
| model bench | 3 | 6.1 | 6.2 | 7.2 | 6.2 | 8.0 |
| mixer faults' command points | 3 | | | 6.9 | 5.5 | 6.8 |
| mixer faults with function_tt's conv | 4 | 7.4 | 6.8 | | | |
| iqtrim | 15 | 34.9 | 35.0 | 42.1 | 48.4 | 51.5 |
| conv, supply and noise | 7 | 4.5 | 2.8 | | | |
| core conv | 3 | 3.9 | 2.2 | | | |
| iqconv | 3 | 7.4 | 6.6 | | | |
| iqsupply | 1 | 1.6 | 1.1 | | | |
| q_lo_swapped, one iqconv | 1 | 1.9 | 1.9 | | | |
| build, pytest, core drc, lvs and pex | | about 2.2 | about 2.1 | | | |

The command benches' runs are timed by their own cpu_seconds. Decks that signoff runs itself are timed by the wall time from deck to log, which on 8 cores includes waiting for a busy core, so their shares fall on two cores.

On 8 cores the core and the mixer share six cores and the I/Q configuration runs on the last two. In the run of 3658763 the build and pytest took 1.4 minutes, the core's checks 1.4, the I/Q rows 23.0 and their fault 1.9, and the mixer's rows 31.8 and faults 2.3. In that of bcac11e the core's checks ended after 3.3 minutes, the I/Q configuration after 36.8 and the mixer after 40.0. On two cores the mixer takes most of the time, 82.7 minutes of rows and 6.2 of faults in the run of 3658763 and 94.9 minutes in all in that of 6fa9844. A fault gets half of the cores, so during the mixer's faults one core ran the model fault's three points one after another while the other had finished the function fault.

The machine's speed moved between runs by more than any change saved. Decks that did not change took 2 to 21% more CPU on 8 cores in the run of 6fa9844 than in that of 3658763 (the fast two-tone runs 31.0 against 27.6 CPU minutes, iqtrim 42.1 against 34.9), and 4 to 38% more on two cores (note 29). In the run of bcac11e iqtrim took 22% more than in that of 6fa9844 and the trim points at tt 4% less. The later windows' own costs are estimates from the simulated time, about 3 CPU minutes for the slow window and about 5 for the fast one. At the 0.53 minutes of 2-core wall time a busy CPU minute of the runs of 3658763 and 6fa9844, bcac11e would take about 140 minutes on two cores (an estimate, not a run). The 2-core run of 621aa5b, with no bench changed since bcac11e, took 150.5.

The table below gives the CPU time of each kind of run, from the run folders of the 8-core run of 3658763, and for the two-tone also from that of 6fa9844.

| Run | CPU time |
|---|---|
| conv, extracted core | 76 to 83 s |
| one two-tone run of 1.25 us, 3658763 | 366 to 371 s at tt, 389 to 406 s at slow, 322 to 338 s at fast |
| one two-tone run, 6fa9844 (1.35 us at slow) | 377 to 398 s at tt, 440 to 456 s at slow, 350 to 391 s at fast |
| block sessions of one trim point | running LO 32 to 42 s, held 3 to 5 s, tail tones at two codes 83 to 108 s, gate tones 44 to 54 s |
| the model's 32-code search | 48 to 58 s |
| the band's running LO at one frequency | 19 to 22 s |
| the corner's draw shift, two operating points | under 1 s |
| core drc, lvs and pex together | 11 s |

The benches had no lever left that held its figures (note 26), and the sixth design review found none in the simulator's settings either (design review R34). The cost sits in the kit's res_xhigh_po model, which is two behavioural resistors an instance. On a two-tone deck cut to 0.3 us, the 66 res_xhigh_po instances of the extracted core (62 units and 4 dummies) took about 72% of the CPU, 78.5 s against 22 s with them replaced by linear resistors. With 36 of them so replaced, leaving 30, the deck took 41% less (59.8 against 101.8 s, three runs side by side). Both are the review's timing measurements and change no figure.

The trim arrays are therefore segmented to 13 units a load (datasheet section 1), 26 units and 4 dummies in the core, which keeps the specification's device and its binary weights. The unit is 1.41 um wide and 49.87 um long. The kit's model divides by an effective width of 1.354 um at that width against 0.271 um at 0.35 um, so a unit 40 um long would be R_u / 5 and stretch the span to about plus and minus 12.3% (design review R35). The 8-core run of 8d32c07 signed off the core and the mixer but not the I/Q mixer (note 35). That of a0ac73e closed with SIGNOFF PASS on all three on 8 and on 2 cores, in 71.3 minutes on two, with the trim points at tt taking 32.6 CPU minutes against 69.3 in the run of 621aa5b and iqtrim 18.8 against 70.3 (design review R33).

## 33. The segmented trim array

Each load's array held 31 res_xhigh_po units of 0.35 um by 40 um, bit k being 2^k units in parallel. The kit's model of that resistor is two behavioural resistors an instance, and the 66 instances of the extracted core took about 72% of every two-tone run (note 32). Each array now holds 13 units of 1.41 um by 49.87 um, each R_u / 4: bit 4 four units in parallel, bit 3 two, bit 2 one, bit 1 two in series and bit 0 four in series. The width was chosen for the kit's effective width (1.354 um at w = 1.41 um against 0.271 um at 0.35 um), and the length for R_u / 4 at it: a 40 um unit would be R_u / 5 and stretch the span to about plus and minus 12.3% (design review R35). The switches keep their widths, 2^k times 3 um, with fewer fingers of at most 12 um (bit 3 two, bit 4 four), because the extracted core counts every finger as a device.

`make bits` (`signoff/records/bits.toml`, `benches/bits.sp`) holds both loads at the mixer's 0.38 V drop on the schematic without mismatch and reads each bit's conductance against 2^k / R_u, with R_u taken as four lone units at the same drop, and the imbalance (G_p - G_n) / G_mean at every code. At commit a0ac73e, with the outputs held at the 0.52 V drop that the pair's 1.1 mA sets (note 35), every bit lies within 0.31% of 2^k / R_u at tt, 0.36% at slow and 0.56% at fast, where R_u reads 294.8, 339.0 and 250.6 kOhm. Codes 0 and 31 give -9.90% and +9.90% at tt, -9.54% and +9.54% at slow and -10.24% and +10.24% at fast, and every step lies between 0.6387% and 0.6389% at tt, 0.6152% and 0.6155% at slow and 0.6600% and 0.6612% at fast. At the earlier 0.38 V drop the bits lay within 0.30%, 0.36% and 0.54%.

The core was drawn again (`layout/core.py`). The 26 units and 4 dummies stand in one row, 2.06 um apart. Bit 2's unit of each load sits at the array's axis, one either side, and each half row holds from the axis out bit 4, bit 3, bit 0 of load_p as an adjacent pair, bit 0 of load_n likewise, bit 1 and bit 4 again, the two loads alternating, mirrored in the other half and closed by two dummies, so that every bit of each load has its centroid on the axis. Each adjacent pair of bit 0 is joined in local interconnect at its lower heads, and the two pairs of a load by a bus across the top. Bit 1's two units are joined by a metal 2 bus across the bottom. The units are about 10 um longer than before, so the core grew from 15256 to 18009 um2 (120.4 by 126.7 um to 120.4 by 149.6 um). The extracted core holds 30 res_xhigh_po and 66 MOS instances against 66 and 110 before (signoff pex of each core). In the CI run of a0ac73e signoff's drc of the core reports no violation and its lvs matches 65 devices and 13 ports (101 before).

On the same machine, each run pinned to a core of its own and both run side by side, the nominal two-tone deck at tt (code 16, no mismatch, extracted core) took 482 CPU seconds on the core of 621aa5b and 207 on the segmented core, 57% less. Gain read 16.515 and 16.514 dB, IIP3 -0.254 and -0.252 dBm, and IIP2 54.69 and 54.28 dBm. The conv gain at tt on the extracted core stayed 16.593 dB.

## 34. Latch-up spacing once the switches were wider

The first drawing of the segmented array gave each bit's switch its full width in fingers of at most 12 um, and Magic's drc full flagged LU.3 on the inverter row: the inverters' pfets sat more than 15 um from the n-tap of the switch row's well, because the taller switches pushed the tap away. The fix is a second n-tap strip under the inverters' supply rail, contacted in the gaps between the inverter columns only, so that it stays clear of the gate wiring. Signoff's drc then reported no violation.

## 35. I/Q phase over its limit on the segmented array's draws

The first CI run of the segmented array (commit 8d32c07, 8 cores) signed off the core and the mixer but not the I/Q mixer. Sample 1 read a phase departure of 1.29 degrees at slow, against 1, and an image rejection of 38.95 dB, against 40, and sample 3 read 1.11 degrees at slow. The new units redraw every sample (note 33), and in the new draws the Q transconductor's mean threshold lies 4.18 mV below the I transconductor's on sample 1 and 3.10 mV below on sample 3. Ten fingers of 5 by 0.25 um a side give a spread of about 1.7 mV for that difference.

The cause was found on sample 1's typical pass at tt (0.85 degrees at gain codes 8), rerun outside signoff on the decks of that run with the I channel's threshold shifts copied into the Q channel's devices one group at a time. Copying M1's left 0.02 degrees, while copying the switches', the LO buffer's, the boost's or the trim devices' left 0.83 to 0.88 degrees. The LO fundamentals at the two channels' switch gates stayed within 0.04 degrees of quadrature. With M1 matched, a 6 mV shift of the Q boost's threshold moved the departure by 0.46 degrees either way and the gain by under 0.03%, so the pair's DC current sets the phase, not M1's gain. It acts as a delay of the commutation, about 1.4 ps at 910 MHz for 36 uA. A threshold difference moves M1's current by gm times its size, 1.25% of M1's 2 mA on sample 1 but 6% of the pair's 0.8 mA.

The table gives the levers tried on the same decks (extracted core, mismatch as drawn).

| Change | Departure at tt (degrees) | At slow (degrees) |
|---|---|---|
| as drawn, pair at 0.8 mA | 0.85 | 1.29 |
| boost's drain junction removed | 0.73 | |
| LO source 0.45 V in place of 0.33 V | 0.79 | |
| M1 at 100 by 0.5 um with its replica, four times the area | 0.47, with 1.7 dB less gain | |
| boost at 1.0 mA | 0.54 | |
| boost at 0.9 mA, pair at 1.1 mA | 0.44 | 0.78 |
| boost at 0.8 mA, pair at 1.2 mA | 0.36 | 0.66 |

The boost now takes 0.9 mA (45 times MP0), so the pair carries 1.1 mA. `signoff sim signoff/mixer.toml conv` at tt, slow and fast reads 16.56, 18.17 and 15.03 dB, and the tail's minimum at slow falls from 0.45 to 0.406 V, still above M1's Vdsat of 0.25 V plus 0.1 V (extracted core). A boost of 0.8 mA would leave 0.394 V. The output's common mode falls from vdd - 0.38 V to vdd - 0.52 V. In the CI run of a0ac73e the I/Q mixer signed off, with a worst phase departure of 0.70 degrees and an image rejection of 44.3 dB (sample 3 at slow).

## 36. Device probes inside the blocks to be drawn

conv, twotone, trim, model, the block sessions, iqtrim and the I/Q records read the switch share and the mismatch-draw check from device probes inside the boost, the LO buffer and the bias (MPB, MLT, MP0 to MP3, MHC, M1R and MLP). A drawn block's extraction renames its devices, and the benches stop on any ngspice error, so every one of those runs would have failed once a block got its layout key (design review R30). The loads and the boost now have supply pins of their own (`mixer ... iref vdd vddl vddb vss`), joined to vdd in use, and the fixture gives each its own source. The switch share is the load supply's current over the sum of the load and boost supplies' currents. The draw check reads XMRS and XMRD, the two devices of the bench's own iref mirror. conv at tt reads 16.534 dB of gain and a share of 0.54397 with the LO buffer and the bias extracted, 16.505 dB and 0.54385 with all three blocks extracted, and 16.567 dB and 0.54422 with every block as a schematic (`signoff sim signoff/mixer.toml conv` with and without `--schematic`, on the tree committed as 342518f). The port change broke the patch of switch_gates_one_phase, whose context held the old subcircuit line, and the first mixer run with the new ports failed its faults check on a patch that did not apply. Both mixer fault patches were written again against the new `cells/mixer.spice`, and the CI runs of 342518f caught both faults.

## 37. The LO swing row of the drawn buffer

The first limit for the buffer's own row was 0.5 V of peak differential swing at the switch gates, the buffer's design value. The drawn buffer at fast reads 0.489 V (0.486 V as a schematic), because R_D is low at the low-resistor corner, so the row failed on a figure that the mixer does not need. A DC sweep of the schematic switch pair at its 1.1 mA shows 99% steering at 0.251 V of differential drive at tt, 0.255 V at ss and 0.250 V at ff. The limit is now 0.4 V, 60% above that, and the reason stands beside it in `signoff/lo_buffer.limits.toml`. The drawn buffer reads 0.562, 0.627 and 0.489 V at tt, slow and fast.

## 38. The drawn boost kicks its own gate when the LO starts

With the boost's extraction in the mixer, the two-tone deck at tt (code 16, no mismatch) read an output drift of -31.6 uV across its window, against -2.3 uV with the boost as a schematic. The bench counts that drift into the IM2 floor, which rose from -99.8 to -81.4 dBc, and the five trim points at tt read IIP2 only as bounds of 33.9 to 39.5 dBm, against the 45 dBm limit. The LO buffer's and the bias's extractions alone left the drift at -0.11 and -0.03 uV.

The extraction holds 25.7 to 27 fF between t and vbp. When the LO starts at t = 0, the tail's average steps, and this capacitance kicks vbp. Averaged over the first ten LO periods vbp stood 0.74 mV above its settled value, against 0.18 mV with the boost as a schematic, and it decayed with a time constant near 90 ns. The kick reaches the boost current and, through MP1, M1's gate replica, which R_B (20 kOhm) and the bench's 5 pF coupling capacitor settle with about 100 ns (an estimate from those values), so the output still moves across the window that opens at 0.25 us. With that one capacitor removed by hand from the extracted netlist the drift read +2.6 uV, and with it halved -12.9 uV.

The table gives the attempts, each on the nominal two-tone deck with all three blocks extracted (decks edited by hand unless marked).

| Change | Drift (uV) |
|---|---|
| as drawn (signoff sim) | -31.6 |
| XRF at l = 2 um in place of 10 um | -5.7 |
| XRF shorted | -11.3 |
| the boost's gate on its own node through 5 kOhm | -32.9 |
| the boost's gate on its own 24 um diode fed 60 uA from vbn | +13.5 |
| source and drain regions 0.5 um and 0.8 um wide (Magic extraction only) | 24.2 and 20.6 fF remain |
| drain straps in metal 2 over pads (Magic extraction only) | 25.7 fF remain |

About 16 fF lie between the drains' diffusion and local interconnect and the gates beside them, so the layout cannot remove the coupling. A cascode on MPB (360 by 0.35 um, its gate on a diode of its own in bias) took the kick off vbp and read +0.78 uV through signoff, but +3.07 uV with reltol 1e-6. Near zero it depended on 5 fF of t-to-vbp coupling sized to cancel a remaining +9 uV from M1's gate replica, and it cost 60 uA and 0.17 dB of gain at fast. It was not taken, because that cancellation was not checked away from tt and such a drift is a property of the bench's start rather than of the running mixer. The boost therefore signs off alone in `signoff/boost.toml` and stays a schematic in the mixer and I/Q configurations, and boost_extracted stands in the pending list with these figures.
