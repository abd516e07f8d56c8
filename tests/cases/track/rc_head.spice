* Linear stand-in of the head: 150 ohm and 200 fF from VIN to A, G driven 1.5 V above VIN through 1 kohm

.subckt sampling_head VIN VBIAS VCLAMP IBIAS SCLK VOUT VDD VSS
Rs1 VIN A 150
C1 A VSS 200f
Egate gate_drive gate_base VIN VSS 1
Rgate G gate_drive 1k
Vboost gate_base VSS 1.5
Rbias VBIAS VSS 10k
Rclamp VCLAMP VSS 10k
Ribias IBIAS VSS 10k
Rclock SCLK VSS 10k
Rout VOUT VSS 1meg
.ends sampling_head
