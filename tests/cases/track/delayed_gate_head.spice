* Clocked stand-in whose gate G rises 250 ps after TRK, within the first third of the track phase
.include "phases.spice"

.subckt sampling_head VIN VBIAS VCLAMP IBIAS SCLK VOUT VDD VSS
Xphases SCLK TRK SHR VDD VSS clocked_phases
S1 VIN A TRK VSS track_switch
C1 A VSS 200f
Tgate TRK VSS track_late VSS Z0=50 TD=250p
Rgate_line track_late VSS 50
Bgate gate_drive VSS V = V(VIN) + 1.5 * min(1, 2 * V(track_late) / V(VDD))
Rgate G gate_drive 1k
S2 A C SHR VSS share_switch
C3 C VSS 400f
Eout VOUT VSS C VSS 1
Rbias VBIAS VSS 10k
Rclamp VCLAMP VSS 10k
Ribias IBIAS VSS 10k
.model track_switch sw vt=0.9 vh=0 ron=150 roff=1e12
.model share_switch sw vt=0.9 vh=0 ron=1875 roff=1e12
.ends sampling_head
