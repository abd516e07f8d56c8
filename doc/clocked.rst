Clocked operation of the heads
==============================

The head runs from a 500 MHz clock, so each of its switches must turn on and settle within its own
half of a 2 ns period, less the non-overlap gaps. The specification's clocked requirements hold this
on the extracted head at every corner and at every input level that the track bench visits:

.. list-table::
   :header-rows: 1

   * - Requirement
     - Figure of the track bench
     - Limit
   * - boosted gate in track
     - ``g_rise_fraction``: time from the rising edge of TRK until V(G) - V(VIN) reaches 0.8 VDD, over
       the track phase
     - at most 1/3
   * - boosted gate held in track
     - ``boost_min_v``: the least V(G) - V(VIN) from a third of the track phase to its falling edge
     - at least 0.8 VDD
   * - tracking error at the sampling edge
     - ``track_error_pct``: A against the VIN pin at the falling edge of TRK, as a percentage of the
       step that the track phase starts from, or of 100 mV where the step is smaller
     - at most 1.0
   * - share completeness
     - ``share_error_pct``: A against C at the falling edge of SHR, as a percentage of the step shared
       (A against C at the rising edge of SHR), or of 100 mV where the step is smaller
     - at most 1.0
   * - non-overlap gaps
     - ``gap_track_share_ps`` and ``gap_share_track_ps`` at the head's TRK and SHR nets
     - at least 60 ps

``make check-clocked`` holds the first four at every corner and level of sign-off's track runs. The
gaps are a budget of the sizing (``gap_measured``). The share error is not met on either head;
Transfer of the heads, Share half, gives its figures and the attempts.

Track bench
-----------

The bench clocks the extracted head throughout. After two warm-up cycles at -0.3 V, VIN moves to each of
the seven levels during a share phase and stays there for three cycles: one to arrive, one reference
cycle and one step cycle. In the step cycle the VIN source steps by 10 mV, 0.9 ns after the rising edge
of SCLK, about 0.5 ns into the track phase, which is after G has risen in a head that meets the first
requirement and, on the heads of this release, after G has risen at every corner. The response at A is the
difference between the step cycle and the reference cycle at the same phase, so the tail of the big
step that every track phase starts from drops out, and its decay up to the falling edge of TRK gives
the bandwidth. A head that does not settle gets the bandwidth that the window bounds, or zero. The
clocked figures come from the reference cycle. The run is 46.5 ns of simulated time.

The tracking error is taken against the head's own VIN pin, not the source, so that the share of an
edge's kick that falls across the 50 ohm source resistance does not count against the switches.
``boost_min_v`` is the least V(G) - V(VIN) from a third of the track phase to its end, so it is
negative where G has not yet risen at that point.

The step began 0.7 ns and then 0.8 ns after SCLK. At 0.8 ns the SKY130 head at ss_cold, whose G rises
in 409 ps at 1.7 V, took the step while A still carried the difference between the two cycles' held
values (the share is not complete at the top of the span): the error at the step was 1 mV of the
10 mV, and the fit read 0.59 GHz at that level against 2.37 GHz and more at every other. With the step
at 0.9 ns the same extracted netlist gives 2.52 GHz to 2.95 GHz over the seven levels, falling with
the level, and the clocked figures, which come from the reference cycle, do not change (``signoff run
signoff/head_sky130.toml`` on this release's head with the step at 0.8 ns, then ``bin/leymo bench
track`` at ss_cold on that run's extracted netlist with the step at 0.9 ns and at 1.0 ns, which gave
2.53 GHz at the worst level).

Bootstrap
---------

The bootstrap capacitors Cb and Cs are PMOS capacitors in a well of their own on the top plate (P, PS),
with their gate on the bottom plate (Q, QS). The first heads had NMOS capacitors with the channel on the
bottom plate, which carried the channel's depletion capacitance to the substrate. The bottom plate is
lifted from VSS to VIN at the start of every track phase, so that capacitance slowed the rise of G and
took charge from the boost; a schematic run at ss_cold with VIN at 2.1 V reached the requirement in
276 ps with an ideal capacitor or the PMOS capacitor, and never with the NMOS one. The PMOS well loads
the top plate instead, about 0.028 fF for each fF of capacitor on SKY130 (``well_ff_per_ff``).

The sizing (``lib/leymo/timing.tcl``) computes the load of G, P, Q and H from the devices and the
extracted wiring, splits the gate load into what faces ground and what faces channels at the reference,
and sizes Cb so that the charge-sharing boost holds 0.85 VDD on SKY130 (0.86 on SG13G2) at
VIN = VDD + 0.3 V with the precharge level that the off phase reaches. It predicts the rise in three
steps, each a charge moved at saturation current plus half the slope of the step before: MBH2 pulls H
down, MBT connects G to P, and MBI lifts the stack to VIN, with MBI's gate drive reduced by the drop
that charging G costs across MBT. MBT and MBI are searched on a grid for the least area within the rise
budget, a third of the track phase at ss_cold times ``rise_margin``. MBH2 and MBHP are held to the
charge that they kick into VIN at the sampling edge (``kick_mv``). The pull-down pair MBD1 and MBD2
overcomes MBT at turn-off, and MBP and MBQ recharge Cb with a time constant of half the off phase.

S1 opens when G has fallen to within a threshold of VIN, so the head samples earlier at the top of the
span than at the bottom, and a fast edge is read with a delay that depends on its level. The track
bandwidth does not describe that.

Phase generator
---------------

The phase generator keeps its two cross-coupled NANDs, with each stage sized by stage effort 3 against
its extracted load. An inverter PD after PI gives the track side a clock two stages later than SCLK, so
that track and share come out closer in length. Each non-overlap gap is three stages, from the falling
edge of one phase to the rising edge of the other through the complement of the first, so the gap
holds at the fastest corner and the share switches never see an unswitched TRKB.

The sizing predicts each stage's delay from the charge it moves at saturation current plus half the
delay of the stage before, and from these the phase lengths and gaps at every corner. The phases and
the rise of G measured on the extracted head at ss_cold are fed back into ``specs/head.tcl``
(``measured_track_ps``, ``measured_share_ps``, ``measured_gap_ps``, ``measured_g_rise_ps``), as the
wiring is (``bin/leymo wiring KIT NETLIST``), and the sizing prints them beside its predictions.

Results
-------

Figures of the track bench on the extracted heads of commit "Writer keeps to the area limit; ...",
from ``signoff run signoff/head_sky130.toml`` and ``signoff run signoff/head_sg13g2.toml`` (the runs that
``make check`` makes), read from each corner's ``command.log``. Each is the worst over the seven
levels; the level is named where it matters.
The heads after the offset was fed back into VBIAS (the SG13G2 layout changed with the wider margin)
give the figures in Sign-off of the heads, Results.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130 tt / ff_hot / ss_cold
     - SG13G2 tt / ff_hot / ss_cold
     - Limit
   * - ``g_rise_fraction``
     - 0.451 / 0.416 / 0.517, all at 2.1 V
     - 0.329 / 0.272 / 0.407, all at 1.5 V
     - at most 1/3: met on SG13G2 at tt and ff_hot only
   * - rise of G, ps
     - 396 / 370 / 447
     - 295 / 248 / 357
     -
   * - ``g_rise_fraction`` at -0.3 V
     - 0.278 / 0.246 / 0.323
     - 0.185 / 0.143 / 0.225
     - at most 1/3
   * - ``track_error_pct``
     - 0.83 / 0.86 / 0.66, at 1.3 V
     - 0.19 / 0.26 / 0.12
     - at most 1.0: met
   * - ``bw_ghz``
     - 2.76 / 2.84 / 2.52
     - 3.21 / 3.49 / 2.67
     - at least 1.0 (SKY130), 2.0 (SG13G2): met
   * - track phase, ps
     - 878 / 890 / 864
     - 895 / 909 / 877
     -
   * - share phase, ps
     - 710 / 743 / 661
     - 768 / 809 / 721
     -
   * - least gap, ps
     - 202 / 182 / 232
     - 164 / 138 / 195
     - at least 60: met
   * - ``share_error_pct``
     - 54 / 27 / 112
     - 26 / 5.9 / 75
     - at most 1.0: not met (Transfer of the heads, Share half)
   * - ngspice CPU, s (46.5 ns simulated)
     - 165 / 166 / 170
     - 195 / 185 / 184
     -

``make check-clocked`` holds the tracking error as met on both kits. The rise of G stands in
``signoff/pending`` as ``leymo:clocked:sky130_gate_rise`` and ``leymo:clocked:sg13g2_gate_rise`` with
these figures, and the drive held after a third of track, which misses where the rise misses, as
``leymo:clocked:KIT_gate_drive``: least V(G) - V(VIN) 0.66 / 1.07 / -0.09 V on SKY130 against 1.44 V,
and 0.97 / 0.99 / 0.65 V on SG13G2 against 0.96 V, tt / ff_hot / ss_cold, each at VDD + 0.3 V. The rise grows with the level on both kits, because the bottom plate Q has to be lifted
to VIN through MBI before G stands at VIN + 0.8 VDD, so VIN = VDD + 0.3 V is the worst level at every
corner.

The sizing predicts the rise at ss_cold as 267 ps on SKY130 and 228 ps on SG13G2 against the 447 ps and
357 ps measured, so the model of the rise is 1.7 and 1.6 times optimistic on the extracted heads; on
the SKY130 schematic at tt it was within 7% (``tests/track.test``). The sizing prints the measured rise
beside its budget (``gate_rise_measured``), and that budget stands in ``signoff/pending`` on both kits.

Attempts
--------

The rise of G against a third of the track phase, worst corner and level, on the extracted heads:

.. list-table::
   :header-rows: 1

   * - Design
     - SKY130
     - SG13G2
   * - committed head before the clocked bench: NMOS bootstrap capacitors, phase generator unsized
     - G never reached the requirement above mid-span; V3 did not follow VIN from 1.2 V to 2.1 V at tt
     - G - VIN was -0.33 V at 1.5 V at ss_cold
   * - PMOS bootstrap capacitors, bootstrap and phases sized against the extracted loads, layout in
       facing bands, margins from their first runs (commit "Bootstrap margins from the first clocked
       runs of the band layout")
     - 0.564, tracking error 4.8%
     - 0.423, tracking error 6.2%
   * - held nets shielded from the phase nets, wiring fed back (commit "SKY130 wiring from the first
       shielded layout ...")
     - 0.621 at ss_cold, 1.0 at ff_hot (G short of 0.8 VDD at 2.1 V); tracking error 1.05%
     - 0.366 at ss_cold; tracking error 0.21%; 3,587.6 um2
   * - SG13G2: rise margin 0.65 and MBH2 allowed a 2 mV kick, for a faster first step
     -
     - 0.375 at ss_cold, 3,782.5 um2: slower and larger, taken back
   * - SKY130: Cb recharged with a third of the off phase as its time constant (``precharge_taus``
       3), in the three-band plan that the writer scored best
     - 0.501 at ss_cold, 0.404 at ff_hot; tracking error 1.18%; 4,521.8 um2 against 4,000 um2
     -
   * - this release: the writer keeps to the area limit, or takes the least plan where none fits
     - 0.517 at ss_cold; tracking error 0.86%; 3,981.1 um2
     - 0.407 at ss_cold; tracking error 0.26%; 3,205.7 um2

Each attempt's figures are from ``signoff run`` on the configuration of that kit; the two single-kit
attempts were run on working trees that were not committed, with the specification changes that their
rows name. The attempts cut the rise at ff_hot on SKY130 from past the whole track phase to 0.42 of
it and brought the tracking error under 1% on both kits, but no attempt brought the rise at ss_cold near a third. What is left to try is
named, not tried: an earlier start of the boost (MBH2 driven from SCLKD rather than TRK, so H falls
while the gap runs), a separate precharge of Q to VIN in the gap, and a rise model that takes MBI's
gate drive from the simulated G and Q waveforms rather than from one drop across MBT.
