* Ideal stand-in of the head without its follower cell
.include "../track/phases.spice"

.subckt sampling_head VIN VBIAS VCLAMP IBIAS SCLK VOUT VDD VSS
Xphases SCLK TRK SHR VDD VSS clocked_phases
S1 VIN A TRK VSS track_switch
S3 VBIAS B TRK VSS track_switch
S2 A B SHR VSS share_switch
S4 B C SHR VSS share_switch
C1 A VSS 100f
C2 B VSS 100f
C3 C VSS 200f
Bgate gate_drive VSS V = V(VIN) + 1.5
Rgate G gate_drive 1k
Bout VOUT VSS V = V(C)
Rclamp VCLAMP VSS 10k
.model track_switch sw vt=0.9 vh=0 ron=100 roff=1e12
.model share_switch sw vt=0.9 vh=0 ron=100 roff=1e12
.ends sampling_head

