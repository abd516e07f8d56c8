# Review cases: share settling, follower slew and bootstrap voltages

These are short ngspice runs on the SKY130 head, each aimed at one case of the second review of the plan. `tclsh studies/review/run.tcl case1 case2 case3 sky130` writes the decks into `build/studies/review/<kit>/`, runs ngspice there (one thread, two runs at a time) and prints `name = value` lines.

## Case 1 on the current netlist

Run of `tclsh studies/review/run.tcl case1 sky130` on the netlists of commit "Phase generator without the extra delay pair ..." (S1 at 2.74 um, S5 and S2a as NMOS on the share gate GS from the share bootstrap on VDD, S2b and S4 with their NMOS on GS, VBIAS and VCLAMP at 1.565 V). The "plain" variant puts every share switch back on SHR and SHRB as a transmission gate.

| Variant | VIN V | tau A ns | A moved | C error mV | shift of A mV |
|---|---|---|---|---|---|
| current (GS near 1.9 VDD) | -0.3 | 0.079 | 1.001 | -0.97 | 0.32 |
| current (GS near 1.9 VDD) | 2.1 | 0.071 | 0.990 | -0.99 | 0.093 |
| plain gates on SHR, SHRB | -0.3 | 5.7 | 0.878 | 27.0 | 0.32 |
| plain gates on SHR, SHRB | 2.1 | 0.16 | 0.998 | -0.18 | 0.13 |

With the current netlist both halves of the case are met on SKY130: the share moves 99% or more of the charge at ss_cold at both span ends, and the shift of A at ff_hot stays at 0.32 mV against the 1 mV budget. The plain gates leave 12% of the charge behind at -0.3 V, where the shared level (1.23 V) sits in their dead zone at ss_cold. Every variant still puts a gate 3.3 V to 3.4 V above the bulk (S5n on GS) against the 1.98 V limit, which the device-voltage report, not built yet, is to hold.

## Earlier runs

The tables below come from the `designs/sky130` netlists with 4 µm S1 devices, MIM plates for Cb and Cs, and the share bootstrap on VCLAMP (S2a and S5 as NMOS devices on the boosted gate GS, S2b and S4 with their NMOS on GS), with VBIAS and VCLAMP at 1.35 V (0.75 VDD). The case 3 variants there drive MBD2 from TFB, a net of the earlier phase generator that the current one no longer has, so case 3 must be adapted before it runs again. SG13G2 was not run.

Every bench drives the head as the plan's bench environment does (VIN through 50 Ω, VBIAS and VCLAMP through 200 Ω, 500 MHz SCLK with 30 ps edges, 1 pF on VOUT). Two head instances in each deck take VIN at -0.3 V and at 2.1 V.

## Case 1: S2a leakage against share settling

The share deck runs 30 cycles at ss_cold and then leaves the last share phase on for 20 ns. The values at the end of that long share are the complete-share values of the last cycle, so the last normal share is judged against them. "A moved" is the part of the complete change of V(A) that happens within the 0.83 ns share phase. "C error" is V(C) at the end of the normal share less its complete-share value. The time constant is fitted to V(A) between 50% and 1% of its distance to the final value, so it describes the tail only. V(C) moved by less than 0.2 µV over the last cycle, so every run had reached its steady state. The leakage deck runs 6 cycles at ff_hot and then holds the head in track for 20 ns. Zero-volt probes in series with the A pin of S2a and the M pin of S5 give the currents, and the shift is V(A) less the source voltage.

| Variant | VIN V | tau A ns | A moved | C error mV | S2a µA | S5 µA | shift of A mV |
|---|---|---|---|---|---|---|---|
| base (boosted NMOS S2a) | -0.3 | 0.081 | 0.999 | 0.20 | 0.195 into A | 0.031 into M | 0.22 |
| base (boosted NMOS S2a) | 2.1 | 0.22 | 0.80 | -22.9 | < 0.001 | < 0.001 | 0.018 |
| plain gates on SHR, SHRB | -0.3 | 0.18 | 0.992 | 2.3 | 0.194 into A | 0.030 into M | 0.22 |
| plain gates on SHR, SHRB | 2.1 | 0.38 | 0.92 | -12.9 | 0.041 out of A | 0.008 out of M | 0.051 |
| plain, S2b and S4 three times wider | -0.3 | 0.14 | 0.997 | 0.63 | 0.195 into A | 0.029 into M | 0.22 |
| plain, S2b and S4 three times wider | 2.1 | 0.32 | 0.94 | -7.5 | 0.041 out of A | 0.008 out of M | 0.051 |
| base, S2b and S4 three times wider | -0.3 | 0.10 | 0.995 | -4.3 | 0.195 into A | 0.031 into M | 0.22 |
| base, S2b and S4 three times wider | 2.1 | 0.25 | 0.40 | -51.5 | < 0.001 | < 0.001 | 0.018 |
| base, S2a half width, twice length | -0.3 | 0.23 | 0.93 | 14.8 | 0.085 into A | 0.031 into M | 0.17 |
| base, S2a half width, twice length | 2.1 | 0.60 | 0.40 | -60.3 | < 0.001 | < 0.001 | 0.018 |

On SKY130 the leakage half of the case does not hold. Every variant shifts A by at most 0.22 mV against the 1 mV budget, with the NMOS of S2a at VIN = -0.3 V as the main path. The settling half holds. With VIN at 2.1 V no variant completes the share, and the boosted NMOS S2a of the current netlist settles worse than the plain gates (A moved 0.80 against 0.92), because GS sits only about VCLAMP + 0.85 VDD above a node that starts at 2.1 V. Wider S2b and S4 help the plain gates but hurt the boosted ones, since the share bootstrap then drives more gate capacitance. A narrower, longer S2a halves its leakage and makes the share far slower. The sizing now predicts a share time constant of 0.130 ns at the worst corner and calls 7 tau met, which the fraction moved at 2.1 V does not bear out.

Every variant puts a gate 2.8 V to 3.1 V above the bulk (S5n on GS, or MSI in the share bootstrap) against the 1.98 V limit. Gate to source and gate to drain of the switches stay within it.

## Case 2: follower slew across the window

The follower (`head_amp`, 1 pF, IBIAS 10 µA ideal) takes a 30 ps input step from the window top to its bottom. A second copy held at the bottom gives the final value. The window, 0.909 V to 1.800 V, is the intersection of DC sweeps of `head_amp` at the three corners with the 90% gain rule, and the sizing now prints the same window.

| Corner | Sink | Error 64 ns after the step mV | Settled within 0.1 mV after ns |
|---|---|---|---|
| tt | 6 × 10 µA | below 0.1 | 21.9 |
| ss_cold | 6 × 10 µA | below 0.1 | 21.6 |
| tt | 1 × 10 µA | 122.5 | 102.7 |
| ss_cold | 1 × 10 µA | 128.8 | 100.4 |

The case holds only for the 10 µA sink that the reviewer assumed. With the tool's ratio of 6, VOUT settles within 22 ns, well inside the 64 ns dwell.

## Case 3: bootstrap device voltages

Each deck runs 6 cycles at ff_hot or ss_cold and then holds the head in track, and the largest terminal-pair voltages are taken from the third cycle on. The limit is 1.98 V, or 2.1 V where one terminal is on VIN or on a net that S1 or MBI ties to VIN in track (M, A, Q). The boost is V(G) - VIN at the end of the held track, and it must stay at or above 1.44 V (0.8 VDD).

| Variant | Corner | VIN V | MBD1 Vds V | Boost V | V(G) - VIN in hold V |
|---|---|---|---|---|---|
| base | ff_hot | 2.1 | 2.64 | 1.437 | -2.09 |
| base | ss_cold | 2.1 | 2.84 | 1.511 | -2.10 |
| two-step (staged) | ff_hot | 2.1 | 1.82 | 1.402 | -2.07 |
| two-step (staged) | ss_cold | 2.1 | 1.87 | 1.483 | -2.08 |
| G pulled to Q only (literal) | ff_hot | -0.3 | 1.79 | 1.783 | 1.95 |

The case holds: MBD1 sees 2.64 V to 2.84 V in track with VIN at 2.1 V, because its source X cannot rise above VDD less a threshold while G sits at VIN plus the boost. The literal reading of the fix (MBD1 from G to the bottom plate Q, gated by H, and no path to VSS) leaves S1 on in hold (V(G) - VIN of 1.95 V at VIN = -0.3 V), so it is no fix. The staged fix below holds MBD1 within the limit and costs 28 mV to 35 mV of boost, which takes ff_hot at 2.1 V from 1.437 V to 1.402 V. The base is already just below 1.44 V there.

```
* step 1: G to the bottom plate once H is released
XMBS G H Q VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
* step 2: cascoded pull-down to VSS, delayed to TFB; X held at VDD in track
XMBD1 G VDD X VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMBD2 X TFB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMBX X TFB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
```

The staged fix does not bring every device within the limit. With or without it, these pairs are over at both corners:

| Device | Pair | Largest V | Limit V |
|---|---|---|---|
| S1a, S1b, MBI, MBH1 | gate to bulk (G over VSS) | 3.5 to 3.7 | 1.98 |
| MBHP | gate to bulk (TRK against P) | 3.3 to 3.6 | 1.98 |
| MBI | drain to source (Q against VIN) | 2.4 to 2.6 | 2.1 |
| MBH2, MBHP | gate to drain, drain to source on H | 2.1 to 2.3 | 1.98 |
| MSD1 | drain to source (share bootstrap, same cascode) | 2.1 to 2.3 | 1.98 |
| MSH2, MSHP | gate to source, gate to drain, drain to source on HS | 2.2 to 2.3 | 1.98 |
| MSI, MSH1, MSHP | gate to bulk (GS over VSS) | 2.7 to 2.9 | 1.98 |
