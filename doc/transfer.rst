Transfer of the heads
=====================

The head compresses the input span, -0.3 V to VDD + 0.3 V, into the follower's window by the gain g
of the charge sharing, and C3 carries the result from cycle to cycle:

    V3[n] = a V3[n-1] + (1 - a) (g VIN + (1 - g) VBIAS) + offset

The offset is what the switches add above the recursion, mostly charge injected when S1, S3 and the
share switches open. The span rows hold when V3 at both span ends stays inside the window of the
follower, and the gain row holds the spread of g over the mismatch samples.

Transfer bench
--------------

``bin/leymo bench transfer`` is a command bench of both sign-off configurations. Sign-off hands it
the extracted ``sampling_head`` and ``head_amp`` together, and runs it at the three corners and for
40 mismatch samples at tt.

The window comes from ``head_amp`` alone, in a deck of its own: IN is swept from 0 to VDD in 240
steps with the follower loaded by its mirror at the bench's 10 uA, and the window is the range
around the peak where the incremental gain stays at or above 90% of the peak. Its top is capped at
VDD, and ``window_capped`` says whether the cap or a measured shoulder sets it. In a sample the
follower of ``head_amp`` has its own mismatch draw, which stands for the follower inside the head.

The head is then clocked at 500 MHz at five levels evenly spread over the span (a mismatch sample
visits only the two span ends). Each level is a transient of its own that starts in track with
``.ic`` on A (VIN), B (VBIAS), G and P (VIN plus the sized boost), Q (VIN), GS (0) and
C. C starts at the level's predicted value moved a tenth of the predicted output span towards the
middle of the span. The clock then runs four cycles, and C is read in the middle of each track
phase, where it is held. The first share after the start is disturbed by the start itself, so
V3 is the fixed point of the recursion through the last three readings:

    a = (r4 - r3) / (r3 - r2),  V3 = r4 + (r4 - r3) a / (1 - a)

When the ratio a lies outside 0 to 0.95 the last reading stands, and
the level counts as settled only when its last step is under 2 mV. At the top of the span the
readings of both heads rise for two cycles and then drift by 0.5 mV to 0.8 mV a cycle, a slower
settling of some other part of the head that has not been traced yet, so the four cycles leave V3 there uncertain by a few mV. A level that swings by
more, or that never moves from its displaced start (a head whose share never closes), is marked
``geometric_N = 0``; when that happens at an outermost level, both span ends are printed on the
wrong side of the driven range, so that both span rows fail rather than the bench. VOUT goes through
the same extrapolation.

``gain`` is the slope of V3 between the two outermost levels, and ``span_low_v`` and
``span_high_v`` are the inputs at which that line meets the window's bottom and top. VIN is never
driven past the span, so a span end outside the driven range is an extrapolation, and a span end
inside it means that V3 leaves the window there. ``span_low_v`` passes by being negative, so the
configurations list it under ``as_printed``. The bench also prints V3 and VOUT at each level, the
ratio a, ``gain_out`` (VIN to VOUT), ``bow_mv`` (the largest distance of an inner level from the
line through the outermost two) and ``offset_mv``, V3 at mid-span less the recursion's value with
the sized g and the bench's VBIAS. It ends with its simulated ns and ngspice CPU seconds.

The fixed point, the span ends and the start are product code with tests in
``tests/transfer.test``: an exact recursion, a disturbed first reading, a sequence that stands
still, swings or settles too slowly, a line that meets the window inside and outside the driven
range, levels in either order, a V3 that does not rise, and missing or garbled levels. An ideal
stand-in head (``tests/cases/transfer/ideal_head.spice``, ideal switches, C1 = C2 = 100 fF,
C3 = 200 fF and a follower of slope 0.8 from 0.6 V to 1.5 V) is held against its hand values:
g = 0.5, a = 0.5 and, with VBIAS = 1.0 V, a span from 0.2 V to 2.0 V. A stand-in whose share never
closes gets an empty span and no crash.

Cost
----

A first version swept the follower in the same deck as the clocked head. Every point of the sweep
then solved the whole head, and with the SKY130 mismatch models that took 45.7 s of the 57 s of one
sample (core 7 of the 8-core machine, while other runs shared it). The follower is now swept in a
deck of its own, and a SKY130 sample took 11.9 s of ngspice CPU time.

The SKY130 models need ngspice's ``hsa`` compatibility mode, which sign-off's own ``.spiceinit``
sets. Without it the same sample ran in half the time, but C at the end of the run at 2.1 V came out
2.5 mV lower, so the bench keeps sign-off's setting.

KLU gave the same V3 readings as the default solver on the extracted SG13G2 head at tt to 10 uV, at
-0.3 V and at 1.5 V, in 8.4 s against 14.5 s, so the transfer bench uses KLU on both kits.
