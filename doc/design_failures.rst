Design failures
===============

Each entry records a failure met while designing, its cause and its fix.

Unconnected vbp line
--------------------
The first bias netlist had no device on vbp, so every PMOS mirror gate
floated and the operating point failed with a singular matrix. The reference
diode now drives vbp through a 5 kohm high-resistance poly resistor, which
with the mirror gates also filters the bias line.

Auxiliary pull-up on when settled
---------------------------------
With L = 2 current sources the rising comparator's 1 uA standing push was
lost to channel-length modulation. The comparator tails ran 10% above the
push at 3 V of drain voltage, and the auxiliary PMOS conducted 76 uA with
the pin settled at 0.5 V. The comparator sources and diodes were lengthened
to L = 8.

Dead zone narrow at the bottom of the range
--------------------------------------------
The first comparators compared each pair current with a fixed standing
current. The tail current falls as the input rises, so the dead-zone edge
moved by about 50 mV over the input range and the rising edge was 28 mV at
0.2 V input on the typical corner, below the settled offset stack. Each
comparator now compares one pair current with 1.2 times (rising) or 1.3
times (falling) the other, plus 1 uA, so the edge scales with the tail. The
poly between the sources was raised to 60 kohm to bring the edge to about
80 mV. The falling ratio is larger because its fold mirror runs at a higher
drain voltage than its diode.

Settling extractor read the next edge
-------------------------------------
The settle extractor took the final value at the next input crossing, by
which time the boost had already moved the pin, and it refused the rising
edge as one the pin did not follow. The final value is now read 50 ns before
the next crossing, and tests/cases/settle_early_pin.txt covers the case.
