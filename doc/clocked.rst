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
   * - tracking error at the sampling edge
     - ``track_error_pct``: A against the VIN pin at the falling edge of TRK, as a percentage of the
       step that the track phase starts from, or of 100 mV where the step is smaller
     - at most 1.0
   * - non-overlap gaps
     - ``gap_track_share_ps`` and ``gap_share_track_ps`` at the head's TRK and SHR nets
     - at least 60 ps

``make check-clocked`` holds the first two at every corner and level of sign-off's track runs. The
share error ``share_error_pct`` is printed beside them and is held by the next part of the work.

Track bench
-----------

The bench clocks the extracted head throughout. After two warm-up cycles at -0.3 V, VIN moves to each of
the seven levels during a share phase and stays there for three cycles: one to arrive, one reference
cycle and one step cycle. In the step cycle the VIN source steps by 10 mV, 0.7 ns after the rising edge
of SCLK, which is after G has risen in a head that meets the first requirement. The response at A is the
difference between the step cycle and the reference cycle at the same phase, so the tail of the big
step that every track phase starts from drops out, and its decay up to the falling edge of TRK gives
the bandwidth. A head that does not settle gets the bandwidth that the window bounds, or zero. The
clocked figures come from the reference cycle. The run is 46.5 ns of simulated time.

The tracking error is taken against the head's own VIN pin, not the source, so that the share of an
edge's kick that falls across the 50 ohm source resistance does not count against the switches.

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
