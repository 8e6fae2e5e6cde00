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
zone of about 80 mV both comparators hold their auxiliary devices off, so a
settled buffer is a quiet class-A amplifier whose offset the main loop alone
sets.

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

The table is build/signoff/bafsett/spec/table.md from `make test` (that is
`signoff run signoff/bafsett.toml`, signoff 1.6c) at commit 191066c on
2026-12-20. A run of `.ci/run` in a clean clone at commit aa533bb, after the
loop bench was restructured and the power-up overlap window was widened from
the 20 us supply ramp to the 40 us start-up check, gave the same table and
the same design figures. Every figure comes from the schematic netlists of all five leaves
at the five locked corners (tt; ss at 4.5 V, 105 C and -40 C; ff at 5.5 V,
-40 C and 105 C). No layout is drawn yet. The run ended SIGNOFF OPEN, with the
model row and the unbuilt parts on signoff/pending.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Rising settling, 0.5 V to 2.8 V, to within 10 mV at the pin | at most 3.5 | 1.097 | us | ss_cold | met on the schematic |
| Falling settling, 2.8 V to 0.5 V, to within 10 mV at the pin | at most 3.5 | 0.538 | us | ss_hot | met on the schematic |
| Systematic offset magnitude, input 1.0 V to 2.5 V | at most 3 | 0.651 | mV | ss_hot | met on the schematic |
| Systematic offset magnitude, input 0.2 V to VDD - 1.6 V | at most 12 | 2.101 | mV | ss_hot | met on the schematic |
| Random offset sigma, input 2.5 V | at most 3 | 2.095 | mV | tt, 30 samples | met on the schematic |
| Random offset sigma, input 2.5 V (stretch) | at most 1.5 | 2.095 | mV | tt, 30 samples | missed (stretch) |
| Main-loop phase margin with the line load | at least 50 | 82.7 | deg | ff_hot | met on the schematic |
| Pin error 40 us after the supply ramp starts | at most 12 | 0.651 | mV | ss_hot | met on the schematic |
| Supply current, settled, 5 V and 27 C | at most 400 | 319.1 | uA | tt | met on the schematic |
| Auxiliary-device current when settled | at most 1 | 0.046 | uA | ff_hot | met on the schematic |
| Auxiliary-device current when settled, every mismatch sample | at most 1 | 0.0003 | uA | tt | met on the schematic |
| Pin error at the end of each 10 us line, typical | at most 12 | 0.584 | mV | tt | met on the schematic |
| Pin error at the end of each 10 us line | at most 12 | 2.101 | mV | ss_hot | met on the schematic |
| Model rising settling time against transistors | at most 15 | | % | | not measured (pending) |
| Smaller dead-zone edge of both comparators (project row) | at least 60 | 70.3 | mV | ff_hot | met on the schematic |

The same run printed the design figures below, which no row judges. They are
read against the targets of the design review (doc/design_review.rst).

| Figure | tt | Range over the five corners |
| --- | --- | --- |
| settle.overshoot_mv, rising edge | 1.6 | 0.54 to 2.6 |
| settle.overlap_ua, opposite auxiliary device | 0.0003 | up to 0.063 |
| settle.m6_peak_ua, during the rising boost | 437 | 379 to 519 |
| loop.ugf_mhz, five levels | 3.1 to 4.9 | 1.9 to 6.8 |
| loop.pm_handover_deg, 128 uA drawn at the line's end | 85.7 | 81.5 to 91.2 |
| loop.boost_pm_deg, 0.5 mA drawn at the pin | 103.9 | 96.6 to 110.9 |
| idle.powerup_overlap_ua | 0.0046 | up to 0.041 |
| deadzone.rise_edge_mv / fall_edge_mv | 86.2 / 100.2 | 70.3 to 99.0 / 80.7 to 115.0 |

## Use

| Command | What it does |
| --- | --- |
| `make` | netlists the leaves into build/netlist and runs the drive bench at tt |
| `make test` | netlists, unit tests, `signoff run signoff/bafsett.toml`, then prints signoff/pending |

`.ci/run` installs what is missing and calls `make test`. The last line of
`signoff run` gives the verdict, and only SIGNOFF PASS is a sign-off.
SIGNOFF OPEN means that every failing item stands on signoff/pending.

## Tools

| Tool | Use |
| --- | --- |
| signoff | the project's sign-off command, run on signoff/bafsett.toml |
| xschem | netlists the leaf schematics |
| ngspice | every bench, through signoff |
| SKY130A under PDK_ROOT | device models and xschem symbols |
| Python 3 with numpy, scipy, pytest | measurement package bafsett/ and its tests (matplotlib is installed for plots) |
| make, patch | build, and planting the fault in a copy |

## Tree

| Path | Contents |
| --- | --- |
| xschem/ | the five leaf schematics and their symbols |
| netlist/bafsett.spice | bafsett_core and bafsett, written by hand |
| bench/ | ngspice testbenches and the data-line model |
| bafsett/ | waveform extraction (settle, offset, idle, drive, dead zone) |
| signoff/ | configuration, the locked limits copy, and the pending list |
| tests/ | unit tests, their waveforms in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table and design failures |
