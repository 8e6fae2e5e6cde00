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
zone of about 90 mV both comparators hold their auxiliary devices off, so a
settled buffer is a quiet class-A amplifier whose offset the main loop alone
sets.

A 1.5 pF capacitor on each auxiliary gate ramps the boost over about 0.1 us,
so the pin's lift couples little charge into o1 through the 1.5 pF Miller
capacitor and its 6.5 kohm nulling resistor. Two clamps on o1, each a small comparator against a replica of
M6, act only while o1 is far from its settled level. The low clamp keeps M6
conducting while the rising boost holds o1 down, and the high clamp bounds
M6 when the pin is pulled up. Both carry a few nanoamperes when settled.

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
      |   |    +------------+        | o1 clamps      |   |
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
| bafsett_output_stage | xschem leaf | vdd vss vbp vbn o1 out |
| bafsett_comparators | xschem leaf | vdd vss vbp vbn in sense up_n dn |
| bafsett_auxiliary | xschem leaf | vdd vss up_n dn out |

## Results

The table is build/signoff/bafsett/spec/table.md from `make signoff`
(`signoff run` on each configuration in signoff/, signoff 1.6c) at commit
55acafa on 2026-12-20. Every row is judged at the five locked corners (tt;
ss at 4.5 V, 105 C and -40 C; ff at 5.5 V, -40 C and 105 C) on the
capacitance-only extraction of the drawn input pair, with the other four
leaves as schematics. signoff's status column reads "met on the schematic"
because those four leaves are not drawn. The run ended SIGNOFF PASS for
signoff/bafsett.toml, signoff/bafsett_crossed.toml and
signoff/bafsett_input_pair.toml, and every planted fault was caught.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Rising settling, 0.5 V to 2.8 V, to within 10 mV at the pin | at most 3.5 | 1.378 | us | ss_cold | met |
| Falling settling, 2.8 V to 0.5 V, to within 10 mV at the pin | at most 3.5 | 0.552 | us | ss_hot | met |
| Systematic offset magnitude, input 1.0 V to 2.5 V | at most 3 | 0.031 | mV | ff_cold | met |
| Systematic offset magnitude, input 0.2 V to VDD - 1.6 V | at most 12 | 0.068 | mV | ss_hot | met |
| Random offset sigma, input 2.5 V | at most 3 | 1.094 | mV | tt, 30 samples | met |
| Random offset sigma, input 2.5 V (stretch) | at most 1.5 | 1.094 | mV | tt, 30 samples | met |
| Main-loop phase margin with the line load | at least 50 | 69.4 | deg | ff_hot | met |
| Pin error 40 us after the supply ramp starts | at most 12 | 0.037 | mV | ff_cold | met |
| Supply current, settled, 5 V and 27 C | at most 400 | 276.9 | uA | tt | met |
| Auxiliary-device current when settled | at most 1 | 0.015 | uA | ff_hot | met |
| Auxiliary-device current when settled, every mismatch sample | at most 1 | 0.00008 | uA | tt | met |
| Pin error at the end of each 10 us line, typical | at most 12 | 0.033 | mV | tt | met |
| Pin error at the end of each 10 us line | at most 12 | 0.061 | mV | ss_hot | met |
| Model rising settling time against transistors | at most 15 | 0.84 | % | tt | met |
| Smaller dead-zone edge of both comparators (project row) | at least 60 | 73.6 | mV | ff_cold | met |
| Smaller dead-zone edge of the model's comparators (project row) | at least 60 | 73.4 | mV | ff_cold | met |
| Predicted random offset sigma (project row) | at most 1.2 | 1.140 | mV | ss_cold | met |
| Least Vds - Vdsat of the main pair at 0.2 V (project row) | at least 50 | 249.9 | mV | ff_hot | met |
| Least Vds - Vdsat of the comparator pairs at 0.2 V (project row) | at least 50 | 256.6 | mV | ff_hot | met |

The same run printed the design figures below, which no row judges. They are
read against the targets of the design review (doc/design_review.rst).

| Figure | tt | Range over the five corners |
| --- | --- | --- |
| settle.overshoot_mv, rising edge | 4.9 | 1.5 to 9.7 |
| settle.fall_overshoot_mv, falling edge | 1.5 | 0.9 to 2.3 |
| settle.overlap_ua, opposite auxiliary device | 0.0001 | up to 0.014 |
| settle.m6_peak_ua / m6_settled_ua, during the rising boost | 34 / 169 | 31 to 42 / 165 to 175 |
| settle.m6_least_ua, at the rising handover | 15.1 | 13.3 to 18.2 |
| idle.clamp_na, both o1 clamps settled | 1.3 | up to 3.7 |
| loop.ugf_mhz, five levels | 7.2 to 10.0 | 5.3 to 13.7 |
| loop.pm_handover_deg, 128 uA drawn at the line's end | 65.3 | 60.9 to 71.3 |
| loop.boost_pm_deg, 0.5 mA drawn at the pin | 83.4 | 77.4 to 92.0 |
| deadzone.rise_edge_mv / fall_edge_mv | 93.7 / 91.7 | 73.7 to 114.3 / 73.6 to 109.6 |
| model.rise_us / fall_us | 1.28 / 0.64 | 1.18 to 1.38 / 0.59 to 0.67 |
| model.fall_error_pct, against the transistor run | 25.8 | 15.9 to 36.9 |
| model.offset_wide_mv / offset_sigma_mv | 0.019 / 1.08 | up to 0.085 / 1.05 to 1.13 |
| model.noise_uv, 1 kHz to 1 GHz, estimate from .noise | 136 | 125 to 146 |

The rising edge settles in 1.2 to 1.4 us. M6 no longer fights the boost, and
the approach after the boost is set by M7's 169 uA into the line and by the
dead zone. M6 holds a seventh to a tenth of its settled current at the
handover, below the fifth that the design review aims at, because a clamp
referenced at a fifth acts in the loop bench's handover case.
doc/corners.rst gives the crossings, the headroom at 0.2 V, the offset
sensitivities and the supply branches. doc/datasheet.rst is the datasheet,
with the electrical characteristics over the corners, the model and the
porting note from the 0.35 um original.

## Model

bafsett/model.py is the buffer as its node equations, with every current and
capacitance taken from block runs at the corner (bafsett/blocks.py). The
command bench `model` (bafsett/modelbench.py) makes those runs, one transistor
run of the settle bench, and prints the model's settling, offsets, random
offset, loop margin, noise estimate and slewing figures beside
rise_error_pct. The rising time agrees with the transistors within 0.84% at
tt and within 8.0% at the other corners. The falling time reads 16% to 37%
slow, because the model keeps the high o1 clamp and the comparators static
(doc/datasheet.rst says where the two differ). `make sweep` runs the model
over 256 gray levels outside CI, and doc/sweep.rst records the result.

## Configurations

| Configuration | Kind | What it judges |
| --- | --- | --- |
| signoff/bafsett.toml | models | every locked row (signoff/bafsett.limits.toml) and the project rows at the five locked corners, with two planted circuit faults: the rising dead zone collapsed (caught by aux_idle) and the falling pull mirror drawn even (caught by the model's dead-zone row) |
| signoff/bafsett_crossed.toml | models | the locked rows' limits and the project rows at the crossings fs_hot_high, fs_hot_low and tt_rc_low_cold_low, and a 30-sample dead-zone row at ff_cold |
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
| `make pair`, `make crossed` | one configuration alone |
| `make test` | netlists, layout, unit tests, `signoff run` on every configuration, then prints signoff/pending |

`.ci/run` installs what is missing and calls `make test`. The last line of
each `signoff run` gives its verdict, and only SIGNOFF PASS is a sign-off.
SIGNOFF OPEN means that every failing item stands on signoff/pending, which is
empty now that every row is met and every part is built. The
branches bench has no row, so `signoff run` notes it as not run; `make
branches` runs it.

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
