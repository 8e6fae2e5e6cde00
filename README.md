# Bafsett

Bafsett is a column output buffer for the source driver of an automotive
instrument-cluster TFT-LCD. It drives one data line, modelled as five sections
of 2 kohm and 30 pF, and settles the buffer pin to within 10 mV in 3.5 us. It
is built on SKY130 g5v0d10v5 devices for a 4.5 V to 5.5 V supply from -40 C to
105 C.

The signal path is a two-stage Miller amplifier in unity gain: a PMOS pair
with an NMOS mirror load, then a class-A NMOS common-source stage with a PMOS
current-source load. Two comparators watch the input against the pin and
drive an auxiliary pull-up and pull-down during a transition. Inside a dead
zone of about 80 mV to 110 mV, depending on corner, both comparators hold
their auxiliary devices off, so a settled buffer is a quiet class-A amplifier
whose offset the main loop alone sets.

The channel is lean: 113 uA at 5 V and 27 C, of which M7 takes about 75 uA
and the comparators 10 uA, and about 5,400 um2 of gate area (the figures in
this section are from the run under Results). Each auxiliary
device is source-degenerated and mirrors a replica inside its comparator
(1/190 of the pull-up, 1/537 of the pull-down). The replica takes the
comparator pair's differential current less a built-in offset current, only
when that difference is positive, so beyond the dead-zone edge the boost
grows linearly at 3.7 mS to 4.9 mS and limits at 0.74 mA to 1.13 mA, set by
the comparator tails. The gate port is fed from the replica's gate through
poly, which with the auxiliary gate sets the boost loop's dominant pole. An
onset branch in each comparator (a steered 40 uA on the rising side, the
input step's charge from a 100 fF capacitor on the falling side) brings
70 uA within 46 ns of an input edge. Two clamps on o1 keep M6 out of the
boost's way. The low clamp keeps M6 conducting while the rising boost holds
o1 down, and the high clamp, enabled only while the rising boost holds up_n
low, bounds M6 when the pin is pulled up. On a falling edge M6 is free to
sink well over a milliampere.

```
               ibias (10 uA sunk by the bench)
                 |
           +-----------+   vbp, vbn, tail to the other blocks
           |   bias    |
           +-----------+
                                o1
 in --+--> inp +------------+ -----> +----------------+   out (pin)
      |        | input_pair |        |  output_stage  |---+---2k---+--- ... five sections
      |   +--> inn          |        | M6, M7, Cc, Rz |   |       30p
      |   |    +------------+        | o1 clamps, up_n|   |
      |   |                          +----------------+   |
      |   +------------------ inn = out ------------------+
      |                                                   |
      +--> in  +-------------+  up_n, dn  +-----------+   |
               | comparators | ---------> | auxiliary |---+
      +--> sense             |            +-----------+   |
      |        +-------------+                            |
      +-------------------- sense = out ------------------+
```

| Cell | Kind | Ports |
| --- | --- | --- |
| bafsett | SPICE, netlist/bafsett.spice | vdd vss ibias in out |
| bafsett_core | SPICE, netlist/bafsett.spice | vdd vss ibias in inn sense out |
| bafsett_bias | xschem leaf | vdd vss ibias vbp vbn tail |
| bafsett_input_pair | xschem leaf | vdd vss tail inp inn o1 |
| bafsett_output_stage | xschem leaf | vdd vss vbp vbn o1 up_n out |
| bafsett_comparators | xschem leaf | vdd vss vbp vbn in sense up_n dn |
| bafsett_auxiliary | xschem leaf | vdd vss up_n dn out |

## Results

The table is build/signoff/bafsett/spec/table.md from a clean-clone `.ci/run`
(`signoff run` on each configuration in signoff/, signoff 1.6c) at commit
a98c26a on 2026-12-21, in which all three configurations ended SIGNOFF PASS.
Every row is judged at the five locked corners (tt; ss at 4.5 V, 105 C and
-40 C; ff at 5.5 V, -40 C and 105 C) on the capacitance-only extraction of
the drawn input pair, with the other four leaves as schematics. signoff's
status column reads "met on the schematic" because those four leaves are not
drawn. The crossed configuration met its 19 rows at the nine crossings and
the 30-sample dead-zone row at ff_cold (least edge 62.8 mV), and both planted
circuit faults and the layout fault were caught.

| Row | Limit | Worst | Unit | Where | Status |
| --- | --- | --- | --- | --- | --- |
| Rising settling, 0.5 V to 2.8 V, to within 10 mV at the pin | at most 3.5 | 1.8311 | us | ss_cold | met on the schematic |
| Falling settling, 2.8 V to 0.5 V, to within 10 mV at the pin | at most 3.5 | 0.47929 | us | ss_hot | met on the schematic |
| Systematic offset magnitude, input 1.0 V to 2.5 V | at most 3 | 0.074591 | mV | ss_hot | met on the schematic |
| Systematic offset magnitude, input 0.2 V to VDD - 1.6 V | at most 12 | 0.16196 | mV | ss_hot | met on the schematic |
| Random offset sigma, input 2.5 V | at most 3 | 1.0833 | mV | tt, sigma of 30 samples | met on the schematic |
| Random offset sigma, input 2.5 V (stretch) | at most 1.5 | 1.0833 | mV | tt, sigma of 30 samples | met on the schematic (stretch) |
| Main-loop phase margin with the line load, Tian injection | at least 50 | 76.582 | deg | ff_hot | met on the schematic |
| Pin error 40 us after the supply ramp starts | at most 12 | 0.072708 | mV | ff_hot | met on the schematic |
| Supply current, settled, 5 V and 27 C | at most 400 | 113.32 | uA | tt | met on the schematic |
| Auxiliary-device current when settled | at most 1 | 0.0038499 | uA | ff_hot | met on the schematic |
| Auxiliary-device current when settled, every mismatch sample, input 2.5 V | at most 1 | 4.0031e-05 | uA | tt sample 9 | met on the schematic |
| Pin error at the end of each 10 us line, typical | at most 12 | 0.042925 | mV | tt | met on the schematic |
| Pin error at the end of each 10 us line | at most 12 | 0.15437 | mV | ss_hot | met on the schematic |
| Model rising settling time against transistors | at most 15 | 11.571 | % | tt | met on the schematic |
| Smaller dead-zone edge of both comparators, input 0.2 V, 2.5 V and vdd - 1.6 V | at least 60 | 78.089 | mV | ff_cold | met on the schematic |
| Random offset sigma predicted from threshold sensitivities and the kit's coefficients, input 2.5 V | at most 1.2 | 1.1255 | mV | ss_cold | met on the schematic |
| Least Vds - Vdsat of the main pair devices, input 0.2 V | at least 50 | 289.63 | mV | ff_hot | met on the schematic |
| Least Vds - Vdsat of the comparator pair devices, input 0.2 V | at least 50 | 213.47 | mV | ss_hot | met on the schematic |
| Smaller dead-zone edge of the model's comparators, from their block runs, input 0.5 V and 2.8 V | at least 60 | 79.535 | mV | ff_cold | met on the schematic |
| Supply current, settled, 5 V and 27 C (lean channel) | at most 120 | 113.32 | uA | tt | met on the schematic |
| Gate area, W L summed over the five simulated leaves, the drawn pair as extracted | at most 7000 | 5412.4 | um2 | tt | met on the schematic |
| Rising settling, 0.5 V to 2.8 V, to within 10 mV at the pin, lean channel target | at most 2 | 1.8311 | us | ss_cold | met on the schematic |
| Falling settling, 2.8 V to 0.5 V, to within 10 mV at the pin, lean channel target | at most 2 | 0.47929 | us | ss_hot | met on the schematic |
| Settling of each 10 us line of the gray-level drive, to within 10 mV at the pin, worst line | at most 3.5 | 1.8523 | us | ss_cold | met on the schematic |
| M6's peak during the rising boost over its settled current | at most 1.5 | 0.60239 | x | ss_cold | met on the schematic |
| Main-loop phase margin with the line load, settled levels | at least 60 | 76.582 | deg | ff_hot | met on the schematic |
| Main-loop phase margin with 0.8 I7 drawn at the line's end | at least 45 | 66.202 | deg | ff_hot | met on the schematic |
| Boost-loop phase margin with 0.5 mA drawn at the pin | at least 45 | 48.625 | deg | ff_hot | met on the schematic |
| Model peak pull-up current against transistors, rising edge | at most 20 | 0.68223 | % | tt | met on the schematic |
| Auxiliary current 50 mV beyond the dead-zone edge, both devices, pin at 0.5 V and 2.8 V | at least 150 | 155.72 | uA | ff_hot | met on the schematic |
| Auxiliary current 200 mV beyond the dead-zone edge, both devices, pin at 0.5 V and 2.8 V | at least 500 | 545.45 | uA | ff_hot | met on the schematic |
| Current limit of the weaker auxiliary device | at least 0.7 | 0.74343 | mA | ff_hot | met on the schematic |
| Current limit of the stronger auxiliary device | at most 1.2 | 1.1329 | mA | ff_cold | met on the schematic |
| Largest incremental transconductance of either auxiliary device from 20 uA up to its limit | at most 5 | 4.8676 | mS | ff_cold | met on the schematic |
| Rising dead-zone edge, input 0.2 V, 2.5 V and vdd - 1.6 V, the widest of the three | at most 110 | 106.87 | mV | ss_hot | met on the schematic |
| Auxiliary current past 70 uA after the input edge, the later of both edges | at most 50 | 45.754 | ns | ff_cold | met on the schematic |

The same run printed the design figures below, which no row judges. They are
read against the targets of the design review (doc/design_review.rst).

| Figure | tt | Range over the five corners |
| --- | --- | --- |
| settle.up_peak_ma / dn_peak_ma, boost peak on each edge | 0.38 / 0.48 | 0.36 to 0.40 / 0.36 to 0.54 |
| settle.up_charge_nc / dn_charge_nc, first 0.3 us | 0.078 / 0.106 | 0.069 to 0.089 / 0.083 to 0.114 |
| settle.up_onset_ns / dn_onset_ns, 70 uA after the input edge | 31 / 37 | 24 to 41 / 27 to 46 |
| settle.up_rate_ma_us / dn_rate_ma_us, steepest rise over 10 ns | 22.8 / 7.6 | 19.9 to 27.3 / 6.2 to 9.3 |
| settle.up_release_us / up_release_error_mv, rising boost ends | 1.58 / 60 | 1.52 to 1.63 / 46 to 71 |
| settle.overshoot_mv, rising edge | 6.8 | 2.2 to 9.2 |
| settle.fall_overshoot_mv, falling edge | 28.3 | 18.0 to 55.1 |
| settle.up_band_exits / dn_band_exits, pin leaving the 10 mV band after entering it | 0 / 2 | 0 to 1 / 2 |
| settle.m6_edge_ratio, M6 from the rising input edge over its settled current | 4.32 | 3.85 to 4.32 |
| settle.m6_least_ua, at the rising handover | 5.0 | 4.5 to 6.0 |
| settle.m6_fall_peak_ua, falling edge | 1562 | 1420 to 1600 |
| idle.clamp_na, both o1 clamps settled | 1.4 | 1.0 to 3.5 |
| idle.iq_ua, supply | 113.3 | 113.3 to 132.9 |
| loop.ugf_mhz, five levels | 5.5 | 4.0 to 7.5 |
| deadzone.rise_edge_mv / rise_edge_most_mv / fall_edge_mv | 93.8 / 99.9 / 88.4 | 83.4 to 101.5 / 91.3 to 106.9 / 78.1 to 103.9 |
| deadzone.comparators_ua, both comparators at 1.5 V | 9.9 | 9.1 to 11.1 |
| gatearea, bias / pair / output stage / comparators / auxiliary | 208 / 2048 / 978 / 1888 / 290 um2 | MIM 833 um2 apart |
| model.rise_us / fall_us | 1.98 / 0.32 | 1.74 to 2.15 / 0.24 to 0.37 |
| model.rise_error_pct / fall_error_pct, against the transistor run | 11.6 / 22.0 | 1.9 to 17.4 / 7.5 to 34.8 |
| model.peak_error_pct, rising pull-up peak | 0.7 | 0.7 to 3.0 |
| model.offset_wide_mv / offset_sigma_mv | 0.032 / 1.07 | up to 0.171 / 1.05 to 1.12 |
| model.noise_uv, 1 kHz to 1 GHz, model estimate from the pair's and output stage's block .noise runs; it reads low at the pin, whose noise lies mostly above the loop's bandwidth | 150 | 145 to 159 |

The boostloop bench has no row yet, so `signoff run` does not run it. Run
alone at the locked corners (`signoff sim`, commit adc55ff, the same sheets),
it gives the pull-up 44.5 to 54.0 degrees and the pull-down 22.1 to 45.9
degrees with each device at 20 uA, 150 uA and 0.5 mA.

The rising edge settles in 1.71 to 1.83 us and the falling one in 0.31 to
0.48 us, inside the 2.0 us rows at every locked corner and crossing. Beyond
each dead-zone edge the boost grows at 3.7 mS to 4.9 mS up to limits of
0.74 mA to 1.13 mA and starts within 46 ns of the input edge, and M6 stays
under 0.61 of its settled current during the rising boost. The rising onset
branch lifts the pull-up at up to 27 mA/us against the 10 mA/us target, the
pull-down's boost loop keeps only 22 degrees at 150 uA, the peak stays near
0.4 mA against 0.7 mA because the pin rises by the current times the first
2 kohm while the comparator's source nodes follow it, and the input step
kicks M6 to about four times its settled current before any boost acts.
These targets, the model's falling agreement and CI's CPU time stand on
signoff/pending with their figures.
doc/corners.rst gives the crossings, the headroom at 0.2 V, the offset and
edge sensitivities and the supply branches. doc/datasheet.rst is the
datasheet, with the electrical characteristics over the corners, the model
and the porting note from the 0.35 um original.

## Model

bafsett/model.py is the buffer as its node equations, with every current and
capacitance taken from block runs at the corner (bafsett/blocks.py). Each
auxiliary gate is a state charged by its comparator's table current, a
bilinear table over sense and gate depth that holds the linear transfer, the
limit and the onset branch. The comparators' delays, a fast and a slow
overshoot term after a step, the drive lost while sense slews and the high
clamp's enable from up_n are all read from block runs. The command bench
`model` (bafsett/modelbench.py) makes those runs, one transistor run of the
settle bench, and prints the model's settling, offsets, random offset, loop
margin, noise estimate and boost figures beside rise_error_pct,
fall_error_pct and peak_error_pct. On the linear-drive sheet (model bench at
every locked corner, commit e321924) the rising time agrees with the
transistors within 11.6% at tt and 1.9% to 17.4% at the other corners, and
the rising pull-up peak within 0.7% at tt. The falling time agrees within
7.5% at ss_cold but reads 22% to 35% fast at the other corners, and that
target stands on signoff/pending. `make sweep` runs the model over 256 gray levels
outside CI, and doc/sweep.rst records the result.

## Configurations

| Configuration | Kind | What it judges |
| --- | --- | --- |
| signoff/bafsett.toml | models | every locked row (signoff/bafsett.limits.toml) and the project rows at the five locked corners, with two planted circuit faults: the rising push degeneration drawn ten times long, which collapses the rising dead zone (caught by aux_idle) and the falling pull mirror drawn even (caught by the model's dead-zone row) |
| signoff/bafsett_crossed.toml | models | the locked rows' limits, the dead-zone and headroom rows and the lean rows at all nine crossings of process, supply and temperature that the locked corners leave out, and a 30-sample dead-zone row at ff_cold |
| signoff/bafsett_input_pair.toml | analog | the drawn input pair: DRC in both decks, LVS, and the pair's own random offset over 30 samples at the five locked corners, with the planted layout fault |

## Layout

bafsett_input_pair is drawn by layout/bafsett_input_pair.tcl with Magic's
sky130 device generators. Each array has two rows of six units, dummy, A, B,
B, A, dummy over dummy, B, A, A, B, dummy, so both halves share one centroid.
The pair (M1 and M2, 2 fingers of 16 um at L = 4 a unit) sits in one n-well
tied to tail with an n-tap ring, and the mirror (M3 and M4, one 16 um finger
a unit) sits in a p-tap ring on vss. Both arrays have a tap row between their
rows. The cell is 60.0 um by 99.0 um. doc/layout_input_pair.png is made from
the GDS by `make picture`.

![input pair layout](doc/layout_input_pair.png)

## Use

| Command | What it does |
| --- | --- |
| `make` | netlists the leaves into build/netlist and runs the drive bench at tt |
| `make layout` | draws build/layout/bafsett_input_pair.gds with Magic |
| `make picture` | renders doc/layout_input_pair.png from the GDS with KLayout |
| `make plots` | draws the datasheet plots doc/plot_*.png from the run in build/signoff/bafsett, after the layout picture |
| `make characteristics` | writes doc/characteristics.rst, the datasheet's table, from the run in build/signoff/bafsett |
| `make sweep` | runs the model bench at every corner, then the model over 256 gray levels at tt, ss_cold, ss_hot and ff_cold, writing doc/sweep.csv, doc/sweep.rst and doc/plot_sweep.png; not part of `make test` |
| `make branches` | supply branches and offset sensitivities at tt, for doc/corners.rst |
| `make blocks` | the comparator block bench, the comparator edge sensitivities and the 200 us supply ramp at every corner, for doc/corners.rst and the datasheet |
| `make pair`, `make crossed` | one configuration alone |
| `make test` | netlists, layout, unit tests, `signoff run` on every configuration, then prints signoff/pending |

`.ci/run` installs what is missing and calls `make test`. The last line of
each `signoff run` gives its verdict, and only SIGNOFF PASS is a sign-off.
SIGNOFF OPEN means that every failing item stands on signoff/pending.
signoff/pending also lists the targets beyond the specification that are not
met yet and the parts not built, under keys that no row carries, and `make
test` prints it. The branches bench has no row, so `signoff run` notes it as
not run; `make branches` runs it.

The plots are drawn from the settle and mismatch benches at tt and from the
offset and loop benches at the five locked corners. Each names its run folder,
the commit and the netlist in its lower right corner.
Benches run alone with `signoff sim` can be plotted with
`python3 -m bafsett.plots --run build/signoff/bafsett --bench-runs --out doc`,
which reads each bench from build/signoff/bafsett.sim.BENCH.

## Tools

| Tool | Use |
| --- | --- |
| signoff | the project's sign-off command, run on each configuration in signoff/ |
| xschem | netlists the leaf schematics |
| ngspice | every bench, through signoff |
| Magic | draws the input pair and extracts it (through signoff) |
| Netgen and KLayout | LVS and DRC through signoff; KLayout also renders the layout picture |
| SKY130A under PDK_ROOT | device models, xschem symbols and Magic technology |
| Python 3 with numpy, scipy, matplotlib, pytest | measurement package bafsett/, its tests and the datasheet plots |
| make, patch | build, and planting the faults in a copy |

## Tree

| Path | Contents |
| --- | --- |
| xschem/ | the five leaf schematics and their symbols |
| netlist/bafsett.spice | bafsett_core and bafsett, written by hand |
| layout/ | the input pair's Magic script and the picture script |
| bench/ | ngspice testbenches and the data-line model |
| bafsett/ | waveform extraction (settle, offset, idle, drive, dead zone), the command benches (headroom, sensitivity, branches, model), the model and its block runs, the gray-level sweep, and the generators of the datasheet's plots and table |
| signoff/ | configurations, the locked limits copy, and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet, design review, design failures, corners and matching, the layout picture (`make picture`), the datasheet plots plot_*.png (`make plots`), the characteristics table (`make characteristics`) and the gray-level sweep's results (`make sweep`) |
