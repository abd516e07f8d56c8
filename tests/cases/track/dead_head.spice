* Clocked stand-in whose input switch never closes and whose gate stays at VIN
.include "phases.spice"

.subckt sampling_head VIN VBIAS VCLAMP IBIAS SCLK VOUT VDD VSS
Xphases SCLK TRK SHR VDD VSS clocked_phases
S1 VIN A VSS VSS track_switch
C1 A VSS 200f
Bgate gate_drive VSS V = V(VIN)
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
