# Scalvo

Scalvo is a dB-linear IF variable-gain amplifier on SKY130 with a 6-bit gain word and at least
12 dB of gain range. Its gain in dB is a straight line in the code, and the slope holds from -40 to
125 C and from 1.62 to 1.98 V. A binary current DAC driven by a PTAT current drops I·R across a
res_high_po resistor between the bases of two vertical PNPs, so the emitter current of the output
PNP is an exponential of the code whose exponent is a resistor ratio times ln 8 and does not move
with temperature. That current sets the tail of an NMOS gain core between a fixed, PTAT-biased
input stage and a source-follower output buffer.

```
             ibias ──► bias ──► 10 uA copies, pd_b
  pd ──┬─────────────────────────────────────────────────────┐
       ▼                                                     ▼
  ptat_source ──vgp──► gain_dac ◄── g5..g0                   │
       │  │              │ dac_out, dac_dump                 │
       │  └──vgp──► exponential_converter ──itail, vgc──► gain_core ──► output_buffer ──► outp, outn
       │ ip_input, ip_core                               ▲   (pedestal,       (MIM high-pass,
       ▼                                                 │    CMFB)            source followers)
  inp, inn ──► input_stage (fixed gain, PTAT bias) ──────┘
```

## Results

The figures come from the whole `signoff run signoff/scalvo.toml` and `signoff run
signoff/scalvo_core.toml` that `.ci/run` made on a clean clone at commit 1f2c2d8. In every row,
`exponential_converter` and `gain_core` ran from the C-only extraction of their drawn layout, and
the other five blocks from their schematics with estimated wire loads. The command's own table
labels each row "on the schematic", but the run's notes and netlists show the two drawn cells
extracted. Worst is the worst over the five corners, which are tt and the ss (1.62 V) and ff
(1.98 V) corners at -40 and 125 C, with mismatch where the row says so.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain range, code 0 to 63, 10 MHz | at least 12 dB | 13.19 dB (13.71 dB at tt) | ff_hot | met |
| Gain range with wide high (24 dB mode) | at least 24 dB | not measured | | not built, pending |
| Gain at code 63, 10 MHz | at least 18 dB | 22.19 dB (22.81 dB at tt) | ff_cold | met |
| -3 dB bandwidth at code 63 | at least 150 MHz | 169 MHz (206 MHz at tt) | ss_hot | met |
| Deviation from the least-squares line, 16 codes | at most 0.5 dB | 0.20 dB | ss_cold | met |
| Smallest gain step, 16 codes | at least 0 dB | 0.185 dB | ss_cold | met |
| Gain step from code 31 to 32 (major carry) | at least 0 dB | 0.221 dB | ff_cold | met |
| Change in gain range, -40 to 125 C | at most 0.5 dB | 0.32 dB | ss_cold | met |
| Change in gain at code 32, -40 to 125 C | at most 2.5 dB | 0.79 dB | ss_cold | met |
| Output offset, 10 mV DC in, mean ± 3 sigma of 30 seeds | within ±15 mV | 4.4 mV | ff_cold | met |
| Output 1 dB compression, code 63, 10 MHz | at least 300 mVpp | 627 mVpp | ss_cold | met |
| Power at code 63, 1.8 V, 27 C | at most 5 mW | 2.91 mW | tt | met |
| Supply current with pd high, 125 C (stretch) | at most 10 uA | 9.06 uA | ff_cold at 125 C | met |
| Input-referred noise, code 63, 10 MHz (stretch, .noise estimate) | at most 10 nV/rtHz | 8.2 nV/rtHz | ss_hot | met |
| Whole chain in transient, range, typical | at least 12 dB | 14.32 dB | tt | met |
| Whole chain in transient, range | at least 12 dB | 13.33 dB | ff_hot | met |
| CMFB loop phase margin, codes 0 and 63 | at least 45 deg | 53.4 deg | ff_hot | met |
| Converter loop phase margin, codes 0 and 63 | at least 45 deg | 69.4 deg | tt | met |
| PTAT loop phase margin | at least 45 deg | 57.9 deg | ss_hot | met |
| PTAT start-up, within 1 % after a 0 V supply ramp | at most 10 us | 4.3 us | ss_cold | met |
| PTAT loop after 100 ns of 2 or 20 uA into vgp, vgp and vgc peak to peak over the last 10 of 25 us | at most 1 mV | 0.00015 mV (vgc) | ss_hot | met |
| PTAT start-up kick gate at the operating point, each of 30 seeds | at most 0.1 V | 0.82 mV | ff_hot | met |
| Gain range under mismatch, mean - 3 sigma of 30 seeds | at least 12 dB | 12.68 dB | ff_hot | met |
| Cancel pair loop gain, code 63, mean + 3 sigma of 30 seeds | at most 1 (latch) | 0.175 | ff_cold | met |
| Range drift under mismatch, mean + 3 sigma of 30 seeds | at most 0.5 dB | 0.58 dB | ss_cold | out of reach, pending |
| Wake-up time, pd release to the tone within 1 dB, codes 0, 32 and 63 | at most 2 us | 2.29 us (1.76 us at tt) | ss_hot | out of reach, pending |
| Peak tone after the pd release over its settled amplitude, codes 0, 32 and 63 | at most 1 dB | 1.58 dB (0.67 dB at tt) | ff_hot | out of reach, pending |
| Output common mode within 10 mV after the pd release, codes 0, 32 and 63 | at most 2 us | 2.73 us (1.73 us at tt) | ss_cold | out of reach, pending |
| Wake-up time (stretch) | at most 1 us | 2.29 us | ss_hot | not met |
| Model against transistors, 16 linearity codes (model) | at most 0.3 dB | 0.021 dB | ff_hot | met |
| Deviation from the least-squares line, 64 codes (model) | at most 0.5 dB | 0.31 dB | ss_cold | met |
| Smallest gain step, 64 codes (model) | at least 0 dB | 0.186 dB | ss_cold | met |
| Smallest gain step, 64 codes, model from the corner alone | at least 0 dB | 0.186 dB | ss_cold | met |

The rows under mismatch, the cancel pair row, the major carry, the wake-up rows, the two PTAT rows
after the start-up and the last model row are the project's own. The two PTAT rows came with the
start-up's 1:128 sense sink, and their figures come from `signoff sim signoff/scalvo.toml
ptat_disturb --samples 0` and `signoff sim signoff/scalvo.toml offset` on that change, with the
drawn cells extracted. With that change the start-up and chain benches and the offset deck's
sampled rows were rerun at the five corners and gave this table's figures, the chain's worst range
within 0.01 dB. The other benches ran with it only at the crossings (`make crossings`). The major
carry row is the short bench (`carry`, two operating points) that the planted top-bit fault reruns.
The three model rows compare the real-number model with its own transistor run (see Model below),
the last one is the short bench that the planted bit-2 fault reruns, and the datasheet,
`doc/datasheet.rst`, gives every row's least, typical and greatest figure from the whole run of
1f2c2d8, which had no PTAT rows after the start-up. At tt and code 63 the stages give 11.0 dB
(input stage), 13.4 dB (gain core) and -1.6 dB (output buffer). The two stability rows of
`scalvo_core.toml` give the same margins on the drawn cells. The same run printed figures without
rows:

| Figure | Value | Where |
|---|---|---|
| Cancel pair loop gain, code 63, 30 seeds | 0.157 mean, 0.171 highest (latch at 1) | ff_cold |
| Core differential output resistance over the load halves, code 63, 30 seeds | 1.019 mean, 1.029 highest | ff_cold |
| Model 1 dB compression, code 63 | 757 mVpp at tt, 604 mVpp lowest | ss_cold |
| Transistors' 1 dB compression in the model bench, code 63 | 787 mVpp at tt, 636 mVpp lowest | ss_cold |

After a pd release a wake window of 1.2 to 1.65 us ties the converter's and the PTAT loop's OTA
inputs and mirrors, presets vgp from a small replica of the PTAT loop and vgc from a replica of the
converter that follows the gain word, and holds the output buffer's high-pass nodes. The chain
bench wakes at codes 0, 32 and 63 and also powers up with pd held low. The three wake-up rows are
missed at one or two corners each and stand out of reach after three attempts of the wake-up work,
with their records in `doc/attempts/` and the causes that remain in the design notes. The range
drift under mismatch stands out of reach on its five attempts. The range drift under mismatch is analysed in `sweeps/drift_sensitivity.txt`
(`make drift-sensitivity`).

The whole `.ci/run` of 1f2c2d8 on a clean clone with an empty home took 15 minutes 55 seconds of
wall time and 5873 s of user and system CPU time on 8 cores, and a run of 55554c4 made right after
it on the same machine took 15 minutes 3 seconds and 5162 s. The run costs 114 % of 55554c4, far
over the 37 % that the plan budgets (aa3f575 took 35.0 %), so the cost part of the wake-up work is
not met. Every transistor bench got slower, not only the longer chain bench: the linearity bench at
tt took 17 s at 20d9190, 56 s after the PTAT source's window loop of 7185521 and 79 s now. The
cause is not traced yet. A whole `.ci/run` of a72137e, with the 1:128 start-up sink and the two
PTAT rows after the start-up, on a clean clone with an empty home took 22 minutes 12 seconds of
wall time and 8045 s of user and system CPU time (134 CPU-minutes) on 8 cores, with the figures and
the five open rows of the table above. No run of 55554c4 was made beside it, so its share of that
run is not known. A second whole run, of 92bf75e (the same analyses), took 17 minutes 31 seconds
and 6589 s (110 CPU-minutes), so runs of one design here differ by a fifth. The cost of each bench
is in the design notes (Verification cost).

## Layout

`exponential_converter` and `gain_core` are drawn by one klayout.db script each in `layout/`
(`make layout`, GDS under `build/layout/`). Devices are rectangles on the kit's layers, and the
PNPs are the kit's `sky130_fd_pr__rf_pnp_05v5_W3p40L3p40` cell read from the kit's GDS at build
time. Both cells pass the kit's KLayout and Magic DRC and match their schematics in LVS.

| Cell | Size | Devices | Extracted wiring |
|---|---|---|---|
| exponential_converter | 102.7 x 113.5 um | 74 | 939 fF |
| gain_core | 116.6 x 129.3 um | 286 | 1310 fF |

The PNPs are a 2 x 4 common centroid (ABBA over BAAB) at 6.44 um pitch, so that their collector
rings merge. R_dac and the base lift are one interdigitated row with a dummy at each end. Every
matched device is drawn and simulated as unit fingers, so extraction moves no mirror ratio. The
core outputs run on met3 straps with met4 spines and extract at about 41 fF each. Every port and
the inner nets that the benches read are labelled on metal. `make layout-png` renders
`doc/exponential_converter.png` and `doc/gain_core.png` from the GDS.

## Model

`model/scalvo_model.sv` is a real-number SystemVerilog model of Scalvo: gain in dB against the
gain word, temperature and supply, a single pole, an output offset and a tanh compression. It is
built from the circuit's laws (DAC bit currents, the converter's exponential, the core's gain
against its tail current, and the fixed stages), and the bench `model` of
`signoff/scalvo.toml` (`benches/model.py`) takes each coefficient from block simulations at the
corner it runs, writes them to `model.params` in its run folder, runs the model over all 64 words
in Icarus and compares it with its own transistor run at the 16 linearity codes. The testbench
`model/scalvo_model_tb.sv` checks every word for a finite gain and fails on an unreadable
parameter file. It builds in Icarus Verilog 12 and 13 and in Verilator 5, and `make test` runs it
in every Icarus that the machine has and in Verilator on one parameter file and requires the same
64 gains within 1e-6 dB:

    iverilog -g2012 -o build/model.vvp model/scalvo_model.sv model/scalvo_model_tb.sv
    vvp -n build/model.vvp +parameters=FILE +gains=OUT +temp=27 +vdd=1.8 +compression=yes

    verilator --binary --timing -j 2 --Mdir build/verilator --top-module scalvo_model_tb \
        model/scalvo_model.sv model/scalvo_model_tb.sv
    build/verilator/Vscalvo_model_tb +parameters=FILE +gains=OUT

`+temp`, `+vdd` and `+compression` may be left out.

A parameter file holds the corner (point 0) and its four neighbours in temperature and supply
(points 1 to 4), or the corner alone. With the corner alone the model serves that temperature and
supply only and stops anywhere else. The sign-off's `model` bench judges the model at its corner,
where the neighbours carry no weight, so it characterises the corner alone. `make model-records`
runs the same bench with the neighbours (`sweeps/model_grid.toml`, `benches/model.py grid`), and
its parameter files in `build/signoff/model_grid.sim.model/spec/model/CORNER/model.params` serve
the model from -40 to 125 C and 1.62 to 1.98 V. The bench `model_corner` (`benches/model.py
corner`) characterises its corner alone and prints the model's 64-word figures, with no transistor
chain or compression. It is the short bench that the planted bit-2 fault reruns.

The output offset is the module parameter `OFFSET_V`, in volts, which the user sets and which is 0
unless given. Its range is the datasheet's bound on the differential output offset, -15 to +15 mV,
and a value outside it stops the simulation. It is not a simulated draw: the specification's offset
is a mismatch statistic, so a system simulation should try both ends of the range. The testbench
passes it on (`-Pscalvo_model_tb.OFFSET_V=0.004` in Icarus, `-GOFFSET_V=0.004` in Verilator) and
prints the mean output with no input as `model_offset_mv`.

The model bench also prints the transistors' 1 dB compression at its own corner, measured as the
`compression` bench measures it (code 63, 10 MHz, differential output) but at a reference and three
amplitudes around the model's 1 dB point, with two more when those do not straddle it. It prints
`model_p1db_mvpp`, `transistor_p1db_mvpp` and their difference `p1db_difference_mvpp`, which no row
judges. In the whole run of 1f2c2d8, with the drawn cells extracted, the model reads 757.2 mVpp
against 787.2 mVpp on transistors at tt, and 603.8 against 636.3 mVpp at ss_cold. The datasheet is
`doc/datasheet.rst`.

## Commands

The main job runs the whole chain at the typical corner and prints the gain at the 16 sampled
codes, then the chain's transients: a wake from pd at code 0 with a step to code 63, wakes at
codes 32 and 63, and a power-up with pd held low:

    make chain

It runs through `sweeps/chain.toml`, which holds the two benches and the locked rows on them. The
wake-up rows on the same chain bench, which stand out of reach, are judged by the test command.

The test command runs the project's own tests, prints `signoff/pending`, and runs `signoff run` on
every configuration in `signoff/`:

    make test

`.ci/run` installs what is missing and runs `make chain`, then `make test`, with an empty home
folder on its clean clone. Every target that simulates builds the drawn cells' GDS first. The sizing
sweeps are `make device-table` and `make core-gain`, the core's branch currents `make
core-currents`, the range drift's sensitivities at ss_cold and ff_cold `make
drift-sensitivity`, the runs at the crossings of process, supply, temperature and passives `make
crossings`, and the model over temperature and supply at each corner's parameters `make
model-records`. Their tables are committed in `sweeps/`. `make plots` draws the datasheet's
curves from a transistor run at tt (it installs matplotlib in a virtual environment under
`build/`), `make layout-png` the layout pictures, and `make run-costs` the time of each bench in
the whole run that `make chain` and `make test` leave under `build/signoff/`.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification at the
typical, slow and fast corners of process, supply and temperature, with mismatch where matching
matters, and which checks the drawn cells' DRC, LVS and extraction. Only a last line of `SIGNOFF
PASS` from `signoff run` is signed off. `signoff/scalvo.toml` holds every row of the
specification, with the two drawn cells simulated from their extraction, and
`signoff/scalvo_core.toml` holds the drawn cells' own checks and stability rows. Rows that are
not met yet, and parts not built yet, are listed in `signoff/pending`, which `make test` prints.

It also needs ngspice (version 45 was used), Icarus Verilog (versions 12.0 and 13.0 were used) and
Verilator 5 (version 5.046 was used) for the model, Magic, Netgen and KLayout for the sign-off's layout checks, the
SKY130 kit under `$PDK_ROOT` (`sky130A`), Python 3 and GNU make, and a Python with the klayout
module (`$PYTHON_EXE`) for the layout scripts.

## Contents

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top cell `scalvo` |
| `benches/` | ngspice benches of the sign-off rows, their fixture, the probed copy of the top cell for the loop benches, and `measure.py` for figures computed from the benches' data files |
| `layout/` | the klayout.db scripts of the two drawn cells, their shared device primitives and the renderer |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `sweeps/` | the device table, core gain, core currents, drift sensitivity, crossings and model records runs (the last through `model_grid.toml`, the model bench with the neighbour points) and their committed results, and `run_costs.py` for the cost of a whole run |
| `tests/` | tests of `measure.py`, `model.py`, the model's testbench, the bench fixture's gain word, `core_currents.py`, `drift_sensitivity.py`, `run_costs.py`, the datasheet generators and the probed top cell, their cases, and the planted faults |
| `doc/` | the design review table, the design notes and the pictures of the drawn cells |
