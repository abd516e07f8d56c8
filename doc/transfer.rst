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

``bin/leymo bench transfer --kit KIT`` is a command bench of both sign-off configurations. Sign-off hands it
the extracted ``sampling_head`` and ``head_amp`` together, and runs it at the three corners and for
40 mismatch samples at each of them.

The window comes from ``head_amp`` alone, in a deck of its own: IN is swept from 0 to VDD in 240
steps with the follower loaded by its mirror at the bench's 10 uA, and the window is the range
around the peak where the incremental gain stays at or above 90% of the peak. Its top is capped at
VDD, and ``window_capped`` says whether the cap or a measured shoulder sets it. In a sample the
follower of ``head_amp`` has its own mismatch draw, which stands for the follower inside the head.

The head is then clocked at 500 MHz at five levels evenly spread over the span (a mismatch sample
visits only the two span ends). Each level is a transient of its own that starts in track with
``.ic`` on A (VIN), B (VBIAS), G and P (VIN plus the sized boost), Q (VIN), GS (0) and
C. C starts at the level's predicted value moved a tenth of the predicted output span towards the
middle of the span. The clock then runs six cycles, and C is read in the middle of each track
phase, where it is held. The first share after the start is disturbed by the start itself, so
V3 is the fixed point of the recursion through the last three readings:

    a = (r6 - r5) / (r5 - r4),  V3 = r6 + (r6 - r5) a / (1 - a)

When the ratio a lies outside 0 to 0.95 the last reading stands, and
the level counts as settled only when its last step is under 2 mV. At VDD + 0.3 V on SG13G2 the
first share lifts V3 above its settled value, and it then falls by a ratio near 0.95 for two or three
cycles before the ratio drops to about 0.72, so the last three readings of six lie past that slow
start. In eight samples run with eight cycles (SG13G2 at each corner, SKY130 at ss_cold), the gain
moved from that of six cycles by a spread of 0.004% to 0.011% from sample to sample (the study of
commit "Transfer bench at a 12.5 ps step and six cycles a level, ..."). A level that swings by
more, or that never moves from its displaced start (a head whose share never closes), is marked
``geometric_N = 0``; when that happens at an outermost level, both span ends are printed on the
wrong side of the driven range, so that both span rows fail rather than the bench. VOUT goes through
the same extrapolation.

Every transient runs at a largest time step of 12.5 ps (``--step`` sets another). The gain of a
sample is the difference of two fixed points over the span, so 0.2 mV at one level moves it by
about 0.1% of itself, and an integrator error that differs from sample to sample enters the
gain_mismatch row as mismatch. ``tests/transfer_step.test`` holds the step: sign-off runs seeds 1
to 8 at tt on each extracted head at the bench's step (``signoff sim``), the same headers and cells
run again at half the step, and both the sigma over mean of the gain at the two steps and the spread
of the change from one step to the other must lie within a tenth of the row's limit, 0.05
percentage points. A change that is the same in every sample does not enter the row and is only
printed. In the 8-core run of ``.ci/run`` at commit "Documents: the clock and source the figures hold
for, ..." it gave 0.220% at 12.5 ps against 0.229% at 6.25 ps on SKY130 and 0.510% against 0.507% on
SG13G2, with changes that spread by 0.011% and 0.009% from sample to sample, for 12.3 CPU-minutes of
ngspice.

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

Results
-------

The figures are from ``signoff run`` on both configurations, started at commit "Transfer bench at a
12.5 ps step and six cycles a level, ..." (8 cores, 4 for each configuration, both at once).

.. list-table::
   :header-rows: 1

   * - Kit, corner
     - window
     - V3 at -0.3 V, mid-span, VDD + 0.3 V
     - gain
     - span ends
     - offset at mid-span
     - bow
   * - SKY130 tt
     - 0.879 V to 1.800 V
     - 1.217, 1.456, 1.689 V
     - 0.197
     - -2.019 V, 2.664 V
     - 197.1 mV
     - 4.9 mV
   * - SKY130 ff_hot
     - 0.848 V to 1.800 V
     - 1.259, 1.485, 1.704 V
     - 0.185
     - -2.517 V, 2.618 V
     - 225.9 mV
     - 4.0 mV
   * - SKY130 ss_cold
     - 0.911 V to 1.800 V
     - 1.173, 1.440, 1.685 V
     - 0.214
     - -1.525 V, 2.637 V
     - 180.8 mV
     - 11.3 mV
   * - SG13G2 tt
     - 0.389 V to 1.200 V
     - 0.547, 0.826, 1.079 V
     - 0.296
     - -0.832 V, 1.908 V
     - 36.3 mV
     - 18.6 mV
   * - SG13G2 ff_hot
     - 0.314 V to 1.200 V
     - 0.550, 0.819, 1.084 V
     - 0.297
     - -1.095 V, 1.890 V
     - 29.8 mV
     - 5.8 mV
   * - SG13G2 ss_cold
     - 0.457 V to 1.200 V
     - 0.541, 0.829, 1.057 V
     - 0.287
     - -0.593 V, 1.999 V
     - 39.3 mV
     - 42.2 mV

Every window top is the VDD cap. Each corner also runs 40 mismatch samples, and the gain_mismatch
row holds the sigma over mean of their gain at each corner:

.. list-table::
   :header-rows: 1

   * - Gain, sigma over mean of 40 samples
     - tt
     - ff_hot
     - ss_cold
   * - SKY130
     - 0.195%
     - 0.141%
     - 0.379%
   * - SG13G2
     - 0.587%
     - 0.319%
     - 0.989%

The limit is 0.5%. It is met on SKY130 at every corner and on SG13G2 at ff_hot only, and the SG13G2
row stands in ``signoff/pending``. At ss_cold S3 does not finish the preset of B within the track
phase, so the gain there follows the length of that phase. Over the 40 samples at tt, where the span
rows hold every sample, the SKY130 span ends lie from -2.065 V to -1.970 V and from 2.659 V to
2.674 V, and the SG13G2 ends from -0.849 V to -0.811 V and from 1.882 V to 1.932 V. The span rows
and their 40-sample rows are met on both kits. The hand analysis predicts 0.14% and 0.26% from the
MIM matching of C1 and C2. It takes the kit's matching figure, which is the sigma of the difference
of a pair of plates, as the sigma of one unit, so these predictions are a factor of sqrt(2) high.
The measured spread on SG13G2 is well above them and has not been traced.

The gain from VIN to V3 is 0.18 to 0.21 on SKY130 and 0.28 to 0.30 on SG13G2, against the sized g of
0.305 and 0.350, and the bow is now small on SKY130 at tt and ff_hot, so the head there is linear
with a lower gain. The shortfall has not been traced; the nets that hold a preset in track besides B
(N at VCLAMP, with the junctions of S2a, S2b and S6) act as part of C2 and are not all in the
sizing's CpB, which is one candidate.

The share bootstrap raised the offset at mid-span on SKY130 to 181 mV to 226 mV, after 86.6 mV to
103.7 mV had been fed back into VBIAS. VBIAS was not fed again, so V3 at mid-span sits about 102 mV
above the centre of the sized window at tt. The span ends at the corners and in the samples at tt
keep at least 0.51 V of margin on SKY130 and 0.29 V on SG13G2.

The planted fault ``c2_removed`` is caught on SG13G2, where its span_low is -0.428 V, -0.643 V and
-0.219 V (tt, ff_hot, ss_cold) in the runs of Results. On SKY130 it is not caught: span_low with the
fault is -1.092 V, -1.489 V and -0.740 V in the same runs, because the offset that the share
bootstrap raised keeps V3 high. There the
fault pushes V3 out at the top instead (span_high 1.770 V at ff_hot against 2.1 V), which the
fault's span_low entry does not look at. It stands in ``signoff/pending`` as a listed miss. On the
heads of commit "Offset of V3 above the recursion fed back into VBIAS once; ..." it was caught on
both kits (SKY130 span_low -0.065 V at tt and 0.245 V at ss_cold), and before the offset was fed
back the SG13G2 fault was not caught (span_low -0.397 V at ss_cold, ``signoff run --only faults`` at
commit "Transfer bench: follower swept in a deck of its own, ...").

Cost
----

A first version swept the follower in the same deck as the clocked head. Every point of the sweep
then solved the whole head, and with the SKY130 mismatch models that took 45.7 s of the 57 s of one
sample (sample 1 of the first ``signoff sim`` of the transfer bench, on the SKY130 head that commit
"Transfer bench: follower swept in a deck of its own, ..." still has, rerun alone on core 7 of the
8-core machine while other runs shared it). With the
follower in a deck of its own the same sample took 11.9 s of ngspice CPU time.

The SKY130 models need ngspice's ``hsa`` compatibility mode, which sign-off's own ``.spiceinit``
sets. Without it the same sample ran in half the time, but C at the end of the run at 2.1 V came out
2.5 mV lower, so the bench keeps sign-off's setting.

KLU gave the same V3 readings as the default solver to 10 uV on the extracted SG13G2 head of commit
"Clocked check holds the drive of G after a third of track; ..." at tt, at -0.3 V and at 1.5 V, in
8.4 s against 14.5 s (own deck of four cycles a level), so the transfer bench uses KLU on both kits.

In the sign-off runs of Results a SKY130 sample took 15.0 s, 18.8 s and 16.0 s of ngspice CPU time
on average at tt, ff_hot and ss_cold (1,990 s for the 120) and a corner 30 s to 34 s; an SG13G2
sample took 10.5 s, 12.2 s and 14.1 s (1,475 s for the 120) and a corner 24 s to 26 s. A corner
simulates 60.5 ns and a sample 24.2 ns, so the bench adds 3,086 head-ns a kit. The bench also
spends under a second of Tcl time a run, because the sizing that it needs is kept in
``build/KIT/sizing.tcl`` while it is newer than every file the sizing reads; sizing anew takes 5 s
to 6 s.

Offset above the recursion
--------------------------

The switches add an offset to V3 that the hand analysis first covered with 8 mV (SKY130) and 6 mV
(SG13G2) of injection in the margin. The transfer bench prints it at mid-span as ``offset_mv``, and
on the extracted heads of commit "Transfer bench: follower swept in a deck of its own, ..." it was
86.6 mV, 103.7 mV and 86.6 mV on SKY130 and 34.5 mV, 28.9 mV and 47.9 mV on SG13G2 (tt, ff_hot and
ss_cold, ``signoff sim`` of the transfer bench on both configurations). The least and greatest go
into ``specs/head.tcl`` as ``measured_offset_low_mv`` and ``measured_offset_high_mv``. The sizing
takes their middle out of VBIAS, ``(Wc - g Sc - offset) / (1 - g)``, and keeps only half their
range in the margin in place of the injection term, and it prints both. VBIAS went from 1.553 V to
1.416 V on SKY130 and from 0.947 V to 0.892 V on SG13G2. On SG13G2 the wider margin changed the
unit of C1 and C2 and with it the layout. After the feedback the bench measures offsets of 85.6,
107.3 and 69.1 mV (SKY130) and 30.1, 25.0 and 38.2 mV (SG13G2), and V3 at mid-span at tt lies within
10 mV of the centre of the sized window (1.354 V and 0.828 V), in the sign-off runs at commit
"Offset of V3 above the recursion fed back into VBIAS once; ...".

Share half
----------

The clocked check holds A - C at the falling edge of SHR below 1% of the step shared at every
corner and level (``share_error``). The share switches S5, S2a, S2b and S4 take their gate from the
share bootstrap, GS. Its bottom plate QS was lifted to VDD by MSI, an NMOS gated by GS itself, which
stopped a threshold and its body effect short: on the extracted SKY130 head of commit "Clocked
check holds the drive of G after a third of track; ..." at ss_cold (own decks at -0.3 V, 0.9 V and
2.1 V) QS reached only 1.47 V to 1.59 V and GS ended the share at 2.56 V to 2.68 V against the
3.04 V that the sizing predicts. S2a, an NMOS alone, then had almost no drive near the top of the window, and the share
stopped with A well above C (101.5% of the step at ss_cold, 1.7 V, on SKY130; 74.8% on SG13G2).

MSI is now a PMOS on SHRB, so QS goes all the way to VDD, and S2a on SKY130 is 8 um wide in place of
4 um (its leakage shift of A rises from 0.33 mV to 0.52 mV of the 1 mV budget). GS then ends the
share at 2.93 V to 2.97 V on SKY130 and 1.89 V to 1.94 V on SG13G2 (own decks on the extracted heads
of this release, six cycles at -0.3 V and VDD + 0.3 V at each corner). The sizes are those that the sizing gives for
the NMOS lift it still models; its predicted GS and share rise are those of that model.

A higher GS meets the voltage rating only in part. With C at the bottom of the window S4 must stay
within 1.1 VDD, so GS may reach at most 2.889 V on SKY130 and 1.776 V on SG13G2, and the sizing
prints that bound as the budget ``share_gate_stress``. In the decks above V3 never went below about
1.0 V on SKY130, and the largest GS - C was 1.78 V against 1.98 V. On SG13G2 it was 1.51 V against
1.32 V, and GS - A reached 1.68 V at ss_cold with VIN at -0.3 V, against VDD + 0.3 V = 1.5 V for a
terminal tied to VIN, so finding H5 stands there. The device-voltage report is not written yet.

The sizing's share time constant uses the measured GS (``measured_gs_v``, 2.943 V and 1.921 V, the
least at ss_cold). Each attempt below was run on the extracted head by ``signoff run --only spec``
or ``signoff sim ... track`` on a tree with the change applied, and each is reproduced by a patch
in ``studies/share/``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Share error and other figures, extracted heads
     - Outcome
   * - 1. QS lifted by a PMOS on SHRB, Cs cut to 193 fF so that GS stays under 2.889 V, an 8 um
       PMOS at L 0.5 um on S2a, S2b and S4 at 6/12 um, SKY130 only (``share_lift.patch``)
     - 0.13% to 0.66% at ss_cold on the schematic with lumped wiring; on the extracted head 3.4% to
       13.9% at tt and 23.6% to 51.7% at ss_cold, tracking error 1.84% at tt
     - not kept: GS stalled at 1.75 V to 1.88 V while PS reached 2.5 V, because with the small Cs the
       charge left on it is also all the drive of MST
   * - 2. Only a PMOS on S2a (A to N, gate SHRB), 4 um at L 0.35 um, SKY130 only (``s2a_pmos.patch``)
     - 0.56, 0.74, 1.01, 1.07, 0.10, 8.0 and 4.5% at tt from -0.3 V to 2.1 V; 4.5% to 36% at ss_cold;
       tracking error 1.93% at tt and 2.31% at ff_hot at 1.3 V; layout 4,128 um2
     - not kept: over the area limit, and the tracking error, met before, is missed
   * - 3. QS lifted by a PMOS on SHRB with every size kept; then also S2a at 8 um on SKY130
     - with S2a at 4 um (SKY130): at most 1.0% from -0.3 V to 1.3 V at every corner, 3.3% and 7.5% at
       1.7 V and 2.1 V at tt, 13.2% and 17.6% at ss_cold. With S2a at 8 um, in the sign-off runs of
       Results: SKY130 at most 1.1% from -0.3 V to 1.3 V, then 1.4% and 1.7% at tt, 3.2% and 0.3% at
       ff_hot, 7.4% and 8.6% at ss_cold; SG13G2 at most 1.0% from -0.3 V to 0.9 V, then 3.9% and
       14.6% at tt, 1.7% and 4.7% at ff_hot, 12.8% and 41.6% at ss_cold. Tracking error at most
       0.76% and 0.93%, bandwidth at least 2.80 GHz and 2.54 GHz, SKY130 layout 3,937.4 um2
     - kept in this release
   * - 4. The sizing's model changed to the PMOS lift, so that the sizes follow the circuit, with S2a
       at 4 um (``lift_model.patch``)
     - SKY130 22% at 2.1 V at tt and 62% at ss_cold; SG13G2 76% to 104% at every level at ss_cold
     - not kept: the model shrank Cs and the share bootstrap's devices, and GS fell

The share still misses 1% at the two top levels of both kits. A share gate that follows its switch's
level, the plan's preferred answer, would give S2a its drive at the top and S4 its rating at the
bottom; it is not built yet. The share error stands in ``signoff/pending`` as
``leymo:clocked:KIT_share_error`` with its figures.

Second methods
--------------

The span ends were recomputed at tt with ``bin/leymo bench transfer_dc --kit KIT``, which forces C inside the
extracted head, sweeps it and finds the window of the follower in place. Both runs take the V3
levels of the sign-off run on the heads of commit "Offset of V3 above the recursion fed back into
VBIAS once; ...", before the share bootstrap's PMOS lift.

.. list-table::
   :header-rows: 1

   * - tt
     - window, ``head_amp`` alone
     - window, follower in the head
     - span ends, transfer bench
     - span ends, second method
   * - SKY130
     - 0.879 V to 1.800 V (cap)
     - 0.881 V to 1.800 V (cap)
     - -1.126 V to 3.094 V
     - -1.116 V to 3.094 V
   * - SG13G2
     - 0.389 V to 1.200 V (cap)
     - 0.391 V to 1.200 V (cap)
     - -0.866 V to 2.039 V
     - -0.859 V to 2.039 V

The two agree within 10 mV, and an exchanged window edge would move a span end by about 4 V.

The gain falls short of the hand value. On the same heads at tt the bench measured 0.218 (SKY130)
and 0.279 (SG13G2)
from VIN to V3 against the sized g of 0.3046 and 0.3501, and 0.167 and 0.234 from VIN to VOUT
against g times the follower's peak gain, 0.262 and 0.302. On those heads the share was far from
complete at the top (V3 bowed by 35 mV and 31 mV away from the line through the span ends); with
the share completing better the SKY130 gain stayed near 0.20 (Results), so part of the shortfall
is something else. A factor of 2 or a sense error would show
plainly. The ideal stand-in of the tests meets its hand values (g = 0.5, span 0.2 V to 2.0 V).
