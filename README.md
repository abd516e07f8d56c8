# leymo

leymo sizes on-die waveform probes. Its central block is the charge-sharing sampling head of the
published on-chip sampling oscilloscope ("An On-chip 100GHz-Sampling Rate 8-channel Sampling Oscilloscope
with Embedded Sampling Clock Generator", the paragraphs on Figure 11.2.1), carried to two open kits:
SKY130 at 1.8 V and IHP SG13G2 at 1.2 V. The tool is a Tcl package run by tclsh. From the head
specification it does the hand analysis, writes the schematic netlists and a Magic Tcl layout script,
and drives ngspice, Magic, netgen and KLayout.

The head samples the probed net VIN onto C1 while SCLK is high, through the bootstrapped switches S1a
and S1b. On the falling edge of SCLK the switches open, and after a non-overlap gap C1 shares its charge
with C2 (preset to VBIAS) and C3. C3 holds the result for an NMOS source follower, whose output is VOUT.
The input span, -0.3 V to VDD + 0.3 V, is compressed by the gain g into the follower's window. The head
draws charge from VIN in every track phase, so its reading depends on the source impedance of the probed
net, and a calibration holds only for the impedance that it was taken through (the benches use 50 ohm).

Two bootstraps drive the switches. The first holds the gate G of S1a and S1b near VIN + 0.82 VDD in
track (0.86 VDD on SG13G2). The second lifts the share gate GS to about 1.6 VDD in share, so that the
NMOS of S5, S2a, S2b and S4 still conducts at the top of the window at ss_cold, where plain transmission
gates at 1.8 V are nearly off. The sign-off runs of commit 115a19e measured GS at 2.94 V on SKY130 and
1.92 V on SG13G2 at ss_cold on the extracted heads; the sizing's model, which still has the NMOS lift
of the earlier share bootstrap, predicts 3.07 V and 2.02 V (1.7 VDD). Both bootstrap capacitors are PMOS capacitors in a well of their own on
the top plate, so that the bottom plate, which the input lifts at the start of every track phase,
carries only their gate. C1 and C2 are MIM capacitors, and so is C3 on SKY130; on SG13G2 C3 is an NMOS
capacitor, to save area.

The head runs at 500 MHz, so the bootstraps and the phase generator are sized for the track and share
phases that the clock leaves them, with the loads of the extracted layout. The figures hold for SCLK at
500 MHz with 30 ps edges and a 50 % duty cycle, the same at every head. At ss_cold S3 does not finish
the preset of B within the track phase, so the gain follows the length of that phase, and a clock whose
duty cycle differs from head to head adds to the gain mismatch. The sizing predicts the phase lengths
and gaps at every corner and the rise of G and GS, and holds each prediction against its budget: G must
stand 0.8 VDD above VIN within the first third of the track phase at ss_cold with VIN at VDD + 0.3 V.
The wiring of the extracted head (`bin/leymo wiring KIT NETLIST`) and the phases and rise that the track
bench measures on it are fed back into `specs/head.tcl` once. The design review and what covers each of
its findings are in `doc/design_review.rst`, the transfer bench with its results and the state of the
share half in `doc/transfer.rst`, and the sign-off results with their CPU time in `doc/signoff.rst`.

## Commands

| Command | What it does |
|---|---|
| `make` | sizes both heads (`build/KIT/size.txt`), writes both kits' netlists (`designs/KIT/`), layout scripts (`layout/KIT/`) and GDS (`build/KIT/`) |
| `make check` | runs the tcltest suites, then `signoff run` whole on every configuration in `signoff/`, on what `make` has just built, then `bin/leymo check-clocked` on their track runs and `bin/leymo check-stretch` on their reports; fails when a test, a run or either check fails, and ends with a line `N passed, N failed` |
| `make characterise` | reruns the kit characterisation and rewrites `kits/KIT/tables.tcl` (minutes; commit the result) |
| `bin/leymo size KIT` | prints the hand analysis of one kit (sky130 or sg13g2), and exits non-zero when a budget that it prints is not met and not listed in `signoff/pending` as `leymo:miss:budget_KIT_NAME` |
| `bin/leymo wiring KIT NETLIST` | prints the routing fields of `specs/head.tcl` from an extracted netlist of the present design |
| `bin/leymo netlist KIT`, `bin/leymo layout KIT` | write the netlists or the Magic script |
| `bin/leymo area KIT` | the area table against the layout: each part measured on the GDS, the rings and the whole head held within 15 % of the table; a part that cannot be measured stops it |
| `bin/leymo bench track --kit KIT` | the track bench, as sign-off runs it: the clock runs at 500 MHz throughout, and at each of seven levels a 10 mV step inside a track phase gives the bandwidth beside the clocked figures (G rise, tracking and share error, phase lengths and gaps) |
| `bin/leymo bench transfer --kit KIT` | the transfer bench, as sign-off runs it: the window of the extracted `head_amp` alone (DC sweep, incremental gain at least 90% of its peak, top capped at VDD), then the clocked head at five levels from -0.3 V to VDD + 0.3 V (the two span ends for a mismatch sample), each started by `.ic` near its settled value and run for six cycles at a largest time step of 12.5 ps (`--step SECONDS` sets another), with V3 taken as the fixed point of the cycle-to-cycle recursion; prints `span_low_v`, `span_high_v` and `gain` (VIN to V3), each span end extrapolated from the two outermost levels to the window edge |
| `bin/leymo bench transfer_dc --kit KIT --transfer LOG` | second method for the span ends: the follower inside the extracted head with C forced by a DC sweep, its window applied to the V3 levels of a transfer run |
| `bin/leymo check-clocked [--runs FOLDER] [KIT ...]`, `make check-clocked` | holds the clocked requirements at every level and corner of the track runs that sign-off left in `build/signoff/head_KIT/spec/track` (or `FOLDER/head_KIT/spec/track`) and ends with `check-clocked: N met, N pending, N failed`. A miss listed in `signoff/pending` as `leymo:clocked:KIT_REQUIREMENT` counts as pending |
| `bin/leymo check-stretch [--reports FOLDER] [--pending FILE] [KIT ...]` | reads sign-off's notes on the stretch rows from `build/signoff/head_KIT/report.json` (or `FOLDER/head_KIT/report.json`) and ends with `check-stretch: N met, N pending, N failed`. A row not met on some kit counts as pending when `signoff/pending` lists it as `leymo:stretch:NAME`, and fails otherwise; a listed row met on every kit fails too |

`.ci/run` installs the Debian packages it uses, checks that the machine's tools are there, and runs
`make` and `make check` with an empty HOME. It prints `signoff/pending` at the end.

## Sign-off

Sign-off is the machine's `signoff` command, a tool that this project needs and does not contain. Each
design has a configuration `signoff/NAME.toml` that includes its locked limits file
`signoff/NAME.limits.toml`, a copy of the specification's table. `signoff run signoff/head_sky130.toml`
runs the kit's DRC and LVS, extracts the layout with parasitics, runs the benches on the extracted netlist
at the three corners, holds each figure against the table and plants the faults. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
the list of open items, which also holds every row, cell and fault of the specification not built yet.

## Layout

`bin/leymo layout KIT` writes `layout/KIT/sampling_head.tcl`, which Magic runs in batch with the kit's
own rc file. One writer serves both kits through a table of layers, rules and generator names. It draws
every device with Magic's own generators (`sky130::sky130_fd_pr__nfet_01v8`, `pfet_01v8` and
`cap_mim_m3_1`; `sg13g2::sg13_lv_nmos`, `sg13_lv_pmos` and `cap_cmim`), places them in bands, and draws
C1 and C2 in a common-centroid array with a ring of dummy units on VSS, C3 as a plate (an NMOS capacitor
on SG13G2), a P+ ring on VSS around the head and an N-well ring on VDD around the input switch.

The devices come in blocks: share bootstrap, phase generator, switches, and track bootstrap with the
input ring and S1b. A block puts its NMOS in the lower row of a band and its PMOS in the upper row, both
facing the band's one channel, so that the nets of a block (G, P, Q and H of the track bootstrap, for
example) each take one track. The bootstrap capacitor lies in the well of its bootstrap's PMOS, with a
tap column at its far end for the latch-up distance. Nets in several channels are joined by met4 links,
and every channel reaches the outer ring with its VSS track. The writer tries the switches under and over
the track bootstrap and the phase generator and switches either way round, costs each plan by its
weighted wire lengths (G first, then P, Q, H, A and M) and keeps the cheapest for its area among the
plans within the specification's area limit (each held 2% under it, the growth of a plan once drawn),
or the least plan where none is within it. G, P, Q, H,
TRK, TRKB, SHR, SHRB and GS are labelled in the top cell beside the ports and A, B, C, M and N.

The held nets A, M, N, B, C and G are kept away from the phase nets TRK, TRKB, SHR, SHRB, T0, S0, SCLKB,
SCLKD, GS and SCLK. Magic's extraction couples facing edges up to 8 um apart unless another shape lies
between them, so an empty slot does not part two tracks and only a track between them does. A slot never
holds a held net on met1 under a phase net on met3. The writer orders the slots of each channel so that
a track lies between every held and phase track that face each other and so that few stubs and links
cross a track of the other kind, as far as the stub pairs allow. Where no order parts two tracks, a VSS
shield takes a slot of its own and meets VSS at the outer ring. A met4 link keeps out of reach of links
of the other kind where its window allows, and otherwise a VSS link runs between the two.

On SG13G2 every device from Magic's generators passes the kit's KLayout deck, main and extra rules, so
no device is drawn with the kit's KLayout PCells; the generators' own via1 columns are switched off there,
because they would overlap the writer's via pads. `lib/leymo/guard_ring.py` (KLayout Python) checks both
rings on the GDS, and `bin/leymo area KIT` holds the area table of the hand analysis against the layout,
part by part; `make check` runs both through their tests. The SG13G2 head is still over its area limit;
`doc/area.rst` records the attempts.

## Folders

| Folder | Contents |
|---|---|
| `bin/` | the `leymo` command |
| `lib/leymo/` | the Tcl package: specification, kit tables, sizing, netlist, layout, benches, fit; the ring check |
| `kits/` | kit tables measured with ngspice (generated by `bin/leymo characterise KIT`) |
| `specs/` | the head's design numbers |
| `designs/KIT/` | generated schematic netlists |
| `layout/KIT/` | generated Magic scripts |
| `signoff/` | configurations, locked limits, `pending` |
| `doc/` | design notes |
| `tests/` | tcltest suites, `cases/` (own inputs), `faults/` (planted faults) |
| `studies/` | runs outside the flow: the review decks, the patches of the design attempts, the draw of gross faults |
