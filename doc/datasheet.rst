Scalvo datasheet
================

Scalvo is a fully differential IF variable-gain amplifier on SKY130 whose gain in dB is a straight
line in a 6-bit gain word. It gives 13.7 dB of range in 63 steps of 0.22 dB at 10 MHz, from
9.1 to 22.8 dB at tt, and 208 MHz of bandwidth at the top code (transistors with the drawn core
extracted, in the run that the tables below name). The
slope holds from -40 to 125 C because the gain is set by an exponential current converter whose
exponent is a ratio of two res_high_po resistors times ln 8 times the code, free of temperature.

A binary DAC of PTAT unit currents drops I_DAC·R_dac between the bases of two pnp_05v5 devices.
An OTA forces the emitter of the output PNP to that of the reference PNP, so its emitter current
is I_ref·exp(I_DAC·R_dac/V_T). A PMOS mirror copies it to the tail of an NMOS gain core between a
PTAT-biased degenerated input stage (about 11 dB) and a source-follower output buffer (about
-1.6 dB) that is AC coupled through a MIM high-pass.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - Single supply, 1.62 to 1.98 V
   * - inp, inn
     - input
     - Differential signal, DC coupled, 0.9 V common mode
   * - outp, outn
     - output
     - Differential output, about 0.5 V common mode, AC coupled inside the cell
   * - ibias
     - input
     - 20 uA constant current into the pin, about 0.6 V
   * - g5 to g0
     - input
     - Gain word, CMOS levels, g5 is the MSB and word 63 is the highest gain
   * - pd
     - input
     - Power-down, CMOS levels, high is off

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Source
     - 1 kohm differential (500 ohm per side) at 0.9 V common mode
   * - Load
     - 0.5 pF per side and 10 kohm differential
   * - Bias
     - 20 uA into ibias
   * - Gain word and pd drive
     - 0 or vdd through 1 kohm with 1 ns edges

The gain is referred to the source EMF. The gain word is static; a change of word settles in the
converter loop, and the output high-pass (corner under 500 kHz) blocks the DC offsets of the input
stage and the core.

Electrical characteristics
--------------------------

.. include:: datasheet_figures.rst

Two rows on the PTAT generator's start-up are not in these tables, which come from a whole run made
before they existed. After 100 ns of 2 or 20 uA into the settled vgp, vgp and vgc move at most
0.00015 mV peak to peak over the last 10 of 25 us (at most 1 mV, worst at ss_hot), and over 30
seeds the start-up kick's gate sits at 0.82 mV or less at the operating point (at most 0.1 V,
worst at ff_hot). Both come from ``signoff sim signoff/scalvo.toml`` runs of the ``ptat_disturb``
and ``offset`` benches with the drawn cells extracted.

Power-down and wake-up
----------------------

With pd high every gate line is clamped, the 20 uA bias is sunk inside the bias block, and no
branch draws current from vdd. The supply current is then 1.8 uA at tt and 9.06 uA at the fast
corners, both at 125 C, against the stretch limit of 10 uA.

When pd is released, a wake window of 1.2 to 1.65 us (1.43 us at tt) opens in the bias block.
Inside it the converter's two emitters and the PTAT loop's two OTA inputs are each tied together,
both OTA mirrors are tied to their outputs, a small replica of the PTAT loop presets vgp, and vgc
is preset first at its code-0 level and then, from a replica of the converter on the DAC's taps,
at the level of the gain word. The output buffer's high-pass nodes are held on their return. The
loops close when the window ends, and the presets then draw no current. A window also opens at
power-up with pd held low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up, worst of codes 0, 32 and 63 (us)
     - Peak over the settled tone (dB)
     - Output common mode within 10 mV (us)
     - Power-up with pd low: wake-up (us), peak (dB), common mode (us)
   * - tt
     - 1.76
     - 0.67
     - 1.73
     - 0.67, 2.15, 1.10
   * - ss_cold
     - 1.98
     - 0.76
     - 2.73
     - 1.20, 3.44, 2.33
   * - ss_hot
     - 2.29
     - 0.51
     - 1.72
     - 0.83, 0.57, 1.46
   * - ff_cold
     - 1.46
     - 1.13
     - 1.73
     - 1.08, 5.64, 0.81
   * - ff_hot
     - 1.90
     - 1.58
     - 1.49
     - 1.18, 1.84, 1.97

The limits are 2 us, 1 dB and 2 us. The wake-up misses at ss_hot, where the converter still
settles code 63 after the window, the peak misses at code 0 at ff_hot and ff_cold, where vgp sits
under its level in the window, and the common mode misses at ss_cold, where the core's common mode
still moves after the window. These rows stand out of reach in the tables above. No row judges the
power-up figures. The figures are from ``signoff sim signoff/scalvo.toml chain --samples 0`` with
the 1:128 start-up sink, with the drawn converter extracted.

Area
----

The drawn core is exponential_converter, 102.7 x 113.5 um (11656 um2), and gain_core,
116.6 x 129.2 um (15064 um2), 26720 um2 together, from ``signoff run signoff/scalvo_core.toml``
in the run that the tables name. The other five blocks are not drawn.

Model
-----

``model/scalvo_model.sv`` gives the gain in dB against the gain word, temperature and supply,
with a single pole, an output offset and a tanh compression. It runs in Icarus Verilog 12 and 13
and in Verilator 5. Its parameters come from block
simulations that the ``model`` bench makes at the corner it runs: the DAC bit currents, the
converter's tail current against the DAC current, the core's gain against its tail current, and
the gains of the input stage and the buffer. The sign-off characterises the corner alone, where it
judges the model; ``make model-records`` adds the corner's two other temperatures and supplies, so
that the model serves between them. It agrees with a transistor run at the 16 linearity codes within 0.021 dB at every
corner (table above).

``make model-records`` runs the model from -40 to 125 C in steps of 15 C at 1.62, 1.8 and 1.98 V
with each corner's parameters (``sweeps/model_records.txt``). Over temperature the range moves by
+0.14 dB at tt, +0.32 dB at the ss corners and -0.23 dB at the ff corners, at every supply. Over
supply the range falls by about 0.4 dB from 1.62 to 1.98 V at every corner, from 14.08 to 13.52 dB
at tt, while the slope stays within 0.2138 to 0.2311 dB per code. The worst 64-code deviation is
0.309 dB (ss corners at -40 C and 1.62 V), and the smallest step 0.183 dB. These are model
figures. The binding rows are the transistor rows above.

The output offset is the model parameter ``OFFSET_V``, set by the user within the bound of the
table above, -15 to +15 mV, and 0 unless given. It is not a simulated draw, because the offset of a
part is a mismatch statistic. A system simulation should be run at both ends of the range.

The model's compression comes from a tanh fitted to the DC transfer of the input stage and core.
The ``model`` bench prints it beside the transistors' 1 dB compression at the same corner (code 63,
10 MHz, differential output). With the drawn cells extracted, the model reads 757.2 mVpp against
787.2 mVpp on transistors at tt, and 603.8 against 636.3 mVpp at ss_cold, so it compresses about
4 to 5 % lower than the part. These figures come from the run that the tables name.

Open rows
---------

Five rows are open in the run that the tables name. The change in gain range from -40 to 125 C
under mismatch (mean + 3 sigma of 30 seeds, at most 0.5 dB) is 0.58 dB at ss_cold. Without
mismatch the change runs from +0.32 dB at ss_cold through +0.13 dB at tt to -0.26 dB at the ff
corners, and no sizing knob closes that spread. The wake-up takes 2.29 us at ss_hot against 2 us,
the tone peaks 1.58 dB over its settled amplitude at ff_hot against 1 dB, and the output common
mode settles in 2.73 us at ss_cold against 2 us (Power-down and wake-up above, from the chain
bench with the 1:128 start-up sink). These four rows
stand out of reach after their recorded attempts. The 24 dB mode is not built, so its range row is
not measured. Every other row is met.

Changes from the BiCMOS original
--------------------------------

Scalvo takes its gain control from the exponential converter of *Temperature Compensated dB-linear
Digitally Controlled Variable Gain Amplifier with DC Offset Cancellation* (sections III.A and
III.B), a SiGe BiCMOS design, and differs from it in three ways.

The signal stages are MOS. The original's signal path runs on fast HBTs, and SKY130 has no fast
HBT: its only bipolar devices are the vertical pnp_05v5, whose collector is the substrate. The
PNPs are kept for the converter alone, which works on emitter currents, and the input stage, the
gain core and the buffer are nfet_01v8_lvt.

The converter spans about 24 dB of current. A bipolar pair's gain is proportional to its tail
current, but the MOS core's gain follows the square root of its current in strong inversion and
approaches the current itself in weak inversion. To cover 12 dB of gain or more, the converter
must give about twice that range of current, and a PTAT and constant pedestal straightens the low
end where the pair leaves strong inversion.

There is no 50 ohm input match. Scalvo drives an on-chip filter and ADC, so its input sees an
on-chip source of 1 kohm differential, and the gate of the input pair takes that source directly.

Figures
-------

.. figure:: gain_vs_code.png

   Gain at 10 MHz against the gain word at -40, 27 and 125 C, tt at 1.8 V. Transistors, with
   exponential_converter and gain_core from the extraction of their layout and the other blocks
   from their schematics (``make plots``).

.. figure:: deviation_vs_code.png

   Deviation from each temperature's least-squares line over the 64 words, from the same run.

.. figure:: gain_vs_frequency.png

   Gain against frequency at words 0, 32 and 63, tt, 1.8 V, 27 C, from the same run.

.. figure:: exponential_converter.png

   Drawn exponential_converter, 102.7 x 113.5 um (``make layout-png``).

.. figure:: gain_core.png

   Drawn gain_core, 116.6 x 129.3 um (``make layout-png``).
