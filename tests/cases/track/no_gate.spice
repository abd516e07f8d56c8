* Linear stand-in of the head without the net G

.subckt sampling_head VIN VBIAS VCLAMP IBIAS SCLK VOUT VDD VSS
Rs1 VIN A 150
C1 A VSS 200f
Rbias VBIAS VSS 10k
Rclamp VCLAMP VSS 10k
Ribias IBIAS VSS 10k
Rclock SCLK VSS 10k
Rout VOUT VSS 1meg
.ends sampling_head
