* Head whose input switch names a model that no header holds

.subckt sampling_head VIN VBIAS VCLAMP IBIAS SCLK VOUT VDD VSS
XS1 VIN G A VSS no_such_switch W=4 L=0.15
C1 A VSS 200f
C3 C VSS 400f
Rtrack TRK VSS 10k
Rshare SHR VSS 10k
Rbias VBIAS VSS 10k
Rclamp VCLAMP VSS 10k
Ribias IBIAS VSS 10k
Rclock SCLK VSS 10k
Rout VOUT VSS 1meg
.ends sampling_head
