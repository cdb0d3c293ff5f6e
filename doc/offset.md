# Offset

The comparator stores its own offset. Each of its two gain stages is zeroed in AZ with its gates on its own
outputs, behind its own coupling pair (1 pF at the inputs, 0.2 pF between the stages), so what is left of the
first stage's offset is the second stage's residue divided by the first stage's gain of about 6.5. The
equalizers on both stages' outputs let go before the gates join, so each auto-zero starts near balance. The
first build zeroed only its coupling capacitors' far plates, and its comparator offset (about 3.3 mV sigma)
entered PW twice: 2.2% FS sigma from the comparator alone.

## Results

All figures are at tt on the schematic, 20 fixed-seed mismatch samples, from the clean-clone CI run of
05f2b30 (2026-12-25), whose offset deck runs at trtol 14. The row offset is the larger end of the mean plus
or minus 3 sigma.

| bench | what it holds | mean | sigma | 3 sigma about the mean |
|---|---|---|---|---|
| offset (row offset) | the whole circuit converting r = 0 in its first converting frame | -0.00% FS | 0.32% FS | -0.95 to +0.95% FS |
| block_comparator (row comparator_offset) | the comparator alone on a triangle at the converting slope | -0.06% FS | 0.26% FS | -0.84 to +0.71% FS |

The first build read 7.06% FS on the same row. With PW edges still on the step grid (next section) the CI
runs of d1aeec6 and 629e82f read 1.51% FS with a sigma of 0.42, and the decks' older step settings 1.98% FS
with a sigma of 0.62: the grid hid part of the spread, which the refined edges now show. The CI run of
2c5739f, with the refined edges and the gate latch of before (doc/servo.md), read a mean of -0.08% FS and a
sigma of 0.64, and that of 97b5f3a, with the offset deck at trtol 7, +0.04 and 0.50: the looser step
control adds spread, and trtol 7 was given up for the CPU time (doc/design_notes.md). The CI run of 2835bab,
the last with the reset after the servo window ending at clock 18, read +0.10 and 0.65 (-1.84 to +2.05).

## Where it comes from

The comparator's share by the budget is 1.0% FS of 3 sigma, and it takes 0.77 (0.26 sigma). Taking the two
benches' draws as independent, the rest of the circuit gives sqrt(0.32^2 - 0.26^2) = 0.18% FS sigma, about
0.55% FS of 3 sigma against its share of 1.0, so the comparator now holds the larger part. With the reset
ending at clock 18 the rest gave 0.59% FS sigma. One sample was traced then (sample 1, 0.52% FS, own runs of
its deck with the comparator's nodes probed): the integrator's zero-crossing interval, taken from OUTP - OUTN
against its level at the end of AZ, read +0.46% FS of it, and the comparator added +0.05%. After the reset
opened the outputs moved 0.63 mV while the amplifier's 4.6 mV of input offset in that sample settled, and
the comparator had stored the level before that move. The reset and the auto-zero now end at clock 19, 3.5 T
after the servo current stops instead of 2.5 T, so less of that move is left, and sample 1 reads -0.26% FS. The C_C mismatch (0.13% FS at 3 sigma by the review's
hand estimate) and the switches' injection mismatch are smaller. Not run: a per-block mismatch run with the
other blocks matched, which the sign-off command's samples do not offer.

## Time step

The whole-circuit benches take steps of up to 100 ns. The comparator's CMP driver is made of long devices
so that CMP's edges last tens of ns: with a minimum-length driver the step control crossed each edge in one
step, the PW edges landed on the step grid, and the offset deck without mismatch read +0.008% FS at 100 ns,
+0.33 at 50 ns, +0.142 at 20 ns and +0.144 at 10 ns. With the long driver the same deck reads -0.068% FS at
100 ns and -0.044 at 20 ns. With mismatch a reading still moves with the step: sample 1 read +0.52% FS at
100 ns and +0.31 at 20 ns (own ngspice runs of that sample's deck, tt). The move sits in the comparator's
decision chain, whose internal nodes carry less charge than the step control's charge tolerance; a 20 ns
step costs 1.7 times the CPU time of every whole-circuit run and is not taken, so the offset row's sigma
holds that much step noise.
Probing a convert run showed the mechanism: the set-reset latch can trip a step early while o is still
0.3 V above its threshold, because o and ob carry less charge than the step control's tolerance. Loading
them with 20 fF removed the step noise but doubled the comparator's mismatch spread, so it was not kept
(doc/design_notes.md). With trtol 7 and a charge tolerance of 1e-15, sample 19 read +0.19% FS against
+0.51 in a reference run at reltol 1e-4 and a charge tolerance of 1e-16, where the old settings read +0.57
(own ngspice runs of that sample's deck). The decks now run at trtol 14 with the same charge tolerance, and
CMP still falls within one accepted step, so each PW edge lands on the step grid and a sample carries up to
one 100 ns step (0.64% FS) of quantisation (doc/design_notes.md); the offset bench keeps the 100 ns cap for
its CPU time.
That quantisation is gone: each whole-circuit bench now posts a breakpoint every 10 ns while the
comparator's output stage turns over (benches/include/refine.spice, doc/design_notes.md), so a PW edge lies
within a few ns of where the circuit puts it, and the sigma above holds the circuit's spread with little
step noise in it.
