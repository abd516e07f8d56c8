* Clocked stand-in whose track path falls from 440 ohm at -0.3 V to 200 ohm at 2.1 V
.include "phases.spice"

.subckt sampling_head VIN VBIAS VCLAMP IBIAS SCLK VOUT VDD VSS
Xphases SCLK TRK SHR VDD VSS clocked_phases
S1 VIN M TRK VSS track_switch
Binput M A I = V(M, A) / (50 + 100 * (2.1 - V(VIN)))
C1 A VSS 200f
Bgate gate_drive VSS V = V(VIN) + 1.5 * min(1, 2 * V(TRK) / V(VDD))
Rgate G gate_drive 1k
S2 A C SHR VSS share_switch
C3 C VSS 400f
Eout VOUT VSS C VSS 1
Rbias VBIAS VSS 10k
Rclamp VCLAMP VSS 10k
Ribias IBIAS VSS 10k
.model track_switch sw vt=0.9 vh=0 ron=100 roff=1e12
.model share_switch sw vt=0.9 vh=0 ron=1875 roff=1e12
.ends sampling_head
