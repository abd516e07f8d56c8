* Head netlist for the wiring tests in the form that Magic's ext2spice gives; composed for the tests, not extracted
.subckt sampling_head VIN VSS VDD SCLK
X0 Q G VIN VSS sky130_fd_pr__nfet_01v8 ad=1.2 pd=5.2 as=1.2 ps=5.2 w=4 l=0.15
C0 G P 2f
C1 G__1 VSS 10f
C2 G__2 VSS 0.005p
C3 G VIN 3000a
C4 G__1 G__2 1f
C5 P Q 4f
C6 P VSS 50f
C7 Q VSS 1.5e-15
C8 H VSS 1f
C9 H TRK 2f
C10 G Q 0.5f
C11 H G 0.7f
C12 GS VSS 20f
C13 GS PS 1f
C14 PS VSS 30f
C15 QS VSS 6f
C16 HS VSS 2f
C17 TRK VSS 40f
C18 TRKB VSS 30f
C19 SHR SHRB 5f
C20 SHR VSS 25f
C21 SHRB VSS 20f
c22 T0 VSS 10f
C23 S0 VSS 12f
C24 SCLKB VSS 9f
C25 SCLKD VSS 11f
.ends
