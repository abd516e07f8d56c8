* Phases of the clocked stand-ins, from SCLK through matched delay lines. The 50% points lag
* SCLK's own: SHR falls 10 ps after SCLK rises and rises 160 ps after it falls, TRK rises 110 ps
* after SCLK rises and falls 100 ps after it falls.

.subckt clocked_phases SCLK TRK SHR VDD VSS
Tshare_fall SCLK VSS sclk_10 VSS Z0=50 TD=10p
Rshare_fall sclk_10 VSS 50
Ttrack_fall SCLK VSS sclk_100 VSS Z0=50 TD=100p
Rtrack_fall sclk_100 VSS 50
Ttrack_rise SCLK VSS sclk_110 VSS Z0=50 TD=110p
Rtrack_rise sclk_110 VSS 50
Tshare_rise SCLK VSS sclk_160 VSS Z0=50 TD=160p
Rshare_rise sclk_160 VSS 50
Btrack TRK VSS V = min(V(sclk_100), V(sclk_110))
Bshare SHR VSS V = V(VDD) - max(V(sclk_10), V(sclk_160))
.ends clocked_phases
