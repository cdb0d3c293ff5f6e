# Design notes

Each entry is a failure met while designing, with its cause and the fix.

## Comparator coupling capacitors were 0.1 pF
The comparator's AC-coupling capacitors were drawn 6.92 um square, which is 0.1 pF, against the 1 pF that the
noise budget and the comment asked for. The side had been computed for 100 fF. The charge amplifier's block
bench caught it when it read the comparator as its load. Both are now 22.2 um square (1 pF).

## Wide single-finger mirrors missed their ratio
A mirror output drawn as one finger of W = k um carried 20 to 45% off k unit currents, because narrow and wide
devices fall in different model bins. Currents that set ratios are now built from unit fingers.

## Bias line kicked by the common-mode refresh
The charge amplifier's common-mode refresh capacitors land on VBN at each reset edge. With only gate
capacitance on it, VBN jumped 9 mV for about 1 us at every reset and 180 mV at the first one, and VBP followed.
VBN and VBP now carry 1.8 pF each in the bias generator.

## A time-derivative source made a useless bench sensor
The first bench sensor was a B-source with I = ddt(C(t) V). ngspice diverged on it at the first edge
(1e52 V). The sensor now uses charge-form capacitors (Q = C(t) V), which conserve charge when the ratio or
the parasitic steps; a floating-node test gave the expected voltage to five digits.

## Noise bench missed the charge amplifier's file
The noise bench used only the split amplifier (chargeamp_ota and chargeamp_fb through the shared
configuration include). The sign-off command brings a cell's file into a run only for an instance of the
cell itself, so the run stopped on an unknown subcircuit. The bench now also holds one whole chargeamp in
reset, which also gives the amplifier's supply current.
