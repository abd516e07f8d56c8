* Ideal stand-in of the head for the transfer bench: C1 = C2 = 100 fF and C3 = 200 fF, ideal switches,
* so g = C1 / (C1 + C2) = 0.5 and a = C3 / (C1 + C2 + C3) = 0.5, and V3 settles to 0.5 VIN + 0.5 VBIAS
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
Xamp C IBIAS VOUT VDD VSS head_amp
Rclamp VCLAMP VSS 10k
.model track_switch sw vt=0.9 vh=0 ron=100 roff=1e12
.model share_switch sw vt=0.9 vh=0 ron=100 roff=1e12
.ends sampling_head

* follower stand-in: slope 0.8 from 0.6 V to 1.5 V, flat outside
.subckt head_amp IN IBIAS OUT VDD VSS
Bfollow OUT VSS V = 0.8 * max(0.6, min(V(IN), 1.5)) - 0.4
Rbias IBIAS VSS 10k
.ends head_amp
