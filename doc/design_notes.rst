Design notes
============

These notes keep each design failure met while the transistor circuits were built and the core
was drawn, with its cause and the fix that was taken. Figures come from schematic simulations in ngspice with the
kit's models, either block test decks at the corner named or the sign-off benches run with
``signoff sim signoff/scalvo.toml BENCH --corner CORNER``.

Changes to the plan
-------------------

The converter span is smaller than planned. The plan asked for 27 to 29 dB of current
(R_dac/R_ptat near 0.24). With the first gain core, that span bent the dB curve by 0.65 dB at tt.
R_dac is 3 units against 15 in R_ptat (ratio 0.2, about 23 dB of current). With the output
conductance cancel described below, the deviation hardly moves with the span, and the span is
held at 0.2 by compression at ss_cold (600 mVpp or more needs 3 units).

The gain core has a cross-coupled nfet_01v8_lvt pair on its outputs whose tail is a copy of itail.
Its negative conductance grows with the code as the output conductance of the pair and bleeds
does, which otherwise loads R_L in proportion to the tail current and takes gain off the top
codes. Its gates sit on a tap at 0.23 of each load half, so its loop gain is about 0.2 and it
cannot latch, and it stays linear over the output swing.

The core's load halves are 1.93 kohm (1.48 kohm plus a 0.44 kohm tap section), under the planned
3 to 4.5 kohm. The pair (W = 36 um, L = 0.5 um) runs at a small V_ov, so it has more gm per
microampere than the plan's figure, and the smaller R_L keeps the bandwidth at ss_hot above
180 MHz with the cancel pair's capacitance.

The core pedestal is 7.5 uA of PTAT current plus 7.5 uA of constant current, not PTAT alone.
I_out is PTAT already, so a PTAT pedestal keeps its share at every temperature and cannot correct
the pair's drift in inversion level. The constant half takes a larger share when cold.

The pair and bleed output resistance is about 10 and 19 times R_L at code 63, not 30 times. The
bleed unit is the converter's forcing device (w = 4, l = 1), and the pair needs L = 0.5 um for the
pole. The cancel pair takes out most of the loss.

The PTAT unit on vgp is pfet_01v8_lvt w = 2, l = 16 um, in the PTAT branches, the DAC and the
converter's reference. The PTAT OTA pair is w = 320, l = 8 um and its loads w = 20, l = 20 um.
The loop's input error is 0.23 to 0.26 mV sigma (0.77 mV at 3 sigma) over 30 seeds, within the
1 mV budget that review case S1 asks for.

Each feedback loop is broken at two ports of its block, the node that the amplifier drives and
the gate line that it feeds (``vgp_drive`` and ``vgp`` of ptat_source, ``vgc_drive`` and ``vgc`` of
exponential_converter, ``trim_drive`` and ``trim_gate`` of gain_core). The top cell joins each pair
with a wire, so no block holds an ideal element. The loop benches include a copy of the top cell,
``benches/scalvo_probed.spice``, that joins each pair through a 0 V source in series and a 0 A
source in shunt, and compute the loop gain by Tian's method. The unit test
``tests/test_probed_top.py`` holds that copy to the instances of the top cell.

Bias and input stage
--------------------

**Input tail at 144 uA instead of 150 uA.** The sinks sit at 0.2 to 0.3 V of V_DS against the
diode's 0.56 V. The diode was made 4 % narrower than a sink finger.

**Input stage gain of 9.7 dB.** R_s was too large for the pair's gm. R_s is 390 ohm for a gain of
3.5.

**Input pole at 492 MHz at ss_hot.** The pair's drain capacitance was too large. The pair is
W = 36 um, L = 0.18 um in six fingers.

**Mirror copies off by 9 %.** Thirty fingers of 1.5 um in the lvt model carry 9 % more per finger
than one finger of 5 um. Mirror fingers in the output buffer are 5 um wide.

**Follower bias PMOS near the edge of saturation.** The bias PMOS (XMbias) had too large a
V_DSAT at ss_cold. It is W = 16 um, L = 1 um.

PTAT source, DAC and converter
------------------------------

**PTAT copies at 8.8 uA instead of 10.6 uA.** One 20-finger pfet_01v8_lvt carries 17 % less than
twenty separate units in the model. Every PTAT copy is made of separate unit instances
(w = 2, l = 16).

**PTAT drop 4 to 5 % above V_T·ln 8.** A constant OTA tail against PTAT loads left 1.5 mV of
systematic offset. The OTA tail is a PTAT copy and the loads are sized at the unit's density,
which leaves 0.1 mV.

**PTAT start-up at 10 us at the cold corners.** A 2 uA tail slew-limited vgp during the supply
ramp. The tail was raised to 4 uA, and later to 8 uA with the longer OTA loads.

**Converter OTA offset moving from 8 mV to 2 mV across the codes.** An OTA gain near 130 against a
0.3 V swing on vgc. The pair and loads were lengthened (pair w = 80, l = 4, loads w = 64, l = 4).

**Converter phase margin of 11 degrees at code 0.** The emitter pole of Q_out sat near the
crossover. A 2.4 pF MIM capacitor from vdd to vgc makes the dominant pole.

**Converter loop gain of 7 dB at ff, 125 C, code 0.** vgc sat 0.17 V below vdd and put the OTA
load in triode. Loads in weak inversion restored 20 dB. The span still falls 0.63 dB from -40 to
125 C at ff, which needs more OTA gain than a five-transistor OTA gives.

**Span of 3.2 (in ln of current) too large for the core.** The first converter had
R_dac/R_ptat = 0.25. The chain's deviation from the least-squares line reached 0.65 dB. R_ptat is
now 15 units and R_dac 3 units of one res_high_po unit (w = 2 um, l = 3.16 um), and the base lift
is 6 units.

**Gain range spread of 10.7 to 14.2 dB over 30 mismatch seeds at ff_cold.** The PTAT OTA and its
branch sources had about 1.2 mV sigma of input error against V_T·ln 8 of 42 mV at -40 C, and
the error scales the exponent. The unit, the OTA pair and its loads were enlarged as above. The
range sigma fell from 0.46 dB to 0.17 dB. The rest comes from the R_dac/R_ptat ratio (0.8 %
sigma), the DAC-to-branch ratio (0.3 %) and the gain core.

**OTA loads of l = 32 um would not simulate.** The kit's pfet_01v8_lvt has no model bin above
l = 20 um. The loads are l = 20 um with the OTA tail doubled to 8 uA, so load and unit keep one
current density.

**Nominal range down 0.08 dB at ff_cold after the OTA resize.** The old OTA's systematic offset
(+0.2 mV at -40 C) had hidden the rise of Q1's high injection with temperature. Left as it is,
since the cancel pair later added 1.3 dB of range.

**Start-up kick re-fired by a small charge on the settled vgp.** At ff with 1.98 V, -40 C and both
passives high, 2 uA for 100 ns into vgp (7 mV at its peak) set the PTAT loop into a relaxation
cycle of 1.26 us that did not decay. vgp swung 193 mV and vgc 225 mV peak to peak over the last 10
of 25 us (``ptat_disturb`` through a private configuration of the crossing with the drawn cells
extracted; 193 and 238 mV on the schematic), while the five corners settled to under 1 uV. The
start-up's sense node compares one PTAT unit with a sink from the constant i_ptat diode. The sink
was 1:32 (w = 0.5, l = 4 um) and carried about 0.36 uA there, while the unit, cold and with high
resistors, carried 0.355 uA, so sense sat at 1.30 V on the two devices' output resistances, close
to the kick inverter's threshold. A small rise of vgp took sense through it, the kick pulled vgp
0.18 V under its level (the cycle's period and depth from a 10 ns rerun of the schematic run), and
the OTA's 8 uA tail slewed vgp back past its level, where the kick fired again. The sink is now
1:128 (w = 0.5, l = 16 um, as in the replica loop's start-up), 0.066 to 0.101 uA at the five
corners and the six crossings against a unit of 0.355 to 0.761 uA, so the unit carries at least 3.5
times the sink. Over 30 seeds at each of the six crossings sense sat within 50 mV of vdd and the
kick gate at 0.9 mV or less, 0.31 uV at the failing one (operating points of a private probe deck
on the schematic). After the change the bench leaves vgp and vgc under 0.2 uV peak to peak at the
five corners and the six crossings, and 20 uA into vgp, 20 and 50 uA out of it and 50 and 100 uA
into it settle as well at the failing crossing. The start-up from a 0 V ramp took 2.44 to 4.32 us
at the five corners, as before, and 2.82 to 3.82 us at the crossings (``make crossings``). The
offset deck prints the kick gate at its operating point, and the project row
``ptat_kick_off_mismatch`` holds it under 0.1 V in each of 30 seeds at the five corners (0.82 mV at
most, at ff_hot). The loop-margin and ramp benches had not shown the fault, because neither moves
vgp once the loop has settled and the kick is outside the small-signal loop.

Gain core
---------

**Core output common mode at 0.76 V at code 0 and 1.16 V at code 63.** The bleeds carried about
11 % less than planned, 5 % from one wide device against separate units and the rest from V_SD.
The trim ran out of range. The bleeds are 48 converter units per side, the trim is four times its
diode, and the CMFB tail is a copy of itail.

**Common mode still 0.17 V low at code 0.** At code 0 the CMFB tail was 3 uA, too little authority
for a bleed 20 % short in weak inversion. The CMFB tail has 5 uA of PTAT current added and the
trim is w = 8 um.

**Gain flat at the top codes (deviation 1.25 dB).** R_L·(g_ds of pair and bleed) was near 0.4 at
code 63. The pair is wider (W = 36 um), R_L is 2.4 kohm, and the reference drop is 0.556 V at
27 C to give the bleed more V_SD.

**Range drift of -1.07 dB from -40 to 125 C.** A PTAT pedestal holds its share while the pair's
inversion level moves with temperature. The pedestal is mostly constant.

**CMFB output and probed pair drain on one net.** A diode-loaded pair puts both on one node. The
reference-side device is split in two, one half into the trim diode and one into its own load.

**R_L of 3 kohm with W = 48 um rejected.** Bandwidth fell to 183 MHz at tt and 151 MHz at ss_hot.

**Deviation of 0.45 dB at ff_hot, with the top code 0.45 dB under the line.** The output
conductance of pair and bleeds loads R_L in proportion to the tail current, which grows
exponentially with the code. A PMOS cascode on the bleeds was tried and dropped, because with
0.55 to 0.61 V from vdd to the outputs it left the cascode in triode at code 63 (0.51 dB at
ff_hot). The cross-coupled cancel pair was added instead, and the deviation is 0.21 dB at worst.

**Compression at ss_cold down from 774 to 425 mVpp with the first cancel pair.** Its gates sat on
the outputs, and a weak-inversion pair saturates within a few V_T. The gates moved to a tap at
0.23 of the load with four times the current.

**Bandwidth at ss_hot down to 167 MHz with the cancel pair.** The higher output resistance lowered
the core pole. R_L went from 2.47 kohm to 1.93 kohm.

**Range drift of 0.59 dB at ss_cold with the cancel pair.** The larger range drifts more. The
pedestal went from 2.5 uA PTAT and 12.5 uA constant to 7.5 uA of each.

**Pedestal finger widths do not scale.** A single nfet_01v8_lvt finger wider than the 5 um diode
fingers does not carry current in proportion to its width in the model, so the 7.5 uA pedestal
device (w = 7.5 um, one finger) may not carry exactly 7.5 uA. Not corrected yet.

**Block test decks disagreed with the sign-off runs.** The sign-off runs load a ``.spiceinit``
with ``ngbehavior=hsa``, and a plain deck without it gave 0.08 V less output common mode at
ff_hot. Block decks now use the same setting.

**Cancel pair margin shown by no figure.** The loop gain near 0.2 that keeps the cancel pair from
latching was a hand estimate, and device probes are lost once the core comes from an extracted
layout. A deck (the ac bench until 2d5d440, a deck of its own until a2fd7bd, now the end of the
offset deck at ff_cold) drives a 1 uA differential current at 1 MHz into core_outp and core_outn,
then one into the two cancel taps, and solves the half circuit for the load half, the output
conductance of pair and bleeds, and the cancel transconductance, from node voltages alone, so it
runs on the extracted core too. It prints ``core_load_kohm``, ``core_rout_ratio`` (differential output resistance over the two load
halves, which goes to infinity at latch), ``core_device_rout_ratio`` and ``cancel_loop_gain``. At
ff_cold, code 63, on the schematic, the loop gain is 0.159 nominal and 0.145 to 0.170 over 30
seeds (sigma 0.0068), and the output resistance is 1.022 times the load, 1.004 to 1.028 over the
seeds. The C-only extraction of the drawn core gives 0.159 and 1.022 as well.

Drawn core
----------

Both drawn cells are written as their layouts extract. Every matched device is separate unit
fingers (nf = 1), because Magic extracts fingers apart and the lvt models carry 5 to 17 %
differently in one wide device than in the same width as separate units. In gain_core every NMOS
copy of the tail family is a whole count of one 5 um finger at l = 1 um, and the PTAT diode
carries 2.5 uA a finger, so the PTAT pedestal is three fingers (7.5 uA). The reference drop
resistor is five series units of w = 1 um, l = 14.26 um, which give its 24.7 kohm with the extra
contacts.

**Bleeds as wide as the sink once drawn as fingers.** The feed-forward bleeds were 54 units a side,
the whole of the pair and cancel halves by count, and only the shortfall of one nf = 54 device
left the trim room. They are 48 units a side (89 %), and the pedestal bleed is six 1 uA fingers on
a five-finger diode, 6 uA against a cold pedestal half of 6.4 uA at ss_cold. ``make core-currents``
finds each branch by its nets and sums its fingers, so it reads an extraction as well as the
schematic. The trim carries 14 to 37 % of each side's source current at codes 0 and 63 over the
five corners (``sweeps/core_currents.txt``). The range drift at ss_cold fell from 0.42 to 0.32 dB,
and the CMFB margin is 57.9 deg at ff_hot on the schematic.

**Forcing row order needed a diffusion break at every change.** The row order CCFCCCFC
puts a forcing drain between two tail-copy drains, which needs a diffusion break at every change.
The row is drawn as pairs, CC FF CC CC CC CC FF CC, with the same centroid, and the rail dummies
share the source diffusion at the ends.

**OTA pair dummies not dropped by LVS.** A dummy that shares the pair's source diffusion has its
source on ota_tail, not on vss, so it is not a shorted device. The dummies stand apart with a
diffusion break.

**res_high_po body not read without NPC.** Magic recognises a res_high_po body only where NPC
covers it, not just at the contacts. NPC covers the whole resistor row. One extracted R_dac unit
reads w = 2 um, l = 3.16 um, as in the schematic, because the POLYRES marker is drawn at exactly
the body length.

**Latch-up marks on the core's long rows.** Rows of 100 um inside a tap ring left diffusion more
than 15 um from a tap (104 LU.2 and 50 LU.3 marks in Magic). A tap strip crosses each ring between
the bands.

**Clamp poly-contact implants 0.17 um apart.** Two l = 0.15 um clamps that shared a contact broke
npc.2. They are drawn as separate devices.

**Core outputs at 96 fF each in the first layout.** met2 tracks under every row, full-height drain
contacts beside the bleed gates and two strap runs per bleed row gave 96 fF a side and 154 MHz at
ss_hot. The outputs now run on met3 straps beside the rows joined by met4 spines, the drain
contacts are cut back to a landing, and the two facing bleed rows share one pair of straps. The
extraction gives 40.7 and 41.6 fF. The top cell's estimate on the core outputs went from 20 to
10 fF, the hop to the buffer, since the core's own wiring is now extracted.

**CMFB margin down to 55.7 deg at tt after the first core layout.** Spines for the CMFB nets in the
far channels put about 30 fF on trim_drive and trim_gate and 13 fF between the two CMFB drains.
Local spines 2 um apart gave 60.1 deg back.

**Clamp track across a reference track.** Placed beside the converter's reference row, the clamp's
vgc track would have run at the height of that row's ref_emitter track. The clamp takes a track
height that the reference row leaves free.

Benches
-------

**Inner nets reached from the bench.** A source in the bench joins an inner net such as
``xdut.core_outp`` by its flattened name. A name that is not inside the instance, a port of the
top cell or a slip of the pen, becomes a new floating node without a warning, and the cancel
figures then stop the run with a divide error. The load taps must keep their names in the layout.

**Figures moved between two runs of one deck.** The core was being rewritten while the wake-up was
probed, and the chain range moved from 13.86 to 13.77 dB at tt with no change of ours. Probing
runs compare against a copy of the cells taken at the start.

**Temperature bench ran at the corner's own temperature.** ngspice's ``reset`` restores the
deck's temperature, so an ``option temp`` placed before it was lost. The option then followed each
``reset``. The temperature and drift benches now change the word with ``alter`` and have no
``reset``, and ``option temp`` holds until the next one.

**File names lost their code.** ngspice reads ``$code.dat`` as a variable named ``code.dat``.
Data files carry no extension.

**Compression bench over a minute.** Fourteen amplitude steps of 600 ns took 63 s of CPU. Eleven
steps of 500 ns cover the compression point at every corner.

Open case
---------

**Range drift under mismatch.** The row ``range_drift_mismatch`` (mean plus 3 sigma of the gain
range's change from -40 to 125 C over 30 seeds, at most 0.5 dB) is not met. Each attempt below
was measured on the schematic with the temperature bench and 30 seeds at ss_cold, the worst
corner, in a whole ``signoff run`` for attempts 1 and 3 and in ``signoff sim`` for attempts 2 and 4.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Nominal drift
     - Mean + 3 sigma
   * - 1
     - first circuits, PTAT loop error 1.2 mV sigma
     - 0.43 dB
     - 1.24 dB
   * - 2
     - PTAT unit, OTA pair and loads enlarged, error 0.25 mV sigma
     - 0.49 dB
     - 0.78 dB
   * - 3
     - cancel pair, pedestal of 7.5 uA PTAT and 7.5 uA constant
     - 0.42 dB
     - 0.70 dB
   * - 4
     - unit fingers throughout the core, bleeds at 48 units a side, pedestal at whole fingers
     - 0.32 dB
     - 0.66 dB
   * - 5
     - pedestal all PTAT (six fingers on ip_core), R_dac as one long unit, R_ptat as 30 short units
     - +0.21 dB at ss_cold, -0.32 dB at ff_cold
     - 0.41 dB at ss_cold, 0.60 dB at ff_cold

Attempt 4 ran on the schematic. The whole run with the drawn core gave 0.65 dB at ss_cold, with
the nominal change at +0.32 dB there and -0.25 dB at ff_cold. The nominal drift moves by about
0.5 dB between ss_cold and ff_cold, and no mix of PTAT and constant pedestal centres it at every process corner (10 uA PTAT and 5 uA constant gives 0.13 dB
at ss_cold but 0.36 dB at ff_cold, 0.64 dB with mismatch, in block decks). The row stays in
``signoff/pending``.

**Drift sensitivities.** ``make drift-sensitivity`` (``sweeps/drift_sensitivity.txt``) runs the
temperature bench's analysis at ss_cold and ff_cold on the schematics of every block, with one
patched copy of the netlists per case. The committed table was made on the circuits with the wake
window below. Its nominal drift is +0.319 dB at ss_cold and -0.253 dB at ff_cold, as in the sign-off
run on the schematic.

Mismatch comes from the exponent and not from the core. One sigma of I_S in Q1 (0.216 %) moves the
drift by -0.037 dB at ss_cold, one sigma of V_TH in the PTAT loop's OTA load and pair by +0.028 and
+0.018 dB, and a forcing unit by +0.016 dB at ss_cold but +0.001 dB at ff_cold. The core pair,
cancel pair, bleeds and trim move it by 0.0002 dB or less. Summed in quadrature over every device
of each part, the table gives a sigma of about 0.085 dB at ss_cold and 0.060 dB at ff_cold. Attempt
4's 0.66 dB at ss_cold implies about 0.11 dB, since the Q2 units, the beta of the PNPs and the
resistors are not in the table.

No sizing knob of the table centres the process spread. Every setting leaves ss_cold above ff_cold
by 0.45 to 0.75 dB, about 3.5 to 4.7 % of the range, and each knob shifts both corners nearly
alike. The core pair at half its width gives the smallest spread (0.454 dB), but it moves the mean
to -0.59 dB and takes the range at ff_cold and 125 C to 11.35 dB. A pedestal of six PTAT fingers
and no constant one gives the next (0.491 dB) at a mean of -0.467 dB, and the contact share of
R_dac against R_ptat moves the mean by 0.4 to 0.8 dB with the span. In a private run with the
ibias pin current scaled with the resistor corner (0.88 at ss_cold, 1.17 at ff_cold), the spread
fell only from 0.571 to 0.503 dB, so the constant currents account for little of it.

A fifth attempt was measured on the schematic from private copies of the cells: the six pedestal
fingers all on ip_core, R_dac as one unit of w = 2 um, l = 12.4 um (smaller contact share, span as
before), and R_ptat as 30 units of l = 1.087 um (larger contact share, same resistance). The
nominal drift is +0.039 dB at tt, +0.205 dB at ss_cold and ss_hot, and -0.318 dB at ff_cold and
ff_hot. With 30 seeds, mean plus 3 sigma is 0.413 dB at ss_cold and 0.599 dB at ff_cold, so the
worst corner moves to ff_cold and the row is still missed. The gain drift at code 32 rises from
0.79 to 1.40 dB at ss_cold, and the gain at code 63 falls from 22.83 to 22.03 dB at tt. The gain
range at ff_hot falls from 13.20 to 12.76 dB. No cell was changed.

**Wake-up overshoot.** After pd is released the code-0 tone rises far above its settled amplitude
before it settles. The chain bench prints ``wakeup_us``, from the release (read from the pd drive)
to the time after which the tone stays within 1 dB of its amplitude just before the code step,
and ``wakeup_peak_db``, the highest one-period amplitude on the way against that amplitude. The
figures below are from the schematic, ``signoff sim signoff/scalvo.toml chain --corner CORNER
--schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - wakeup_us
     - wakeup_peak_db
     - range_db
   * - tt
     - 1.78
     - 14.94
     - 13.77
   * - ss_cold
     - 3.51
     - 18.94
     - 14.07
   * - ss_hot
     - 2.51
     - 9.78
     - 14.36
   * - ff_cold
     - 2.32
     - 17.67
     - 13.57
   * - ff_hot
     - 1.79
     - 6.17
     - 13.21

The converter loop winds up. The pd clamp leaves vgc at vdd and out_emitter at 0 V, and the OTA
cannot act until ref_emitter clears the threshold of its input pair. It then slews vgc with its
5 uA tail while out_emitter, loaded by the other half of that pair, is charged by the forcing
current alone. At tt vgc passes its settled 1.385 V at 2.2 us with out_emitter still 0.67 V under
ref_emitter, and goes on to 1.20 V, where out_emitter stands 46 mV above ref_emitter, about six
times the settled forcing current. At ss_cold vgc reaches 0.81 V against 1.00 V.

The PTAT start-up adds to it. The kick leaves vgp at 0.82 V against 0.92 V at tt, and the PTAT
OTA, whose inputs take 0.5 us to charge, then takes vgp on to 0.77 V, so the DAC and reference
currents run near twice their settled value at the peak. The recovery overshoots the other way
and is slow: at ss_cold the tone is still 1.85 dB low 2.6 us after release, which sets wakeup_us
there. The bleeds hang on vgc while the core tail waits for its gate line, so the core outputs
reach 1.76 V at tt until the tail catches up. The trim can only add current and has no hold on it.

Each attempt below ran on the schematic in a private copy of the chain bench at tt, against
14.94 dB and 1.78 us.

.. list-table::
   :header-rows: 1

   * - Change
     - wakeup_peak_db
     - wakeup_us
     - Cost
   * - vgp for DAC and converter from an ideal step to 0.921 V
     - 11.8
     - 4.27
     - converter alone, not a circuit
   * - Ccomp 2.4 to 4.9 pF
     - 12.5
     - 1.98
     - code 63 not settled 2 us after the step, range 13.54 dB
   * - 5 pF MIM from ref_emitter to vss
     - 8.3
     - 3.98
     - range 13.60 dB
   * - NMOS follower from ref_emitter precharging out_emitter
     - 14.3
     - 1.78
     - out_emitter still 0.44 V short when vgc reaches its level
   * - start device l = 2 um, l = 4 um
     - 13.0, 10.8
     - 2.27, 2.85
     - slower wake-up, start-up row unchecked
   * - RC on the converter's bias copy, 250 kohm and 2 pF
     - 11.3
     - 2.18
     - slower wake-up
   * - same, 500 kohm and 3.3 pF
     - 8.6
     - 3.97
     - slower wake-up
   * - converter OTA tail doubled
     - 16.6
     - 1.72
     - faster slew, more windup

Each one buys its drop in peak with a longer wake-up or a slower code step, so none was kept.

**Wake window.** The burst is mended at its causes by a window that opens at the pd release.
``bias`` holds a 0.9 pF MIM timer at 0 V in power-down. From the release a small copy of its
10 uA line (about 0.6 uA) charges it, and ``wake`` stays high until the timer passes the
threshold of a NOR gate that also takes pd, 1.2 to 1.65 us over the corners (1.4 us at tt). While
``wake`` is high:

- the converter's two emitters are tied by an NMOS, and its OTA mirror is tied to vgc, so both
  emitters charge as one node, the OTA sees no error, and its pair cannot drag vgc as it turns on
- the PTAT loop's OTA inputs (ptat_e1 and ptat_r) are tied and its mirror is tied to vgp, its
  start-up kick is held off, and a small delta-VBE replica loop at the unit density sets
  vgp_target, which a PMOS-input follower (60 uA) copies onto vgp
- ``bias`` presets vgc in two parts. Early in the window twenty forcing units with their gates on
  vgc are compared with two fingers of the core's PTAT diode (the code-0 density). Their drains
  are held by an NMOS diode near the converter's emitter level, because a diode-connected replica
  at V_SD = V_SG sets vgc about 30 mV low through the short devices' drain-induced barrier
  lowering. A second threshold on the timer (``late``, 0.7 to 1.1 us into the window) hands the
  node over to a replica converter: a PTAT unit on two PNPs with their bases on dac_out, and two
  forcing units on two PNPs with their bases on dac_dump, compared by a degenerated pair, so the
  preset follows the word. Both parts sense vgc itself and drive it through an 80 uA NMOS-input
  follower and a wide lvt pass, because the converter OTA sinks or sources a few uA on vgc in the
  window and a follower offset would otherwise stand in vgc.
- each of the output buffer's follower gates returns to vb through 30 kohm instead of 200 kohm,
  so the core's common-mode movement after the release does not ride on the high-pass.

Every switch is in a gate line or between two nodes that the loop brings to one voltage, the
replicas draw current only inside the window, and vgc and vgp stay clamped to vdd in power-down.
The new switches and logic in ``bias`` are l = 0.5 um, because at l = 0.15 um each inverter and
switch leaked about 0.2 uA at ff and 125 C, so the supply current with pd high is 9.06 uA there.

With pd low from power-up the timer also starts empty, so a window opens then too, as at a pd
release. The chain bench powers up with pd held low at code 0 and prints the three wake-up figures
for it, timed from the supply's 90 % point (powerup_wakeup_us, powerup_peak_db, powerup_cm_us).
With the 1:128 start-up sink (``signoff sim signoff/scalvo.toml chain --samples 0``, drawn cells
extracted) they are 0.67 us, 2.15 dB and 1.10 us at tt, 1.20 us, 3.44 dB and 2.33 us at ss_cold,
0.83 us, 0.57 dB and 1.46 us at ss_hot, 1.08 us, 5.64 dB and 0.81 us at ff_cold, and 1.18 us,
1.84 dB and 1.97 us at ff_hot. No row judges them.

The design failures met on the way:

- A replica of four forcing units on two PTAT units (1 uA) could not slew vgc, whose 2.4 pF MIM
  and the core's bleed gates took it 2 us from vdd to its level. The replica carries 5 uA into
  twenty units at the same density.
- With the emitters tied, the converter OTA's pair still sank its tail from vgc as the emitters
  crossed its threshold, while the mirror diode stood near vdd. vgc fell 90 mV under its preset
  at ss_cold. The mirror is tied to vgc in the window.
- Two new rows in the converter's rings left diffusion more than 15 um from a tap (13 LU.2 and
  13 LU.3 marks in Magic). A tap strip crosses each ring between the old rows and the new one, as
  in the gain core, and the strip function moved to the shared drawing primitives.
- The first preset passes (l = 0.15 um) leaked into vgc and vgp at ff and 125 C, which are the
  converter's and the PTAT loop's high-impedance OTA outputs, and took 0.047 dB off the range
  there (drift at ff_cold -0.298 dB in the sensitivity table, against -0.252 dB). The passes are
  l = 0.5 um, which gives -0.253 dB. The vgp pass is an NMOS, because vgp sits near 0.6 V at
  ss_cold where a PMOS pass barely conducts, and the vgc pass is 12 um wide to slew as before.
- At ss_cold the emitters had not finished charging when a 0.8 us window closed, and the tone
  rose 7.9 dB. The window is 1.1 us at tt.

Three attempts were made on the rows ``wakeup_time`` (at most 2 us) and ``wakeup_peak`` (at most
1 dB). Attempt 1 changed the PTAT source alone, on the schematic. Twenty extra PTAT units fed each of
ptat_e1 and ptat_e2 until a copy on the OTA mirror saw the pair conduct, the start device was
l = 4 um and the sense sink 1:128. It cut the peak at tt, but the mirror diode still stood near
vdd as the pair turned on, the 41 extra units added about 11 pF to vgp, and the hot corners got
slower, so the cell was not kept. Attempt 2 ran on the schematic in a private copy of the chain bench. The first line of
attempt 3 ran with the drawn converter extracted (``signoff sim signoff/scalvo.toml chain
--samples 0``), and the cell as built on the schematic in the private copy. Each cell gives
wakeup_us, then wakeup_peak_db.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - before
     - 1.78, 14.94
     - 3.51, 18.94
     - 2.51, 9.78
     - 2.32, 17.67
     - 1.79, 6.17
   * - 1: PTAT precharge and slower kick, converter as drawn
     - 2.32, 10.72
     - 2.87, 16.19
     - 4.34, 4.93
     - 2.17, 14.64
     - 3.62, 0.08
   * - 2: converter window (emitter and mirror ties, vgc preset), PTAT cell as before
     - 1.78, 6.96
     - 3.51, 7.13
     - 2.51, 2.96
     - 2.32, 9.91
     - 1.79, 4.99
   * - 3: window in converter and PTAT loop, vgp preset, kick 1:32, 0.8 us window
     - 2.78, 0.13
     - 2.31, 3.63
     - 3.78, 0.04
     - 1.69, 2.63
     - 2.89, 0.15
   * - 3, as built: passes of l = 0.5 um, 1.1 us window, on the schematic
     - 3.08, 0.09
     - 2.39, 3.37
     - 4.21, 0.14
     - 2.13, 2.51
     - 3.31, 0.09

Variants of attempt 3 at tt, ss_cold and ss_hot on the schematic: a timer discharged by a PTAT
sink (window longer when cold) gave 2.94, 0.96 / 2.38, 4.67 / 4.10, 0.09, and twice the vgp
preset current gave 1.66, 2.03 / 2.29, 3.73 / 2.86, 0.14. Neither was kept.

Attempt 3 removes the windup and most of the burst, but both rows are still missed. The constant
current of the vgp preset does not follow the PTAT current, so at the hot corners vgp is held
above its settled level, and once the window closes the PTAT loop (crossover near 160 kHz) takes
about 2 us to pull it in while the tone sits 3 to 8 dB low. At the cold corners the start-up kick
still takes vgp under its level before the preset can hold it, and the tone rises 2.5 to 3.4 dB.
A preset whose current follows temperature, or a kick that the preset can stop, is the next step.
The rows stay in ``signoff/pending`` with these figures.

**Every code and the common mode.** The wake-up is now taken at codes 0, 32 and 63, because a radio
wakes Scalvo at whatever word its gain control left, and the rows judge the worst of the three.
The chain bench also prints the time after the release at which the output common mode stays
within 10 mV of its settled value, which the project row ``wakeup_cm`` holds to 2 us. Three more
attempts were made. Attempt 4 replaced the constant vgp preset by the replica loop and its
follower. Attempt 5, as built, adds the two-part vgc preset, the vgc follower and the buffer's hold.
Attempt 6 tried the variants listed below on top of attempt 5, and none was kept. Attempt 4 ran in
a private copy of the chain bench on the schematic (release at 1.5 us); attempt 5 ran in the
whole ``signoff run signoff/scalvo.toml`` of this change with the drawn converter extracted; attempt 6's first line
is the converter OTA at twice its tail in the same ``signoff sim``. Each cell gives the worst of the
three codes as wakeup_us, wakeup_peak_db and wakeup_cm_us.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 4: vgp from a replica loop and follower, kick held off in the window
     - 1.87, 3.29, —
     - 3.30, 1.59, —
     - 2.50, 2.68, —
     - 1.52, 4.10, —
     - 2.03, 3.72, —
   * - 4 with the buffer's hold
     - 1.85, 3.91, 2.03
     - 2.19, 0.97, 4.00
     - 2.42, 2.90, 1.82
     - 1.53, 4.86, 1.94
     - 2.03, 3.78, 2.00
   * - 5: vgc preset in two parts through a follower, buffer hold (as built)
     - 1.76, 0.67, 1.73
     - 1.98, 0.75, 2.73
     - 2.29, 0.52, 1.72
     - 1.46, 1.14, 1.73
     - 1.90, 1.59, 1.49
   * - 6: attempt 5 with the converter OTA tail doubled
     - 1.59, 0.82, 1.66
     - 2.86, 1.29, 2.73
     - 2.09, 0.55, 1.78
     - 1.35, 0.98, 1.52
     - transient stopped at its start

Attempt 4's common mode settled 2.0 to 4.2 us after the release; no per-corner figure was kept.
With the converter OTA's tail doubled, the converter loop's margin falls from 69 to 59 deg at code 0
(``converter_loop`` on the private cells, five corners), and at ff_hot the chain's transient
stopped at its first step, so the variant was not kept.
Further variants of attempt 6 ran in the private wake deck on the schematic, on attempt 5 before
its two leakage fixes (below), which that deck gives as 1.77, 0.47, 1.48 / 2.75, 1.03, 2.73 /
2.34, 0.63, 1.78 / 1.45, 0.69, 1.52 / 2.29, 2.38, 1.85 at tt, ss_cold, ss_hot, ff_cold and ff_hot
(attempt 5 as built: 1.69, 0.65, 1.72 / 1.97, 0.84, 2.73 / 2.28, 0.57, 1.72 / 1.46, 1.08, 1.72 /
2.03, 1.58, 1.49):

- the buffer's hold kept on past the window and released by a ramp: 1.93, 0.29, 1.46 /
  2.02, 0.96, 2.12 / 2.59, 0.65, 1.79 / 1.55, 0.61, 1.25 / 2.29, 1.83, 1.63. The held tone sits
  0.2 dB low, which delays codes 32 and 63.
- a vgp follower with a pair of l = 2 um and a 100 uA tail: 2.04, 2.54, 1.46 / 1.98, 1.48, 2.12 /
  2.36, 0.75, 1.79 / 1.83, 2.71, 1.30 / 2.69, 3.10, 1.96. Its offset falls from -30 to under 7 mV,
  but it copies the replica loop's start-up dip onto vgp.
- the replica loop's branches moved onto vgp, so that the loop would null the follower's offset:
  the loop rang, with peaks of 8 to 16 dB.
- the replica loop started by a kick limited to 5 uA, with its inputs and mirror tied until late,
  and the faster follower: no dip, but vgp waits 25 mV over its level until late and then
  converges at the loop's 0.3 MHz, and at ff_cold the later vgp moves the vgc preset into the
  replica converter's take-over (peak 11.2 dB).

Three attempts of this work leave three rows missed at some corners, and each stands out of reach
with the records of attempts 4 to 6 (``doc/attempts/wakeup_4.txt`` to ``wakeup_6.txt``), printed
as unmet with its best figure. ``wakeup_time`` is missed at ss_hot, because at code 63 the
converter still settles for about 0.65 us (its crossover is near 0.37 MHz there) after a window of
1.65 us. ``wakeup_peak`` is missed at code 0 at ff_hot (1.58 dB) and ff_cold (1.13 dB), because the
vgp follower's offset (-22 to -30 mV at the ff corners, from a diode-connected input at
V_SD = V_SG against its partner near 1 V) leaves vgp under its level through the window. ``wakeup_cm`` is missed at ss_cold, because the
core's common mode still moves after the window while vgc and vgp take their last steps, and the
buffer's high-pass returns it with 0.65 us. Removing the follower's offset together with the
replica loop's start-up dip, and a converter loop that settles faster after a shorter window (a
change to the drawn converter), are the remaining steps.

The design failures met in this work:

- The first vgc replica loop drove vgc directly and shared its node with the converter OTA, whose
  tied mirror and tail put about 3 uA on vgc in the window, and its pass dropped another 10 mV; a
  5T follower then stood 9 to 15 mV under its input. The replica loop senses vgc itself, so the
  follower's offset and the pass's drop are inside it, and the pass is lvt and 96 um wide, because
  a standard PMOS pass at vgc near 1 V and 1.62 V of supply dropped 70 to 100 mV at ss_cold.
- With the replica's gates on vgc, the loop's node floated low in power-down and started the
  window far under vgc's level (a 0.3 V dip of vgc 0.1 us after the release). It is reset to vdd outside the
  window, and its sink and reset switch on preset_on, one inverter after wake_b, because a reset on
  wake pulled it up before the pass had opened and lifted vgc 35 to 90 mV at the window's end.
- The replica converter alone from the start of the window dived vgc up to 155 mV under its
  level (peaks of 4.7 to 18 dB), because its output emitter starts uncharged while its reference
  charges in 0.1 us. It takes over only late, from the node that the code-0 loop has set, and its
  mirror runs from the start of the window behind a switch, since a pair switched on late pulled
  the node down by 68 mV while its mirror charged.
- The new switches and inverters at l = 0.15 um raised the supply current with pd high to
  10.5 uA at ff and 125 C, over the 10 uA stretch row; at l = 0.5 um it is 9.2 uA, and 9.06 uA with the follower switches of the leakage fixes below.
- Holding the vgc preset 0.15 to 0.38 us past the window, so that the converter OTA settled its
  mirror while vgc was held, moved the step at the window's end rather than removing it, and the
  PTAT loop rang after the window at ff_cold.
- The vgp follower of attempt 4 had an lvt tail, which leaked into vgp through the pair at
  125 C outside the window and moved the range's change from -40 to 125 C at ff_cold from
  -0.25 to -0.47 dB. The first whole run of this work showed it, and a run of the commit before
  attempt 4 confirmed the cause. The tail and its diode are standard Vt, which gives -0.26 dB.
- The vgc follower's lvt loads leaked about 180 nA into vgc through the lvt pass at ff and 125 C
  outside the window and lowered the hot gain by 0.5 dB at both ends of the range. A standard-Vt
  switch in the loads' supply, open outside the window, leaves 3.5 nA.

Two more runs outside CI, on the schematic in a private deck at ss_cold and ff_hot: a pd pulse of
100 ns, 3.9 us after the first release at code 0, is followed by a wake-up of 1.53 us and 1.50 dB
(ss_cold) and 1.68 us and 2.89 dB (ff_hot), and at code 63 by 2.06 us and 0.02 dB (ss_cold) and
2.20 us and 0.24 dB (ff_hot), about as from a long power-down. The chain bench itself releases pd
0.2 us after the supply reaches its level, at every corner. The window loops were checked in a
private ac deck with wake held high in the previous attempt: the vgp replica loop has 63.3 to
64.8 deg at 0.31 to 0.34 MHz and the vgp follower 90.5 to 98.2 deg at 1.2 to 1.7 MHz at the five
corners; the vgc preset loops were not checked in ac, only in the wake transients at the five
corners.

Verification cost
-----------------

The wake-up work broke the budget. A whole ``.ci/run`` on a clean clone of 1f2c2d8, with an empty
home, took 15 minutes 55 seconds of wall time and 5742 s of user and 131 s of system CPU time on
8 cores, and a run of 55554c4 started right after it took 15 minutes 3 seconds and 5162 s, so the
run costs 114 % of 55554c4 against the budget of 37 %. Its run folders (``make run-costs``) give,
for the sum over the five corners, offset 2604 s (150 runs), model 640 s, chain 391 s, model_corner
374 s, linearity 280 s and the bit-2 fault 391 s, three to five times the figures of a2fd7bd below,
so nearly every bench slowed and not only the chain bench, whose deck now runs four transients at a
4 ns step (75 s at tt in the whole run). One ``signoff sim signoff/scalvo.toml linearity --corner
tt`` on an idle machine took 17 s of CPU at 20d9190, 56 s at 7185521 (the PTAT source's window
loop and follower) and 79 s at 1f2c2d8 (the vgc preset), so the window circuits, which carry no
current outside the window, slow every operating point. Why was not traced; nodes that float
outside the window (the followers' outputs and supplies, the replicas' emitters) are the first
suspects. The run was not timed on 2 cores; at this CPU time it would take about 50 minutes there.
A second whole ``.ci/run`` on a clean clone, of 8ac60be (documents only since 1f2c2d8), took
16 minutes 12 seconds and 5894 s of user and 138 s of system CPU time (100.5 CPU-minutes), with the
same figures and the same five open rows. Against the budget of Verification cost in the plan (at
most 80 CPU-minutes, 37 % of 55554c4, before the 24 dB mode) it is over by a quarter, and against
the run of 55554c4 above it is 117 %. The wall time is within 30 minutes on 8 cores.

A whole ``.ci/run`` on a clean clone of a72137e, which set the PTAT start-up's sense sink to 1:128
and added the ``ptat_disturb`` bench and the kick row, took 22 minutes 12 seconds of wall time and
7891 s of user and 154 s of system CPU time (134 CPU-minutes), with the same figures and open rows
as the runs of that change's benches. Its run folders give offset 3857 s, model 848 s, linearity
470 s, model_corner 444 s, chain 430 s and ptat_disturb 85 s. No run of 55554c4 was made beside it,
and two runs of one linearity deck at tt on this machine took 66 and 88 s of CPU, so the run's
share of 55554c4 is not known. The sink itself costs Newton iterations (``rusage totiter`` on the
deck's run file with the sign-off's start-up file): the linearity deck at tt takes 39852 with the
1:128 sink against 36651 with the 1:32 sink, and 36298 to 38912 with sinks of l = 8, 12 and 20 um
or w = 1 um, so the gmin stepping's path moves with that one device. A second whole ``.ci/run`` on
a clean clone, of 92bf75e (the disturbance bench's worst of two taken with ``vecmax``, the same
analyses), took 17 minutes 31 seconds and 6452 s of user and 137 s of system CPU time (110
CPU-minutes), with the same figures and open rows, and its run folders give offset 2987 s,
linearity 352 s and ptat_disturb 72 s. The two runs of one design differ by a fifth, so neither
gives the change's own cost beyond the bench and the iterations above. Both are over the plan's 80
CPU-minutes, and both are within 30 minutes of wall time on 8 cores.

A whole ``.ci/run`` on a clean clone of commit a2fd7bd took 4 minutes 19 seconds of wall time and
1328 s of user and 88 s of system CPU time (23.6 CPU-minutes) on 8 cores, with an empty home. On the
same machine whole runs of commit 55554c4, the design before the cost work, had taken 4391 and
4380 s earlier, so that run cost 32.3 % of 55554c4, within the budget of 37 % (80 CPU-minutes where
55554c4 took 195 to 240). A second whole run, of aa3f575 (documents and a comment changed since
a2fd7bd), took 4 minutes 57 seconds and 1669 s, and a run of 55554c4 started right after it took
14 minutes 32 seconds and 4771 s, so that pair gives 35.0 %, within the budget as well. The
machine's speed drifts by about 9 % over a day, and runs of one design spread further: single
benches moved by up to half between whole runs (the chain at tt took 21.7 s in one and 31.4 s in
the other), and four whole runs of the design of 2d5d440 took 1558 to 1786 s (35.5 to 40.8 % of
4380 s), so that design met the budget in some runs and missed it in others. The way there:
ac70a33 took 2232 s (50.8 %), a6de7ba 1733 s (39.5 %), the design of 2d5d440 1558 to 1786 s, and
that of a2fd7bd 1416 and 1669 s. The run was not timed on 2 cores.

The table gives each bench's time in the runs of 55554c4 and a2fd7bd from their run folders
(``make run-costs``, ``sweeps/run_costs.py``), as the span from the first file written in a run's
folder to the last, under the full load of a whole run. "One run" is the run at tt, or for a bench
that runs only with samples (marked \*) the mean of its runs. Faults are the reruns that each
planted fault makes at the five corners. The main job is ``make chain``.

.. list-table::
   :header-rows: 1

   * - Bench
     - 55554c4, one run (s)
     - runs
     - sum (s)
     - a2fd7bd, one run (s)
     - runs
     - sum (s)
   * - offset (from 2d5d440 also the range and the range drift under mismatch, from a2fd7bd also the cancel pair)
     - 1.8\*
     - 150
     - 267
     - 3.8\*
     - 150
     - 569
   * - model
     - 118.8
     - 5
     - 594
     - 29.4
     - 5
     - 144
   * - chain
     - 79.7
     - 5
     - 414
     - 21.7
     - 5
     - 110
   * - cancel (in the ac bench's samples before 2d5d440, in the offset deck from a2fd7bd)
     - —
     - —
     - —
     - —
     - —
     - —
   * - model_corner
     - —
     - —
     - —
     - 13.8
     - 5
     - 71
   * - bit-2 fault (model_corner)
     - —
     - —
     - —
     - 14.5
     - 5
     - 75
   * - linearity
     - 24.9
     - 5
     - 114
     - 11.1
     - 5
     - 60
   * - startup
     - 13.0
     - 5
     - 62
     - 7.9
     - 5
     - 39
   * - compression
     - 99.6
     - 5
     - 490
     - 8.1
     - 5
     - 38
   * - scalvo_core.toml, cmfb_loop
     - 6.0
     - 5
     - 27
     - 5.5
     - 5
     - 28
   * - temperature
     - 8.4
     - 95
     - 703
     - 5.7
     - 5
     - 28
   * - main job, chain
     - 81.2
     - 1
     - 81
     - 25.2
     - 1
     - 25
   * - scalvo_core.toml, converter_loop
     - 6.3
     - 5
     - 33
     - 4.8
     - 5
     - 25
   * - ptat_loop
     - 6.2
     - 5
     - 26
     - 4.9
     - 5
     - 24
   * - cmfb_loop
     - 6.4
     - 5
     - 30
     - 4.3
     - 5
     - 21
   * - converter_loop
     - 6.2
     - 5
     - 28
     - 4.6
     - 5
     - 21
   * - ac
     - 7.4
     - 155
     - 874
     - 2.9
     - 5
     - 15
   * - top-bit fault (carry)
     - —
     - —
     - —
     - 2.2
     - 5
     - 12
   * - powerdown
     - 2.6\*
     - 5
     - 13
     - 2.4\*
     - 5
     - 12
   * - carry
     - —
     - —
     - —
     - 2.1
     - 5
     - 12
   * - main job, linearity
     - 17.7
     - 1
     - 18
     - 11.7
     - 1
     - 12
   * - noise
     - 2.3
     - 5
     - 11
     - 2.2
     - 5
     - 11
   * - power
     - 3.3
     - 1
     - 3
     - 3.1
     - 1
     - 3
   * - bit-2 fault (model)
     - 126.7
     - 5
     - 612
     - —
     - —
     - —
   * - top-bit fault (linearity)
     - 18.1
     - 5
     - 97
     - —
     - —
     - —
   * - all benches
     -
     -
     - 4497
     -
     -
     - 1355

The rest of each run's CPU time went to the unit tests, the layout, extraction, DRC and LVS.

**Operating points.** Every operating point that an ``op``, ``ac``, ``noise`` or ``tran`` analysis
solves in the whole chain starts from the kit models' initial junction guesses, whatever the deck
solved before it, and plain Newton from there fails within ngspice's 100 iterations at nearly every
corner and code. ngspice then falls back to dynamic gmin stepping, and an operating point takes 300
to 800 iterations, 0.4 to 1 s of one thread. The blocks feed one another forward, but each holds
a self-biased loop (the PTAT loop, the converter's OTA, the core's CMFB with its bleeds and sinks
on one node), and from the initial guess Newton's path through them is chaotic rather than held up
at one node. The offset deck at the five corners and codes 63 and 0, ten operating points and 4908
iterations in all, showed this:

- With the iteration limit raised to 400, plain Newton converges in 105 to 293 iterations at tt,
  ss_hot and ff_cold, and not at all at ss_cold and ff_hot.
- A nodeset of every named node from the nominal solution at the same corner converges in 8 to 10
  iterations in each of fifteen mismatch runs (five seeds at tt, ss_cold and ff_hot). A nodeset of
  seventeen converter and core nodes taken at tt fails at the four other corners, and no subset
  works at every corner even with each corner's own values: the gate lines alone suffice at
  ff_hot, the gate lines and signal nets at ss_cold, and neither at tt.
- Built up block by block, bias, PTAT source, DAC, converter and input stage converge directly in
  57 to 92 iterations, and adding either the core or the buffer makes Newton fail.
- Device bypass, other gmin factors, other limits for each gmin step, holding the wake timer and
  starting the PNPs off each made some operating points faster and others slower (totals of 4528
  to 10146 iterations for the ten), and source stepping and the pseudo-transient start took 3.0 and
  1.9 times the iterations on the temperature deck's six. Starting gmin stepping at once was among
  those first trials, and its total was not told apart from the others'. Timed again at a2fd7bd
  (``option noopiter``, ``rusage totiter``, with the sign-off's start-up file) on 21 decks of the
  run of 1d6ddcd, the linearity, temperature, ac, CMFB loop, carry and noise decks and the offset
  deck of seed 7 at tt, ss_cold and ff_hot, it took 51536 iterations against 56050 (8 % fewer),
  fewer in 14 decks and more in 7, with every printed figure equal. The 100 iterations of plain
  Newton that it skips fail at nearly every operating point, and the gmin stepping that follows
  takes a path of its own each time, so the saving is smaller than those 100. Every
  configuration now sets ``noopiter`` beside ``reltol``; in the whole run of a2fd7bd every row's
  figure equals that of 1d6ddcd except the chain's range at ss_cold, 0.0001 dB lower. The gmin
  factor, tried at 15, 20, 30, 50 and 100 with ``noopiter`` on the same decks, gave totals of
  43645 to 53784 with no factor lowest at every deck, so it stays at ngspice's default.
- Newton fails near a solution too. A ``dc`` sweep of the supply from 1.8 V in 0.1 mV steps at tt
  (the offset deck's netlist, ``rusage totiter``) needed gmin stepping again at each step after the
  first (about 600 iterations a step), and with ngspice's limit of 50 iterations for a sweep point
  raised to 200 each step still failed; only at 1000 did some converge. Without the start-up file
  that sets ``ngbehavior=hsa``, the same sweep fell back only at its first step and then took 2
  iterations a step, a lead that was not followed further here. A sweep of the word from 0 to 63
  in single codes fell back at every step (43549 iterations, 57 s), and a sweep of the input in
  5 mV steps at code 0 in the model bench's characterisation at every step too (4838 iterations
  for 13 points), so the decks keep their separate
  operating points. The converter alone on ideal
  sources (vgp, i_converter, the DAC currents and itail) steps in a few iterations. With the core,
  the buffer and the input stage replaced by ideal loads, bias, PTAT source, DAC and converter
  together still failed one of two steps; with the converter replaced as well they stepped. Ties of
  1 Mohm on the five nets that only leakage holds in the operating point (the vgc and vgp replica
  lines and the three preset and kick nodes) did not help, nor did ``rshunt``. The bisection went no
  further, because replacing a block with ideal sources moved the failure from one step to another
  rather than removing it.
- A nodeset helps only the condition that it was taken at. The 148 node voltages of the top cell
  that ``wrnodev`` wrote after the offset deck's operating point at tt, read back as a nodeset,
  brought the same operating point in 10 iterations and the code-63 analysis with no DC in 11, but
  code 0, -40 C and 125 C took 300 to 720 iterations each, as without it. ngspice reads
  nodesets with the netlist, and the decks change the word and the temperature between analyses.

A deck cannot tell its corner before it has solved, benches share no results and nodesets cannot
change between analyses, so no nodeset holds at every corner, seed and code. The cost is cut on
the other side: each operating point skips the plain Newton that fails, and each deck solves only
the operating points that its figures need.

**Resets.** ``alterparam`` with ``reset`` read and expanded the netlist again, about 0.8 s each time,
before every code of the linearity, temperature, ac and loop benches and every amplitude of the
compression bench. The gain word is now the one source ``vcode``, from which behavioural sources in
``benches/code.spice`` make the six gate drives, so a deck changes the word with ``alter``. Each bit
rounds the word before it divides, so a solver residue on the word's node cannot flip it. The
compression amplitudes are altered in the sources' sin parameters, and the powerdown bench raises
pd with ``alter``. The ac bench no longer resets to the word it already has, and it takes its
headroom figures from the operating point that its code-63 sweep keeps (``option keepopinfo``)
instead of from an ``op`` of their own. The model bench reads the tail current of each sweep point
in the same way, five operating points fewer for each characterised point, and its parameter files
are unchanged to every digit written. Apart from the model bench's transistor compression, which
moved with the step below, every figure of these benches at tt and ss_cold equals that of 55554c4.

**Rows with samples.** The gain range under mismatch (30 seeds at five corners) ran the whole ac
bench, six operating points and two full sweeps, 150 times, and the range drift under mismatch
(30 seeds at three corners) the whole temperature bench 90 times. Each run spends about 1.2 s
reading and expanding the netlist before its first analysis, 0.13 s of it on the kit's library and
the rest on the circuit's kit-cell instances, which no deck can shorten, so at ac70a33, with a short
deck for each row (range, drift and offset), the three rows still read the netlist 390 times and
took 920 s. The three rows now read one deck, ``benches/offset.sp``, named after the offset row's
locked figure: the offset's operating point with 10 mV DC at the input, then codes 63 and 0 at
10 MHz with no DC for the range, then the range drift's pairs at -40 and 125 C. At -40 C the range's
pair is the drift's cold pair, and at 125 C the deck stops at the range, because the drift at a
hot corner is that of its cold corner with the same process, supply and seed, which the row reads.
The deck takes its temperature from a behavioural source that prints ``temper``. That is 150
netlist reads and 690 operating points (seven at tt, five at the cold corners, three at the hot
ones) against 390 and 810, 579 s in all. Every sample's offset, range and drift at seeds 1 and 2 at
tt, ss_cold, ss_hot and ff_cold equals the three old decks' to every printed digit, and the rows'
3-sigma figures moved by at most 2e-5 dB. The cancel pair's loop gain under mismatch (review case
D3), which the ac bench's 30 seeds at ff_cold gave, read a deck of its own from 2d5d440, the two
operating points of its test currents at code 63 (77 s against about 140 s), with the same
figures; the ac bench runs at the five corners alone and no longer prints the cancel figures. From
a2fd7bd those two operating points close the offset deck at ff_cold, which the deck tells by its
temperature and supply, so the row no longer reads the netlist 30 times of its own; its 3-sigma
figures equal those of the deck of its own to every digit written.

**Transients.** The chain ran 9 us at a 0.5 ns step and the compression bench eleven amplitudes of
500 ns at 0.25 ns. Both now take a 2 ns step, 50 points a period of the 10 MHz tone, which the
one-period envelope of the wake-up and the three- and ten-period fundamentals need. Against the
old steps, at tt and ss_cold respectively, the chain's range moved by +0.001 and -0.007 dB, the
wake-up time by +0.002 and +0.0001 us, the wake-up peak by -0.0004 and -0.006 dB, and the 1 dB
compression point by -0.1 and -1.0 mVpp. Their lengths stay, because the chain needs its code step
at 7 us, after the slowest wake-up (4.2 us from the release at ss_hot) and ten settled periods,
and the compression bench needs its first two periods for the high-pass to settle. The start-up
bench ran 30 us for a figure that settles by 6.8 us at worst and takes its final value from the
last fifth of the run. It ran 20 us from 2d5d440, with the same settling time at tt, ss_cold,
ss_hot and ff_hot, and from a2fd7bd 14 us, whose last fifth starts 4.4 us after the slowest
settling (6.84 us at ss_hot) and gives the same settling time and final PTAT drop as 20 us, to the
digits printed, at all five corners (8.3 against 11.1 CPU-seconds at ff_cold). The 1 dB point reads only the amplitudes up to the first that compresses by 1 dB, and
the compression bench ran all eleven. It now stops after the first whose drop passes 1.1 dB by
its own estimate, a fundamental over the same three periods that ``benches/measure.py`` reads,
which agreed with it within 0.005 dB at ff_hot. It runs five to seven amplitudes instead of
eleven (55 s against 110 s) with the same 1 dB point, and the post script fails on a gap in the
numbered files or where no amplitude reaches 1 dB. From a2fd7bd it also skips 8 and 16 mV, where the
drop stays under 0.9 dB at every corner and which the figure never reads: it reads the 4 mV
reference and the two amplitudes around 1 dB. The post script fails where that pair is the
reference's neighbour or lies more than a factor of 1.6 apart. The 1 dB points are the same in the
whole run of a2fd7bd as in that of 1d6ddcd (38 s against 61 s).

**Faults.** The bit-2 fault reran the model bench at five corners, 612 s, although its row reads
only the model's 64 words at the corner. It now fails the row ``model_corner_monotonic`` on the
bench ``model_corner`` (``benches/model.py corner``), which characterises the corner's own point
and runs the model over the 64 words, with no neighbour points, no transistor chain and no
compression. That costs 72 s as the fault and 71 s in the spec rows. Under the fault its smallest
step is -0.220 to -0.238 dB at the five corners. The top-bit fault reran the linearity bench,
16 operating points, in 59 to 97 s. It now fails the project's row ``major_carry_monotonic`` on the
bench ``carry`` (``benches/carry.sp``), the gain step from code 31 to 32, where every bit changes
at once and where the swapped top bits turn the gain down, in two operating points (12 s as the
fault, 11 s in the spec rows). The linearity bench still judges the same step among its 16 codes.

**The model bench's neighbour points.** The model bench characterised its corner and the corner's
two other temperatures and two other supplies, 40 s of its 69 s at tt, but its figures read the
model only at the corner, where the quadratic blend gives the other points no weight: at tt,
ss_cold and ff_hot its deviation, smallest step, range and code-0 gain equal those of
``model_corner``, which characterises the corner alone, to every printed digit. The sign-off's
model bench now characterises the corner alone (167 s against 357 s in a whole run), and ``make
model-records`` runs the same bench with the neighbours (``sweeps/model_grid.toml``,
``benches/model.py grid``) for the model between the corners. The whole run no longer
characterises the neighbour points, so a failure there would show only in ``make model-records``;
the records were remade with it at a6de7ba and moved by at most 0.01 dB and 0.0001 dB per code
from the ones before.

**The model bench's chain.** The model bench solved eight operating points for the DAC currents at
codes 0, 1, 2, 4, 8, 16, 32 and 63, then read the netlist again for the chain's gains at the sixteen
linearity codes. From a2fd7bd the corner's characterisation deck runs the chain at those codes
first, on the top cell with the 0 V probes and the injection source at 0 A, and reads the DAC
currents from the operating points that those ac analyses keep, since the sixteen codes hold the
eight. That is eight operating points and one netlist read fewer at each corner (144 s against
187 s in the whole runs of a2fd7bd and 1d6ddcd), and the parameter files and every figure at tt
and ss_cold equal the separate decks' to every digit written. ``model_corner`` and the neighbour
points, which run no chain, keep their DAC operating points.

**Model testbench.** The testbench found the 1 dB point by raising the drive 5 % at a time from
1 mV, about 68 tones at tt and 7.1 s in Icarus. Compression only grows with the drive, so it now
strides eight steps at a time and then steps singly from the last stride that did not compress.
That lands on the same two steps of the same grid, and the 1 dB point is the same to nine decimals
at tt, at 60 C and 1.7 V and at -40 C, in 1.9 s. The model's unit tests went from 67 to 25 s.

**What is left.** The rows with samples take 569 s of the 1355 s that the benches take in the run
of a2fd7bd, the model bench 144 s and model_corner 71 s (and 75 s as the bit-2 fault), and the
transients (chain, start-up, compression) 187 s. Nearly all of it is operating points solved by
gmin stepping and netlist reads, about 1.6 s a run. The 24 dB mode adds about 0.8 of a run on the
plan's estimate, which would bring a whole run near 2550 to 3000 s here against the plan's 150
CPU-minutes where 55554c4 took 195 to 240 (about 2740 to 3380 s here), so it must be timed as it is
built.

**PTAT disturbance bench.** Its two 25 us transients took 43 s of CPU at tt on one thread, with
the sign-off's start-up file, at a 10 ns step and 14 s at a 50 ns step. The 50 ns step gives the
1.26 us relaxation cycle 25 points a period, and with the 1:32 sink at the failing crossing it read
vgp and vgc within 2 % of the 10 ns figures. The bench runs at 50 ns, about 70 s over the five
corners. The kick row reads the offset deck's first operating point and adds no analysis.

Earlier whole runs, on other machines than this one, took about 20 CPU-minutes on the
schematic, 115 with both cells extracted (26b80d8), 150 with the model bench (3588251), and 240 and
195 with the main job, the Verilator build, the transistors' compression and the wake window
(1d6b18a and db55caa, 41 minutes 40 seconds and 33 minutes 33 seconds on 8 cores).

Crossings
---------

``make crossings`` runs the ac, linearity, temperature, three loop, start-up and PTAT disturbance
benches on the schematic at six crossings (ss at -40 C and 1.98 V; ff at 125 C and 1.62 V; ss
transistors with resistors and capacitors low at 1.62 V, -40 and 125 C; ff transistors with both
high at 1.98 V, -40 and 125 C). Of the 84 rows printed in the run with the 1:128 start-up sink
(``sweeps/crossings.txt``), 78 were met and the six wide_gain_range rows were not measured,
because the 24 dB mode is not built. The table keeps such rows, since the sign-off command exits
non-zero on them. The lowest figures were a bandwidth of 196 MHz and a CMFB margin of 54.8 deg,
both with ff transistors and high passives at 125 C, a range drift of 0.30 dB at ss, -40 C and
1.98 V, and a start-up of 3.82 us with ff transistors and high passives at -40 C. The PTAT
disturbance rows were added for the start-up fault at that last crossing (PTAT source, DAC and
converter).

Schematic against extraction
----------------------------

At tt the gain range was 13.715 dB with both cells from their schematics (``signoff sim
signoff/scalvo.toml ac --corner tt --samples 0``, before the layout keys were set) and 13.714 dB
with both from their extraction in the whole run, within the 0.1 dB that R_dac's extraction is
allowed to move it. The tail, pedestal, pair, bleed and trim currents of the extracted core equal
the schematic's to 0.01 uA at tt at codes 0 and 63 (``sweeps/core_currents.py`` on
``build/extracted/gain_core.spice`` and on ``spice/gain_core.spice``, the converter from its
schematic in both). The bandwidth at ss_hot fell
from 184 MHz on the schematic to 170 MHz on the extraction, and the CMFB margin at ff_hot from
57.9 to 52.3 deg.

Model
-----

The model (``model/scalvo_model.sv``) composes four laws, each taken from a block simulation that
the model bench makes at the corner it is given. The DAC's six bit currents are read through a
0 V probe in dac_out with one bit set at a time. The converter and the core are swept with the DAC
at code 0 and a bench current of 0 to the full-scale DAC current pushed from dac_dump into
dac_out, so that R_dac carries the swept current and the lift carries the whole DAC current, as in
the chain. A 0 V probe in itail gives the tail current. The converter law is ln(itail) quadratic
in the DAC current counted in LSBs, and the core law is its gain at 10 MHz cubic in ln(itail). The
input stage and the buffer are each one figure in dB. Pole and the core's limit come from the top
of the sweep. Under ``make model-records`` the corner and its two other temperatures and two other
supplies are each characterised this way; the sign-off's bench characterises the corner alone,
because its figures read the model only at the corner, where the other points carry no weight
(see Verification cost). The model blends the five gain curves by quadratic interpolation along
each axis, so it is exact at the characterised points and has no term for temperature and supply
acting together. The output offset is not characterised. It is the module parameter ``OFFSET_V``,
which the user sets within the datasheet's bound of 15 mV and which is 0 unless given, because the
specification's offset is a mismatch statistic and the nominal figure (about 1e-14 V) says nothing
about a part.

At tt the exponent is 0.0401 per LSB, against I_LSB·R_dac/V_T = 0.511 uA · about 2.0 kohm /
25.9 mV = 0.040 by hand. The quadratic term takes 1.3 % off the tail current at code 63. At the
five sweep points the converter law is within 0.07 % of the tail current at four corners and
0.39 % at ff_hot, where the quadratic term changes sign, and the core law is within 0.004 dB.
The input stage's gain moves by under 0.004 dB over the sweep.

**Hand runs of the characterisation deck read 0.085 dB high.** Run with ngspice alone, the deck
gave 9.194 dB at code 0 at tt against the linearity bench's 9.109 dB, at every code alike. The
kit's models need ``ngbehavior=hsa``, which the sign-off's ngspice start-up file sets through
``SPICE_USERINIT_DIR``. The bench now refuses to run without that file, and matches the chain to
0.004 dB at tt.

**A chain code lost from the printout.** ngspice's notes on standard error, written to the same
file, split an echoed line, and the bench stopped at code 48 for want of a figure. Standard output
and standard error are kept apart and only standard output is parsed.

**The characterisation took 2.5 minutes a point with reset between codes.** ``alterparam`` with
``reset`` reads and expands the netlist again before every operating point. The deck changes the
code and the injected current with ``alter`` instead, so the netlist is read once (each operating
point is still solved from the kit models' initial guesses, see Verification cost), and takes
about 50 s at the corner and 25 s at each other point, with five sweep points. The whole bench
took 3.3 CPU-minutes a corner with its chain run, against the three planned, before the transistors'
compression was added to it.

**The model's compression was compared across corners.** The model's 758 mVpp at tt had been set
against the 629 mVpp of the ``compression`` bench at ss_cold. The model bench now measures the
transistors at its own corner with the compression bench's drive and load: a 4 mV reference and
0.92, 1.06 and 1.2 times the input at which the model compresses by 1 dB, each 300 ns long with the
last two periods measured, and two more amplitudes when those three do not straddle the 1 dB point.
With the drawn cells extracted it reads 788.3 mVpp at tt, against 789.4 mVpp from the compression
bench in the run that the datasheet's tables name, and 638.1 mVpp at ss_cold against 628.6 mVpp.
The model is 30.1 mVpp low at tt and 33.5 mVpp low at ss_cold, so it is the model that compresses
early. The first three amplitudes straddled the 1 dB point at both corners. The added deck took
about 39 s at tt and 43 s at ss_cold on one thread, and the whole bench 172 and 198 CPU-seconds.
The figures are printed (``model_p1db_mvpp``, ``transistor_p1db_mvpp``, ``p1db_difference_mvpp``)
and judged by no row.

**Verilator read no field of the parameter file.** Built with Verilator 5.046, the testbench stopped
at once with "point 0 has 0 fields". Its ``$sscanf`` read the wide packed vector that ``$fgets``
fills as an empty line, and on a ``string`` line it returned -1 when the trailing ``%s`` found
nothing, where the reader counted on 3. The reader now splits each line into fields itself, takes
the point with ``atoi`` and the value with ``atoreal`` after checking its characters, and stops on
a garbled, unknown, repeated or missing line in both simulators.

**Icarus matched no name in a case statement on strings.** Icarus 13 compared a ``string`` with
the case labels as vectors of no width, printed an operand width error for each label and matched
none, although ``==`` on the same strings works. The names are matched with an if chain.

**Icarus dropped every r from the split fields.** Icarus reads ``"\r"`` and ``"\t"`` in a string
literal as the letters r and t, so a blank test written with them split words at those letters. The
blanks are compared as character codes.

**The compression differed by 0.19 mVpp between the simulators.** Verilator truncates ``$realtime``
to whole time units when it stands inside an expression, so the testbench's source changed only once
a nanosecond and its tones read 0.025 % low. The testbench reads ``$realtime`` into a variable
first. It also starts half a model step late, so that it never wakes together with the model, and
the model writes ``vout`` nonblocking. Icarus and Verilator now print the same compression to
0.01 mVpp and the same 64 gains to the nine decimals written.

**Icarus 12 stopped at the parameter file.** The distribution's Icarus 12.0, which ``.ci/run``
installs where no Icarus is on the PATH, compiled the model, but its runtime stopped at once with
"$fgets's first argument must be a reg", because the reader passed a ``string``. The reader now
takes the file one character at a time with ``$fgetc`` and builds each line with ``$sformatf``,
which Icarus 12, Icarus 13 and Verilator 5 all accept. The last line needs no newline. ``make test``
builds the testbench in every Icarus on the machine (12.0 at ``/usr/bin`` and 13.0 at
``/usr/local/bin`` here) and in Verilator, and the 64 gains of all three agree within 1e-6 dB.

**The bit-2 fault reran the whole model bench.** A parameter file may hold the corner alone, and the
model then serves that temperature and supply only and stops with a message anywhere else. The
points 1 to 4 are all present or all absent. The bench ``model_corner`` writes such a file, so the
fault's rerun characterises one point (Verification cost).

**A comment stopped Verilator.** A comment that begins with the word verilator is read as a
directive, and an unknown one is an error. No comment of the model begins with it.

**Icarus 12 does not compile the model.** The distribution's Icarus 12 parses neither ``continue``
nor a ``string`` as the target of ``$fgets``. The model needs Icarus 13. The distribution's
Verilator 5.032 builds the testbench and gives the same gains and compression as 5.046 at tt.

**The bit-2 fault and the transistor rows.** With bit 2's cell at two units, the model's smallest
step is -0.227 dB at tt and -0.234 dB at ss_cold, and its agreement with the chain stays at
0.004 and 0.005 dB, so the model follows the faulty circuit. The linearity bench with the same
fault (``signoff sim signoff/scalvo.toml linearity --samples 0`` on a patched copy) met both rows
at all five corners: a deviation of 0.377 to 0.454 dB and a smallest step of +0.0001 to +0.0002 dB,
since codes 2 and 4 then carry two units each.
