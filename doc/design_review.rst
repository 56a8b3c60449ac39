Design review
=============

The plan of Scalvo went through a review before any circuit was drawn. The review saw only the
specification and the plan, worked concrete cases through it, and reported faults that it could
show. A second reading of the plan later added two cases (S1 and S2). The table keeps each
finding with its failing case, its severity, the fix taken and the bench or run of this project
that covers it. Bench names are those of ``signoff/scalvo.toml``, and the sweeps are make targets.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain at code 63 is about 3 dB under budget. With gm = 2·I_D/V_ov the core gives 13 dB
       instead of 15, output resistance and the high-pass take 0.8 dB and the follower's body
       effect 2.3 to 3 dB, so the chain reaches 16.8 to 17 dB at ff_hot, under 18 dB.
     - high
     - Gain table rebuilt at the worst corner with real loads (input stage near 11 dB, core near
       14.5 dB at tt).
     - ``ac`` (gain_max_db and each stage's gain) at every corner
   * - R2
     - The core's gm law alone bows the dB curve by 0.42 to 0.5 dB over 16 codes, because the
       gain rises 0.68 dB per dB of current at code 0 and 0.50 at code 63.
     - high
     - Pedestal in the tail and R_dac sized from a gm sweep. As built, a cross-coupled pair
       cancels the output conductance that bends the top codes, and the span is 23 dB of current.
     - ``linearity`` at every corner; ``make core-gain``
   * - R3
     - The CMFB cannot bias the bleeds. Long pfet_01v8 needs its gate near 0.6 V while the NMOS
       CMFB pair's common source sits near 0.8 V, so the outputs fall and the core has no gain.
     - high
     - Every PMOS source and mirror is pfet_01v8_lvt. The CMFB pair's V_DS is printed.
     - ``ac`` (cmfb_pair_vds) at every corner; ``chain``
   * - R4
     - The CMFB loop has about 10 degrees of margin, because the bleed gate line makes a pole near
       the output pole with a loop gain of 160 to 400.
     - high
     - Feed-forward bleeds on the converter's gate line carry about 90 % of the current, and the
       CMFB drives only a small trim PMOS.
     - ``cmfb_loop`` at codes 0 and 63, every corner; ``chain`` (code step)
   * - R5
     - The bleeds leave saturation at ff_hot. A reference drop of constant current in a low, hot
       resistor leaves 0.36 V against a bleed V_DSAT of 0.30 to 0.36 V, so compression starts near
       180 mVpp.
     - high
     - Reference drop made by a PTAT current in res_high_po, free of the resistor corner.
     - ``compression`` and ``ac`` (bleed_vsd_minus_vdsat) at ff_hot
   * - R6
     - The core tail has no headroom at ss_hot. A constant 150 uA through R_D 21 % high drops
       0.54 V and leaves 0.03 to 0.17 V on the tail node.
     - high
     - The input stage is biased from PTAT, so its drop is corner-free. Pair V_ov at code 63 is
       kept under 0.45 V at 125 C.
     - ``ac`` (tail_node) and ``linearity`` at ss_hot
   * - R7
     - The temperature budget counted only the exponent. A constant-current input stage drifts
       1.3 dB, the core 0.8 dB and the followers 0.3 dB, about 2.4 dB against 2.5 dB, and the range
       moves 0.6 to 0.9 dB.
     - high
     - PTAT-biased input stage, V_ov cap on the pair, pedestal, and a small positive TC of
       R_dac/R_ptat held in reserve.
     - ``temperature`` at every corner
   * - R8
     - Bandwidth was over-estimated by 40 %. Three poles at 400 MHz give 204 MHz, and about
       172 MHz at ss_hot before extraction.
     - medium
     - Core pole at 350 MHz or more, the other two at 600 MHz or more.
     - ``ac`` (bandwidth_mhz) at ss_hot, schematic now and extracted core later
   * - R9
     - Verification cost does not close. At one minute a run, a whole sign-off run is about
       220 CPU-minutes.
     - medium
     - Offset as an operating point, other benches under a minute at one corner.
     - CPU time of a whole ``signoff run`` and of its longest bench, in the design notes
   * - R10
     - The follower bias PMOS has 0.1 V across it at ss_cold and 1.62 V, so it and not the
       resistor sets the output common mode.
     - low
     - lvt followers and replica, a level drop of 0.45 to 0.55 V, this V_SD printed.
     - ``ac`` (follower_bias_vsd) at ss_cold
   * - S1
     - Mismatch in the PTAT loop adds to V_T·ln 8 across R_ptat (42 mV at -40 C). An error of
       -3 mV shrinks the exponent by 7 % at ss_cold, so a range of 12.5 dB becomes about 11.6 dB,
       and adds up to 0.4 dB of range drift. Only the offset row ran with mismatch.
     - high
     - The PTAT loop's input error is budgeted at 1 mV at 3 sigma and measured at 0.77 mV. Project
       rows hold the range and the range drift under mismatch. The range row is met, the drift row
       is open.
     - ``ac`` and ``temperature`` with 30 mismatch seeds (rows ``gain_range_mismatch`` and
       ``range_drift_mismatch`` of ``signoff/scalvo.toml``)
   * - S2
     - No transistor bench set G0 and G1 to different values, so swapped low bits (two steps at
       code 1, one at code 2) would ship with every row met.
     - high
     - The linearity bench samples codes 0, 1, 2, 4, 8, 15, 16, 23, 24, 31, 32, 40, 47, 48, 56
       and 63, where any swap of adjacent bits gives a negative step.
     - ``linearity`` (min_step_db); the planted swap of the two top bits

A review of the first circuits, and of the plan for the layout and the model, added the cases D1
to D10. They were worked from the netlists, from waveforms of the chain bench and from a run of
all 64 codes at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ptat_source, exponential_converter and gain_core each held a 0 V and a 0 A source as a
       loop probe. LVS refuses them in a drawn cell and extraction drops them.
     - high
     - Each loop breaks at two ports of its block (driving node and gate line), joined by a wire
       in the top cell. The loop benches include a probed copy of the top.
     - ``ptat_loop``, ``converter_loop``, ``cmfb_loop``; ``tests/test_probed_top.py``; LVS of
       both drawn cells
   * - D2
     - Wake-up overshoot. After pd is released at 1.5 us, vgc slews to 1.20 V against 1.38 V
       settled, the code-0 tone reaches about +15 dB over its settled amplitude and the core
       output common mode touches 1.75 V.
     - medium
     - Not mended. The converter loop winds up while its emitters charge, and the PTAT start-up
       adds to it. Six attempts each traded the peak for a slower wake-up. The windup stays,
       with its cause and attempts in the design notes.
     - ``chain`` (wakeup_us, wakeup_peak_db) at every corner
   * - D3
     - The cancel pair's margin against latching rests on a loop gain near 0.2 that no figure
       showed, largest at ff_cold, code 63, under mismatch.
     - medium
     - The offset deck, at ff_cold, prints the cancel loop gain and the core's differential
       output resistance against the load halves, from two test currents and node voltages.
     - ``offset`` (cancel_loop_gain, core_rout_ratio) with 30 seeds at ff_cold, row
       cancel_loop_gain_mismatch
   * - D4
     - The ac bench read the bleed's V_DSAT through a device probe, which voids every ac run once
       the core is extracted and its devices renumbered.
     - high
     - Headroom figures from node voltages only (bleed_vsd_v, bleed_vsg_v). Device currents go
       to the make target ``core-currents``, which finds each branch by its nets.
     - ``ac`` on the extraction; ``make core-currents``
   * - D5
     - The feed-forward bleeds were 54 units a side against a sink of 54 units' worth, so drawn
       as separate fingers they would meet the sink and leave the trim no authority.
     - high
     - Bleeds of 48 units a side (89 % by count), a pedestal bleed of 6 uA under the cold
       pedestal half. The trim carries 14 to 37 % of each side at codes 0 and 63 over the five
       corners.
     - ``sweeps/core_currents.txt``; ``ac`` and ``cmfb_loop`` on the extraction
   * - D6
     - The pedestal (one 7.5 um finger on 5 um diode fingers) and the pedestal bleed (5.4 um
       fingers on 4 um) could not be drawn as whole fingers.
     - medium
     - Every mirror copy in both drawn cells is a whole count of its diode's finger, written as
       separate unit instances. Range drift at ss_cold went from 0.42 to 0.32 dB.
     - ``temperature`` and ``linearity`` at the five corners
   * - D7
     - R_dac is extracted while R_ptat stays schematic, so a length convention between them
       would move the exponent.
     - medium
     - The POLYRES marker is drawn at the schematic's length. One extracted unit reads
       w = 2 um, l = 3.16 um, as in the schematic.
     - ``signoff extract``; ``ac`` at tt, schematic against extraction
   * - D8
     - The kit's PNP cell is 6.70 um square. Abutted, the collector rings sit 0.26 um apart,
       under the 0.27 um diffusion spacing.
     - low
     - PNPs at 6.44 um pitch so that the rings merge.
     - DRC of exponential_converter
   * - D9
     - A bit-3 cell with six units, planned as the model fault, is also seen by the 16
       transistor codes.
     - low
     - The model fault is a bit-2 cell with two units, aimed at model_monotonic
       (``tests/faults/dac_bit2_two_units.patch``). With it the model's smallest step is
       -0.23 dB, and no transistor row catches it: the linearity bench gives 0.38 to 0.45 dB of
       deviation and a smallest step of +0.0001 dB at the five corners.
     - ``model`` (model_monotonic); linearity on a patched copy, outside CI
   * - D10
     - The 16 linearity codes weight the low end, so their deviation at ss_cold (0.21 dB) is
       0.1 dB under that of all 64 codes.
     - low
     - None for the transistor rows, which the specification sets at 16 codes. The model's
       64-code deviation is 0.31 dB at ss_cold.
     - ``model`` (model_deviation)

A third review cloned the landed design and ran it as a new user would, with two held-out runs
of all 64 codes at the five corners and at five points between them, and then read the plan of
the wake-up, the 24 dB mode and the rest of the layout. It added the cases E1 to E7 and W1 to W5.
The 24 dB mode (W1 to W5) is not built yet, so its cases name the runs that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ``make chain``, the main command, stops on a fresh clone because no GDS of the drawn cells
       exists yet.
     - high
     - Every make target that simulates the drawn cells builds the layout first.
     - ``.ci/run`` runs ``make chain`` on its clean clone before ``make test``
   * - E2
     - Every pd release throws a gain burst, 14.9 dB over the settled code-0 tone at tt and
       18.7 dB at ss_cold, settling in 1.8 and 3.5 us.
     - high
     - A wake window from ``bias`` ties the converter's emitters and OTA mirror and the PTAT
       loop's inputs and mirror, and presets vgc and vgp. The burst is 0.04 to 3.6 dB over the
       five corners, and the wake-up 1.7 to 3.8 us. Both rows are still missed and pending after
       three attempts.
     - ``chain`` (wakeup_time, wakeup_peak) at every corner
   * - E3
     - Four attempts on the drift under mismatch moved knobs that shift every corner alike, while
       the nominal drift changes sign between ss_cold and ff_cold.
     - medium
     - A table of one-sigma device sensitivities and of the nominal drift against four sizing
       knobs. A fifth attempt from it gave 0.41 dB at ss_cold and 0.60 dB at ff_cold, so the row
       stays pending.
     - ``make drift-sensitivity``; ``temperature`` with 30 seeds
   * - E4
     - The model's offset was the nominal simulated offset, near 1e-14 V, and gave a user no
       offset to design around.
     - low
     - The offset is a parameter of the model, 0 by default and bounded to the datasheet's
       ±15 mV, and is documented as not a simulated draw.
     - model testbench in ``make test``
   * - E5
     - The model's compression was compared with the transistors' over all corners, not at its
       own corner.
     - low
     - The model bench measures the transistors' 1 dB compression at its own corner and prints
       both.
     - ``model`` (model_p1db_mvpp, transistor_p1db_mvpp)
   * - E6
     - Held-out runs: the model agrees with the transistors within 0.022 dB at the five corners
       and 0.08 dB between them.
     - none
     - None.
     - —
   * - E7
     - Under Verilator 5 the model's testbench stops at once, because its parameter reader used
       ``$sscanf`` on a line that Verilator reads as empty.
     - medium
     - The reader splits each line itself. The testbench runs in Icarus and in Verilator, and
       their 64 gains are compared.
     - ``tests/test_model.py`` in ``make test``
   * - W1
     - The second core's bleeds sit on vgc, so in the 12 dB mode at code 63 they would deliver
       about twice its fixed sink and drive its outputs to vdd.
     - high
     - The second core gets its own gate line vgc2 for bleeds and tail, from ``range_select``.
       Not built yet.
     - ``ac``, ``chain`` and ``cmfb_loop`` in both modes, once built
   * - W2
     - A second core at a fixed 3 dB gain cannot swing 300 mVpp at ss_cold.
     - high
     - The fixed tail is the code-63 current. Not built yet.
     - ``compression`` in both modes, once built
   * - W3
     - Holding vgc near its code-0 level during pd would draw far more than the 2.3 uA left
       under the power-down stretch row at 125 C.
     - medium
     - vgc stays clamped to vdd in power-down, and the preset acts only in the wake window.
       The supply current with pd high is 7.9 uA at worst.
     - ``powerdown`` at 125 C; ``chain``
   * - W4
     - In the 24 dB mode both cores follow one current, so every dB residual doubles and the
       64-code deviation would reach about 0.62 dB at ss_cold.
     - medium
     - The model's 64-code deviation is to be judged in both modes. Not built yet.
     - ``model`` in both modes, once built
   * - W5
     - A second extracted core in every deck would take a whole run past 45 minutes on 8 cores.
     - medium
     - Both modes to be measured in one run of each deck, with one ac and one chain deck timed
       first. Not built yet.
     - whole ``.ci/run``, timed, once built

A fourth review cloned the design with the wake window and the drift sensitivity table, ran a
whole ``.ci/run`` with an empty home folder, built the model's testbench with Verilator 5 and with
the distribution's Icarus 12, timed one run of every bench at tt, and made three held-out runs: all
64 codes at the five corners and at five points between them against the model, the bias current
and the input common mode moved at three corners, and power-up with pd held low. It then read the
plan of the wake-up, the range drift and the cost of a run, and added the cases F1 to F6 and V1 to
V5. The wake-up and drift work that followed the cost work covers F2, F3, F5 and V1 to V4 as the
table states.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A whole run took 33.6 and 41.7 minutes and 195 and 240 CPU-minutes on one 8-core machine,
       so a 2-core machine of that speed would need 100 to 120 minutes, against CI's limit of 120.
       The model bench and its bit-2 fault took 28 % of the CPU, the sampled ac, temperature and
       offset decks 43 %, chain and compression 24 %, and every operating point started with
       gmin stepping.
     - high
     - Each deck solves only the operating points that its figures need (the gain word and the
       tone amplitude are altered in place, with no reset), the three sampled offset, range and
       drift rows read one deck that reads the netlist once a run and that also closes with the
       cancel pair's two operating points at ff_cold, chain and compression run at a 2 ns step,
       compression runs the reference and the amplitudes from 24 mV and stops after the first
       past 1 dB, start-up runs 14 us, the model bench characterises its corner alone (the
       neighbours under ``make model-records``) and reads the DAC currents from its chain's
       analyses, the bit-2 fault reruns a model bench of the corner alone and the top-bit fault
       a two-point bench on the major carry. Why Newton needs gmin stepping was traced, and no
       nodeset or solver setting mends it across corners and seeds; every operating point skips
       the plain Newton that fails (``noopiter``), about 100 iterations of 400 to 700
       (design notes, Verification cost).
     - whole ``.ci/run`` of a2fd7bd timed with ``/usr/bin/time`` against runs of 55554c4 on
       the same machine, 32.3 % of it, and of aa3f575 (the same design), 35.0 % of a run of
       55554c4 made right after it, both within the 37 % budget; four runs of the design of
       2d5d440 took 35.5 to 40.8 %, within it in two and over it in two
       (design notes, Verification cost); ``make run-costs``. The run of 1f2c2d8, after the
       wake-up work, took 114 % of a run of 55554c4 made right after it, over the budget, and
       the cause is open (design notes, Verification cost)
   * - F2
     - Both wake-up rows are missed, 4.22 us at ss_hot and 3.18 dB at ss_cold. The vgp preset
       is a constant current, right only when cold, vgp carries about 40 pF from an OTA with an
       8 uA tail (crossover near 160 kHz), and the cold kick takes vgp under its level before
       the preset holds it.
     - high
     - vgp is preset from a small delta-VBE replica loop through a follower, and the start-up kick
       is held off in the window. vgc is preset by a loop of forcing units whose drains sit at the
       emitters' level and, late in the window, by a replica converter that follows the word; both
       drive vgc through a follower. The worst wake-up is 2.29 us (ss_hot) and the worst peak
       1.58 dB (ff_hot), and both rows stand out of reach after three attempts of this work, with
       their records.
     - ``chain`` (wakeup_time, wakeup_peak) at every corner and codes 0, 32 and 63
   * - F3
     - The range drift under mismatch is 0.543 dB at ss_cold against 0.5 dB. The nominal spread
       (+0.32 to -0.25 dB) is centred, no sizing knob closes it, and the mismatch comes from
       the exponent.
     - medium
     - The row stands out of reach on the analysis of V4, with its five attempts as records,
       and stays printed as unmet.
     - ``offset`` with 30 seeds (range_drift_mismatch); ``make drift-sensitivity``
   * - F4
     - ``.ci/run`` installs the distribution's Icarus where none is on the PATH. That Icarus
       (12.0) compiles the model, but its runtime stops at once because ``$fgets`` takes only a
       ``reg``, so every model row and test fails on such a machine, as does a user's
       testbench.
     - medium
     - The parameter reader takes the file one character at a time with ``$fgetc``, which
       Icarus 12, Icarus 13 and Verilator 5 all accept.
     - ``tests/test_model.py`` in ``make test``, which builds the testbench in every Icarus on
       the machine and in Verilator and requires the same 64 gains
   * - F5
     - With pd low from power-up a wake window opens too, because the timer starts empty, and
       the tone peaks 3.6 dB over its settled amplitude about 0.5 us after it closes at tt. The
       design notes say that no window opens then.
     - low
     - The notes are corrected. The chain bench powers up with pd low at code 0 and prints
       powerup_wakeup_us, powerup_peak_db and powerup_cm_us at every corner. The peak is 0.5 to
       5.6 dB over the corners, and no row judges it.
     - ``chain`` at every corner
   * - F6
     - Held-out runs: the model agrees with all 64 transistor codes within 0.022 dB at the five
       corners and 0.039 dB between them. With the bias current at ±10 % and the input common
       mode at ±0.1 V every judged figure held, and Verilator 5 gives the same 64 gains as
       Icarus 13.
     - none
     - None.
     - —
   * - V1
     - A PTAT OTA tail raised inside the wake window does nothing or harm. The OTA's inputs and
       mirror are tied there, so it has no loop gain, and the extra tail current is shared by the
       tied loads and the units on vgp (about 1.18 uA a unit against 0.5 uA settled when doubled).
     - high
     - No PTAT tail is raised. The only raised tail tried, the converter OTA's at twice its
       current, was not kept (59 deg of converter loop margin against 69 deg, and a failed
       transient at ff_hot).
     - ``ptat_loop`` and ``converter_loop`` at the tails as built; ``chain``
   * - V2
     - A window that ends on the PTAT branch current alone ends too early with a fast preset (the
       kick sets vgp in about 0.4 us, before the emitters charge) or never with the present
       preset at 125 C, where the held branch stays 1/1.3 under its level.
     - high
     - Not built as proposed. The timer alone still ends the window (1.2 to 1.65 us over the
       corners), because both presets now follow their settled levels. A second threshold on the
       timer hands vgc from the code-0 loop to the replica converter.
     - ``chain`` at every corner
   * - V3
     - Matching bought with area slows the wake-up. The PTAT pair's gates are most of the node
       that the window ties and charges, and the forcing unit is also the bleed unit, the itail
       copy and the vgc replica, so lengthening it alone puts the bleeds at about 178 % of the
       sink, and lengthening the family makes vgc 1.5 times slower to preset.
     - high
     - No area attempt was made on the drift, and the PTAT pair and the forcing family are
       unchanged, so the sampled offset deck stands as before.
     - ``chain``; ``offset`` with 30 seeds (range_drift_mismatch)
   * - V4
     - The drift arithmetic leaves no margin. Halving the variance of the four largest mismatch
       terms gives 0.502 dB at ss_cold, quartering it 0.478 dB (0.500 dB by the table's own sum)
       and perfect matching 0.467 dB, each within a 30-seed estimate's error of 0.5 dB. In the
       24 dB mode the drift doubles to about 1.09 dB under mismatch against 1.0 dB.
     - medium
     - The 12 dB row stands out of reach with its five records. The 24 dB drift under mismatch
       belongs to the 24 dB mode, which is not built yet.
     - ``offset`` with 30 seeds; in both modes once the 24 dB mode is built
   * - V5
     - The 24 dB mode costs about 0.8 of a one-mode run, not 0.5, because every operating point
       is solved again after wide changes and the benches with 24 dB rows carry about 85 % of the
       CPU, so a 100 CPU-minute one-mode run would grow to about 180.
     - medium
     - A one-mode budget of 80 CPU-minutes where 55554c4 took 195 to 240, that is 37 % of
       55554c4 on the same machine. The one-mode runs of a2fd7bd and aa3f575 cost 32.3 and
       35.0 % of 55554c4; the 24 dB mode is timed as it is built.
     - whole ``.ci/run`` timed (design notes, Verification cost)

A fifth review compared a whole run with 55554c4, put the specification's 10 mV input DC into the
benches, woke the chain at three codes and read the 24 dB plan against the built circuit. It added
the cases G1 to G5 and Y1 to Y5. G1, G3 and Y1 to Y5 belong to the 24 dB work that follows and name
the runs that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With 10 mV of DC at the input the code-0 gain falls 0.6 to 1.4 dB and the code-63 gain 0.4
       to 0.65 dB, because the core's pair works on about 35 mV of the input stage's amplified DC.
       A code step then moves the core's differential DC by about 130 mV, and the buffer's
       high-pass passes it as a 55 mV transient at the output. No gain row ran with input DC.
     - medium
     - The offset is to be blocked ahead of the first core, and the gain rows and the chain's code
       steps run with the DC. The chain bench already carries the 10 mV DC in every transient;
       the gain rows and the block itself are part of the 24 dB work.
     - ``chain`` (with DC); ``ac`` and ``linearity`` with DC, once built
   * - G2
     - After the pd release the core's common mode moves with the PTAT loop, and the buffer's MIMs
       pass it onto the follower gates, so the output common mode overshoots to 0.76 V (tt) and
       0.90 V (ff_cold) against about 0.5 V, and at ss_hot it still drifts 5.5 us after the
       release. The wake-up rows judged only the tone.
     - medium
     - Each follower gate returns to vb through 30 kohm in pd and in the window. The chain bench
       prints wakeup_cm_us, and the project row wakeup_cm holds it to 2 us. It is met at four
       corners (1.49 to 1.73 us) and stands out of reach at ss_cold (2.73 us) with its records.
     - ``chain`` (wakeup_cm) at every corner and codes 0, 32 and 63
   * - G3
     - The supply reaches the differential output at -33.7 to -62.7 dB and the output common mode
       at about -4 dB, and the datasheet gives no supply rejection.
     - low
     - PSRR at 1 and 10 MHz and the supply's gain to the output common mode go into the datasheet
       with the 24 dB work.
     - the offset deck's samples, once added
   * - G4
     - Held-out runs: the figures equal 55554c4's, the model agrees with the transistors at and
       between the corners, the model settles in an AGC loop in every simulator, the resistors'
       noise is counted, and the chain recovers from a 30-fold burst within one period.
     - none
     - None.
     - —
   * - G5
     - The chain woke only at code 0, and codes 32 and 63 were slower (4.47 and 4.65 us at
       ss_hot) and peaked higher (about 4.2 dB at ss_cold), because the window preset vgc at its
       code-0 level.
     - high
     - The chain wakes at codes 0, 32 and 63 and the rows judge the worst. Late in the window a
       replica converter on the DAC's taps presets vgc at the word's level, which leaves 20 to
       80 mV for the converter after the window at code 63 instead of 150 to 230 mV.
     - ``chain`` (wakeup_CODE_us, wakeup_CODE_peak_db, wakeup_CODE_cm_us) at every corner
   * - Y1
     - With input DC, the interstage high-pass of the 24 dB plan would pass a code step's DC
       change to the second core, which would compress for 0.6 to 0.9 us (estimate).
     - high
     - G1's block placed so that the second core sees only the first core's own offset. Part of
       the 24 dB work.
     - ``chain`` with DC in both modes, once built
   * - Y2
     - The interstage's return sits at vdd in pd, so at the release the first core's outputs lift
       the second core's gates up to 0.4 V above vdd (estimate).
     - high
     - The interstage gates held on their return in pd and the window, as G2 does in the buffer.
       Part of the 24 dB work.
     - ``chain`` in both modes, once built
   * - Y3
     - The presets were sized for one core, and wide adds about 3.6 pF to vgc and new PTAT
       copies would add to vgp.
     - medium
     - The loads of vgp and vgc stated in both modes, the preset stepped up with wide, new PTAT
       currents taken as NMOS copies. Part of the 24 dB work.
     - ``chain`` in both modes, once built
   * - Y4
     - itail has no pd clamp and leaks through the tail fingers, so a second core could take the
       power-down current past 10 uA (estimate).
     - medium
     - Clamps on itail and itail2 in pd, and the powerdown bench in both modes. Part of the 24 dB
       work. The present powerdown figure is 9.06 uA (ff, 125 C).
     - ``powerdown`` in both modes, once built
   * - Y5
     - The chain's 10 mV tone in the 24 dB mode would drive code 63 near compression, so the
       function rows would read the range low.
     - medium
     - A tone that keeps code 63 at least 6 dB under compression in both modes. Part of the
       24 dB work.
     - ``chain`` in both modes, once built
   * - X1
     - At ff, 1.98 V, -40 C, high passives, 2 uA for 100 ns into vgp re-fired the start-up kick,
       a lasting 1.26 us cycle.
     - high
     - Start-up sense sink 1:128, not 1:32.
     - ``ptat_disturb``; ``offset`` (kick_v); ``make crossings``
