Area of the SG13G2 head
=======================

The specification holds the SG13G2 head to 2,500 um2 and the SKY130 head to 4,000 um2, as the bounding
box of ``sampling_head``. The SKY130 head fits (3,392.6 um2 in sign-off). The SG13G2 head does not yet:
the committed design measures 2,807.7 um2 in ``signoff run signoff/head_sg13g2.toml`` (the CI run at
commit "SG13G2 head: layout branch of the writer ..."), 12% over, and the
row ``head_sg13g2:spec:area`` stays on the pending list with that figure.

Where the area goes
-------------------

The first SG13G2 layout, drawn from the sizing with the wiring allowances of the plan (4 fF on A and B,
6 fF on G, no wiring resistance) and a MIM plate for C3, measured 3,904.8 um2 in a whole sign-off run of
that layout before commit "SG13G2 head: layout branch of the writer ..." (attempt 0 below). Magic's log
splits it as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - um2
   * - C1 and C2 array, 36 sites for 14 units with the dummy ring and the TopMetal1 lanes of A and B
     - 1,231
   * - C3 plate
     - 326
   * - devices and routing channels, three rows
     - 1,892
   * - rings and margins
     - about 450

The array costs most for what it holds. On this kit the MIM sits between Metal5 and TopMetal1, and
TopMetal1 needs 1.64 um of width and space, so every gap between unit rows carries one lane and the site
pitch grows to 3.88 um by 7.16 um. The devices and channels come second, because the head has two
bootstraps and the routing channels hold six to seven tracks in each row.

Attempts
--------

Each attempt changes the design numbers of ``specs/head.tcl`` of commit "SG13G2 head: layout branch of
the writer ...", reruns the sizing, the netlists and the Magic layout (``make sg13g2``), and reads the
bounding box from Magic's log. Attempts 0 to 4 use the plan's wiring allowances, and attempts 0 to 3
the 20 um follower with its facts from the kit tables of the commit before. Attempt 5 is that commit as
it stands. Each of attempts 0 to 4 is kept as a patch against
the commit in ``studies/area``, and ``studies/area/run.sh`` applies them to copies of the commit, runs
``make sg13g2`` in each and prints Magic's bounding box with the sizing.

.. list-table::
   :header-rows: 1

   * - #
     - Levers
     - Sizing
     - Bounding box
   * - 0
     - none (a = 0.6, C3 a MIM plate, follower 20 um)
     - g 0.352, C1 59 fF, C2 79 fF, C3 363 fF
     - 3,897 um2 (64.3 x 60.6 um)
   * - 1
     - C3 as an NMOS capacitor
     - as 0, C3 in 4 fingers of 4 x 2 um
     - 3,359 um2 (46.8 x 71.8 um)
   * - 2
     - a = 0.75, C3 a MIM plate
     - g 0.328, C1 31 fF, C2 31 fF, C3 417 fF, a 0.784
     - 3,341 um2 (51.2 x 65.3 um)
   * - 3
     - a = 0.75 and C3 as an NMOS capacitor
     - as 2, C3 in 5 fingers
     - 2,737 um2 (32.9 x 83.1 um)
   * - 4
     - as 3, with a 40 um follower in 8 fingers (window 0.456 V to 1.2 V)
     - g 0.355, C1 26 fF, C2 13 fF, C3 357 fF, a 0.794
     - 2,510 um2 (29.0 x 86.4 um)
   * - 5
     - wiring corrected once from the extracted head of attempt 0 (A 36 fF, B 45 fF, N 18 fF, G and P
       48 fF, 170 ohm in the track path); a back to 0.6; C3 as an NMOS capacitor; 40 um follower
     - g 0.343, C1 23.5 fF, C2 23.5 fF, C3 382 fF, Cb 675 fF, S1 3.82 um
     - 2,800 um2 (28.4 x 98.7 um); 2,807.7 um2 in sign-off

The attempts were first measured in a copy of the tree, ahead of that commit. Rerun from the patches
with ``studies/area/run.sh`` at this release, every bounding box and sizing figure of the table came
out the same, and so did the split of attempt 0 in Magic's log. Sign-off was not rerun for them, so the
3,904.8 um2 of attempt 0 and the 2,807.7 um2 of attempt 5 are the sign-off runs of that time.

Attempt 4 came within 0.4% of the limit, but it rested on wiring allowances that the extracted layout
does not bear out. With the measured wiring, CpB alone (45 fF on B and 18 fF on N, besides the junctions)
exceeds the C2 share that a = 0.75 leaves (the sizing stops with C2 at -47 fF), so a returns to 0.6.
The 48 fF on G and P then ask for a larger bootstrap capacitor (675 fF against 259 fF), and that capacitor
and the longer rows set the committed figure.

Facing bands
------------

The layout writer later moved from rows with a channel over each to bands, each an NMOS row and a PMOS
row facing one channel, with each bootstrap capacitor in the well of its own PMOS. That change aimed at
the wiring on G, P, Q and H, and it also shortened the head: 2,755.9 um2 in
``signoff run signoff/head_sg13g2.toml --only drc,lvs,pex`` at commit "Layout in facing bands ..." and
its follow-ups, against 2,832.2 um2 just before them, with the sizing unchanged.

Shielded channels
-----------------

Keeping the held nets apart from the phase nets costs the SG13G2 head two VSS shield slots, in the
switch channel and in the track bootstrap's, which come to one slot more than before in all: 3,210.8 um2 in
``signoff run signoff/head_sg13g2.toml --only drc,lvs,pex`` against 3,177 um2 before, with the sizing
unchanged. The SKY130 head went the other way, to 3,734.2 um2 from 3,842.6 um2, because the writer now
takes a plan of two bands there.

Clocked bootstrap and the plan choice
-------------------------------------

The bootstrap sized for the clocked rise (PMOS capacitors with their wells, MBT and MBI searched for
the rise) and the shielded channels took the SG13G2 head to 3,587.6 um2 in the plan that the writer
scored best for wiring, and a faster rise margin to 3,782.5 um2 (``signoff run
signoff/head_sg13g2.toml``). The writer now scores only the plans within the area limit and takes the
least plan where none is within it, as on SG13G2: 3,205.7 um2 in ``signoff run
signoff/head_sg13g2.toml`` on the head of commit "Writer keeps to the area limit; ...". The least plan has longer wiring on G, and the rise
of G at ss_cold went from 0.366 to 0.407 of the track phase (Clocked operation of the heads,
Attempts). On SKY130 the same rule keeps the head within its limit, 3,981.1 um2 against 4,000 um2,
where the best-scored plan was 4,521.8 um2.

The offset of V3 fed back into VBIAS widened the SG13G2 margin, which changed the unit of C1 and C2
and took the head to 3,296.7 um2, and the share bootstrap's PMOS lift to 3,319.5 um2 (Transfer of the
heads). SKY130 is at 3,937.4 um2 with S2a at 8 um.

Area table against the layout
-----------------------------

``bin/leymo area KIT`` reads the GDS of the head and sets every part of the sizing's area table against
it. The array is the bounding box of the MIM units and the plates that of the other MIM shapes (0 um2
where C3 is a MOS capacitor, as on SG13G2). The devices are the bounding box of the device rows. The
rings are the outer tap ring, counted from the cell edge to the inner edge of its tap, and the N-well
ring around S1a, counted as its well frame. SG13G2 draws its taps on Activ with the devices, so a tap
there is Activ under pSD outside the N-well, or Activ in the N-well without pSD, as in the guard-ring
check. A part that cannot be found (no MIM, no device shape, no closed tap ring around the devices and
the MIM) stops the check with a one-line error that names the part and what is missing.

The rings and the whole bounding box must each be within 15% of the table either way. The array, the
plates and the devices are printed but not held. The check was run with both layouts built by
``make sky130 sg13g2`` on the tree of commit "C2-removed fault listed as a miss on SKY130, ...".

.. list-table::
   :header-rows: 1

   * - Row
     - SKY130 table, um2
     - SKY130 layout, um2
     - SG13G2 table, um2
     - SG13G2 layout, um2
   * - rings
     - 350.1
     - 184.8 (-47.2%, not met)
     - 330.3
     - 180.6 (-45.3%, not met)
   * - total
     - 3,917.5
     - 3,937.4 (+0.5%)
     - 3,423.1
     - 3,319.5 (-3.0%)

Both heads fail the check on their rings. The outer ring of the layout is the 0.5 um tap with its
implant outside (152.4 um2 of the 180.6 um2 on SG13G2, 155.5 um2 on SKY130), and the N-well ring adds
28 to 30 um2. The table allows 1.2 um of ring on every side of a square of the inner area and a fixed
term on top, so it comes out near twice the layout on both kits. The limit is not eased for it. The
rings stay failed until the table's ring model or the drawn rings change.

What is left
------------

Three levers are not tried yet: a tighter unit pitch that the deck accepts (A and B on Metal5 under the
array instead of TopMetal1 lanes), a floorplan with a better aspect ratio than 31 um by 88 um (the array
sets the width), and a smaller Cb now that G and P carry less wiring. The row stays open until one of them brings the head
under 2,500 um2; no row or limit is eased for it.
