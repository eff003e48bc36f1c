.. ----------------------------------------------------------------------------
.. design_review.rst  Findings of the plan review and their coverage
.. ----------------------------------------------------------------------------

=============================
meilo-mixer plan review table
=============================

1. Findings
===========

The plan was reviewed before any circuit existed by readers who had only the
specification and the plan (R1 to R6). A second review read the first
transistor-level design and the plan for the layout and the model (R7 to
R12). R13 was found in the trim records of the drawn core, before the model
was built, and R14 and R15 in the model's trim records once it was. A third
review read those records with the plan for the I/Q channel (R16 to R18),
and a fourth read a clean-clone CI run point by point with the plan to judge
gain and IIP3 on the trim points (R19 to R23). A fifth read the CI run of
adc37a8 point by point with the plan for a CI in which no point reads
another's result, the model's code on the transistors' null and the drawn
LO buffer, boost and bias (R24 to R32). A sixth read clean-clone CI runs
of 621aa5b on 8 and on 2 cores with the plan for the segmented trim array,
the drawn blocks and the top cell (R33 to R39). Each finding below was shown
with a failing case. The table gives the case, its severity, the fix and the
bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A long pfet_01v8 bias diode needs about 1.67 V of Vsg at ss and -40 C,
       above the 1.62 V supply, so the reference sink drops out.
     - Serious
     - Every bias PMOS and the boost are pfet_01v8_lvt. The bench sinks iref
       through an nfet mirror.
     - conv prints iref_v at every corner, and supply prints it at tt. The
       six crossings of ``make crossings`` keep the pin between 0.58 V (ss,
       1.62 V, -40 C) and 1.20 V, on the schematic (commit d67c584) and on
       the extracted core (commit 97ce763).
   * - R2
     - Minimum-size replicas at 1:100 give about 55 mV of sigma Vt, so at
       about -1.35 sigma the boost exceeds M1 and the mixer stops.
     - Serious
     - The M1 replica is one tenth of M1 (200 uA, 5 um by 0.25 um) and the LO
       tail replica one tenth of its tail.
     - conv prints switch_share at every corner, and trim prints it for every
       sample.
   * - R3
     - The tail dips at each LO crossing, so an L 0.15 um M1 leaves its
       replica's Vds and the pair current falls to 21 to 32% of M1.
     - Serious
     - M1 at L 0.25 um, its replica under a replica of the on switch whose
       gate sits at a copy of the LO high level, and a smaller LO swing.
     - conv prints tail_min_v and switch_share at every corner. A run
       outside CI of the -25 dBm two-tone stimulus at slow and fast
       (schematic) kept every device at least 0.23 V above its Vdsat: the on
       switch 0.37 V at slow and 0.23 V at fast, M1 0.26 V at slow and the
       boost 0.38 V at fast. The six crossings of ``make crossings`` keep
       the tail at 0.444 V or more and the share between 0.388 and 0.414 on
       the schematic (commit d67c584), and the tail at 0.449 V or more and
       the share between 0.386 and 0.419 on the extracted core (commit
       97ce763). With the boost at 0.9 mA, conv reads the share at 0.535
       to 0.565 and the slow tail at 0.406 V in the CI run of a0ac73e; the
       crossings have not been run again.
   * - R4
     - IM2 of a trimmed mixer sits 80 to 107 dB under the tones, below the
       floor of default tolerances, so a rule that fails near the floor fails
       the best samples.
     - Serious
     - Tight tolerances on a T_LO/80 grid, a printed floor, and a
       conservative bound with a flag where a product is within 20 dB of it.
       IM2 never voids gain or IIP3.
     - The pytest cases with a product 85 dB down and one below the floor.
       The convergence run on sample 1 at code 21 moved IIP2 from 53.8 to
       53.2 dBm (schematic). The floor is taken in bins free of products of
       order five or less, because the mixer's own fourth and fifth-order
       products filled the bins of the first rule. A bench change that left
       the circuit as it was moved trimmed IIP2 figures by up to 3 dB, so
       the runs carry that spread as well.
   * - R5
     - Two-tone runs for the code search would take 135 to 165 CPU minutes
       of CI.
     - Serious
     - A short 10 MHz search at codes 0 and 31, with two-tone runs only for
       reported figures. Faults aim at conv.
     - The CPU times and CI wall time recorded in the README. A whole
       signoff run took 118 CPU minutes and 16.7 minutes of wall time. The
       search itself was changed to a two-tone IM2 search at 940 and 950 MHz
       of the same length, because the single-tone search nulled the offset
       and not the IM2.
   * - R6
     - ngspice drops the temperature coefficient of res_xhigh_po, so the
       held-code rows look better than silicon would at -40 C and 85 C.
     - Moderate
     - The datasheet states the limitation with the analysis.
     - ``make tempco`` (schematic, commit d67c584) scales every trim unit by
       the kit's coefficient in a copy of the run's netlist. The span is
       8.1% at slow and 11.6% at fast, and the five samples' held codes give
       55.7 dBm or more at slow and fast against the 35 dBm limit.
   * - R7
     - In the tt twotone record at code 16 (schematic), the floor was set by
       the 28 MHz bin at -94.2 dBc, which holds the sixth-order product
       2 f1 + 4 f2 - 6 f_LO, so IIP2 was printed as a bound of 49.4 dBm
       where the IM2 bin gives 61.4 dBm.
     - Serious
     - In CI the floor is read in the 36 to 40 MHz bins, which hold no
       product of order seven or less. They lie beyond the output pole and
       read about 5 dB under the in-band error, which the 20 dB bound
       margin covers. Outside CI, 2 us records put every product on a
       whole-MHz bin, and the floor is read in the half-MHz bins from 8.5 to
       20.5 MHz, clear of the skirts beside DC, the IF tones and the IM3
       products.
     - pytest cases with a strong product in the old floor band and with a
       skirt beside the IF tones, neither of which moves the floor.
       ``make resolution`` on the extracted core (commit 65dfaa2) reads the
       half-MHz floor at -99.0 to -103.0 dBc and the trimmed IIP2 at 54.1 to
       57.1 dBm, four of five as bounds, against 55.8 to 59.7 dBm on the
       1 us records of CI, whose 36 to 40 MHz floors read -103.5 to
       -111.5 dBc.
   * - R8
     - The noise bench took the 200 ohm source's noise at the simulation
       temperature and divided it by a 290 K source's noise, so the
       estimate read about 0.5 dB low at -40 C and 0.4 dB high at 85 C.
     - Moderate
     - The source resistor is noiseless and its 290 K noise is added in the
       bench.
     - The noise bench at the three corners (schematic): 4.39 dB at tt,
       3.62 dB at slow and 4.94 dB at fast.
   * - R9
     - conv, twotone and the trim decks probed M1 and the switches by their
       schematic names. On the extracted core those devices are renumbered,
       so every run that used the probes would fail.
     - Serious
     - The pair current was the supply current less the boost, the LO tail
       and every bias branch, then all schematic, and the seed check read
       M1R in bias. Both moved to bench-side sources when the blocks were
       drawn (R30). The trim decks drop every schematic cell
       that signoff's netlist supplies.
     - conv on the drawn core at tt gives a switch share of 0.40003 on the
       extracted core and 0.40012 with ``--schematic``, against 0.40013 from
       the old device probes on the schematic. The trim bench prints
       same_draw = 1 for every sample on the extracted core. Since the
       blocks were drawn the share comes from the loads' and the boost's
       own supply sources and the draw check from the bench's iref mirror
       (R30). conv at tt reads 0.54397 with the LO buffer and the bias
       extracted, 0.54385 with all three blocks extracted and 0.54422 with
       ``--schematic`` (commit 342518f, design note 36).
   * - R10
     - ngspice draws mismatch in the order the instances are expanded, and
       the extracted core lists its devices in another order, so sample k
       on the extracted core is a new draw of every device. A per-sample
       comparison of schematic and extracted figures would read a redraw as
       a layout effect.
     - Serious
     - Schematic and extracted cores are compared with no mismatch. The
       per-sample figures of the extracted core stand in a table of their
       own, which says that the draws differ.
     - The datasheet's comparison of the two cores with no mismatch, and its
       per-sample tables of the extracted core, which say that the draws
       differ from the schematic's. The model's block benches are the
       fixture with pins brought out, so they keep the sample's draw, and
       the model, trim and iqtrim benches stop on a draw that differs (R28).
   * - R11
     - The kit's KLayout deck appeared to allow the slotted 0.19 by 2.0 um
       head contacts of a poly resistor only under RPM, and res_xhigh_po
       lies under URPM.
     - Not a fault
     - None needed. A scratch cell with the geometry of Magic's generator
       passed signoff's drc, lvs and pex.
     - The core's drc check in signoff/core.toml.
   * - R12
     - 2 us windows in every CI run would add about 70 CPU minutes, and a
       32-code model search on the two-tone record at each trim point about
       170 more, so CI would pass an hour against its 30-minute aim.
     - Serious
     - CI keeps 1 us windows. The model's 32-code search must cost about a
       minute a trim point. Long records are make targets.
     - The CPU times and CI wall time recorded in the README. One model
       two-tone run costs 1.45 s of CPU against 385 s for the transistors
       (``make model-curve``, commit ad34cc0). The clean-clone ``.ci/run`` of
       commit 9b6e52d took 20.5 minutes and 132.5 CPU minutes on 8 cores,
       with the block sessions and the 32-code search (about 3.5 minutes)
       run once a sample and shared by its trim and band points (design
       note 19). Since every point runs its own (R24), the clean-clone CI
       run of 9772a28 took 35.6 minutes and 230.3 CPU minutes (design note
       26).
   * - R13
     - On mismatch sample 1 at tt (schematic, seed 1), codes 20, 21, 22 and
       23 read 50.0, 53.2, 57.7 and 58.6 dBm, and the 940 and 950 MHz
       search chose 21. The search nulls a real projection of an IM2 at
       10 MHz, while the rows judge the IM2 at 1 MHz, whose phasor passes
       nearest zero 1.5 to 2 codes away.
     - Moderate
     - The model runs the judged 904 and 905 MHz record at all 32 codes and
       takes the code of least IM2 magnitude, and the transistors confirm
       that code. ``make trim-record`` still runs the transistor search for
       comparison.
     - ``make trim-record`` prints code, code_search and code_difference
       for the five samples at tt. ``make model-curve`` runs the
       transistors around the model's code on samples 1 and 2 of the
       extracted core.
   * - R14
     - On the five samples at tt (extracted core) the transistors' IM2
       phasor moves 7.6 to 8.7 uV a code and the model's about 11, because
       the model holds the pair's own IM2 at its code-16 value. The pair-IM2
       bench rerun at five codes on sample 1 moves its beat output
       (-0.42 - 0.18j) uV a code where the loads alone give
       (+1.39 - 0.71j). The model chose codes 19, 11, 18, 20 and 16, and
       sample 3 read 49.7 dBm where code 20 gives about 57.6.
     - Serious
     - The pair-IM2 bench runs at codes 0 and 31, and the model's pair IM2
       coefficient is linear in G_p - G_n between them.
     - ``make trim-record``: the IM2 phasors at code 16 and at the model's
       code, the best code of the line through them and the IIP2 at that
       line's nearest code, for every sample. In the record of commit ad34cc0
       the model chose codes 21, 11, 19, 21 and 17, the line's nearest
       codes were 21, 10, 20, 20 and 16, and the model's code read 58.2,
       56.6, 53.2, 55.2 and 59.7 dBm, 2.7 to 6.1 dB under the runs at the
       line's code on samples 2 to 5. The finding stays open in the
       pending list as model_trim_line.
   * - R15
     - With R14's term alone the model's line still falls about 9 uV a
       code against 7.8 on sample 1, so its null lands at code 20 where
       the transistors' best is 21.
     - Moderate
     - The drain term is solved on the running pair at code 31. The pair's
       incremental split of a slow tail current, measured with the outputs
       held at the levels of codes 0, 16 and 31, steepened the model's line
       and was left out (design note 15).
     - ``make model-curve`` and ``make trim-record``: each sample's slope
       against the model's. The transistors' lines move 7.7 to 8.8 uV a code
       and the model's 8.9 to 10.5 (ratios 1.12 to 1.35), and ``make
       model-curve`` fits 7.81 and 8.25 against the model's 9.00 and 9.67 on
       samples 1 and 2 (commit ad34cc0).
   * - R16
     - The I/Q configuration as first planned costs about 66 CPU minutes,
       and a fault bound to iq_phase_error would rerun that row at three
       corners and five samples, so CI would pass 30 minutes on 8 cores and
       120 on 2.
     - Serious
     - The fault is bound to iq_phase_tt, iqtrim chooses its code from a
       short pass, and the budget is recounted before the I/Q configuration
       enters CI.
     - ``signoff/iq.toml``: its fault q_lo_swapped is bound to
       iq_phase_tt, one iqconv run at tt, and is caught there (179.999
       degrees against 1). iqtrim takes its code from a 0.2 us short pass
       on the typical header, which each of a sample's three points runs
       itself since R24. In the
       clean-clone CI run of commit 648ff09 the configuration took 31.1 CPU
       minutes, and the whole CI 23.6 minutes and 157.0 CPU minutes on 8
       cores (README). The clean-clone ``.ci/run`` of commit 7420854 on
       two cores (``taskset -c 0,1``) took 96.0 minutes with the I/Q
       configuration, against 110 (README).
   * - R17
     - A bench that expects the Q output to lag reads 180 degrees on a
       correct design, and one that takes the magnitude of the difference
       reads 0 on a swapped Q LO.
     - Serious
     - The LO phases are pinned (Q 90 degrees after I), each channel's phase
       is taken against absolute time, and the signed departure wrapped into
       (-180, 180] degrees is printed.
     - The fixture's LO sources (lop 0 and lon 180 degrees; loqp and loqn
       at 0 and 180 degrees a quarter period late, so -90 and +90 degrees
       from then on, design note 25), ``analysis/iq.py`` and
       ``tests/test_iq.py``: a leading Q reads 0 and a lagging Q 180 on
       synthetic sines, and the departure wraps into (-180, 180]. iqconv
       at tt reads a departure of 0.0006 degrees in the CI runs of 648ff09
       and 66552be, and the swapped Q LO -179.999 (648ff09).
   * - R18
     - At fast a sample with 0.10 dB of gain error and 1 degree of phase
       error passes a held gain row of 0.1 dB and has an image rejection of
       39.6 dB.
     - Moderate
     - The held gain row is at most 0.07 dB.
     - The rows iq_gain_held (0.07 dB at slow and fast) and iq_irr (40 dB
       at every corner) in ``signoff/iq.limits.toml``, judged on five
       samples in the CI run.
   * - R19
     - The first draft of the lock gave the rows gain and iip3 five samples
       and no corner list, and signoff judges such a row at tt alone, so
       IIP3 at slow and fast would go unjudged.
     - Serious
     - Both rows name tt, slow and fast and read the trim bench's two-tone
       runs, which the rows iip2_trimmed and iip2_held already make.
     - signoff's own table of the CI run of commit a371037 counts 15 values for gain and 15 for iip3, at tt, slow and fast.
   * - R20
     - A band session inside the trim bench that stops (940 MHz on sample 2
       at tt gave "Timestep too small") would void that trim point's binding
       rows for a stretch row.
     - Moderate
     - The band keeps a bench of its own.
     - Superseded by R25: the band's LO sessions at 880, 920 and 940 MHz
       run inside the trim points at tt, and a failed session fails that
       point. In the clean-clone CI run of 9772a28 every band session ran,
       and iip2_band_min_dbm equalled the band bench's iip2_min_dbm of the
       run of adc37a8 on every sample. ``make band`` runs the sessions
       alone.
   * - R21
     - The plan's budget added to 169 CPU minutes where it promised 150, and
       a 2-core machine runs the model fault's three points one after
       another after the last row.
     - Serious
     - The budget is recounted and a recorded CI run on two cores settles
       the 2-core case.
     - The clean-clone ``.ci/run`` of commit 9b6e52d, recorded in the
       README with each item's share: 20.5 minutes of wall time and 132.5
       CPU minutes on 8 cores, and 70.5 minutes on two cores
       (``taskset -c 0,1``), where the faults took the last 6.3 minutes.
       Each sample's block fit and model search then ran once and were
       shared by its trim and band points, which took the run from 196.8 to
       132.5 CPU minutes with every printed figure unchanged (design note
       19). R24 removed that sharing.
   * - R22
     - The I/Q gain step taken at DC is worth only 0.88 of itself at the
       judged 10 MHz output, so a sample can keep 0.05 dB of gain error after
       trim.
     - Moderate
     - The step is taken from an .ac of the Q channel's output load at
       10 MHz.
     - iqtrim prints the step at 10 MHz and at DC at each corner, from an
       .ac of the Q channel's output load with its switch gates held at
       0 V: 0.063 and 0.072 dB a code at tt. ``tests/test_iq.py`` chooses
       the code of a 0.209 dB error with the 10 MHz step (4 codes) where
       the DC step would give 3.
   * - R23
     - The CI two-tone window (0.25 us settling, 1 us) read sample 1's
       trimmed IM2 as 8.68 uV (58.2 dBm) while the mixer was still settling
       from the LO's start. From 0.4 us on the same record read 1.5 to
       3.8 uV, and the floor at 36 to 40 MHz could not see the leak.
     - Serious
     - The boost gate filter is 5 kOhm in place of 40 kOhm and the bench's
       gate coupling capacitor 5 pF in place of 20 pF, so vbp and the gate
       recover in about 0.1 us (design note 16). The post reads the output's
       drift across its window and counts its leak at the IM2 bin in the
       floor.
     - ``make settling`` (commit 343a84c): the trimmed IM2 phasor moves
       0.06, 0.27 and 0.23 uV on samples 1 to 3 at tt, and 0.53 and 0.71 uV on
       samples 1 and 2 at slow, when the window starts 0.2 us later. The
       pytest cases of the drift read (a ramp, decays under and over the
       IM2, and the IM3 at its own bin). ``make trim-record`` and ``make
       model-curve`` rerun on the settled bench (commit 343a84c). At slow
       the held record opens its window at 0.35 us, where the bias nodes
       have recovered (design note 28): ``tests/test_held_window.py`` holds
       the decks' window at each corner, and the clean-clone CI run of
       6fa9844 measures four of the five held figures at slow (drift reads
       of -0.46 to 1.92 uV). At fast it opens at 0.45 us, where the ring
       of the drift read has decayed (design note 30), and the clean-clone
       CI run of bcac11e measures four of the five held figures at fast
       (drift reads of -1.83 to 0.29 uV); sample 5 is still a bound at
       65.3 dBm.
   * - R24
     - The trim points at slow and fast, the band points and the iqtrim
       points read a fit or a typical pass that another point stored in
       ``build/typical_fit/`` under a key that left out the kit's model
       files and ngspice, so a stale entry would give a wrong held code
       with no error.
     - Serious
     - The store is removed. Every trim and iqtrim point runs its sample's
       typical chain on its own typical header in its own run folder.
     - The run folders of the clean-clone CI run of 9772a28, where each of
       the 15 trim points holds its own ``blocks`` and ``model_search`` and
       each of the 15 iqtrim points its own ``typical_pass`` and
       ``typical_load``. Its values.csv of core, mixer and iq equals that
       of a clean-clone run of adc37a8 byte for byte, and every figure that
       both runs' trim, model, conv and iqtrim points print is equal
       (design note 26).
   * - R25
     - The plan's 200 CPU minutes could not be reached from the measured
       levers.
     - Serious
     - The band's LO sessions run inside the trim points at tt, and each
       other lever is kept only where it holds its figures.
     - Design note 26: the two-tone's and the block sessions' doubled step
       and both cheaper model searches moved figures or codes, and 50 ns of
       I/Q settling moved two phases by more than 0.02 degrees. Only 0.1 us
       of conv and iqconv settling was kept. The clean-clone CI run of
       3658763 took 225.4 CPU minutes and 35.4 minutes on 8 cores and 115.9
       minutes on two, and that of 6fa9844, with the later window at slow
       and on a slower machine, 248.2 CPU minutes and 38.2 minutes on 8
       cores and 130.5 minutes on two. The segmented trim array brought
       the run of a0ac73e to 132.0 CPU minutes, 22.0 minutes on 8 cores and
       71.3 on two (R33).
   * - R26
     - A transistor confirmation of the code inside every held and band
       point would cost about 190 CPU minutes.
     - Serious
     - CI holds the model's code, and the model is repaired until its code
       is the transistors' nearest.
     - Not covered yet. model_trim_line stands in the pending list, and
       design note 27 records eleven attempts at the model on the five
       samples, none of which puts more of them on the transistors'
       nearest code than the model as built (samples 1, 2 and 5).
       ``make trim30`` (commit 410bdc3) runs the transistor search beside
       the model on 30 samples: the codes agree within one code on 17,
       none of which reads under 54.2 dBm, and all six samples under
       50 dBm differ by two codes or more (design note 31).
   * - R27
     - The drawn blocks' fingers and checks were left out of the budget.
     - Serious
     - The drawn blocks enter CI only with a 2-core run inside 110 minutes
       or with ci_time pending.
     - The LO buffer and the bias enter the mixer and I/Q configurations
       in commit 342518f, whose clean-clone CI runs the README's section on
       CI time gives. The boost is drawn and signs off alone but stays a
       schematic in those configurations (boost_extracted pending, design
       note 38).
   * - R28
     - same_draw was printed by trim at tt, model and iqtrim, but no row
       read it, so a draw mismatch passed CI.
     - Moderate
     - The trim, model and iqtrim benches stop with an error when a run
       draws otherwise than the sessions or the typical pass that feed it.
       At slow and fast the corner's threshold shift, read from two
       operating points with the kit's mismatch switched off, is taken out
       of the printed delvto first.
     - ``tests/test_draws.py``: unequal draws in both orders, one device
       drawn otherwise, a missing and a NaN draw, each of which must stop,
       through each bench's own comparison. In the CI run of 9772a28 all 33
       trim, model and iqtrim points passed the check, those at slow after
       a shift of 19.81 mV on M1R and 21.82 mV on MLP.
   * - R29
     - The boost's row had no real load.
     - Moderate
     - The boost's bench gets its own supply source and the core, LO
       buffer and bias as its load under the running LO.
     - ``signoff/boost.toml`` (``benches/boost.sp``): the drawn boost reads
       0.914, 0.895 and 0.928 mA at tt, slow and fast, against 0.915, 0.896
       and 0.928 mA as a schematic, inside 0.45 to 1.5 mA.
   * - R30
     - Drawing the LO buffer, boost and bias would break every device probe
       of the benches.
     - Serious
     - Every probe moves to labelled nets and bench-side sources before any
       of these blocks gets its layout key.
     - The switch share reads the vddl and vddb sources and the draw check
       the bench mirror's XMRS and XMRD (design note 36). conv, twotone and
       iqconv ran without error with all three blocks extracted (commit
       342518f), and ``tests/test_draws.py`` runs each bench's own draw
       comparison on the mirror devices.
   * - R31
     - Records taken before the blocks are drawn go stale.
     - Minor
     - The records are measured again after the blocks are drawn.
     - ``make trim-record``, ``make trim30``, ``make iq-trim`` and ``make
       model-curve`` ran again at commit 342518f on the extracted LO buffer
       and bias, and the pending list and the README take their figures.
       The boost is still simulated from its schematic (boost_extracted).
       block-timing, settling, crossings, tempco, resolution, model-band and
       iq-before were not run again.
   * - R32
     - On 2 cores the three configurations ran side by side, six
       simulations on two cores, and the run's CPU time rose from 180.5 to
       217 minutes.
     - Serious
     - Below six cores the Makefile runs the configurations one after
       another, each on every core.
     - The clean-clone CI run of 3658763 on two cores (``taskset -c 0,1``):
       115.9 minutes with the configurations one after another and no core
       running two simulations, against 110. That of 6fa9844 took 130.5
       minutes on a slower day. bcac11e was run on 8 cores only (266.1 busy
       CPU minutes); no 2-core run of it was made. The run of a0ac73e, with
       the segmented trim array, took 71.3 minutes on two cores (R33).
   * - R33
     - CI does not fit a 2-core machine: the clean-clone run of 621aa5b took
       150.5 minutes on two cores against the 120 that CI allows.
     - Serious
     - The trim arrays are segmented to 13 units a load, because the kit's
       res_xhigh_po instances took about 72% of every two-tone run.
     - The clean-clone CI run of a0ac73e took 22.0 minutes and 132.0
       busy CPU minutes on 8 cores, and 71.3 minutes and 134.5 busy CPU
       minutes on two (``taskset -c 0,1``), with SIGNOFF PASS on core, iq
       and mixer in both (design note 32).
   * - R34
     - The simulator's settings are no lever: reltol 1e-4 and KLU saved 4.4%
       and 2% of a two-tone's CPU and moved IIP3 by about 0.05 dB, and a
       T_LO / 160 grid doubled the CPU.
     - Moderate
     - None in the settings. The cost is cut in the design (R33).
     - The sixth review's runs of sample 3's two-tone at tt, listed in the
       plan's section on CI time. No setting of the decks was changed.
   * - R35
     - A 1.41 um unit 40 um long is R_u / 5, so the codes would span plus
       or minus 12.3%.
     - Serious
     - Units 49.87 um long, R_u / 4, and each bit shown within 1% of
       2^k / R_u.
     - ``make bits`` at commit a0ac73e on the schematic at tt, slow and
       fast: every bit within 0.31%, 0.36% and 0.56% of 2^k / R_u, codes 0
       and 31 at -9.90 and +9.90%, -9.54 and +9.54% and -10.24 and +10.24%
       (design note 33).
   * - R36
     - The budget left out the drawn blocks and the top cell, about 30 CPU
       minutes more.
     - Serious
     - Fewer, wider fingers and the new checks run beside the next
       configuration's points, each landing inside a recorded 2-core run.
     - The boost has 8 fingers of 45 um, the LO buffer's tail one of 40 um
       and every bias mirror finger 8 um. The core's and the blocks'
       configurations start beside the I/Q configuration on every machine.
       The clean-clone CI run of 342518f took 74.1 minutes on two cores
       and 21.7 on 8, with SIGNOFF PASS on all six configurations. The top
       is not drawn.
   * - R37
     - Listing the top cell would break the block sessions' pins and the
       switch share's source.
     - Serious
     - t, gp and gn as test pins of the top, and the boost's supply as a
       pin of its own.
     - The boost's and the loads' supplies are pins of their own (vddb and
       vddl of ``mixer``, design note 36). The test pins of the top are not
       covered yet, because the top is not drawn.
   * - R38
     - The planted faults would no longer reach the simulated netlist, and
       trim_unit_wrong_output named a unit of the 31-unit row.
     - Serious
     - trim_unit_wrong_output moves to a bit-4 unit of the segmented array.
       The circuit faults are planted again in the layout scripts once the
       top is drawn.
     - trim_unit_wrong_output, moved to a bit-4 unit, is caught by the
       core's LVS in the CI run of a0ac73e. The circuit faults still reach
       the netlist while the top is not drawn; planting them in the layout
       scripts is not covered yet.
   * - R39
     - The top's LVS would meet the estimated wire loads of
       ``cells/mixer.spice``.
     - Serious
     - The top's LVS runs against a schematic of its own without them.
     - Not covered yet: the top is not drawn.
